Tuning-port settling: VCO frequency after a 50 mV step of vctrl through vctrl_mux
.include $ROOT/cells/quad_divider.spice

.param code=8 vstep=0.9 dstep=0

* TIMING
* The step comes 60 ns after the kick, when the varactor gates (about 12 ns), the array's off
* plates (16 to 20 ns) and vtune have settled from the operating point. The core's bias filter
* (about 0.4 us) still drifts by up to 26 MHz/us, more than a small step moves the VCO, so each point
* runs twice, without and with the step, and the change is the difference of the two. The source
* has the same breakpoints in both runs, so they take the same time steps up to the step.
.param t_step=60n t_stop=160n
.csparam t_step = {t_step}
.csparam t_stop = {t_stop}

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CONTROL
* vctrl from 1 kohm with a 100 ps edge, vref_cal from 1 kohm as in the macro, hold low through 1 kohm
vsource source 0 pwl(0 {vstep} {t_step} {vstep} {t_step+100p} {vstep+dstep})
rsource source vctrl 1k
vcal cal 0 0.9
rcal cal vref_cal 1k
rhold hold vss 1k
xmux vctrl vref_cal hold vtune vdd vss vctrl_mux

* TANK AND LOAD
* as in loaded_tank, with vtune from the mux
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

* START-UP KICK
ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)

.control
set num_threads=1
set resultplot = $curplot

* Vectors made here, in the constant plot, keep what each run writes into them.
let failed = 0
let t_first = t_step - 10e-9
let t_last = t_stop - 3e-9
let windows = floor((t_last - t_first) / 1e-9)
let w_time = vector(windows) * 0
let w_freq = vector(windows) * 0
let ref_freq = vector(windows) * 0
let q_step = 0
let m_total = 0
let run_step = vector(2) * 0.05

* RUNS
* Ten cycles (about 2 ns) a window, a window every 1 ns. Each reading is dated at its window's end,
* so a settling time read from them is never early. The port's charge is taken from the stepped run.
let r = 0
while r < 2
  let dstep_value = run_step[r]
  alterparam dstep = $&dstep_value
  reset
  save v(tank_p) v(tank_n) i(vsource)
  tran 1p $&t_stop 0 4p
  let vd = v(tank_p) - v(tank_n)
  let k = 0
  while k < windows
    let t_from = t_first + k * 1e-9
    let w_start = -1
    let w_period = -1
    meas tran w_start when vd=0 rise=1 td=$&t_from
    meas tran w_period trig vd val=0 rise=1 td=$&t_from targ vd val=0 rise=11 td=$&t_from
    if w_start < 0
      let failed = 1
      break
    end
    if w_period <= 0
      let failed = 1
      break
    end
    let w_time[k] = w_start + w_period
    let w_freq[k] = 10 / w_period
    let k = k + 1
  end
  if r = 0
    let ref_freq = w_freq
  else
    let i_port = -i(vsource)
    let t_quiet = t_step - 10e-9
    let i_before = 1
    let q_port = 0
    let m_port = 0
    meas tran i_before avg i_port from=$&t_quiet to=$&t_step
    meas tran q_port integ i_port from=$&t_step to=$&t_stop
    let t_rel = time - t_step
    let i_moment = (i_port - i_before) * t_rel
    meas tran m_port integ i_moment from=$&t_step to=$&t_stop
    let q_step = q_port - i_before * (t_stop - t_step)
    let m_total = m_port
  end
  let r = r + 1
end
alterparam dstep = 0
setplot $resultplot

* CHANGE
* final change from the last 20 ns, and the part still to come after 70 to 80 ns past the step
let change = w_freq - ref_freq
let n_before = 0
let s_before = 0
let n_end = 0
let s_end = 0
let n_mid = 0
let s_mid = 0
let k = 0
while k < windows
  if w_time[k] < t_step
    let n_before = n_before + 1
    let s_before = s_before + abs(change[k])
  end
  if w_time[k] > t_stop - 20e-9
    let n_end = n_end + 1
    let s_end = s_end + change[k]
  end
  if w_time[k] > t_step + 70e-9
    if w_time[k] < t_step + 80e-9
      let n_mid = n_mid + 1
      let s_mid = s_mid + change[k]
    end
  end
  let k = k + 1
end
if n_end < 5
  let failed = 1
  let n_end = 1
end
if n_mid < 5
  let failed = 1
  let n_mid = 1
end
let final = s_end / n_end
if abs(final) < 0.1e6
  echo "tuning_port: the step moved the VCO by less than 0.1 MHz"
  let failed = 1
  let final = 1
end
let tail_pct = 100 * (final - s_mid / n_mid) / final

* SETTLING
* the reading after the last one short of 90 percent of the final change
let settle = 0
let k = 0
while k < windows
  if w_time[k] > t_step
    if abs(change[k]) < 0.9 * abs(final)
      let settle = w_time[k] - t_step
    end
  end
  let k = k + 1
end
let settle_ns = (settle + 1e-9) * 1e9
let f_before_mhz = ref_freq[0] / 1e6
let step_change_mhz = final / 1e6
let before_step_mhz = s_before / max(n_before, 1) / 1e6

* REPORT
* The port's capacitance is the step's charge over 50 mV, and its series resistance the first moment
* of the charging current over that charge, less the source's 1 kohm, over the capacitance.
if failed = 0
  echo "f_before_mhz = $&f_before_mhz"
  echo "before_step_mhz = $&before_step_mhz"
  echo "step_change_mhz = $&step_change_mhz"
  echo "tail_pct = $&tail_pct"
  if q_step > 0
    if m_total > 0
      let port_c_pf = q_step / 0.05 * 1e12
      let port_tau_ns = m_total / q_step * 1e9
      let port_r_ohm = (m_total / q_step) / (q_step / 0.05) - 1000
      echo "port_c_pf = $&port_c_pf"
      echo "port_tau_ns = $&port_tau_ns"
      echo "port_r_ohm = $&port_r_ohm"
    end
  end
  echo "settle_ns = $&settle_ns"
else
  echo "tuning_port: a frequency measure failed"
end
quit
.endc
.end
