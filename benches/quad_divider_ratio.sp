Drawn first divider at fin, 400 mV peak-to-peak differential, fixed output loads
.include $ROOT/cells/quad_divider.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iqdiv vdd ib 50u

* TANK SOURCE
vtank_p source_p 0 dc {vdd} sin({vdd} 0.1 {fin} 0 0 0)
vtank_n source_n 0 dc {vdd} sin({vdd} 0.1 {fin} 0 0 180)
rsource_p source_p tank_p 50
rsource_n source_n tank_n 50

* DIVIDER AND LOADS
* 35 fF a side stands for an output's real load: a buffer's input pair (10 um,
* about 18 fF with its Miller part), the next divider's 53 fF coupling cap in
* series with its clocked gate (about 9 fF) and 40 um of wire (6 fF).
xqdiv tank_p tank_n i_p i_n q_p q_n ib vdd 0 quad_divider
cload_ip i_p 0 35f
cload_in i_n 0 35f
cload_qp q_p 0 35f
cload_qn q_n 0 35f

.ic v(i_p)={vdd} v(i_n)={vdd-0.75} v(q_p)={vdd} v(q_n)={vdd-0.75}
.tran 1p 20n 0 2p
.save v(tank_p) v(tank_n) v(i_p) v(i_n)

.control
set num_threads=1
run

* MEASURES
* Every measure starts from a sentinel, because a failed one keeps its old value.
let t_in_first = -1
let t_in_last = -1
let t_i_first = -1
let t_i_last = -1
meas tran t_in_first when v(tank_p)=v(tank_n) rise=1 td=8n
meas tran t_in_last when v(tank_p)=v(tank_n) rise=41 td=8n
meas tran t_i_first when v(i_p)=v(i_n) rise=1 td=8n
meas tran t_i_last when v(i_p)=v(i_n) rise=21 td=8n
if t_in_first > 0 and t_in_last > 0 and t_i_first > 0 and t_i_last > 0
  let ratio = (40 / (t_in_last - t_in_first)) / (20 / (t_i_last - t_i_first))
  echo "ratio = $&ratio"
else
  echo "divider crossing measure failed"
end
quit
.endc
.end
