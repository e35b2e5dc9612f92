Hold path: vtune driven to vref_cal through vctrl_mux against a precharged loop filter
.include $ROOT/cells/quad_divider.spice

.param side=0

* TIMING
* hold rises with the code, 60 ns after the kick, when the gates and the array's off plates have
* settled. band_search opens the first window 8 reference cycles later (250 ns at 32 MHz), and the
* error is read over the 2 ns before it.
.param t_hold=60n t_stop={t_hold+250n}
.csparam t_stop = {t_stop}

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* LOOP FILTER
* A charge-pump filter, 10 pF with 10 kohm in series and 1 pF across, with its pump idle,
* precharged at 0 V (side 0) or at vdd (side 1).
cshunt vctrl vss 1p
rzero vctrl zero 10k
czero zero vss 10p
.ic v(vctrl)={side*vdd} v(zero)={side*vdd}

* HOLD AND CODE
* As cal_start asserts them, from a flop through a standard cell's 1 kohm: hold rises and the code
* goes from 7 to 8, every bit switching at once.
vhold hold_source 0 pwl(0 0 {t_hold} 0 {t_hold+50p} {vdd})
rhold hold_source hold 1k
vb0 b0_source 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
vb1 b1_source 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
vb2 b2_source 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
vb3 b3_source 0 pwl(0 0 {t_hold} 0 {t_hold+50p} {vdd})
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k
rb3 b3_source b3 1k

* REFERENCE
vcal cal 0 0.9
rcal cal vref_cal 1k
xmux vctrl vref_cal hold vtune vdd vss vctrl_mux

* TANK AND LOAD
* as in loaded_tank, with vtune from the mux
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

* START-UP KICK
ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)

.control
set num_threads=1
set resultplot = $curplot

let failed = 0
let error_mv = vector(2) * 0
let vctrl_v = vector(2) * 0
let swing_v = vector(2) * 0
let t_from = t_stop - 2e-9
let r = 0
while r < 2
  alterparam side = $&r
  reset
  save v(vtune) v(vref_cal) v(vctrl) v(tank_p) v(tank_n)
  tran 1p $&t_stop 0 4p
  let error = v(vtune) - v(vref_cal)
  let differential = v(tank_p) - v(tank_n)

  * A failed measure keeps its old value, so each starts from one that is refused.
  let error_avg = 1e30
  let vctrl_avg = 1e30
  let swing = -1
  meas tran error_avg avg error from=$&t_from to=$&t_stop
  meas tran vctrl_avg avg v(vctrl) from=$&t_from to=$&t_stop
  meas tran swing pp differential from=$&t_from to=$&t_stop
  set error_value = "$&error_avg"
  set vctrl_value = "$&vctrl_avg"
  set swing_value = "$&swing"
  set spent = $curplot
  setplot $resultplot
  destroy $spent
  if $error_value > 1e29
    let failed = 1
  end
  if $vctrl_value > 1e29
    let failed = 1
  end
  if $swing_value < 0.2
    echo "hold: the tank is not oscillating at the first window"
    let failed = 1
  end
  let error_mv[r] = abs($error_value) * 1000
  let vctrl_v[r] = $vctrl_value
  let swing_v[r] = $swing_value
  let r = r + 1
end
alterparam side = 0

* REPORT
if failed = 0
  let error_low_mv = error_mv[0]
  let error_high_mv = error_mv[1]
  let vctrl_low_v = vctrl_v[0]
  let vctrl_high_v = vctrl_v[1]
  let vtune_error_mv = vecmax(error_mv)
  echo "error_from_0v_mv = $&error_low_mv"
  echo "error_from_vdd_mv = $&error_high_mv"
  echo "vctrl_from_0v_v = $&vctrl_low_v"
  echo "vctrl_from_vdd_v = $&vctrl_high_v"
  echo "vtune_error_mv = $&vtune_error_mv"
else
  echo "hold: a measure failed"
end
quit
.endc
.end
