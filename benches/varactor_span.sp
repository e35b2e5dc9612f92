varactor differential capacitance at 4.9 GHz, 0.4 and 1.4 V

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 0.9

* VARACTORS
* The tank nodes sit at vdd as in the VCO; a 1 A differential AC current gives the admittance.
xlow p_low n_low tune_low vref vdd vdd vss varactor
xhigh p_high n_high tune_high vref vdd vdd vss varactor
vtune_low tune_low 0 0.4
vtune_high tune_high 0 1.4
vbias bias 0 {vdd}
lbias_low_p bias p_low 1
lbias_low_n bias n_low 1
lbias_high_p bias p_high 1
lbias_high_n bias n_high 1
idrive_low n_low p_low dc 0 ac 1
idrive_high n_high p_high dc 0 ac 1

.ac lin 1 4.9g 4.9g

.control
set num_threads=1
run
let low_ff = 1e15*imag(1/(v(p_low) - v(n_low)))/(2*pi*4.9e9)
let high_ff = 1e15*imag(1/(v(p_high) - v(n_high)))/(2*pi*4.9e9)
let span_ff = high_ff - low_ff
echo "low_ff = $&low_ff"
echo "high_ff = $&high_ff"
echo "span_ff = $&span_ff"
.endc
.end
