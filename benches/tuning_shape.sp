tuning curve shape of the loaded tank, codes 0 and 15
.include $ROOT/cells/quad_divider.spice
.include $ROOT/benches/loaded_tank.spice

.param code=0 vt=0.9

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

* POINTS
* Seven control voltages over the range at both ends of the band. The VCO must fall
* from each point to the next, so the least slope must stay above zero.
let voltages = vector(7)
let voltages[0] = 0.4
let voltages[1] = 0.6
let voltages[2] = 0.8
let voltages[3] = 0.9
let voltages[4] = 1.0
let voltages[5] = 1.2
let voltages[6] = 1.4
let codes = vector(2)
let codes[0] = 0
let codes[1] = 15
let least = 1e30
let failed = 0

let ci = 0
while ci < 2
  let point_code = codes[ci]
  let previous = -1
  let vi = 0
  while vi < 7
    let point_vt = voltages[vi]
    alterparam code = $&point_code
    alterparam vt = $&point_vt
    reset
    save v(tank_p) v(tank_n)
    tran 1p 8.5n 3.5n 2p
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
    let f_now = $value
    if f_now < 0
      let failed = 1
      echo "tuning_shape: no oscillation measured at code $&point_code, $&point_vt V"
    else
      let f_mhz = f_now/1e6
      echo "tuning_shape: code $&point_code, $&point_vt V, $&f_mhz MHz at the VCO"
      if previous > 0
        let slope = (previous - f_now)/(point_vt - voltages[vi - 1])/1e6
        let least = min(least, slope)
      end
      let previous = f_now
    end
    let vi = vi + 1
  end
  let ci = ci + 1
end

* FIGURES
* Least fall of the VCO frequency per volt between neighbouring points, MHz/V
if failed = 0
  echo "least_slope_mhz_per_v = $&least"
end
* End here, because a batch run would otherwise repeat the .tran card.
quit
.endc
.end
