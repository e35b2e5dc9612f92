.subckt tspc_div4 clk out vdd vss

* FIRST TOGGLE
xfirst clk half vdd vss tspc_toggle

* SECOND TOGGLE
xsecond half out vdd vss tspc_toggle

* WIRES
xw_half half vss wire len=10
xw_out out vss wire len=30

.ends tspc_div4

* Nine-transistor TSPC flop with its inverted output fed back to its input, so
* every rising clock edge toggles the output.
.subckt tspc_toggle clk q vdd vss

* INPUT STAGE
xp1 p1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26   ; minimum, 1.45 GHz
xp2 first clk p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26   ; minimum
xn1 first q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum

* PRECHARGE STAGE
xp3 second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26   ; minimum
xn2 second first n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26   ; stacked, twice minimum
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26   ; stacked, twice minimum

* OUTPUT STAGE
xp4 q second vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.37 as=0.37 pd=3.1 ps=3.1   ; drives the next stage and the feedback
xn4 q clk n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26   ; stacked, twice minimum
xn5 n4 second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26   ; stacked, twice minimum

.ends tspc_toggle
