Phase-noise estimate at 1 MHz from 2.44 GHz, from .noise at the DC point with the tank equation
.include $ROOT/cells/lo_analog.spice
.include $ROOT/cells/quad_divider.spice
.include $ROOT/cells/cml_divider.spice
.include $ROOT/cells/cml_divider_dummy.spice
.options sparse

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias 50u
vlow low 0 0

* CONTROL
* The loop drives vctrl through the 10 kohm output of its filter, and the code
* bits come through the output resistance of their drivers. vref_cal comes
* through 50 kohm, whose thermal noise (29 nV/rtHz at 27 C) is the least that
* the datasheet lets vref_cal carry.
.param code=8 vt=0.9
vloop loop 0 {vt}
rloop loop vctrl 10k
vcal cal 0 0.9
rcal cal vref_cal 50k
rhold low hold 1k
venable high 0 {vdd}
ren high en 1k
vbit0 bit0 0 {vdd*(code - 2*floor(code/2))}
vbit1 bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit2 bit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbit3 bit3 0 {vdd*floor(code/8)}
rbit0 bit0 code0 1k
rbit1 bit1 code1 1k
rbit2 bit2 code2 1k
rbit3 bit3 code3 1k

* OSCILLATOR
xinductor tank_p tank_n vdd tank_inductor
xlo vdd 0 en ibias tank_p tank_n vctrl vref_cal hold code0 code1 code2 code3
+ i_p i_n q_p q_n clk_div lo_analog
ccounter clk_div 0 2f
cload_i_p i_p 0 100f
cload_i_n i_n 0 100f
cload_q_p q_p 0 100f
cload_q_n q_n 0 100f
idrive tank_n tank_p dc 0 ac 1

* PASSIVE TANK
* The same tank without the core gives the loss and the Q. It has its own
* sources, so that none of its noise reaches the oscillator.
vtune_passive tune_passive 0 {vt}
vcal_passive cal_passive 0 0.9
xinductor_passive passive_p passive_n vdd tank_inductor
xvaractor_passive passive_p passive_n tune_passive cal_passive vdd vdd 0 varactor
xarray_passive passive_p passive_n pbit0 pbit1 pbit2 pbit3 vdd vdd 0 cap_array
vpbit0 pbit0 0 {vdd*(code - 2*floor(code/2))}
vpbit1 pbit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vpbit2 pbit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vpbit3 pbit3 0 {vdd*floor(code/8)}
xqdiv_passive passive_p passive_n pip pin pqp pqn ib_passive vdd 0 quad_divider
xw_passive_p passive_p 0 wire len=60
xw_passive_n passive_n 0 wire len=60
ipassive vdd ib_passive 50u
idrive_passive passive_n passive_p dc 0 ac 1

* START
* A 50 mV kick starts the tank deterministically, and the dividers start set.
.ic v(tank_p)={vdd+0.05} v(tank_n)={vdd-0.05}
+ v(xlo.ip)={vdd} v(xlo.in)={vdd-0.75} v(xlo.qp)={vdd} v(xlo.qn)={vdd-0.75}
+ v(xlo.half_p)={vdd} v(xlo.half_n)={vdd-0.75}

.tran 2p 8n 4n 4p
.meas tran tank_swing pp v(tank_p) from=5n to=8n

.control
set num_threads=1
set resultplot = $curplot
let target = 4.88e9

* SEARCH
* Stage 0 tries the code bits from the MSB at 0.9 V and keeps the highest
* code still at or above the target, as the band search does. Stage 1 counts
* code 0 when every bit was rejected. Stage 2 takes the kept code to 1.4 V and
* stages 3 and 4 are secant steps on the control voltage. The last two points
* give the local KVCO.
let stage = 0
let step = 8
let code = 0
let point_code = 8
let point_vt = 0.9
let f_kept = -1
let v_low = 0.9
let f_low = -1
let v_high = 1.4
let f_high = -1
let amplitude = -1
let failed = 0
let runs = 0
while runs < 12
  alterparam code = $&point_code
  alterparam vt = $&point_vt
  reset
  save v(tank_p) v(tank_n)
  tran 2p 8n 4n 4p
  let runs = runs + 1
  let differential = v(tank_p) - v(tank_n)
  let t_start = -1
  let t_stop = -1
  meas tran t_start when differential=0 rise=2
  meas tran t_stop when differential=0 rise=12
  let f_point = -1
  if t_start > 0
    if t_stop > t_start
      let f_point = 10 / (t_stop - t_start)
    end
  end
  let swing = (vecmax(differential) - vecmin(differential)) / 2
  set value = "$&f_point"
  set peak = "$&swing"
  set spent = $curplot
  setplot $resultplot
  destroy $spent
  let f_point = $value
  if f_point < 0
    echo "phase_noise: no oscillation measured at code $&point_code, $&point_vt V"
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
    else
      let stage = 1
      if f_kept > 0
        let stage = 2
        let f_low = f_kept
        let point_code = code
        let point_vt = 1.4
      else
        let point_code = 0
      end
    end
    continue
  end
  if stage = 1
    let code = 0
    let f_kept = f_point
    let f_low = f_point
    let stage = 2
    let point_vt = 1.4
    continue
  end
  if stage = 2
    let f_high = f_point
    if f_high >= target
      echo "phase_noise: code $&code stays above the target at 1.4 V"
      let failed = 1
      break
    end
  end
  if stage > 2
    if f_point >= target
      let v_low = point_vt
      let f_low = f_point
    else
      let v_high = point_vt
      let f_high = f_point
    end
  end
  if stage = 4
    let amplitude = $peak
    break
  end
  let stage = stage + 1
  let point_vt = v_low + (f_low - target) * (v_high - v_low) / (f_low - f_high)
end

if failed = 0
  if amplitude > 0
    let f0 = f_point
    let v_tune = point_vt
    let kvco = (f_low - f_high) / (v_high - v_low)

    * TANK ADMITTANCE
    let f_below = f0 - 10e6
    let f_above = f0 + 10e6
    save all
    ac lin 3 $&f_below $&f_above
    let y_passive = 1 / (v(passive_p) - v(passive_n))
    let z_total = v(tank_p) - v(tank_n)
    let conductance = real(y_passive[1])
    let slope = (imag(y_passive[2]) - imag(y_passive[0])) / 20e6
    let tank_resistance = 1 / conductance
    let q_tank = f0 / 2 * slope / conductance
    let z_magnitude = abs(z_total[1])
    set value = "$&tank_resistance"
    set quality = "$&q_tank"
    set impedance = "$&z_magnitude"
    setplot $resultplot
    let tank_resistance = $value
    let q_tank = $quality
    let z_magnitude = $impedance

    * NOISE AT THE DC POINT
    * Sparse solver (.options sparse), because KLU gives wrong .noise results.
    let f_noise = f0 + 1e6
    noise v(tank_p, tank_n) idrive lin 2 $&f0 $&f_noise
    setplot previous
    let density = onoise_spectrum[0]
    set tank_density = "$&density"
    noise v(xlo.vtune) idrive lin 2 1e6 2e6
    setplot previous
    let density = onoise_spectrum[0]
    set tune_density = "$&density"
    * The follower's gbias carries what both gates share (vref_cal, the filter,
    * the follower and its load), and the difference of the gates what each
    * gate's own resistor adds.
    noise v(xlo.xvar.gbias) idrive lin 2 1e6 2e6
    setplot previous
    let density = onoise_spectrum[0]
    set common_density = "$&density"
    noise v(xlo.xvar.gate_p, xlo.xvar.gate_n) idrive lin 2 1e6 2e6
    setplot previous
    let density = onoise_spectrum[0]
    set differential_density = "$&density"
    setplot $resultplot
    let noise_current = $tank_density / z_magnitude
    let tune_noise = $tune_density
    let gate_common_noise = $common_density
    let gate_differential_noise = $differential_density

    echo "pn_code = $&code"
    echo "pn_vtune_v = $&v_tune"
    echo "pn_f0_hz = $&f0"
    echo "pn_amplitude_v = $&amplitude"
    echo "pn_kvco_hz_per_v = $&kvco"
    echo "pn_tank_resistance_ohm = $&tank_resistance"
    echo "pn_q_tank = $&q_tank"
    echo "pn_noise_current_a = $&noise_current"
    echo "pn_tune_noise_v = $&tune_noise"
    echo "pn_gate_common_noise_v = $&gate_common_noise"
    echo "pn_gate_differential_noise_v = $&gate_differential_noise"
  end
end
* End here, because a batch run would otherwise repeat the .tran card.
quit
.endc
.end
