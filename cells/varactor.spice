.subckt varactor tank_p tank_n vtune vdd vss

* COUPLING
* 590 fF, about half the depletion capacitance, for a gate swing near 0.3 V peak
xcouple_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcouple_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* GATE BIAS
* The gates are held at 0 V through res_high_po, because a MOS pseudo-resistor forward-biases its junction at the negative peak and pumps the gate up.
* 20 kohm, far above the reactance of the gate node
xbias_p gate_p vss vss sky130_fd_pr__res_high_po w=0.35 l=21
xbias_n gate_n vss vss sky130_fd_pr__res_high_po w=0.35 l=21

* INVERSION-MODE PAIR
* 800 um2 a side, 1.8 array steps above 0.9 V at ss_hot, L = 0.5 um for Q near 80 in inversion
xvar_p0 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p1 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p2 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p3 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p4 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p5 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p6 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p7 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p8 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p9 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p10 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p11 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p12 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p13 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p14 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_p15 vtune gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n0 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n1 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n2 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n3 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n4 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n5 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n6 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n7 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n8 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n9 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n10 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n11 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n12 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n13 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n14 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xvar_n15 vtune gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* WIRES
xw_tank_p tank_p vss wire len=20
xw_tank_n tank_n vss wire len=20
xw_vtune vtune vss wire len=60
xw_gate_p gate_p vss wire len=30
xw_gate_n gate_n vss wire len=30

.ends varactor
