.subckt lo_analog vdd vss en ibias tank_p tank_n vctrl vref_cal hold b0 b1 b2 b3 i_p i_n q_p q_n clk_div

* BIAS AND CONTROL
xbias ibias en ib_vco ib_qdiv ib_bufi ib_bufq ib_div2 ib_dummy ib_c2c vdd vss bias
xmux vctrl vref_cal hold vtune vdd vss vctrl_mux

* TANK
xcore tank_p tank_n ib_vco vdd vss vco_core
xvar tank_p tank_n vtune vref_cal en vdd vss varactor
xarray tank_p tank_n b0 b1 b2 b3 en vdd vss cap_array

* QUADRATURE AND OUTPUTS
xqdiv tank_p tank_n ip in qp qn ib_qdiv vdd vss quad_divider
xbufi ip in i_p i_n ib_bufi vdd vss lo_buffer
xbufq qp qn q_p q_n ib_bufq vdd vss lo_buffer

* COUNTER CLOCK
xdiv2 ip in half_p half_n ib_div2 vdd vss cml_divider
xdummy qp qn ib_dummy vdd vss cml_divider_dummy
xc2c half_p half_n half_cmos ib_c2c en vdd vss cml_to_cmos
xtspc half_cmos clk_div en vdd vss tspc_div4

* WIRES
xw_tank_p tank_p vss wire len=60
xw_tank_n tank_n vss wire len=60
xw_vtune vtune vss wire len=80
xw_ip ip vss wire len=40
xw_in in vss wire len=40
xw_qp qp vss wire len=40
xw_qn qn vss wire len=40
xw_half_p half_p vss wire len=30
xw_half_n half_n vss wire len=30
xw_half_cmos half_cmos vss wire len=30
xw_clk_div clk_div vss wire len=150

.ends lo_analog
