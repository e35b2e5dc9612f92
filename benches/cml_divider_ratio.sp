Drawn second divider at fin, driven like the first divider's I outputs, fixed output loads
.include $ROOT/cells/cml_divider.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
idiv2 vdd ib 50u

* I OUTPUTS
* 0.44 V peak-to-peak a side, a little under the least I swing of the first divider in
* the divider bench with both dividers extracted (0.446 and 0.447 V at sf and ff, 1.62 V,
* 105 C, res and cap low, 5.1 GHz). The I waveform is close to a sine there. The mean is
* that of the I outputs.
vi_p i_p 0 dc {vdd-0.3} sin({vdd-0.3} 0.22 {fin} 0 0 0)
vi_n i_n 0 dc {vdd-0.3} sin({vdd-0.3} 0.22 {fin} 0 0 180)

* DIVIDER AND LOADS
* 10 fF a side stands for the converter's input (its 35 fF coupling cap in series with
* a 4 um gate) and 30 um of wire.
xdiv2 i_p i_n half_p half_n ib vdd 0 cml_divider
cload_p half_p 0 10f
cload_n half_n 0 10f

.ic v(half_p)={vdd} v(half_n)={vdd-0.75} v(xdiv2.slave_p)={vdd} v(xdiv2.slave_n)={vdd-0.75}
.tran 1p 28n 0 2p
.save v(i_p) v(i_n) v(half_p) v(half_n)

.control
set num_threads=1
run

* MEASURES
* Every measure starts from a sentinel, because a failed one keeps its old value.
let t_in_first = -1
let t_in_last = -1
let t_half_first = -1
let t_half_last = -1
let half_swing = -1
meas tran t_in_first when v(i_p)=v(i_n) rise=1 td=8n
meas tran t_in_last when v(i_p)=v(i_n) rise=41 td=8n
meas tran t_half_first when v(half_p)=v(half_n) rise=1 td=8n
meas tran t_half_last when v(half_p)=v(half_n) rise=21 td=8n
meas tran half_swing pp v(half_p) from=8n to=28n
if t_in_first > 0 and t_in_last > 0 and t_half_first > 0 and t_half_last > 0
  let ratio = (40 / (t_in_last - t_in_first)) / (20 / (t_half_last - t_half_first))
  echo "ratio = $&ratio"
else
  echo "divider crossing measure failed"
end
if half_swing > 0
  echo "half_swing_v = $&half_swing"
end
quit
.endc
.end
