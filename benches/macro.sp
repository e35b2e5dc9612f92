Whole LO macro on transistors with the band-search logic, override code 8, 4-cycle window
.include $ROOT/cells/lo_analog.spice
.include $ROOT/cells/quad_divider.spice
.include $ROOT/cells/cml_divider.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vlow low 0 0
iref vdd ibias 50u

* TANK
xinductor tank_p tank_n vdd tank_inductor

* CONTROL INPUTS
* The loop filter and the reference are driven through their own output resistance.
vloop loop 0 0.9
rloop loop vctrl 10k
vcal cal 0 0.9
rcal cal vref_cal 1k

* REFERENCE CLOCK
* 32 MHz with 50 ps edges through 50 ohm; the first rising edge is at 2 ns.
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 15.575n 31.25n)
rclk clk_source clk_ref 50
cclk clk_ref 0 5f

* RESET
vrst rst_source 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_source rst_n 50

* MACRO
xlo vdd 0 ibias tank_p tank_n vctrl vref_cal hold code0 code1 code2 code3
+ i_p i_n q_p q_n clk_div lo_analog

* MIXER LOADS
cload_i_p i_p 0 100f
cload_i_n i_n 0 100f
cload_q_p q_p 0 100f
cload_q_n q_n 0 100f

* LOGIC
* Inputs: override on, code 8, short window, target 0. The counter clock is
* the TSPC output with a standard-cell pin load.
ccounter clk_div 0 2f
aadc [clk_ref clk_div rst_n low vdd vdd low low low vdd] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9] to_digital
aadc_target [low low low low low low low low low low low] [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10] to_digital
* d_cosim lists each vector from its MSB: din[20] first, dout[16] first.
asearch [t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] search_model
adac [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16]
+ [code0_out code1_out code2_out code3_out hold_out done error n0 n1 n2 n3 n4 n5 n6 n7 n8 n9] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model search_model d_cosim simulation="$ROOT/build/cosim/band_search_cosim.so"

* Logic outputs drive the macro through a standard cell's output resistance.
rcode0 code0_out code0 1k
rcode1 code1_out code1 1k
rcode2 code2_out code2 1k
rcode3 code3_out code3 1k
rhold hold_out hold 1k

* START
* A 50 mV kick on the tank starts the oscillation deterministically, and the
* dividers start from a set state.
.ic v(tank_p)={vdd+0.05} v(tank_n)={vdd-0.05}
+ v(xlo.ip)={vdd} v(xlo.in)={vdd-0.75} v(xlo.qp)={vdd} v(xlo.qn)={vdd-0.75}
+ v(xlo.half_p)={vdd} v(xlo.half_n)={vdd-0.75}

.tran 2p 440n 400n 4p
.save v(i_p) v(i_n) v(q_p) v(q_n) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) i(vsupply) v(vdd) v(tank_p) v(tank_n)

* Supply power over the 20 ns after the window has closed and the count is read.
.meas tran supply_current avg i(vsupply) from=420n to=440n

.control
set num_threads=1
run
let done_level = -1
meas tran done_level find v(done) at=440n
let last = length(time) - 1
let count = 0
let weight = 1
foreach bit n0 n1 n2 n3 n4 n5 n6 n7 n8 n9
  let level = v($bit)
  let count = count + weight * (level[last] gt 0.9)
  let weight = weight * 2
end
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3
  let level = v($bit)
  let code = code + weight * (level[last] gt 0.9)
  let weight = weight * 2
end
if done_level > 0.9
  echo "count = $&count"
  echo "code = $&code"
else
  echo "the count window did not close"
end
let supply_current = 0
let supply_voltage = 0
meas tran supply_current avg i(vsupply) from=420n to=440n
meas tran supply_voltage avg v(vdd) from=420n to=440n
if supply_current < 0
  let supply_mw = -supply_current * supply_voltage * 1e3
  echo "supply_mw = $&supply_mw"
end
linearize v(i_p) v(i_n) v(q_p) v(q_n)
wrdata macro_iq.txt v(i_p) v(i_n) v(q_p) v(q_n)
* End here, because a batch run would otherwise repeat the .tran card.
quit
.endc
.end
