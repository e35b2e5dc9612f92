.subckt tspc_div4 clk out en vdd vss

* FIRST TOGGLE
xfirst clk half vdd floor vss static_toggle

* SECOND TOGGLE
xsecond half out vdd floor vss static_toggle scale=1.5   ; counter clock pin and 30 um of wire

* FLOOR
* The nfet sources sit on the floor, 0.25 to 0.35 V above vss at 1.98 V and
* 0.16 to 0.25 V at 1.62 V, because every node of the flops overshoots its rail
* by 0.06 to 0.15 V through the gate-drain overlap of the next device, and with
* the sources at vss the devices saw up to 2.14 V at 1.98 V. The flops' own
* current sets part of the floor and the bleed through a pfet diode the rest,
* so the floor is up before the clock starts. The diode makes the bleed fall
* off at 1.62 V, where a floor of 0.24 V at ss_cold made the first flop miss
* toggles at 5.1 GHz.
xfloor floor vss vss sky130_fd_pr__res_high_po w=0.35 l=1.5   ; 2.5 kohm
xbleed_diode knee knee vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xbleed knee bleed vss sky130_fd_pr__res_high_po w=0.35 l=4   ; 5 kohm
* The bleed opens with en low. 6 um holds the switch near 100 ohm at ss_cold, 2 percent of the
* bleed resistor, so the floor moves by a few mV.
xbleed_switch bleed en floor vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xdecap vdd floor sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; 0.8 pF, 37 mV peak-to-peak at ff_cold

* WIRES
xw_half half vss wire len=10
xw_out out vss wire len=30

.ends tspc_div4

* Static master-slave toggle flop with transmission gates. Every node is driven
* in both clock phases, by its gate or by its keeper, because the clock pushed
* the floating nodes of the former TSPC flop past the rails, so its devices saw
* 2.07 V at tt and up to 2.28 V at 1.98 V.
* The nfet sources go to low and their bodies to vss.
* The output, a buffered copy of the slave node, feeds the master's input, so
* every rising clock edge toggles it. The master closes as the slave opens, and
* the slave's new value reaches the master's gate two inverters later.
.subckt static_toggle clk q vdd low vss scale=1

* CLOCK PHASES
xclock_n_n clock_n clk low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.19 as=0.19 pd=1.86 ps=1.86   ; drives four gates
xclock_n_p clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.37 as=0.37 pd=3.1 ps=3.1
xclock_p_n clock_p clock_n low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.19 as=0.19 pd=1.86 ps=1.86   ; drives four gates
xclock_p_p clock_p clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.37 as=0.37 pd=3.1 ps=3.1

* MASTER
* transparent while clk is low
xmaster_pass_n master clock_n q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmaster_pass_p master clock_p q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmaster_inv_n master_b master low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmaster_inv_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xmaster_keep_inv_n master_keep master_b low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42   ; keeper, minimum
xmaster_keep_inv_p master_keep master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42   ; keeper, minimum
xmaster_keep_n master clock_p master_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmaster_keep_p master clock_n master_keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLAVE
* transparent while clk is high
xslave_pass_n slave clock_p master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xslave_pass_p slave clock_n master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xslave_inv_n slave_b slave low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xslave_inv_p slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xslave_keep_inv_n slave_keep slave_b low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42   ; keeper, minimum
xslave_keep_inv_p slave_keep slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42   ; keeper, minimum
xslave_keep_n slave clock_n slave_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xslave_keep_p slave clock_p slave_keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
xout_n q slave_b low vss sky130_fd_pr__nfet_01v8 w={0.64*scale} l=0.15
+ ad={0.19*scale} as={0.19*scale} pd={1.28*scale+0.58} ps={1.28*scale+0.58}   ; master input, next clock or the counter pin
xout_p q slave_b vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15
+ ad={0.37*scale} as={0.37*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}

.ends static_toggle
