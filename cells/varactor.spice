.subckt varactor tank_p tank_n vtune vref vdd vss

* COUPLING
* 590 fF, about half the depletion capacitance, for a gate swing near 0.3 V peak
xcouple_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcouple_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* GATE BIAS
* An nfet_01v8_lvt follower from vref (0.9 V) at 39 to 81 uA sets the gates at 0.35 V at ss_cold and
* 0.58 V at ff, 1.62 V, 105 C, so the C-V transition moves up with temperature as the pfet threshold
* falls. The bias stays above the gate swing (0.27 V peak), so the gates never go below 0 V and the
* oxide to the n-well at vdd stays within the supply. The follower sits in its own p-well (deep n-well) with its body at its source, for a steeper
* temperature slope and no body effect.
xfollow vdd vref gbias gbias sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xload gbias vss vss sky130_fd_pr__res_high_po w=2 l=48

* Gate resistors are res_high_po because a MOS pseudo-resistor forward-biases its junction at the
* negative peak and pumps the gate up.
* 1.3 to 1.8 kohm over the corners against about 7.2 pF of gate node in full inversion, 9 to 13 ns
xbias_p gate_p gbias vss sky130_fd_pr__res_high_po w=1 l=3.5
xbias_n gate_n gbias vss sky130_fd_pr__res_high_po w=1 l=3.5

* INVERSION-MODE PAIR
* 800 um2 a side, L = 0.5 um for Q near 80 in inversion. The n-well is tied to vdd, so the
* surface never accumulates and the C-V rises monotonically with vtune over 0.4 to 1.4 V. With the
* n-well on vtune the gates accumulated at the low end and the frequency peaked at 0.8 to 0.9 V.
* The low-threshold pfet puts the transition near 1 V against the n-well's body effect.
xvar_p0 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p1 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p2 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p3 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p4 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p5 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p6 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p7 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p8 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p9 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p10 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p11 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p12 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p13 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p14 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p15 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n0 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n1 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n2 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n3 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n4 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n5 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n6 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n7 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n8 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n9 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n10 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n11 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n12 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n13 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n14 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n15 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

.ends varactor
