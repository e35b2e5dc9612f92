.subckt lo_buffer inp inn outp outn ib vdd vss

* Wide devices are single-finger in the netlist with the junctions of their
* folded layout, because the kit mis-scales nf fingers.

* BIAS
* The drawn tail is 30 fingers of the diode's own size and carries 1.44 mA at
* tt. The single 60 um device below falls in another bin of the kit and carries
* 1.64 mA, so the current and swing are read on the extraction.
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 50 uA, 25 uA/um
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5
+ ad=8.7 as=10.88 pd=62.32 ps=77.9   ; 30 times the diode, 1.5 mA, Vdsat near 0.25 V

* PAIR
xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=1.45 as=2.9 pd=10.58 ps=21.16   ; switches 1.5 mA on the divider's 0.6 V swing
xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=1.45 as=2.9 pd=10.58 ps=21.16   ; matched to pair_p

* LOADS
* Poly loads hold the swing to the resistor spread, where a triode pfet would
* move 2.3 times over the corners.
xload_p vdd outp vss sky130_fd_pr__res_high_po w=3 l=2   ; about 350 ohm, 0.5 V swing, 40 ps into 100 fF
xload_n vdd outn vss sky130_fd_pr__res_high_po w=3 l=2   ; matched to load_p

.ends lo_buffer
