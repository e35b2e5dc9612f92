.subckt vctrl_mux vctrl vref_cal hold vtune vdd vss

* HOLD INVERTER
* static, drives 180 um of switch gate and the body switches
xinvert_n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOOP SWITCH
* The nfet sits in its own p-well (deep n-well), the pfet in its own n-well, and both bodies follow
* vtune while the loop runs, so neither device carries body effect. With its bodies at the rails
* the switch is subthreshold at 0.9 V at ss_cold and 1.62 V, whatever its width.
* 0.54 kohm at most over 0.4 to 1.4 V at ss_cold and 1.62 V, near 0.94 V where both devices are
* close to threshold (0.72 kohm at 60 and 120 um). The pfet's 160 um lies in the kit's top width bin,
* which reaches 1.01 mm.
xloop_n vctrl hold_n vtune well_n sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xloop_p vctrl hold vtune well_p sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* BODY SWITCHES
* While hold is asserted the bodies go to the rails. Left on vtune, the p-well forward-biased against
* a loop filter at 0 V and drew about 5 uA from vtune, 31 mV short of vref_cal at the first window at
* ss_cold. Each tie is a small transmission gate, because a body only needs its junction leakage.
xtie_n_n well_n hold_n vtune vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie_n_p well_n hold vtune vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_n well_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie_p_n well_p hold_n vtune vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie_p_p well_p hold vtune vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_p well_p hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CALIBRATION SWITCH
* Bodies stay at the rails because vref_cal and vtune differ while the loop runs. About 15 kohm
* at 0.9 V at ss_cold, within the 8 reference cycles that the hold is given to settle.
xcal_n vref_cal hold vtune vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xcal_p vref_cal hold_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

.ends vctrl_mux
