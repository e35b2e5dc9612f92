* pair, extracted by Magic
.subckt pair a b tail vss
X0 a b tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X1 tail b a vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=10 l=0.15
X2 a b tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=0 ps=0 w=10 l=0.15
X3 b a tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X4 a b tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=5 l=0.15
X5 tail vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 a b 1.2e-15
Cw1 a vss 3.4e-15
.ends pair
