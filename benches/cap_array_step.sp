switched array capacitance per code at 4.9 GHz

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* ARRAYS
* The tank nodes sit at vdd as in the VCO; a 1 A differential AC current gives the admittance.
xcode0 p0 n0 vss vss vss vss vdd vdd vss cap_array
xcode15 p15 n15 vdd vdd vdd vdd vdd vdd vss cap_array
vbias0 bias0 0 {vdd}
vbias15 bias15 0 {vdd}
lbias0_p bias0 p0 1
lbias0_n bias0 n0 1
lbias15_p bias15 p15 1
lbias15_n bias15 n15 1
idrive0 n0 p0 dc 0 ac 1
idrive15 n15 p15 dc 0 ac 1

.ac lin 1 4.9g 4.9g

.control
set num_threads=1
run
* single-ended, twice the differential capacitance
let code0_ff = 2e15*imag(1/(v(p0) - v(n0)))/(2*pi*4.9e9)
let code15_ff = 2e15*imag(1/(v(p15) - v(n15)))/(2*pi*4.9e9)
let span_ff = code15_ff - code0_ff
let step_ff = span_ff/15
echo "code0_ff = $&code0_ff"
echo "code15_ff = $&code15_ff"
echo "span_ff = $&span_ff"
echo "step_ff = $&step_ff"
.endc
.end
