Device stress of the loaded tank: peak |Vgs|, |Vgd| and |Vds| of every device over the oscillation
.include $ROOT/cells/quad_divider.spice
.include $ROOT/benches/loaded_tank.spice

.param code=0 vt=0.4

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* TANK AND LOAD
xtank tank_p tank_n vdd vss loaded_tank

* START-UP KICK
* 50 fC, as in the tuning bench
ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)

.control
set num_threads=1
set resultplot = $curplot

* DEVICES
* Name, group, drain, gate and source of every device of the tank: 0 the core, 1 the array's bit
* buffers, 2 its units (switch and pull-downs), 3 the varactor (drain and source on vtune, n-well on vdd) and
* its gate-bias follower, and 4 the divider's input devices (the clock bias replica and the clocked
* pair of each latch, whose gates the tank drives).
* Bodies are at vss and vdd except in the varactor's follower. Units of a bit are alike but each is listed.
* The array is simulated from its extraction, which is flat, so a unit's plates are xunit3_0_plate_p
* and not xunit3_0.plate_p, and the same holds for the first divider's latch nodes.
set dev = ( core.pair_p 0 tank_p tank_n xtank.xcore.tail )
set dev = ( $dev core.pair_n 0 tank_n tank_p xtank.xcore.tail )
set dev = ( $dev core.tail 0 xtank.xcore.tail xtank.xcore.gate vss )
set dev = ( $dev core.diode 0 xtank.ib_vco xtank.ib_vco vss )
set dev = ( $dev array.inv0_n 1 xtank.xarray.off0 xtank.b0 vss )
set dev = ( $dev array.inv0_p 1 xtank.xarray.off0 xtank.b0 vdd )
set dev = ( $dev array.buf0_n 1 xtank.xarray.drive0 xtank.xarray.off0 vss )
set dev = ( $dev array.buf0_p 1 xtank.xarray.drive0 xtank.xarray.off0 vdd )
set dev = ( $dev array.inv1_n 1 xtank.xarray.off1 xtank.b1 vss )
set dev = ( $dev array.inv1_p 1 xtank.xarray.off1 xtank.b1 vdd )
set dev = ( $dev array.buf1_n 1 xtank.xarray.drive1 xtank.xarray.off1 vss )
set dev = ( $dev array.buf1_p 1 xtank.xarray.drive1 xtank.xarray.off1 vdd )
set dev = ( $dev array.inv2_n 1 xtank.xarray.off2 xtank.b2 vss )
set dev = ( $dev array.inv2_p 1 xtank.xarray.off2 xtank.b2 vdd )
set dev = ( $dev array.buf2_n 1 xtank.xarray.drive2 xtank.xarray.off2 vss )
set dev = ( $dev array.buf2_p 1 xtank.xarray.drive2 xtank.xarray.off2 vdd )
set dev = ( $dev array.inv3_n 1 xtank.xarray.off3 xtank.b3 vss )
set dev = ( $dev array.inv3_p 1 xtank.xarray.off3 xtank.b3 vdd )
set dev = ( $dev array.buf3_n 1 xtank.xarray.drive3 xtank.xarray.off3 vss )
set dev = ( $dev array.buf3_p 1 xtank.xarray.drive3 xtank.xarray.off3 vdd )
set dev = ( $dev unit0_0.switch 2 xtank.xarray.xunit0_0_plate_p xtank.xarray.on0 xtank.xarray.xunit0_0_plate_n )
set dev = ( $dev unit0_0.down_p 2 xtank.xarray.xunit0_0_plate_p xtank.xarray.on0 xtank.xarray.low )
set dev = ( $dev unit0_0.down_n 2 xtank.xarray.xunit0_0_plate_n xtank.xarray.on0 xtank.xarray.low )
set dev = ( $dev unit1_0.switch 2 xtank.xarray.xunit1_0_plate_p xtank.xarray.on1 xtank.xarray.xunit1_0_plate_n )
set dev = ( $dev unit1_0.down_p 2 xtank.xarray.xunit1_0_plate_p xtank.xarray.on1 xtank.xarray.low )
set dev = ( $dev unit1_0.down_n 2 xtank.xarray.xunit1_0_plate_n xtank.xarray.on1 xtank.xarray.low )
set dev = ( $dev unit1_1.switch 2 xtank.xarray.xunit1_1_plate_p xtank.xarray.on1 xtank.xarray.xunit1_1_plate_n )
set dev = ( $dev unit1_1.down_p 2 xtank.xarray.xunit1_1_plate_p xtank.xarray.on1 xtank.xarray.low )
set dev = ( $dev unit1_1.down_n 2 xtank.xarray.xunit1_1_plate_n xtank.xarray.on1 xtank.xarray.low )
set dev = ( $dev unit2_0.switch 2 xtank.xarray.xunit2_0_plate_p xtank.xarray.on2 xtank.xarray.xunit2_0_plate_n )
set dev = ( $dev unit2_0.down_p 2 xtank.xarray.xunit2_0_plate_p xtank.xarray.on2 xtank.xarray.low )
set dev = ( $dev unit2_0.down_n 2 xtank.xarray.xunit2_0_plate_n xtank.xarray.on2 xtank.xarray.low )
set dev = ( $dev unit2_1.switch 2 xtank.xarray.xunit2_1_plate_p xtank.xarray.on2 xtank.xarray.xunit2_1_plate_n )
set dev = ( $dev unit2_1.down_p 2 xtank.xarray.xunit2_1_plate_p xtank.xarray.on2 xtank.xarray.low )
set dev = ( $dev unit2_1.down_n 2 xtank.xarray.xunit2_1_plate_n xtank.xarray.on2 xtank.xarray.low )
set dev = ( $dev unit2_2.switch 2 xtank.xarray.xunit2_2_plate_p xtank.xarray.on2 xtank.xarray.xunit2_2_plate_n )
set dev = ( $dev unit2_2.down_p 2 xtank.xarray.xunit2_2_plate_p xtank.xarray.on2 xtank.xarray.low )
set dev = ( $dev unit2_2.down_n 2 xtank.xarray.xunit2_2_plate_n xtank.xarray.on2 xtank.xarray.low )
set dev = ( $dev unit2_3.switch 2 xtank.xarray.xunit2_3_plate_p xtank.xarray.on2 xtank.xarray.xunit2_3_plate_n )
set dev = ( $dev unit2_3.down_p 2 xtank.xarray.xunit2_3_plate_p xtank.xarray.on2 xtank.xarray.low )
set dev = ( $dev unit2_3.down_n 2 xtank.xarray.xunit2_3_plate_n xtank.xarray.on2 xtank.xarray.low )
set dev = ( $dev unit3_0.switch 2 xtank.xarray.xunit3_0_plate_p xtank.xarray.on3 xtank.xarray.xunit3_0_plate_n )
set dev = ( $dev unit3_0.down_p 2 xtank.xarray.xunit3_0_plate_p xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_0.down_n 2 xtank.xarray.xunit3_0_plate_n xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_1.switch 2 xtank.xarray.xunit3_1_plate_p xtank.xarray.on3 xtank.xarray.xunit3_1_plate_n )
set dev = ( $dev unit3_1.down_p 2 xtank.xarray.xunit3_1_plate_p xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_1.down_n 2 xtank.xarray.xunit3_1_plate_n xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_2.switch 2 xtank.xarray.xunit3_2_plate_p xtank.xarray.on3 xtank.xarray.xunit3_2_plate_n )
set dev = ( $dev unit3_2.down_p 2 xtank.xarray.xunit3_2_plate_p xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_2.down_n 2 xtank.xarray.xunit3_2_plate_n xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_3.switch 2 xtank.xarray.xunit3_3_plate_p xtank.xarray.on3 xtank.xarray.xunit3_3_plate_n )
set dev = ( $dev unit3_3.down_p 2 xtank.xarray.xunit3_3_plate_p xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_3.down_n 2 xtank.xarray.xunit3_3_plate_n xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_4.switch 2 xtank.xarray.xunit3_4_plate_p xtank.xarray.on3 xtank.xarray.xunit3_4_plate_n )
set dev = ( $dev unit3_4.down_p 2 xtank.xarray.xunit3_4_plate_p xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_4.down_n 2 xtank.xarray.xunit3_4_plate_n xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_5.switch 2 xtank.xarray.xunit3_5_plate_p xtank.xarray.on3 xtank.xarray.xunit3_5_plate_n )
set dev = ( $dev unit3_5.down_p 2 xtank.xarray.xunit3_5_plate_p xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_5.down_n 2 xtank.xarray.xunit3_5_plate_n xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_6.switch 2 xtank.xarray.xunit3_6_plate_p xtank.xarray.on3 xtank.xarray.xunit3_6_plate_n )
set dev = ( $dev unit3_6.down_p 2 xtank.xarray.xunit3_6_plate_p xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_6.down_n 2 xtank.xarray.xunit3_6_plate_n xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_7.switch 2 xtank.xarray.xunit3_7_plate_p xtank.xarray.on3 xtank.xarray.xunit3_7_plate_n )
set dev = ( $dev unit3_7.down_p 2 xtank.xarray.xunit3_7_plate_p xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev unit3_7.down_n 2 xtank.xarray.xunit3_7_plate_n xtank.xarray.on3 xtank.xarray.low )
set dev = ( $dev varactor.var_p 3 xtank.vtune xtank.xvaractor.gate_p xtank.vtune )
set dev = ( $dev varactor.var_n 3 xtank.vtune xtank.xvaractor.gate_n xtank.vtune )
set dev = ( $dev varactor.follow 3 vdd xtank.vref_cal xtank.xvaractor.gbias )
set dev = ( $dev qdiv.replica 4 xtank.ib_qdiv xtank.ib_qdiv vss )
set dev = ( $dev qdiv.master.clock_track 4 xtank.xqdiv.xmaster_sense xtank.xqdiv.clock_p vss )
set dev = ( $dev qdiv.master.clock_hold 4 xtank.xqdiv.xmaster_regen xtank.xqdiv.clock_n vss )
set dev = ( $dev qdiv.slave.clock_track 4 xtank.xqdiv.xslave_sense xtank.xqdiv.clock_n vss )
set dev = ( $dev qdiv.slave.clock_hold 4 xtank.xqdiv.xslave_regen xtank.xqdiv.clock_p vss )

* POINTS
* codes 0 and 15 at 0.4 and 1.4 V
let point_code = vector(4)*0
let point_vt = vector(4)*0
let point_code[2] = 15
let point_code[3] = 15
let point_vt[0] = 0.4
let point_vt[1] = 1.4
let point_vt[2] = 0.4
let point_vt[3] = 1.4

* WINDOW
* Each point starts from the operating point, which already sets every bias (the slowest in the
* array, the plate bias, has a 16 to 20 ns time constant and no rectifier to move it), with the tuning
* bench's kick. The swing is full within 5 ns; the peaks are taken over the last 2 ns of 12 ns, about
* 10 periods. Taken over 28 to 30 ns instead, they come out 0 to 2 mV lower (ff_cold, ss_1v98_cold_low).
let stop_time = 12e-9
let window = 2e-9

let worst = 0
set worst_name = none
set worst_kind = none
let worst_code = -1
let worst_vt = -1
let group_peak = vector(5)*0
let swing_peak = 0
let body_peak = 0
let failed = 0
let count = $#dev / 5
let p = 0
while p < 4
  let c = point_code[p]
  let vt_point = point_vt[p]
  alterparam code = $&c
  alterparam vt = $&vt_point
  reset
  let start_time = stop_time - window
  tran 2p $&stop_time $&start_time 2p
  let swing = vecmax(abs(v(tank_p) - v(tank_n)))
  let point_worst = 0
  let point_group = vector(5)*0
  set point_name = none
  set point_kind = none
  let i = 0
  while i < count
    let j = 5*i + 1
    set kn = "$&j"
    let j = j + 1
    set kr = "$&j"
    let j = j + 1
    set kd = "$&j"
    let j = j + 1
    set kg = "$&j"
    let j = j + 1
    set ks = "$&j"
    set n = $dev[$kn]
    set r = $dev[$kr]
    set nd = $dev[$kd]
    set ng = $dev[$kg]
    set ns = $dev[$ks]
    let gi = $r
    let vgs = vecmax(abs(v($ng) - v($ns)))
    let vgd = vecmax(abs(v($ng) - v($nd)))
    let vds = vecmax(abs(v($nd) - v($ns)))
    let device_peak = max(max(vgs, vgd), vds)
    if device_peak > point_group[gi]
      let point_group[gi] = device_peak
    end
    if vgs > point_worst
      let point_worst = vgs
      set point_name = $n
      set point_kind = vgs
    end
    if vgd > point_worst
      let point_worst = vgd
      set point_name = $n
      set point_kind = vgd
    end
    if vds > point_worst
      let point_worst = vds
      set point_name = $n
      set point_kind = vds
    end
    echo "stress: code $&c, $&vt_point V: $n vgs $&vgs vgd $&vgd vds $&vds"
    let i = i + 1
  end

  * VARACTOR OXIDE
  * The varactor's gate against its n-well, which the oxide sees in depletion, counts as a device
  * voltage of its own.
  let varactor_body = max(vecmax(abs(v(vdd) - v(xtank.xvaractor.gate_p))), vecmax(abs(v(vdd) - v(xtank.xvaractor.gate_n))))
  if varactor_body > point_group[3]
    let point_group[3] = varactor_body
  end
  if varactor_body > point_worst
    let point_worst = varactor_body
    set point_name = varactor.well
    set point_kind = vgb
  end

  * LEVELS
  * for the record: the off or on plates of the largest bit and the array's low level
  let plate_low = vecmin(v(xtank.xarray.xunit3_0_plate_p))
  let plate_high = vecmax(v(xtank.xarray.xunit3_0_plate_p))
* The array is simulated from its extraction, which is flat, so a unit's plates are xunit3_0_plate_p
* and not xunit3_0.plate_p, and the same holds for the first divider's latch nodes.
  let low_level = mean(v(xtank.xarray.low))
  echo "stress: code $&c, $&vt_point V: plates of bit 3 from $&plate_low to $&plate_high V, low level $&low_level V, varactor gate to well $&varactor_body V"
  echo "stress: code $&c, $&vt_point V: tank peak $&swing V differential, worst $point_name $point_kind $&point_worst V"

  * Carry the point's figures out of its plot.
  set worst_text = "$&point_worst"
  set swing_text = "$&swing"
  set body_text = "$&varactor_body"
  let pg0 = point_group[0]
  let pg1 = point_group[1]
  let pg2 = point_group[2]
  let pg3 = point_group[3]
  let pg4 = point_group[4]
  set group_text = ( "$&pg0" "$&pg1" "$&pg2" "$&pg3" "$&pg4" )
  set spent = $curplot
  setplot $resultplot
  destroy $spent
  let point_worst = $worst_text
  let swing = $swing_text
  let swing_peak = max(swing_peak, swing)
  let body_peak = max(body_peak, $body_text)
  * A tank that did not oscillate would pass with no stress at all.
  if swing < 0.3
    let failed = 1
    echo "stress: no oscillation at code $&c, $&vt_point V"
  end
  let g = 0
  while g < 5
    let gk = g + 1
    set gs = "$&gk"
    let group_peak[g] = max(group_peak[g], $group_text[$gs])
    let g = g + 1
  end
  if point_worst > worst
    let worst = point_worst
    set worst_name = $point_name
    set worst_kind = $point_kind
    let worst_code = c
    let worst_vt = vt_point
  end
  let p = p + 1
end

* REPORT
* The worst is rounded to 0.1 mV, half the simulator's resolution at 1.98 V (reltol 1e-4): at the
* 1.98 V corners every static gate of the bit buffers sees vdd itself, and the tens of microvolts
* of tank ripple left on its lines are below what the figure can tell.
let peak_exact = worst
let peak_rounded = floor(worst*1e4 + 0.5)/1e4
let core_peak = group_peak[0]
let buffer_peak = group_peak[1]
let unit_peak = group_peak[2]
let varactor_peak = group_peak[3]
let divider_peak = group_peak[4]
echo "stress: worst device $worst_name, $worst_kind, at code $&worst_code, $&worst_vt V"
echo "tank_swing_v = $&swing_peak"
echo "core_peak_v = $&core_peak"
echo "buffer_peak_v = $&buffer_peak"
echo "unit_peak_v = $&unit_peak"
echo "varactor_peak_v = $&varactor_peak"
echo "divider_peak_v = $&divider_peak"
echo "peak_exact_v = $&peak_exact"
if failed = 0
  echo "varactor_body_v = $&body_peak"
  echo "peak_v = $&peak_rounded"
end
quit
.endc
.end
