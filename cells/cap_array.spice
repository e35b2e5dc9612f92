.subckt cap_array_unit tank_p tank_n on off vdd vss

* PLATES
* 37 fF each, a 26 fF single-ended step after the off parasitics
xplate_p tank_p plate_p sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xplate_n tank_n plate_n sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15

* SWITCH
* 64 ohm at tt for Q near 35 when in, about 7 fF when out
xswitch plate_p on plate_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PLATE HOLD
* Out, a follower from vdd holds each plate near vdd - Vth, so the switch stays off and no junction forward-biases at the low peak.
* In, the pull-downs hold the plates at ground.
* minimum size, DC hold only
xup_p vdd off plate_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_n vdd off plate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_p plate_p on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_n plate_n on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRES
xw_plate_p plate_p vss wire len=5
xw_plate_n plate_n vss wire len=5

.ends cap_array_unit

.subckt cap_array tank_p tank_n b0 b1 b2 b3 vdd vss

* BIT BUFFERS
* static, minimum first stage, second stage sized for up to 96 um of switch gate
xinv0_n off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv0_p off0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf0_n on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf0_p on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_n off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1_p off1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf1_n on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1_p on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2_p off2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf2_n on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2_p on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv3_n off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv3_p off3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf3_n on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3_p on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNITS
* 1, 2, 4 and 8 units
xunit0_0 tank_p tank_n on0 off0 vdd vss cap_array_unit
xunit1_0 tank_p tank_n on1 off1 vdd vss cap_array_unit
xunit1_1 tank_p tank_n on1 off1 vdd vss cap_array_unit
xunit2_0 tank_p tank_n on2 off2 vdd vss cap_array_unit
xunit2_1 tank_p tank_n on2 off2 vdd vss cap_array_unit
xunit2_2 tank_p tank_n on2 off2 vdd vss cap_array_unit
xunit2_3 tank_p tank_n on2 off2 vdd vss cap_array_unit
xunit3_0 tank_p tank_n on3 off3 vdd vss cap_array_unit
xunit3_1 tank_p tank_n on3 off3 vdd vss cap_array_unit
xunit3_2 tank_p tank_n on3 off3 vdd vss cap_array_unit
xunit3_3 tank_p tank_n on3 off3 vdd vss cap_array_unit
xunit3_4 tank_p tank_n on3 off3 vdd vss cap_array_unit
xunit3_5 tank_p tank_n on3 off3 vdd vss cap_array_unit
xunit3_6 tank_p tank_n on3 off3 vdd vss cap_array_unit
xunit3_7 tank_p tank_n on3 off3 vdd vss cap_array_unit

* WIRES
xw_tank_p tank_p vss wire len=100
xw_tank_n tank_n vss wire len=100
xw_on0 on0 vss wire len=20
xw_off0 off0 vss wire len=20
xw_on1 on1 vss wire len=40
xw_off1 off1 vss wire len=40
xw_on2 on2 vss wire len=80
xw_off2 off2 vss wire len=80
xw_on3 on3 vss wire len=160
xw_off3 off3 vss wire len=160

* BAND OFFSET
* 43 fF, code 0 at 5.35 GHz at tt and 0.9 V
xfixed_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xfixed_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.ends cap_array
