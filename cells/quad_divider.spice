.subckt quad_divider inp inn ip in qp qn ib vdd vss

* CLOCK COUPLING
xcouple_p clock_p inp sky130_fd_pr__cap_mim_m3_1 w=8 l=8   ; 133 fF, 0.8 of the tank swing at the gates
xcouple_n clock_n inn sky130_fd_pr__cap_mim_m3_1 w=8 l=8   ; matched to couple_p

* CLOCK BIAS
* The replica runs at 1/10.4 of a clocked device, so each clocked gate carries
* about 0.58 mA at tt (0.53 to 0.75 mA over corners and crossings), 2.5 mA for
* the divider at 400 mVpp (3.3 mA at ff_cold). At the old 1/13 (0.75 to 1.0 mA,
* gm/ID 4.8 to 5.6 at 105 C) the latch's own loop ran at 4.2 to 4.6 GHz at the
* output with no input at the hot low-resistance crossings, so a 400 mVpp clock
* at 4.6 to 5.1 GHz could not pull it down to half its frequency.
xreplica ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
+ ad=0.36 as=0.36 pd=3.08 ps=3.08   ; 50 uA, clocked gm/ID 7.2 at tt, 5.7 at ss_hot, 6.4 at ff_1v62_hot
* Poly bias resistors are junction-free, so the clock cannot rectify them.
xbias_p ib clock_p vss sky130_fd_pr__res_high_po w=0.35 l=20   ; 20 kohm, corner near 50 MHz with the coupling cap
xbias_n ib clock_n vss sky130_fd_pr__res_high_po w=0.35 l=20   ; matched to bias_p

* MASTER AND SLAVE
xmaster qn qp clock_p clock_n ip in vdd vss cml_latch
xslave ip in clock_n clock_p qp qn vdd vss cml_latch

.ends quad_divider
