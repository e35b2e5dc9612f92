* The clocked gates of the real divider are mimicked by inverted MOS capacitors,
* so Q sees the input load of I without the divider's current.
.subckt cml_divider_dummy inp inn ib vdd vss

* CLOCK COUPLING
xcouple_p clock_p inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; same as the divider
xcouple_n clock_n inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; same as the divider

* CLOCK BIAS
xreplica ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
+ ad=0.38 as=0.38 pd=3.18 ps=3.18   ; same as the divider
xbias_p ib clock_p vss sky130_fd_pr__res_high_po w=0.35 l=40   ; same as the divider
xbias_n ib clock_n vss sky130_fd_pr__res_high_po w=0.35 l=40   ; same as the divider

* GATE LOADS
* 12 um against the divider's 13 um on each clock net. These gates sit at Vds = 0
* and see their whole channel, while the divider's clocked devices are saturated
* when on. With 13 um the drawn dummy loaded each Q output 0.42 to 0.95 fF more than
* the drawn divider loads I (tt, ss_hot and ff at 1.62 V, 105 C); with 12 um the
* difference is -0.17 to 0.24 fF.
xgate_p vss clock_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
+ ad=1.74 as=2.61 pd=13.16 ps=19.74   ; stands for both clocked gates on clock_p
xgate_n vss clock_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
+ ad=1.74 as=2.61 pd=13.16 ps=19.74   ; stands for both clocked gates on clock_n

.ends cml_divider_dummy
