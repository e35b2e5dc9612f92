Drawn output buffer at fin, driven like a first-divider output, 100 fF on each output
.include $ROOT/cells/lo_buffer.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibuffer vdd ib 50u

* DIVIDER SOURCE
* The latch output swings down from vdd through its 599 ohm load (tt). The
* drawn first divider gives 0.90 V a side at ff, 1.62 V, 105 C, res low on the
* VCO's own tank, and 0.47 to 0.81 V on the specification's least input of
* 400 mV peak-to-peak. 0.5 V lies in the second range, and 50 ps edges are its
* load resistor on the buffer pair and its wiring.
vsource_p source_p 0 pulse({vdd} {vdd-0.5} 0 50p 50p {0.5/fin-50p} {1/fin})
vsource_n source_n 0 pulse({vdd-0.5} {vdd} 0 50p 50p {0.5/fin-50p} {1/fin})
rsource_p source_p inp 599
rsource_n source_n inn 599

* BUFFER AND MIXER LOADS
xbuffer inp inn outp outn ib vdd 0 lo_buffer
cload_p outp 0 100f
cload_n outn 0 100f

.tran 1p 8n 0 2p
.save v(outp) v(outn)

.control
set num_threads=1
run

* MEASURES
* The swing is read over the last 2 ns (about five periods), after the tail has settled.
let swing_vpp = -1
let output = v(outp) - v(outn)
meas tran swing_vpp pp output from=6n to=8n
if swing_vpp <= 0
  echo "buffer swing measure failed"
end
quit
.endc
.end
