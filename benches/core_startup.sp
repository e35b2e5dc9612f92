start-up margin of the core on a fixed code-15 tank

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0
ivco vdd ib 50u

* TANK
* The tank inductor's own model (0.96 nH and 3.68 ohm a half, Q = 8 at 4.88 GHz), written out so
* that the core is the only cell of the deck.
* The fixed capacitor puts the resonance near 4.0 GHz, where the loaded tank sits at code 15 and
* 1.4 V; the resistor stands for the array, varactor and divider losses there (0.75 of 6.8 mS).
lp tank_p loss_p 0.96n
rp loss_p vdd 3.68
ln tank_n loss_n 0.96n
rn loss_n vdd 3.68
ctank tank_p tank_n 0.68p
rtank tank_p tank_n 2.7k
xcore tank_p tank_n ib vdd vss vco_core
idrive tank_n tank_p dc 0 ac 1

* PASSIVE TANK
lp_passive passive_p passive_loss_p 0.96n
rp_passive passive_loss_p vdd 3.68
ln_passive passive_n passive_loss_n 0.96n
rn_passive passive_loss_n vdd 3.68
ctank_passive passive_p passive_n 0.68p
rtank_passive passive_p passive_n 2.7k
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

* single-ended figures at the resonance of the whole tank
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
    echo "core_startup: the core shows no negative conductance"
  end
else
  echo "core_startup: no resonance found"
end
.endc
.end
