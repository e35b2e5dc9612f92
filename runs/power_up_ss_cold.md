# Power-up at ss_cold

We simulated vco_core, varactor, cap_array and quad_divider from the netlists of their drawn layout (make layout) and bias, vctrl_mux and tank_inductor from their schematic, with 20 fF on each divider output for the buffers' inputs, at ss_cold (1.62 V, -40 C). The supply ramps from 0 to 1.62 V in 1 us through 1 ohm, and the 50 uA reference, vref_cal and vctrl come up with it. Code 8 is set and hold is asserted, with vref_cal at 0.9 V through 1 kohm and vctrl at 0.6 V through 10 kohm, so vtune reaches 0.9 V only through the hold path. A 50 fC kick at the end of the ramp starts the tank. The run lasts 10.2 us with a 4 ps maximum step and was made by `make record-power-up`.

Reset is taken as released at the end of the ramp, so the first search window opens at 8 us (224 reference cycles later). The tail-mirror gate must be within 1% of its final value, the varactor's filtered vref_cal (vref_quiet) within 1 mV of its final value, vtune within 5 mV of 0.9 V and the oscillation within 2% of its final amplitude by then, and the varactor gate DC within 20 mV of the follower's output (gbias) at the end. The first window counts the VCO from 8 to 10 us; its count, the mean frequency there times 2 us over 16, must lie within 0.1 count of the count at the frequency of the last 200 ns. Settling times come from 20 ns segment averages, final values from the last 200 ns.

| Quantity | Value | Criterion |
|---|---|---|
| vdd at the end | 1.6126 V | |
| Tail-mirror gate, final | 0.8281 V | |
| Tail-mirror gate within 1% | 2.88 us | met (5.12 us early) |
| Filtered vref_cal (vref_quiet), final | 0.8997 V | |
| vref_quiet within 1 mV | 8.28 us | missed (0.28 us late) |
| vtune, final | 0.9003 V | |
| vtune within 5 mV of 0.9 V | 1.88 us | met (6.12 us early) |
| Oscillation above 10% of final amplitude | 1.56 us | |
| Oscillation within 2% of final amplitude | 3.48 us | met (4.52 us early) |
| Final amplitude, differential peak | 1.138 V | |
| Final frequency at the VCO | 4.68685 GHz | |
| Count of the first window | 585.855 | met |
| Count at the final frequency | 585.856 | |
| Varactor gate_p DC, end | 345.53 mV | met |
| Varactor gate_n DC, end | 345.58 mV | met |
| Gate bias (gbias), end | 345.56 mV | |

The worst gate DC is 0.04 mV from its bias. The run took 29.9 CPU minutes.
