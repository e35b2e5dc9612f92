* Tailless CML latch. The AC-coupled clock bias sets the current, because at
* ss_cold and 1.62 V the sense pair leaves no room for a tail device.
* scale sizes every device, and a scaled copy sets its own loads with
* load_width and load_length.
.subckt cml_latch dp dn track hold qp qn vdd vss scale=1 load_width=3 load_length=3

* Devices are single-finger in the netlist with the junctions of a four-finger
* layout. With nf the kit picks its bin by total width and then scales each
* finger outside it (u0 goes negative at 6.5 um, nf=4).

* CLOCKED PAIR
xclock_track sense track vss vss sky130_fd_pr__nfet_01v8 w={13*scale} l=0.15
+ ad={0.145*13*scale} as={0.2175*13*scale} pd={13*scale+1.16} ps={1.5*13*scale+1.74}   ; 0.75 mA at the replica density, gm/ID 8
xclock_hold regen hold vss vss sky130_fd_pr__nfet_01v8 w={13*scale} l=0.15
+ ad={0.145*13*scale} as={0.2175*13*scale} pd={13*scale+1.16} ps={1.5*13*scale+1.74}   ; same as track

* SENSE PAIR
xsense_p qn dp sense vss sky130_fd_pr__nfet_01v8 w={24*scale} l=0.15
+ ad={0.145*24*scale} as={0.2175*24*scale} pd={24*scale+1.16} ps={1.5*24*scale+1.74}   ; Vgs near 1.0 V at 1.5 mA, ss_cold
xsense_n qp dn sense vss sky130_fd_pr__nfet_01v8 w={24*scale} l=0.15
+ ad={0.145*24*scale} as={0.2175*24*scale} pd={24*scale+1.16} ps={1.5*24*scale+1.74}   ; matched to sense_p

* LATCH PAIR
xlatch_p qn qp regen vss sky130_fd_pr__nfet_01v8 w={16*scale} l=0.15
+ ad={0.145*16*scale} as={0.2175*16*scale} pd={16*scale+1.16} ps={1.5*16*scale+1.74}   ; hold gain above 1 at 0.75 mA
xlatch_n qp qn regen vss sky130_fd_pr__nfet_01v8 w={16*scale} l=0.15
+ ad={0.145*16*scale} as={0.2175*16*scale} pd={16*scale+1.16} ps={1.5*16*scale+1.74}   ; matched to latch_p

* LOADS
* Poly loads hold the swing to the resistor spread, where a triode pfet would
* move 2.3 times over the corners.
xload_p vdd qp vss sky130_fd_pr__res_high_po w={load_width} l={load_length}   ; 460 ohm at tt, 0.7 V swing at 1.5 mA
xload_n vdd qn vss sky130_fd_pr__res_high_po w={load_width} l={load_length}   ; matched to load_p

* WIRES
xw_sense sense vss wire len=10
xw_regen regen vss wire len=10
xw_qp qp vss wire len=20
xw_qn qn vss wire len=20

.ends cml_latch
