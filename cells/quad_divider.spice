.subckt quad_divider inp inn ip in qp qn ib vdd vss

* CLOCK COUPLING
xcouple_p clock_p inp sky130_fd_pr__cap_mim_m3_1 w=8 l=8   ; 133 fF, 0.8 of the tank swing at the gates
xcouple_n clock_n inn sky130_fd_pr__cap_mim_m3_1 w=8 l=8   ; matched to couple_p

* CLOCK BIAS
* The replica, 1 um against the clocked devices' 13 um drawn as 6.5 um
* fingers, sets 0.74 mA in each clocked device at tt with no clock on the
* extraction (0.68 to 0.93 mA at ss_hot, ss_cold, ff_cold and ff_1v62_hot).
* With 400 mVpp at 4.85 GHz the divider draws 3.15 mA at tt (2.96 mA at
* ss_hot, 4.08 mA at ff_cold). More current would speed the latches but lower
* the clocked pair's gm/ID and its steering.
xreplica ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 50 uA, clocked gm/ID 6.1 at tt, 4.7 at ss_hot, 5.5 at ff_1v62_hot
* Poly bias resistors are junction-free, so the clock cannot rectify them.
xbias_p ib clock_p vss sky130_fd_pr__res_high_po w=0.35 l=20   ; 20 kohm, corner near 50 MHz with the coupling cap
xbias_n ib clock_n vss sky130_fd_pr__res_high_po w=0.35 l=20   ; matched to bias_p

* MASTER AND SLAVE
xmaster qn qp clock_p clock_n ip in vdd vss cml_latch
xslave ip in clock_n clock_p qp qn vdd vss cml_latch

.ends quad_divider
