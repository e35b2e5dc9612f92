* Tank with its real load as the tuning and reach benches see it: the core,
* the varactor, the array, the first divider's input and the tank wires.
* Code and control voltage follow the deck's parameters code and vt.
.subckt loaded_tank tank_p tank_n vdd vss
vtune vtune vss {vt}
vcal cal vss 0.9
rcal cal vref_cal 1k
vb0 b0 vss {vdd*(code - 2*floor(code/2))}
vb1 b1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 vss {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3 vss {vdd*floor(code/8)}
ivco vdd ib_vco 50u
iqdiv vdd ib_qdiv 50u
xinductor tank_p tank_n vdd tank_inductor
xcore tank_p tank_n ib_vco vdd vss vco_core
xvaractor tank_p tank_n vtune vref_cal vdd vdd vss varactor
xarray tank_p tank_n b0 b1 b2 b3 vdd vdd vss cap_array
xqdiv tank_p tank_n ip in qp qn ib_qdiv vdd vss quad_divider
xw_tank_p tank_p vss wire len=60
xw_tank_n tank_n vss wire len=60
xw_vtune vtune vss wire len=80
.ends loaded_tank
