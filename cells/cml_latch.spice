* Tailless CML latch. The AC-coupled clock bias sets the current, because at
* ss_cold and 1.62 V the sense pair leaves no room for a tail device.
* scale sizes every device, and a scaled copy sets its own loads with
* load_width and load_length. The defaults are the first divider's. Wire loads
* belong to the enclosing divider, and both dividers are drawn and extracted.
*
* Speed of the first divider (scale 1, in quad_divider with its real loads):
* the drawn sense and latch pairs share each output drain between two fingers,
* and each output carries 23 to 24 fF of the divider's own wiring, 6 fF of the
* top level's and the gates of the next latch, a buffer and the second divider.
* With no input, in the divider bench on the extraction, the pair of latches
* runs at 2.41 GHz at the output at tt (2.07 GHz at ss_hot, 3.00 GHz at
* ff_cold). With 400 mVpp it divides from 3.6 to 5.7 GHz at every corner and
* crossing of the sign-off configurations, so 4.6 to 5.1 GHz has 12 percent to
* the top edge (ss_hot, between 5.7 and 5.9 GHz) and 22 percent to the bottom
* one (ff, 105 C, res low, between 3.4 and 3.6 GHz, where the hold gain is least).
.subckt cml_latch dp dn track hold qp qn vdd vss scale=1 load_width=2.85 load_length=4.0

* Devices are single-finger in the netlist with the junctions of a four-finger
* layout. With nf the kit picks its bin by total width and then scales each
* finger outside it (u0 goes negative at 6.5 um, nf=4). The drawing has the
* sense and latch pairs as 6 um and 4 um fingers about shared drains, and the
* clocked pair as single 6.5 um fingers, because narrower clocked fingers fall
* in another bin and carry less current.

* CLOCKED PAIR
* 13 um keeps the tank's load at 17.5 fF differential: a wider pair at the same
* current would steer more at 400 mVpp, but every extra um loads the tank and
* moves the band. The figures beside the devices are the extraction's at the
* balanced point with no clock; the real tank swing turns each device fully off
* at its trough.
xclock_track sense track vss vss sky130_fd_pr__nfet_01v8 w={13*scale} l=0.15
+ ad={0.145*13*scale} as={0.2175*13*scale} pd={13*scale+1.16} ps={1.5*13*scale+1.74}   ; 0.74 mA at tt from the replica (0.69 at ss_hot, 0.93 at ff_cold), gm/ID 6.1 (4.7 at ss_hot)
xclock_hold regen hold vss vss sky130_fd_pr__nfet_01v8 w={13*scale} l=0.15
+ ad={0.145*13*scale} as={0.2175*13*scale} pd={13*scale+1.16} ps={1.5*13*scale+1.74}   ; same as track

* SENSE PAIR
xsense_p qn dp sense vss sky130_fd_pr__nfet_01v8 w={24*scale} l=0.15
+ ad={0.145*24*scale} as={0.2175*24*scale} pd={24*scale+1.16} ps={1.5*24*scale+1.74}   ; gm/ID 12 at tt (11 at ss_hot), Vgs 0.89 V at ss_cold
xsense_n qp dn sense vss sky130_fd_pr__nfet_01v8 w={24*scale} l=0.15
+ ad={0.145*24*scale} as={0.2175*24*scale} pd={24*scale+1.16} ps={1.5*24*scale+1.74}   ; matched to sense_p

* LATCH PAIR
xlatch_p qn qp regen vss sky130_fd_pr__nfet_01v8 w={16*scale} l=0.15
+ ad={0.145*16*scale} as={0.2175*16*scale} pd={16*scale+1.16} ps={1.5*16*scale+1.74}   ; gm/ID 11 at tt; gm times the load with both drains' gds 1.84 at tt, 1.40 at ff_1v62_hot
xlatch_n qp qn regen vss sky130_fd_pr__nfet_01v8 w={16*scale} l=0.15
+ ad={0.145*16*scale} as={0.2175*16*scale} pd={16*scale+1.16} ps={1.5*16*scale+1.74}   ; matched to latch_p

* LOADS
* Poly loads hold the swing to the resistor spread, where a triode pfet would
* move 2.3 times over the corners. The length sets the speed against the hold
* gain: 4 um puts the top of the window at ss_hot 12 percent above 5.1 GHz and
* keeps the hold gain at 1.4 at ff_1v62_hot. With no clock each load drops
* 0.45 V at tt. 2.85 um is a drawn width of the kit's high-resistance poly.
xload_p vdd qp vss sky130_fd_pr__res_high_po w={load_width} l={load_length}   ; 599 ohm at tt (503 at res low and cold, 534 at ff_1v62_hot, 703 at ss_hot)
xload_n vdd qn vss sky130_fd_pr__res_high_po w={load_width} l={load_length}   ; matched to load_p

.ends cml_latch
