.subckt quad_divider inp inn ip in qp qn ib vdd vss

* CLOCK COUPLING
xcouple_p clock_p inp sky130_fd_pr__cap_mim_m3_1 w=8 l=8   ; 133 fF, 0.8 of the tank swing at the gates
xcouple_n clock_n inn sky130_fd_pr__cap_mim_m3_1 w=8 l=8   ; matched to couple_p

* CLOCK BIAS
xreplica ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1/13 of a clocked device, 50 uA
* Poly bias resistors are junction-free, so the clock cannot rectify them.
xbias_p ib clock_p vss sky130_fd_pr__res_high_po w=0.35 l=20   ; 20 kohm, corner near 50 MHz with the coupling cap
xbias_n ib clock_n vss sky130_fd_pr__res_high_po w=0.35 l=20   ; matched to bias_p

* MASTER AND SLAVE
xmaster qn qp clock_p clock_n ip in vdd vss cml_latch
xslave ip in clock_n clock_p qp qn vdd vss cml_latch

* WIRES
xw_inp inp vss wire len=20
xw_inn inn vss wire len=20
xw_clock_p clock_p vss wire len=30
xw_clock_n clock_n vss wire len=30
xw_ip ip vss wire len=30
xw_in in vss wire len=30
xw_qp qp vss wire len=30
xw_qn qn vss wire len=30
xw_ib ib vss wire len=20

.ends quad_divider
