Input capacitance of the drawn second divider and of its dummy at fin, each driven like a first-divider output
.include $ROOT/cells/cml_divider.spice
.include $ROOT/cells/cml_divider_dummy.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
idiv2 vdd ib_div2 50u
idummy vdd ib_dummy 50u
vfrequency frequency 0 {fin}

* I AND Q OUTPUTS
* The same sine on both cells, 0.44 V peak-to-peak a side as in the ratio bench.
vi_p i_p 0 dc {vdd-0.3} sin({vdd-0.3} 0.22 {fin} 0 0 0)
vi_n i_n 0 dc {vdd-0.3} sin({vdd-0.3} 0.22 {fin} 0 0 180)
vq_p q_p 0 dc {vdd-0.3} sin({vdd-0.3} 0.22 {fin} 0 0 0)
vq_n q_n 0 dc {vdd-0.3} sin({vdd-0.3} 0.22 {fin} 0 0 180)

* DIVIDER, ITS LOADS AND THE DUMMY
xdiv2 i_p i_n half_p half_n ib_div2 vdd 0 cml_divider
cload_p half_p 0 10f
cload_n half_n 0 10f
xdummy q_p q_n ib_dummy vdd 0 cml_divider_dummy

.ic v(half_p)={vdd} v(half_n)={vdd-0.75} v(xdiv2.slave_p)={vdd} v(xdiv2.slave_n)={vdd-0.75}
.tran 1p 28n 0 1p
.save v(frequency) v(i_p) v(i_n) i(vi_p) i(vi_n) i(vq_p) i(vq_n) v(half_p) v(half_n)

.control
set num_threads=1
run

* FUNDAMENTAL
* Each side's current at fin against its voltage, over 40 input periods from 10 ns (20 periods
* of the divided output, so its own tones drop out).
let f = v(frequency)[0]
let t_start = 10e-9
let t_stop = t_start + 40 / f
let t_half_first = -1
let t_half_last = -1
meas tran t_half_first when v(half_p)=v(half_n) rise=1 td=10n
meas tran t_half_last when v(half_p)=v(half_n) rise=11 td=10n
linearize v(i_p) v(i_n) i(vi_p) i(vi_n) i(vq_p) i(vq_n)
let window = (time ge tran1.t_start) * (time lt tran1.t_stop)
let cosine = cos(2 * pi * tran1.f * time) * window
let sine = sin(2 * pi * tran1.f * time) * window
let share = mean(window)
let side = (v(i_p) - v(i_n)) / 2
let divider = (i(vi_n) - i(vi_p)) / 2
let dummy = (i(vq_n) - i(vq_p)) / 2
let v_cos = 2 * mean(side * cosine) / share
let v_sin = 2 * mean(side * sine) / share
let divider_cos = 2 * mean(divider * cosine) / share
let divider_sin = 2 * mean(divider * sine) / share
let dummy_cos = 2 * mean(dummy * cosine) / share
let dummy_sin = 2 * mean(dummy * sine) / share
let magnitude = v_cos * v_cos + v_sin * v_sin
let omega = 2 * pi * tran1.f

* FIGURES
* Capacitance a side from the current in quadrature with the voltage, conductance from the rest.
if tran1.t_half_first > 0 and tran1.t_half_last > 0 and magnitude > 0
  let divider_ff = (divider_cos * v_sin - divider_sin * v_cos) / (magnitude * omega) * 1e15
  let dummy_ff = (dummy_cos * v_sin - dummy_sin * v_cos) / (magnitude * omega) * 1e15
  let divider_us = (divider_cos * v_cos + divider_sin * v_sin) / magnitude * 1e6
  let dummy_us = (dummy_cos * v_cos + dummy_sin * v_sin) / magnitude * 1e6
  let dummy_error_ff = dummy_ff - divider_ff
  echo "divider_ff = $&divider_ff"
  echo "dummy_ff = $&dummy_ff"
  echo "divider_us = $&divider_us"
  echo "dummy_us = $&dummy_us"
  echo "dummy_error_ff = $&dummy_error_ff"
else
  echo "divider output or drive measure failed"
end
quit
.endc
.end
