# VCO input sensitivity

We simulated the loaded tank (vco_core, varactor, cap_array and quad_divider from the netlists of their drawn layout, tank_inductor from its schematic) at code 8 and vtune 0.9, 1.1 and 1.3 V, and moved each input that reaches the tank by a step either way: vctrl (vtune) and vref_cal by 10 mV, the tail's 50 uA ibias by 2.5 uA and vdd by 50 mV. Each point is a kicked transient read over 64 periods from 4 ns with a 0.5 ps maximum step, and the sensitivity is the difference of the two steps over twice the step, at the VCO. The early reading carries the settling error of the tail filter, which is nearly the same in both runs of a pair and drops out of the difference. Made by `make record-sensitivity` (`python3 tools/record_sensitivity.py --out runs/input_sensitivity.md`).

| Corner | vtune (V) | f (GHz) | vctrl (MHz/V) | vref_cal (MHz/V) | ibias (MHz/uA) | vdd (MHz/V) |
|---|---|---|---|---|---|---|
| tt | 0.9 | 4.82278 | -288.5 | +178.0 | -3.984 | +107.6 |
| tt | 1.1 | 4.71067 | -759.0 | +535.5 | -3.340 | +186.8 |
| tt | 1.3 | 4.61823 | -154.0 | +110.5 | -3.150 | +49.7 |
| ss_hot | 0.9 | 4.59558 | -526.0 | +344.0 | -2.158 | +154.1 |
| ss_hot | 1.1 | 4.46911 | -530.0 | +366.0 | -1.584 | +137.2 |
| ss_hot | 1.3 | 4.41416 | -103.5 | +72.0 | -1.470 | +40.8 |
| ss_cold | 0.9 | 4.67664 | -90.0 | +21.5 | -3.160 | +75.8 |
| ss_cold | 1.1 | 4.60950 | -683.5 | +467.5 | -2.942 | +176.4 |
| ss_cold | 1.3 | 4.45596 | -380.5 | +272.5 | -2.114 | +95.7 |
| ff_cold | 0.9 | 5.02444 | -68.0 | +17.5 | -5.466 | +61.7 |
| ff_cold | 1.1 | 4.97020 | -574.0 | +397.5 | -5.334 | +158.6 |
| ff_cold | 1.3 | 4.83198 | -383.5 | +276.5 | -4.762 | +99.2 |

## Allowed noise and drift

The noise allowed on each input is the density at 1 MHz whose FM term alone is -110 dBc/Hz at the I output with the largest sensitivity above. The drift allowed after calibration takes 2.5 MHz of the 10 MHz budget for each of vref_cal, ibias and vdd, and leaves the rest for temperature. vctrl is the loop's own node, so it has no drift limit.

| Input | Largest sensitivity | Allowed noise at 1 MHz | Allowed drift after calibration |
|---|---|---|---|
| vctrl | 759.00 MHz/V | 11.8 nV/rtHz |  |
| vref_cal | 535.50 MHz/V | 16.7 nV/rtHz | 4.7 mV |
| ibias | 5.47 MHz/uA | 1.6 pA/rtHz | 457.4 nA |
| vdd | 186.80 MHz/V | 47.9 nV/rtHz | 13.4 mV |

The runs took 38.9 CPU minutes.
