.subckt cml_to_cmos inp inn out ib en vdd vss

* BIAS
* The pair gates are AC-coupled and sit 0.4 V above the tail's Vgs. Taken DC
* from the CML levels, the pair source would sit near 1.0 V at tt, above the
* pfet mirror's own node.
xoffset ib tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=7   ; 8 kohm, 0.4 V at 50 uA, leaves the tail 0.3 V
xdiode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 50 uA, 25 uA/um
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 3 times the diode, 150 uA

* INPUT COUPLING
xcouple_p gate_p inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; 35 fF against 5 fF of gate
xcouple_n gate_n inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; matched to couple_p
* Poly bias resistors are junction-free, so the input cannot rectify them.
xbias_p ib gate_p vss sky130_fd_pr__res_high_po w=0.35 l=40   ; 40 kohm, corner near 100 MHz
xbias_n ib gate_n vss sky130_fd_pr__res_high_po w=0.35 l=40   ; matched to bias_p

* PAIR AND MIRROR
xpair_p mirror gate_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 75 uA balanced, gm/ID 12
xpair_n stage gate_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matched to pair_p
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 75 uA at gm/ID 10, Vsg 1.09 V at ss_cold
xmirror_out stage mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58   ; matched to mirror_in

* INVERTERS
* The nfet sources sit on the floor, 0.16 to 0.24 V above vss, because a
* switching node overshoots its rail by 0.05 to 0.1 V through the gate-drain
* overlap, and at 1.98 V the inverters saw 2.03 to 2.06 V with the sources at
* vss.
xinv1_n middle stage floor vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58   ; light load on the mirror output
xinv1_p middle stage vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58   ; threshold near the middle of the mirror swing
xinv2_n out middle floor vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58   ; drives the divider's clock inverter
xinv2_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58   ; drives the divider's clock inverter

* FLOOR
* 0.1 V from the bleed before the clock starts
xfloor floor vss vss sky130_fd_pr__res_high_po w=0.35 l=1.5   ; 2.5 kohm
xbleed vdd bleed vss sky130_fd_pr__res_high_po w=0.35 l=46   ; 47 kohm, 40 uA at 1.98 V
xdecap vdd floor sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 0.2 pF

* POWER-DOWN
* With en low the mirror's gate and the first inverter's input go to vdd, so the inverters rest at
* the rails with no crowbar current, and the bleed opens. Gate nodes only, so minimum pfets; the
* bleed switch's 0.5 kohm is 1 percent of its resistor.
xoff_mirror mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_stage stage en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_switch bleed en floor vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cml_to_cmos
