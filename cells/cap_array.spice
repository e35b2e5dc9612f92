.subckt cap_array_unit tank_p tank_n on off low vdd vss

* PLATES
* 37 fF each, a 26 fF single-ended step after the off parasitics
xplate_p tank_p plate_p sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xplate_n tank_n plate_n sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15

* SWITCH
* 64 ohm at tt for Q near 35 when in, about 7 fF when out
xswitch plate_p on plate_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PLATE BIAS
* Out, each plate sits at vdd/2 through res_high_po and swings about 0.75 of the tank's swing about it
* (0.37 to 1.65 V at ff_cold, 0.21 to 1.42 V at ss_cold), so the off switch and the pull-downs see at
* most 1.64 V and the plate junctions stay reverse-biased by 0.2 V or more at the low peak.
* The follower from vdd that held the plates before clamped only their minimum, and they pumped up
* to 2.7 V against the switch's 0 V gate.
* 100 kohm a plate: 4.4 percent more tank loss at code 0 (3.43 against 3.28 mS at tt, start-up margin
* 5.37 against 5.61 there), none at code 15, where start-up is judged.
xbias_p plate_p mid vss sky130_fd_pr__res_high_po w=0.35 l=100
xbias_n plate_n mid vss sky130_fd_pr__res_high_po w=0.35 l=100
* Divider from the bit's off line, vdd/2 out and 0 V in, so no current flows through it when in.
* 200 kohm each, 4.5 uA at 1.8 V when out. With the plates' 50 fF the bias settles with a time
* constant near 16 ns (20 ns at ss_hot): after a step from code 15 to 0 the frequency is within 0.1 MHz
* of its final value 110 ns later.
xmid_top off mid vss sky130_fd_pr__res_high_po w=0.35 l=200
xmid_bottom mid vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* PLATE HOLD
* In, the pull-downs hold both plates at the array's low level (about 0.04 vdd), not at ground, so the
* on switch, whose gate is at vdd, stays below vdd at the low peak of its plates' ripple (about 25 mV
* a side); held at ground, the plates fell to -30 mV and the switch saw 2.01 V at 1.98 V.
* Out, their gates at 0 V sit below that level and the plates never fall to it.
* minimum size, DC hold only
xdown_p plate_p on low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_n plate_n on low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends cap_array_unit

* Dummy unit at each end of the row: the plates and the switch of a unit, every terminal at vss, so
* the end units see the same neighbours as the others and the tank sees no added capacitance.
.subckt cap_array_dummy vss
xplate_p vss vss sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xplate_n vss vss sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xswitch vss vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends cap_array_dummy

.subckt cap_array tank_p tank_n b0 b1 b2 b3 en vdd vss

* BIT BUFFERS
* static, second stage sized for up to 96 um of switch gate
* The first stage's pfet also feeds the plate-bias dividers of its bit, 5 uA a unit at 1.98 V, and
* grows with the bit's weight (1, 2, 4 and 8 um) so that it drops no more than about 20 mV.
xinv0_n off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv0_p off0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf0_n drive0 off0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf0_p drive0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_n off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1_p off1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1_n drive1 off1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1_p drive1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2_p off2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf2_n drive2 off2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2_p drive2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv3_n off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv3_p off3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuf3_n drive3 off3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3_p drive3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE LINES
* The switch and pull-down gates couple to their plates, whose common mode carries the tank's second
* harmonic (about 20 mV on a line). 50 kohm from each buffer to its line and 0.5 pF on the buffer side
* keep that off the buffers, so they see no more than vdd; the line follows its plates instead.
* 10 ns on the longest line (bit 3, 0.2 pF of gate and wire).
xiso0 drive0 on0 vss sky130_fd_pr__res_high_po w=0.35 l=50
xiso1 drive1 on1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xiso2 drive2 on2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xiso3 drive3 on3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdrive_hold0 drive0 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xdrive_hold1 drive1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xdrive_hold2 drive2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xdrive_hold3 drive3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* The off lines feed the plate-bias dividers, which bring the plates' ripple back through 200 kohm.
xoff_hold0 off0 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xoff_hold1 off1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xoff_hold2 off2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xoff_hold3 off3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* LOW LEVEL
* about 0.04 vdd for the pull-downs of the units that are in: 81 mV at 1.8 V with no unit in and 67 mV
* with every unit in (about 0.45 uA a unit into its plate bias), 36 uA at 1.8 V
xlow_top low_supply low vss sky130_fd_pr__res_high_po w=0.35 l=47
xlow_bottom low vss vss sky130_fd_pr__res_high_po w=0.35 l=1.3
xlow_hold low vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* POWER-DOWN
* With en low the low level's divider opens. The logic holds every bit in during power-down, so
* the plate-bias dividers carry no current either. 10 um keeps the switch near 0.5 kohm at ss_cold,
* 1 percent of the divider.
xenable_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_switch low_supply en_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* UNITS
* 1, 2, 4 and 8 units, drawn in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 between the dummies
xdummy_left vss cap_array_dummy
xdummy_right vss cap_array_dummy
xunit0_0 tank_p tank_n on0 off0 low vdd vss cap_array_unit
xunit1_0 tank_p tank_n on1 off1 low vdd vss cap_array_unit
xunit1_1 tank_p tank_n on1 off1 low vdd vss cap_array_unit
xunit2_0 tank_p tank_n on2 off2 low vdd vss cap_array_unit
xunit2_1 tank_p tank_n on2 off2 low vdd vss cap_array_unit
xunit2_2 tank_p tank_n on2 off2 low vdd vss cap_array_unit
xunit2_3 tank_p tank_n on2 off2 low vdd vss cap_array_unit
xunit3_0 tank_p tank_n on3 off3 low vdd vss cap_array_unit
xunit3_1 tank_p tank_n on3 off3 low vdd vss cap_array_unit
xunit3_2 tank_p tank_n on3 off3 low vdd vss cap_array_unit
xunit3_3 tank_p tank_n on3 off3 low vdd vss cap_array_unit
xunit3_4 tank_p tank_n on3 off3 low vdd vss cap_array_unit
xunit3_5 tank_p tank_n on3 off3 low vdd vss cap_array_unit
xunit3_6 tank_p tank_n on3 off3 low vdd vss cap_array_unit
xunit3_7 tank_p tank_n on3 off3 low vdd vss cap_array_unit

.ends cap_array
