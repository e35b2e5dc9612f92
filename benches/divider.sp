First divider at fin, 400 mV peak-to-peak differential, loaded by its next stages
.include $ROOT/cells/quad_divider.spice
.include $ROOT/cells/cml_divider.spice
.include $ROOT/cells/cml_divider_dummy.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
vreference half 0 {vdd/2}
iqdiv vdd ib_qdiv 50u
ibufi vdd ib_bufi 50u
ibufq vdd ib_bufq 50u
idiv2 vdd ib_div2 50u
idummy vdd ib_dummy 50u
ic2c vdd ib_c2c 50u

* TANK SOURCE
* The tank common mode is vdd, so the sine is centred there.
vtank_p source_p 0 dc {vdd} sin({vdd} 0.1 {fin} 0 0 0)
vtank_n source_n 0 dc {vdd} sin({vdd} 0.1 {fin} 0 0 180)
rsource_p source_p tank_p 50
rsource_n source_n tank_n 50

* FIRST DIVIDER
xqdiv tank_p tank_n i_p i_n q_p q_n ib_qdiv vdd 0 quad_divider

* OUTPUT WIRING
* The top level's estimated runs from the divider to its next stages, as in lo_analog.
xw_i_p i_p 0 wire len=40
xw_i_n i_n 0 wire len=40
xw_q_p q_p 0 wire len=40
xw_q_n q_n 0 wire len=40

* BUFFERS
xbufi i_p i_n lo_i_p lo_i_n ib_bufi vdd 0 lo_buffer
xbufq q_p q_n lo_q_p lo_q_n ib_bufq vdd 0 lo_buffer
cload_i_p lo_i_p 0 100f
cload_i_n lo_i_n 0 100f
cload_q_p lo_q_p 0 100f
cload_q_n lo_q_n 0 100f

* COUNTER CLOCK CHAIN
xdiv2 i_p i_n div2_p div2_n ib_div2 vdd 0 cml_divider
xdummy q_p q_n ib_dummy vdd 0 cml_divider_dummy
xc2c div2_p div2_n cmos ib_c2c vdd vdd vss cml_to_cmos
xdiv4 cmos clk_div vdd vdd vss tspc_div4
ccounter clk_div vss 2f   ; counter clock pin

* Both latches of each divider start from a set state, so no run begins metastable.
.ic v(i_p)={vdd} v(i_n)={vdd-0.75} v(q_p)={vdd} v(q_n)={vdd-0.75}
+ v(div2_p)={vdd} v(div2_n)={vdd-0.75} v(xdiv2.slave_p)={vdd} v(xdiv2.slave_n)={vdd-0.75}

* clk_div is read from 24 ns, after the divide-by-4's floor has settled (it rises to about 0.2 V by
* 25 ns at ss_cold, and the first two clk_div periods read up to 16.11 before it has).
.tran 1p 44n 0 2p
.save v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
+ v(clk_div) v(half) i(vsupply)
+ v(vdd) v(vss) v(xc2c.floor) v(xdiv4.floor) v(cmos) v(xc2c.stage) v(xc2c.middle) v(xc2c.mirror) v(xc2c.tail) v(xc2c.tail_gate)
+ v(xc2c.gate_p) v(xc2c.gate_n) v(xdiv4.half) v(xdiv4.knee)
+ v(xdiv4.xfirst.clock_n) v(xdiv4.xfirst.clock_p) v(xdiv4.xfirst.master) v(xdiv4.xfirst.master_b)
+ v(xdiv4.xfirst.master_keep) v(xdiv4.xfirst.slave) v(xdiv4.xfirst.slave_b) v(xdiv4.xfirst.slave_keep)
+ v(xdiv4.xsecond.clock_n) v(xdiv4.xsecond.clock_p) v(xdiv4.xsecond.master) v(xdiv4.xsecond.master_b)
+ v(xdiv4.xsecond.master_keep) v(xdiv4.xsecond.slave) v(xdiv4.xsecond.slave_b) v(xdiv4.xsecond.slave_keep)

.control
set num_threads=1
run

* MEASURES
* Every measure starts from a sentinel, because a failed one keeps its old value.
let t_in_first = -1
let t_in_last = -1
let t_i_first = -1
let t_i_last = -1
let t_lo_i = -1
let t_lo_q = -1
let t_div_first = -1
let t_div_last = -1
let supply = 0
let i_swing = -1
let lo_swing = -1
meas tran t_in_first when v(tank_p)=v(tank_n) rise=1 td=10n
meas tran t_in_last when v(tank_p)=v(tank_n) rise=49 td=10n
meas tran t_i_first when v(i_p)=v(i_n) rise=1 td=10n
meas tran t_i_last when v(i_p)=v(i_n) rise=25 td=10n
meas tran t_lo_i when v(lo_i_p)=v(lo_i_n) rise=2 td=10n
meas tran t_lo_q when v(lo_q_p)=v(lo_q_n) rise=1 from=t_lo_i
meas tran t_div_first when v(clk_div)=v(half) rise=1 td=24n
meas tran t_div_last when v(clk_div)=v(half) rise=5 td=24n
meas tran supply avg i(vsupply) from=10n to=24n
meas tran i_swing pp v(i_p) from=14n to=24n
meas tran lo_swing pp v(lo_i_p) from=14n to=24n

* FIGURES
if t_in_first > 0 and t_in_last > 0 and t_i_first > 0 and t_i_last > 0
  let f_in = 48 / (t_in_last - t_in_first)
  let f_i = 24 / (t_i_last - t_i_first)
  let ratio = f_in / f_i
  let fout_ghz = f_i / 1e9
  echo "ratio = $&ratio"
  echo "fout_ghz = $&fout_ghz"
  if t_lo_i > 0 and t_lo_q > 0
    let delay_deg = (t_lo_q - t_lo_i) * f_i * 360
    let iq_skew_deg = delay_deg - 90
    echo "iq_skew_deg = $&iq_skew_deg"
  else
    echo "buffer crossing measure failed"
  end
  if t_div_first > 0 and t_div_last > 0
    let clk_div_ratio = f_in * (t_div_last - t_div_first) / 4
    echo "clk_div_ratio = $&clk_div_ratio"
  else
    echo "clk_div measure failed"
  end
else
  echo "divider crossing measure failed"
end
if i_swing > 0 and lo_swing > 0
  echo "i_swing_v = $&i_swing"
  echo "lo_swing_v = $&lo_swing"
end
if supply < 0
  let supply_ma = -supply * 1e3
  echo "supply_ma = $&supply_ma"
end

* CHAIN DEVICES
* Name, group, drain, gate and source of every device of the counter clock chain: 0 the
* converter's inverters and the divide-by-4, which the figure judges, and 1 the converter's
* pair, mirror and bias, which are only reported. Every nfet has its body at vss and every pfet at
* vdd. The inverter nfets of group 0 have their sources on their cell's floor.
set dev = ( c2c.inv1_n 0 xc2c.middle xc2c.stage xc2c.floor )
set dev = ( $dev c2c.inv1_p 0 xc2c.middle xc2c.stage vdd )
set dev = ( $dev c2c.inv2_n 0 cmos xc2c.middle xc2c.floor )
set dev = ( $dev c2c.inv2_p 0 cmos xc2c.middle vdd )
set dev = ( $dev div4.bleed_diode 0 xdiv4.knee xdiv4.knee vdd )
set dev = ( $dev c2c.pair_p 1 xc2c.mirror xc2c.gate_p xc2c.tail )
set dev = ( $dev c2c.pair_n 1 xc2c.stage xc2c.gate_n xc2c.tail )
set dev = ( $dev c2c.mirror_in 1 xc2c.mirror xc2c.mirror vdd )
set dev = ( $dev c2c.mirror_out 1 xc2c.stage xc2c.mirror vdd )
set dev = ( $dev c2c.tail 1 xc2c.tail xc2c.tail_gate vss )
set dev = ( $dev c2c.diode 1 xc2c.tail_gate xc2c.tail_gate vss )
set dev = ( $dev first.clock_n_n 0 xdiv4.xfirst.clock_n cmos xdiv4.floor )
set dev = ( $dev first.clock_n_p 0 xdiv4.xfirst.clock_n cmos vdd )
set dev = ( $dev first.clock_p_n 0 xdiv4.xfirst.clock_p xdiv4.xfirst.clock_n xdiv4.floor )
set dev = ( $dev first.clock_p_p 0 xdiv4.xfirst.clock_p xdiv4.xfirst.clock_n vdd )
set dev = ( $dev first.master_pass_n 0 xdiv4.xfirst.master xdiv4.xfirst.clock_n xdiv4.half )
set dev = ( $dev first.master_pass_p 0 xdiv4.xfirst.master xdiv4.xfirst.clock_p xdiv4.half )
set dev = ( $dev first.master_inv_n 0 xdiv4.xfirst.master_b xdiv4.xfirst.master xdiv4.floor )
set dev = ( $dev first.master_inv_p 0 xdiv4.xfirst.master_b xdiv4.xfirst.master vdd )
set dev = ( $dev first.master_keep_inv_n 0 xdiv4.xfirst.master_keep xdiv4.xfirst.master_b xdiv4.floor )
set dev = ( $dev first.master_keep_inv_p 0 xdiv4.xfirst.master_keep xdiv4.xfirst.master_b vdd )
set dev = ( $dev first.master_keep_n 0 xdiv4.xfirst.master xdiv4.xfirst.clock_p xdiv4.xfirst.master_keep )
set dev = ( $dev first.master_keep_p 0 xdiv4.xfirst.master xdiv4.xfirst.clock_n xdiv4.xfirst.master_keep )
set dev = ( $dev first.slave_pass_n 0 xdiv4.xfirst.slave xdiv4.xfirst.clock_p xdiv4.xfirst.master_b )
set dev = ( $dev first.slave_pass_p 0 xdiv4.xfirst.slave xdiv4.xfirst.clock_n xdiv4.xfirst.master_b )
set dev = ( $dev first.slave_inv_n 0 xdiv4.xfirst.slave_b xdiv4.xfirst.slave xdiv4.floor )
set dev = ( $dev first.slave_inv_p 0 xdiv4.xfirst.slave_b xdiv4.xfirst.slave vdd )
set dev = ( $dev first.slave_keep_inv_n 0 xdiv4.xfirst.slave_keep xdiv4.xfirst.slave_b xdiv4.floor )
set dev = ( $dev first.slave_keep_inv_p 0 xdiv4.xfirst.slave_keep xdiv4.xfirst.slave_b vdd )
set dev = ( $dev first.slave_keep_n 0 xdiv4.xfirst.slave xdiv4.xfirst.clock_n xdiv4.xfirst.slave_keep )
set dev = ( $dev first.slave_keep_p 0 xdiv4.xfirst.slave xdiv4.xfirst.clock_p xdiv4.xfirst.slave_keep )
set dev = ( $dev first.out_n 0 xdiv4.half xdiv4.xfirst.slave_b xdiv4.floor )
set dev = ( $dev first.out_p 0 xdiv4.half xdiv4.xfirst.slave_b vdd )
set dev = ( $dev second.clock_n_n 0 xdiv4.xsecond.clock_n xdiv4.half xdiv4.floor )
set dev = ( $dev second.clock_n_p 0 xdiv4.xsecond.clock_n xdiv4.half vdd )
set dev = ( $dev second.clock_p_n 0 xdiv4.xsecond.clock_p xdiv4.xsecond.clock_n xdiv4.floor )
set dev = ( $dev second.clock_p_p 0 xdiv4.xsecond.clock_p xdiv4.xsecond.clock_n vdd )
set dev = ( $dev second.master_pass_n 0 xdiv4.xsecond.master xdiv4.xsecond.clock_n clk_div )
set dev = ( $dev second.master_pass_p 0 xdiv4.xsecond.master xdiv4.xsecond.clock_p clk_div )
set dev = ( $dev second.master_inv_n 0 xdiv4.xsecond.master_b xdiv4.xsecond.master xdiv4.floor )
set dev = ( $dev second.master_inv_p 0 xdiv4.xsecond.master_b xdiv4.xsecond.master vdd )
set dev = ( $dev second.master_keep_inv_n 0 xdiv4.xsecond.master_keep xdiv4.xsecond.master_b xdiv4.floor )
set dev = ( $dev second.master_keep_inv_p 0 xdiv4.xsecond.master_keep xdiv4.xsecond.master_b vdd )
set dev = ( $dev second.master_keep_n 0 xdiv4.xsecond.master xdiv4.xsecond.clock_p xdiv4.xsecond.master_keep )
set dev = ( $dev second.master_keep_p 0 xdiv4.xsecond.master xdiv4.xsecond.clock_n xdiv4.xsecond.master_keep )
set dev = ( $dev second.slave_pass_n 0 xdiv4.xsecond.slave xdiv4.xsecond.clock_p xdiv4.xsecond.master_b )
set dev = ( $dev second.slave_pass_p 0 xdiv4.xsecond.slave xdiv4.xsecond.clock_n xdiv4.xsecond.master_b )
set dev = ( $dev second.slave_inv_n 0 xdiv4.xsecond.slave_b xdiv4.xsecond.slave xdiv4.floor )
set dev = ( $dev second.slave_inv_p 0 xdiv4.xsecond.slave_b xdiv4.xsecond.slave vdd )
set dev = ( $dev second.slave_keep_inv_n 0 xdiv4.xsecond.slave_keep xdiv4.xsecond.slave_b xdiv4.floor )
set dev = ( $dev second.slave_keep_inv_p 0 xdiv4.xsecond.slave_keep xdiv4.xsecond.slave_b vdd )
set dev = ( $dev second.slave_keep_n 0 xdiv4.xsecond.slave xdiv4.xsecond.clock_n xdiv4.xsecond.slave_keep )
set dev = ( $dev second.slave_keep_p 0 xdiv4.xsecond.slave xdiv4.xsecond.clock_p xdiv4.xsecond.slave_keep )
set dev = ( $dev second.out_n 0 clk_div xdiv4.xsecond.slave_b xdiv4.floor )
set dev = ( $dev second.out_p 0 clk_div xdiv4.xsecond.slave_b vdd )

* CHAIN STRESS
* Peaks over the settled part, after 10 ns, from node differences. The floors move with the chain's
* own current and settle within the first 10 ns, which are reported apart.
let settled = time gt 10e-9
let starting = 1 - settled
let chain_worst = 0
let start_worst = 0
let front_worst = 0
set chain_name = none
set chain_kind = none
set front_name = none
let count = $#dev / 5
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
  let vgs = vecmax(abs(v($ng) - v($ns)) * settled)
  let vgd = vecmax(abs(v($ng) - v($nd)) * settled)
  let vds = vecmax(abs(v($nd) - v($ns)) * settled)
  echo "chain: $n vgs $&vgs vgd $&vgd vds $&vds"
  if $r = 0
    let start_peak = max(max(vecmax(abs(v($ng) - v($ns)) * starting), vecmax(abs(v($ng) - v($nd)) * starting)), vecmax(abs(v($nd) - v($ns)) * starting))
    let start_worst = max(start_worst, start_peak)
    if vgs > chain_worst
      let chain_worst = vgs
      set chain_name = $n
      set chain_kind = vgs
    end
    if vgd > chain_worst
      let chain_worst = vgd
      set chain_name = $n
      set chain_kind = vgd
    end
    if vds > chain_worst
      let chain_worst = vds
      set chain_name = $n
      set chain_kind = vds
    end
  else
    let device_peak = max(max(vgs, vgd), vds)
    if device_peak > front_worst
      let front_worst = device_peak
      set front_name = $n
    end
  end
  let i = i + 1
end

* CLOCK EDGES
* 20 to 80 percent of the settled swing at the counter pin, for the record
let clock_low = vecmin(v(clk_div) * settled + vecmax(v(clk_div)) * starting)
let clock_high = vecmax(v(clk_div) * settled)
let level_low = clock_low + 0.2 * (clock_high - clock_low)
let level_high = clock_low + 0.8 * (clock_high - clock_low)
let t_clk_low = -1
let t_clk_high = -1
let t_clk_top = -1
let t_clk_bottom = -1
meas tran t_clk_low when v(clk_div)=level_low rise=1 td=12n
meas tran t_clk_high when v(clk_div)=level_high rise=1 from=t_clk_low
meas tran t_clk_top when v(clk_div)=level_high fall=1 td=12n
meas tran t_clk_bottom when v(clk_div)=level_low fall=1 from=t_clk_top
if t_clk_high > t_clk_low and t_clk_low > 0 and t_clk_bottom > t_clk_top and t_clk_top > 0
  let rise_ps = (t_clk_high - t_clk_low) * 1e12
  let fall_ps = (t_clk_bottom - t_clk_top) * 1e12
  echo "chain: clk_div from $&clock_low to $&clock_high V, rise $&rise_ps ps, fall $&fall_ps ps"
else
  echo "chain: clk_div edge measure failed"
end

* FLOORS
let floor_start = -1
let floor_mean = -1
let floor_late = -1
let converter_floor = -1
meas tran floor_start avg v(xdiv4.floor) from=10n to=12n
meas tran floor_late avg v(xdiv4.floor) from=22n to=24n
meas tran floor_mean avg v(xdiv4.floor) from=10n to=24n
meas tran converter_floor avg v(xc2c.floor) from=10n to=24n
let floor_low = vecmin(v(xdiv4.floor) * settled + vecmax(v(xdiv4.floor)) * starting)
let floor_high = vecmax(v(xdiv4.floor) * settled)
echo "chain: divider floor $&floor_mean V (10 to 12 ns $&floor_start, 22 to 24 ns $&floor_late, from $&floor_low to $&floor_high), converter floor $&converter_floor V"

* The worst is rounded to 0.1 mV, as in the stress bench, because a static gate sees vdd itself.
* A chain that stopped would pass with no stress at all, so the figure needs clk_div edges.
let chain_rounded = floor(chain_worst*1e4 + 0.5)/1e4
echo "chain: worst device $chain_name, $chain_kind, $&chain_worst V"
echo "chain: converter pair, mirror and bias peak $&front_worst V at $front_name"
echo "chain: peak before 10 ns $&start_worst V"
if t_div_first > 0 and t_div_last > 0
  echo "chain_peak_v = $&chain_rounded"
else
  echo "chain: clk_div did not toggle, no stress figure"
end

* End here, because a batch run would otherwise repeat the .tran card.
quit
.endc
.end
