.subckt bias ibias ib_vco ib_qdiv ib_bufi ib_bufq ib_div2 ib_dummy ib_c2c vdd vss

* INPUT MIRROR
* 50 uA, 1.25 uA/um at L = 2 um (gm/ID near 12), low Vdsat so the sink holds at ss_cold
xinput ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsink source_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* SOURCE MIRROR
* 50 uA each, 0.6 uA/um at L = 2 um (gm/ID near 10), long for output resistance and matching
xdiode source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xvco ib_vco source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xqdiv ib_qdiv source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xbufi ib_bufi source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xbufq ib_bufq source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xdiv2 ib_div2 source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xdummy ib_dummy source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xc2c ib_c2c source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* WIRES
xw_ibias ibias vss wire len=40
xw_source_gate source_gate vss wire len=200

.ends bias
