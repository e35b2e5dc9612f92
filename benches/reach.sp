Varactor reach above 0.9 V at the code that the band search keeps for 4.80 GHz
.include $ROOT/cells/quad_divider.spice
.include $ROOT/benches/loaded_tank.spice

.param code=8 vt=0.9

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* TANK AND LOAD
xtank tank_p tank_n vdd vss loaded_tank

* START-UP KICK
ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)

.control
set num_threads=1
set resultplot = $curplot

* SEARCH
* Stage 0 keeps the highest code at or above 4.824 GHz at 0.9 V, as the band
* search does for 2.400 GHz: target 1200 half counts plus the 5 half-count
* allowance, and 2 x count is even, so the count must reach 603. Stage 1 counts
* code 0 when every bit was rejected. Stage 2 takes that code to 1.4 V and
* stage 3 the next code at 0.9 V. The kept code's 0.9 V frequency lies up to
* one step plus the allowance and a count above 4.800 GHz, so the loop must reach
* one step plus 42 MHz below it (the 24 MHz allowance, one count of 8 MHz and
* 10 MHz of drift after calibration) plus the settling bound.
* The points are read within 8.5 ns of the kick, before the slow nodes have
* settled, so the need adds the largest early error of the settling record
* (make record-settling), read against the VCO 3 us after the start. On the
* drawn blocks' netlists the largest is 19.16 MHz at ff_cold, code 0.
let target = 4.824e9
let settle_bound_mhz = 19.16
let stage = 0
let step = 8
let code = 0
let point_code = 8
let point_vt = 0.9
let f_kept = -1
let f_reach = -1
let f_next = -1
let failed = 0
let runs = 0
while runs < 8
  alterparam code = $&point_code
  alterparam vt = $&point_vt
  reset
  save v(tank_p) v(tank_n)
  tran 1p 8.5n 3.5n 2p
  let runs = runs + 1
  let vd = v(tank_p) - v(tank_n)
  let t_start = -1
  let t_stop = -1
  meas tran t_start when vd=0 rise=2 from=4n
  meas tran t_stop when vd=0 rise=18 from=4n
  let f_point = -1
  if t_start > 0
    if t_stop > t_start
      let f_point = 16/(t_stop - t_start)
    end
  end
  set value = "$&f_point"
  set spent = $curplot
  setplot $resultplot
  destroy $spent
  let f_point = $value
  if f_point < 0
    echo "reach: no oscillation measured at code $&point_code, $&point_vt V"
    let failed = 1
    break
  end

  if stage = 0
    if f_point >= target
      let code = point_code
      let f_kept = f_point
    end
    let step = step / 2
    if step >= 1
      let point_code = code + step
      continue
    end
    let stage = 1
    if f_kept > 0
      let stage = 2
      let point_code = code
      let point_vt = 1.4
    else
      let point_code = 0
    end
    continue
  end
  if stage = 1
    let code = 0
    let f_kept = f_point
    let stage = 2
    let point_vt = 1.4
    continue
  end
  if stage = 2
    let f_reach = f_point
    if code = 15
      break
    end
    let stage = 3
    let point_code = code + 1
    let point_vt = 0.9
    continue
  end
  let f_next = f_point
  break
end

* REPORT
if failed = 0
  let reach_mhz = (f_kept - f_reach) / 1e6
  echo "kept_code = $&code"
  echo "reach_mhz = $&reach_mhz"
  if f_next > 0
    let step_mhz = (f_kept - f_next) / 1e6
    let margin_mhz = reach_mhz - step_mhz - 42 - settle_bound_mhz
    echo "step_mhz = $&step_mhz"
    echo "margin_mhz = $&margin_mhz"
  else
    echo "reach: the kept code is 15, so no step below it was measured"
  end
end
quit
.endc
.end
