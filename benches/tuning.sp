tuning range of the loaded tank
.include $ROOT/cells/quad_divider.spice
.include $ROOT/benches/loaded_tank.spice

.param code=0 vt=0.9

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* TANK AND LOAD
xtank tank_p tank_n vdd vss loaded_tank

* START-UP KICK
* 50 fC, the same at every point
ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)

.control
set num_threads=1
set resultplot = $curplot

* RESULTS
* VCO frequency per code at 0.4 and 1.4 V, -1 until measured
let f_low = vector(16)*0 - 1
let f_high = vector(16)*0 - 1
let f_mid = vector(2)*0 - 1
let failed = 0
let runs = 0

* targets at the VCO, twice 2.400 and 2.4835 GHz
let targets = vector(2)
let targets[0] = 4.8e9
let targets[1] = 4.967e9
let margins = vector(2)*0

* QUEUE
* band ends at 0.9 V first
let queue_code = vector(2)*0
let queue_vt = vector(2)*0
let queue_code[1] = 15
let queue_vt[0] = 0.9
let queue_vt[1] = 0.9
let queue_length = 2

* SEARCH
* Each pass runs the queued points and then bisects on f_low + f_high - 2 target, which falls with the code.
* The best code is one of the two next to its sign change.
let target_index = 0
let low_code = 0
let high_code = 15
let searching = 1
let steps = 0

while steps < 40
  let steps = steps + 1

  * Every point starts from the operating point with the same kick and counts 16 periods after 4 ns.
  let item = 0
  while item < queue_length
    let point_code = queue_code[item]
    let point_vt = queue_vt[item]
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
    if f_point < 0
      let failed = 1
      echo "tuning: no oscillation measured at code $&point_code, $&point_vt V"
    end
    set value = "$&f_point"
    set spent = $curplot
    setplot $resultplot
    destroy $spent
    if point_vt < 0.6
      let f_low[point_code] = $value
    end
    if point_vt > 1.2
      let f_high[point_code] = $value
    end
    if point_vt > 0.6
      if point_vt < 1.2
        if point_code = 0
          let f_mid[0] = $value
        else
          let f_mid[1] = $value
        end
      end
    end
    let item = item + 1
  end
  let queue_length = 0
  if failed = 1
    break
  end

  * next code
  if target_index > 1
    break
  end
  let target = targets[target_index]
  let next = -1
  if f_low[0] < 0
    let next = 0
  else
    if f_low[15] < 0
      let next = 15
    end
  end
  if next < 0
    if f_low[0] + f_high[0] < 2*target
      let low_code = 0
      let high_code = 0
      let searching = 0
    end
    if f_low[15] + f_high[15] >= 2*target
      let low_code = 15
      let high_code = 15
      let searching = 0
    end
    while searching = 1
      if high_code - low_code <= 1
        let searching = 0
        break
      end
      let middle = floor((low_code + high_code)/2)
      if f_low[middle] < 0
        let next = middle
        break
      end
      if f_low[middle] + f_high[middle] >= 2*target
        let low_code = middle
      else
        let high_code = middle
      end
    end
  end
  if next >= 0
    let queue_code[0] = next
    let queue_vt[0] = 0.4
    let queue_code[1] = next
    let queue_vt[1] = 1.4
    let queue_length = 2
  else
    let best_low = min(f_low[low_code] - target, target - f_high[low_code])
    let best_high = min(f_low[high_code] - target, target - f_high[high_code])
    let margins[target_index] = max(best_low, best_high)/2e6
    let target_index = target_index + 1
    let low_code = 0
    let high_code = 15
    let searching = 1
  end
end

* REPORT
if failed = 0
  if target_index = 2
    let low_margin = margins[0]
    let high_margin = margins[1]
    echo "low_margin_mhz = $&low_margin"
    echo "high_margin_mhz = $&high_margin"
  else
    echo "tuning: search did not finish in $&steps steps"
  end
  let code0_ghz = f_mid[0]/1e9
  let code15_ghz = f_mid[1]/1e9
  echo "f_vco_code0_0v9_ghz = $&code0_ghz"
  echo "f_vco_code15_0v9_ghz = $&code15_ghz"
  * KVCO at the I output, mean over 0.4 to 1.4 V
  set at_low = "_0v4_ghz"
  set at_high = "_1v4_ghz"
  set slope = "_mhz_per_v"
  let c = 0
  while c < 16
    if f_low[c] > 0
      let f_low_i = f_low[c]/2e9
      let f_high_i = f_high[c]/2e9
      let kvco = (f_low[c] - f_high[c])/2e6
      echo "f_i_code$&c$at_low = $&f_low_i"
      echo "f_i_code$&c$at_high = $&f_high_i"
      echo "kvco_code$&c$slope = $&kvco"
    end
    let c = c + 1
  end
end
echo "tuning_transients = $&runs"
.endc
.end
