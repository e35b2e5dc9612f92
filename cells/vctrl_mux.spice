.subckt vctrl_mux vctrl vref_cal hold vtune vdd vss

* HOLD INVERTER
* static, drives 150 um of switch gate
xinvert_n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOOP SWITCH
* Both devices are subthreshold at 0.9 V at ss_cold, so the width alone sets about 15 kohm there.
xloop_n vctrl hold_n vtune vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xloop_p vctrl hold vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* CALIBRATION SWITCH
* same as the loop switch
xcal_n vref_cal hold vtune vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xcal_p vref_cal hold_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* WIRES
xw_hold_n hold_n vss wire len=40

.ends vctrl_mux
