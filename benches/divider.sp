First divider at fin, 400 mV peak-to-peak differential, loaded by its next stages
.include $ROOT/cells/quad_divider.spice
.include $ROOT/cells/cml_divider.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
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
xc2c div2_p div2_n cmos ib_c2c vdd 0 cml_to_cmos
xdiv4 cmos clk_div vdd 0 tspc_div4

* Both latches of each divider start from a set state, so no run begins metastable.
.ic v(i_p)={vdd} v(i_n)={vdd-0.75} v(q_p)={vdd} v(q_n)={vdd-0.75}
+ v(div2_p)={vdd} v(div2_n)={vdd-0.75} v(xdiv2.slave_p)={vdd} v(xdiv2.slave_n)={vdd-0.75}

.tran 1p 24n 0 2p
.save v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
+ v(clk_div) v(half) i(vsupply)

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
meas tran t_div_first when v(clk_div)=v(half) rise=1 td=10n
meas tran t_div_last when v(clk_div)=v(half) rise=3 td=10n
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
    let clk_div_ratio = f_in * (t_div_last - t_div_first) / 2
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
* End here, because a batch run would otherwise repeat the .tran card.
quit
.endc
.end
