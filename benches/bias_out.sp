Bias block alone: each output current into its block's diode voltage, en high

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 50u
ven en 0 {vdd}

* LOADS
* Each output is held at its block's diode node as the macro sets it at tt.
vvco ib_vco 0 0.80
vqdiv ib_qdiv 0 0.91
vbufi ib_bufi 0 0.95
vbufq ib_bufq 0 0.95
vdiv2 ib_div2 0 0.90
vdummy ib_dummy 0 0.90
vc2c ib_c2c 0 1.34
xbias ibias en ib_vco ib_qdiv ib_bufi ib_bufq ib_div2 ib_dummy ib_c2c vdd vss bias

.control
set num_threads=1
op

* REPORT
let i_ua = vector(7)
let i_ua[0] = i(vvco) * 1e6
let i_ua[1] = i(vqdiv) * 1e6
let i_ua[2] = i(vbufi) * 1e6
let i_ua[3] = i(vbufq) * 1e6
let i_ua[4] = i(vdiv2) * 1e6
let i_ua[5] = i(vdummy) * 1e6
let i_ua[6] = i(vc2c) * 1e6
let i_vco_ua = i_ua[0]
let i_c2c_ua = i_ua[6]
let i_least_ua = vecmin(i_ua)
let i_most_ua = vecmax(i_ua)
let source_gate_v = v(xbias.source_gate)
echo "i_vco_ua = $&i_vco_ua"
echo "i_c2c_ua = $&i_c2c_ua"
echo "source_gate_v = $&source_gate_v"
echo "i_least_ua = $&i_least_ua"
echo "i_most_ua = $&i_most_ua"
quit
.endc
.end
