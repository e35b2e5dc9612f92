* Tailless CML latch. The AC-coupled clock bias sets the current, because at
* ss_cold and 1.62 V the sense pair leaves no room for a tail device.
* scale sizes every device, and a scaled copy sets its own loads with
* load_width and load_length. The defaults are the first divider's. Wire loads
* belong to the enclosing divider, and both dividers are drawn and extracted.
*
* Speed of the first divider (scale 1, in quad_divider with its real loads):
* the drawn sense and latch pairs share each output drain between two fingers,
* and each output carries 23 to 24 fF of wiring. With no input, in the divider
* bench on the extraction, the pair of latches runs at 2.27 GHz at the output
* at tt (1.95 GHz at ss_hot, 2.84 GHz at ff_cold), twice that being 3.9 to
* 5.7 GHz, so the 4.6 to 5.1 GHz clock sits beside the sensitivity minimum
* everywhere. With a drain of its own on every finger the top of the window
* fell below 5.1 GHz at ss_hot. The old 460 ohm and 0.75 mA ran at 3.2 to
* 4.7 GHz (6.4 to 9.3 GHz at the input), and the window sat on the low skirt.
.subckt cml_latch dp dn track hold qp qn vdd vss scale=1 load_width=2.85 load_length=5.15

* Devices are single-finger in the netlist with the junctions of a four-finger
* layout. With nf the kit picks its bin by total width and then scales each
* finger outside it (u0 goes negative at 6.5 um, nf=4). The drawing has the
* sense and latch pairs as 6 um and 4 um fingers about shared drains, and the
* clocked pair as single 6.5 um fingers, because narrower clocked fingers fall
* in another bin and carry less current.

* CLOCKED PAIR
* 13 um keeps the tank's load at 17.5 fF differential: a wider pair at the same
* current would steer more at 400 mVpp, but every extra um loads the tank and
* moves the band. At 0.58 mA (tt) the gate is 0.18 V over threshold (0.26 V at
* ss_hot), so the +-75 mV clock at the gates moves the hold current 0.32 to
* 0.87 mA at ff_1v62_hot (0.48 to 1.01 mA before); the real tank swing turns it
* fully off at the trough.
xclock_track sense track vss vss sky130_fd_pr__nfet_01v8 w={13*scale} l=0.15
+ ad={0.145*13*scale} as={0.2175*13*scale} pd={13*scale+1.16} ps={1.5*13*scale+1.74}   ; 0.58 mA at tt from the replica, gm/ID 7.2 (5.7 at ss_hot)
xclock_hold regen hold vss vss sky130_fd_pr__nfet_01v8 w={13*scale} l=0.15
+ ad={0.145*13*scale} as={0.2175*13*scale} pd={13*scale+1.16} ps={1.5*13*scale+1.74}   ; same as track

* SENSE PAIR
xsense_p qn dp sense vss sky130_fd_pr__nfet_01v8 w={24*scale} l=0.15
+ ad={0.145*24*scale} as={0.2175*24*scale} pd={24*scale+1.16} ps={1.5*24*scale+1.74}   ; gm/ID 13 at tt (11 at 105 C), Vgs 0.87 V at ss_cold
xsense_n qp dn sense vss sky130_fd_pr__nfet_01v8 w={24*scale} l=0.15
+ ad={0.145*24*scale} as={0.2175*24*scale} pd={24*scale+1.16} ps={1.5*24*scale+1.74}   ; matched to sense_p

* LATCH PAIR
xlatch_p qn qp regen vss sky130_fd_pr__nfet_01v8 w={16*scale} l=0.15
+ ad={0.145*16*scale} as={0.2175*16*scale} pd={16*scale+1.16} ps={1.5*16*scale+1.74}   ; gm/ID 11 at tt; gm times R with the drains' gds 1.8 at tt, 1.35 at ff_1v62_hot (1.08 with the old load)
xlatch_n qp qn regen vss sky130_fd_pr__nfet_01v8 w={16*scale} l=0.15
+ ad={0.145*16*scale} as={0.2175*16*scale} pd={16*scale+1.16} ps={1.5*16*scale+1.74}   ; matched to latch_p

* LOADS
* Poly loads hold the swing to the resistor spread, where a triode pfet would
* move 2.3 times over the corners. 5.15 um long against 3 um before: the current
* fell to 0.78 times, so the swing holds (0.61 V at tt, 0.52 V at ff_1v62_hot
* where it was 0.24 V) while R times C rises by 1.6. 2.85 um wide because that
* is a drawn width of the kit's high-resistance poly; 5.15 um gives the 731 ohm
* of the 3 by 5.5 um load that was sized first (730 ohm at tt).
xload_p vdd qp vss sky130_fd_pr__res_high_po w={load_width} l={load_length}   ; 731 ohm at tt (609 at res low and cold, 868 at ss_hot)
xload_n vdd qn vss sky130_fd_pr__res_high_po w={load_width} l={load_length}   ; matched to load_p

.ends cml_latch
