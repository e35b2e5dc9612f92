# Power-up at ss_cold

We simulated the schematic with estimated wire loads of bias, vctrl_mux, vco_core, varactor, cap_array, tank_inductor and quad_divider, with 20 fF on each divider output for the buffers' inputs, at ss_cold (1.62 V, -40 C). The supply ramps from 0 to 1.62 V in 1 us through 1 ohm, and the 50 uA reference, vref_cal and vctrl come up with it. Code 8 is set and hold is asserted, with vref_cal at 0.9 V through 1 kohm and vctrl at 0.6 V through 10 kohm, so vtune reaches 0.9 V only through the hold path. A 50 fC kick at the end of the ramp starts the tank. The run lasts 5 us with a 4 ps maximum step and was made by `make record-power-up`.

Reset is taken as released at the end of the ramp, so the first search window opens at 4 us (96 reference cycles later). The tail-mirror gate must be within 1% of its final value, vtune within 5 mV of 0.9 V and the oscillation within 2% of its final amplitude by then, and the varactor gate DC within 20 mV of its 0 V bias at the end. Settling times come from 20 ns segment averages, final values from the last 200 ns.

| Quantity | Value | Criterion |
|---|---|---|
| vdd at the end | 1.6103 V | |
| Tail-mirror gate, final | 0.8277 V | |
| Tail-mirror gate within 1% | 3.12 us | met (0.88 us early) |
| vtune, final | 0.9004 V | |
| vtune within 5 mV of 0.9 V | 1.06 us | met (2.94 us early) |
| Oscillation above 10% of final amplitude | 1.60 us | |
| Oscillation within 2% of final amplitude | 3.68 us | met (0.32 us early) |
| Final amplitude, differential peak | 1.383 V | |
| Final frequency at the VCO | 4.71833 GHz | |
| Varactor gate_p DC, end | -0.21 mV | met |
| Varactor gate_n DC, end | -0.09 mV | met |

The worst gate DC is 0.21 mV from its bias. The run took 27.0 CPU minutes.
