.subckt varactor tank_p tank_n vtune vref en vdd vss

* COUPLING
* 590 fF, about half the depletion capacitance, for a gate swing near 0.3 V peak
xcouple_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcouple_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* VREF FILTER
* vref_cal tunes the VCO through the follower (1.7 MHz per 10 mV at vtune 0.9 V, 5.4 MHz at 1.1 V,
* tt), so it is filtered ahead of the follower, where the gate pole is left alone.
* 343 kohm of res_high_po in 15 segments against 2.7 pF of MIM and 0.2 pF of wiring and follower
* gate: 0.99 us at tt (161 kHz, 16 dB at 1 MHz), 1.18 and 1.27 us at ss_cold and ss_hot, 0.76 us at
* ff_cold. The resistor's own 75 nV/rtHz reaches the follower as 12 nV/rtHz at 1 MHz, and kT/C is
* 38 uV rms.
xfilter_r0 vref vref_1 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r1 vref_1 vref_2 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r2 vref_2 vref_3 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r3 vref_3 vref_4 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r4 vref_4 vref_5 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r5 vref_5 vref_6 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r6 vref_6 vref_7 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r7 vref_7 vref_8 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r8 vref_8 vref_9 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r9 vref_9 vref_10 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r10 vref_10 vref_11 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r11 vref_11 vref_12 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r12 vref_12 vref_13 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r13 vref_13 vref_14 vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_r14 vref_14 vref_quiet vss sky130_fd_pr__res_high_po_0p35 l=22
xfilter_c0 vref_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=30
xfilter_c1 vref_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=30

* GATE BIAS
* An nfet_01v8_lvt follower from the filtered vref (0.9 V) at 39 to 81 uA sets the gates at 0.35 V
* at ss_cold and 0.58 V at ff, 1.62 V, 105 C, so the C-V transition moves up with temperature as the
* pfet threshold falls. The bias stays above the gate swing (0.27 V peak), so the gates never go below
* 0 V and the oxide to the n-well at vdd stays within the supply. The follower sits in its own p-well
* (deep n-well) with its body at its source, for a steeper temperature slope and no body effect.
xfollow vdd vref_quiet gbias gbias sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xload gbias load vss sky130_fd_pr__res_high_po w=2 l=48
* The load opens with en low, so vref may stay at 0.9 V in power-down. Two 10 um switches give
* about 30 ohm at ss_cold, 1.2 to 2.4 mV of the gate bias at 39 to 81 uA.
xload_switch0 load en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_switch1 load en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
