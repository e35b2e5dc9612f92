.subckt vco_core tank_p tank_n ib vdd vss

* CROSS-COUPLED PAIR
* 2.0 mA each at gm/ID near 7.5, gm - gds near 16 mS at ss_hot against 6.8 mS of tank loss
* Each is drawn as two units of four 10 um fingers in a cross quad; lvs merges the units.
xpair_p tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xpair_n tank_n tank_p tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* TAIL MIRROR
* 50 uA from the bias block, 6.25 uA/um at L = 1 um (gm/ID near 8, Vdsat near 0.25 V)
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Every finger is 8 um wide and every device at most 100 um, so that the kit picks the diode's model bin for all of them.
* 80 fingers for 4 mA, same density as the diode.
* 4 mA, not 5: the tank is current-limited at code 0 (its swing falls as I^0.6), and with 5 mA it
* took the pair to 2.08 V of Vgs and Vds at ss_1v98_cold_low; 4 mA holds the pair at 1.77 V there,
* the worst corner (stress bench), and still gives a start-up margin of 2.42 at ss_hot (code 15, 1.4 V).
* A fixed current needs no amplitude loop, so nothing settles after a code change but the plates.
xtail0 tail gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xtail1 tail gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xtail2 tail gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xtail3 tail gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xtail4 tail gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xtail5 tail gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xtail6 tail gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xtail7 tail gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* BIAS FILTER
* The filter resistor is res_high_po because a MOS resistor on this 0.9 V node goes subthreshold at ss_cold.
* 70 kohm against 2 pF and 3.5 pF of tail gate, 0.4 us
xfilter ib gate vss sky130_fd_pr__res_high_po w=0.35 l=75
* 961 um2 of hold capacitor as two 16.02 by 30 um MIMs in parallel (961.2 um2), the kit's
* generator drawing at most 30 um a side
xhold0 gate vss sky130_fd_pr__cap_mim_m3_1 w=16.02 l=30
xhold1 gate vss sky130_fd_pr__cap_mim_m3_1 w=16.02 l=30

.ends vco_core
