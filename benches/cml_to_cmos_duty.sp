Drawn CML-to-CMOS converter at fin, driven like a second-divider output, loaded by the divide-by-4
.include $ROOT/cells/tspc_div4.spice
.include $ROOT/cells/wire.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vreference half 0 {vdd/2}
iconverter vdd ib 50u

* DIVIDER SOURCE
* The latch output swings down from vdd through its 1561 ohm load, 0.8 V a
* side at its least (ff, 1.62 V, 105 C, res low). With 130 ps edges the
* differential input crosses -0.4 to 0.4 V in 68 ps at tt, as the second
* divider's does (67 ps) in the divider bench.
vsource_p source_p 0 pulse({vdd} {vdd-0.8} 0 130p 130p {0.5/fin-130p} {1/fin})
vsource_n source_n 0 pulse({vdd-0.8} {vdd} 0 130p 130p {0.5/fin-130p} {1/fin})
rsource_p source_p inp 1561
rsource_n source_n inn 1561

* CONVERTER AND DIVIDE-BY-4
xconverter inp inn out ib vdd vdd 0 cml_to_cmos
xdivider out clk_div vdd vdd 0 tspc_div4
ccounter clk_div 0 2f   ; counter clock pin

.tran 1p 30n 0 2p
.save v(out) v(half) v(inp) v(inn)

.control
set num_threads=1
run

* MEASURES
* The coupling caps and the floor settle within 15 ns. The duty cycle is the
* output's time above vdd/2 over eight whole periods, from its first rising
* crossing after 20 ns.
let t_rise = -1
let t_end = -1
let high = 0
let count = 0
meas tran t_rise when v(out)=v(half) rise=1 td=20n
meas tran t_end when v(out)=v(half) rise=9 td=20n
let k = 1
while k <= 8
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(out)=v(half) rise=$&k td=20n
  meas tran t_down when v(out)=v(half) fall=1 from=t_up
  if t_up > 0 and t_down > t_up
    let high = high + t_down - t_up
    let count = count + 1
  end
  let k = k + 1
end
if t_rise > 0 and t_end > t_rise and count = 8
  let duty_pct = 100 * high / (t_end - t_rise)
  echo "duty_pct = $&duty_pct"
else
  echo "converter duty measure failed"
end
quit
.endc
.end
