I/Q phase error of the VCO core, quadrature divider and buffers at the 100 fF loads
.include $ROOT/cells/lo_analog.spice
.include $ROOT/cells/quad_divider.spice
.include $ROOT/cells/cml_divider.spice
.include $ROOT/cells/cml_divider_dummy.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias 50u

* TANK
xinductor tank_p tank_n vdd tank_inductor

* CONTROL
* Code 8 at 0.9 V, the middle of the band. Static inputs come through the
* output resistance of the cells that drive them.
vloop loop 0 0.9
rloop loop vctrl 10k
vcal cal 0 0.9
rcal cal vref_cal 1k
vhigh high 0 {vdd}
vlow low 0 0
rbit0 low code0 1k
rbit1 low code1 1k
rbit2 low code2 1k
rbit3 high code3 1k
rhold low hold 1k
ren high en 1k

* MACRO
xlo vdd 0 en ibias tank_p tank_n vctrl vref_cal hold code0 code1 code2 code3
+ i_p i_n q_p q_n clk_div lo_analog
ccounter clk_div 0 2f

* MIXER LOADS
cload_i_p i_p 0 100f
cload_i_n i_n 0 100f
cload_q_p q_p 0 100f
cload_q_n q_n 0 100f

* START
.ic v(tank_p)={vdd+0.05} v(tank_n)={vdd-0.05}
+ v(xlo.ip)={vdd} v(xlo.in)={vdd-0.75} v(xlo.qp)={vdd} v(xlo.qn)={vdd-0.75}
+ v(xlo.half_p)={vdd} v(xlo.half_n)={vdd-0.75}

.tran 2p 24n 14n 4p
.save v(i_p) v(i_n) v(q_p) v(q_n)
.meas tran i_swing pp v(i_p) from=16n to=24n

.control
set num_threads=1
run
linearize v(i_p) v(i_n) v(q_p) v(q_n)
wrdata quadrature_iq.txt v(i_p) v(i_n) v(q_p) v(q_n)
* End here, because a batch run would otherwise repeat the .tran card.
quit
.endc
.end
