Loop switch of vctrl_mux: on resistance from vctrl to vtune over 0.4 to 1.4 V with hold low

.param itest=5u

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CONTROL
* vctrl from the loop filter, vref_cal and hold as in the macro (1 kohm each), and a test current
* into vtune, where the varactor's gates draw no DC
vsource source 0 0.9
rsource source vctrl 1k
vcal cal 0 0.9
rcal cal vref_cal 1k
rhold hold vss 1k
itest 0 vtune {itest}
xmux vctrl vref_cal hold vtune vdd vss vctrl_mux

.control
set num_threads=1

* RUNS
* The test current flows one way and then the other, so that leakage into vtune cancels. At 5 uA
* the drop stays well below kT/q at -40 C, so the figure is the small-signal resistance, which
* 20 uA read 8 percent low at ss_cold. The peak near 0.94 V is narrow, hence the 10 mV steps.
alterparam itest=5u
reset
dc vsource 0.4 1.4 0.01
set forward = $curplot
alterparam itest=-5u
reset
dc vsource 0.4 1.4 0.01
set backward = $curplot

* REPORT
let drop_forward = {$forward}.v(vtune) - {$forward}.v(vctrl)
let drop_backward = {$backward}.v(vtune) - {$backward}.v(vctrl)
let r_on = (drop_forward - drop_backward) / 10e-6
if length(r_on) = 101
  let r_on_kohm = vecmax(r_on) / 1000
  let r_least_kohm = vecmin(r_on) / 1000
  echo "r_least_kohm = $&r_least_kohm"
  echo "r_on_kohm = $&r_on_kohm"
else
  echo "vctrl_mux_on: the sweep did not reach 1.4 V"
end
quit
.endc
.end
