start-up margin of the loaded tank
.include $ROOT/cells/quad_divider.spice

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
vground vss 0 0
vtune vtune 0 1.4
vcal cal 0 0.9
rcal cal vref_cal 1k
vcode code 0 {vdd}

* OSCILLATOR
* code 15 at 1.4 V, with the core
xinductor tank_p tank_n vdd tank_inductor
xcore tank_p tank_n ib_vco vdd vss vco_core
xvaractor tank_p tank_n vtune vref_cal vdd vdd vss varactor
xarray tank_p tank_n code code code code vdd vdd vss cap_array
xqdiv tank_p tank_n ip in qp qn ib_qdiv vdd vss quad_divider
xw_tank_p tank_p vss wire len=60
xw_tank_n tank_n vss wire len=60
ivco vdd ib_vco 50u
iqdiv vdd ib_qdiv 50u
idrive tank_n tank_p dc 0 ac 1

* PASSIVE TANK
* The same tank without the core, so that the core's admittance is the difference of the two.
xinductor_passive passive_p passive_n vdd tank_inductor
xvaractor_passive passive_p passive_n vtune vref_cal vdd vdd vss varactor
xarray_passive passive_p passive_n code code code code vdd vdd vss cap_array
xqdiv_passive passive_p passive_n passive_ip passive_in passive_qp passive_qn ib_passive vdd vss quad_divider
xw_passive_p passive_p vss wire len=60
xw_passive_n passive_n vss wire len=60
ipassive vdd ib_passive 50u
idrive_passive passive_n passive_p dc 0 ac 1

.ac lin 801 3.0g 6.0g

.control
set num_threads=1
run
let y_total = 1/(v(tank_p) - v(tank_n))
let y_passive = 1/(v(passive_p) - v(passive_n))
let b_total = imag(y_total)
let g_core = real(y_total - y_passive)
let g_tank = real(y_passive)

* at the resonance of the whole tank, single-ended figures (twice the differential admittance)
let f_run = -1
let g_core_run = 0
let g_tank_run = 0
meas ac f_run when b_total=0 rise=1
if f_run > 0
  meas ac g_core_run find g_core at=f_run
  meas ac g_tank_run find g_tank at=f_run
end
if g_tank_run > 0
  if g_core_run < 0
    let margin = -g_core_run/g_tank_run
    let f_ghz = f_run/1e9
    let loss_ms = 2e3*g_tank_run
    let core_ms = 2e3*g_core_run
    echo "startup_freq_ghz = $&f_ghz"
    echo "tank_loss_ms = $&loss_ms"
    echo "core_conductance_ms = $&core_ms"
    echo "margin = $&margin"
  else
    echo "startup: the core shows no negative conductance"
  end
else
  echo "startup: no resonance found"
end
.endc
.end
