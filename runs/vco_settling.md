# VCO settling

We simulated vco_core, varactor, cap_array and quad_divider from the netlists of their drawn layout (make layout) and tank_inductor from its schematic, with 20 fF on each divider output for the buffers' inputs, at vtune 0.9 V. The tail and divider currents are 50 uA sources and the code bits come through 1 kohm with 50 ps edges. Each run starts from the operating point with a 50 fC kick at the code under test, leaves it for its partner code at 500 ns and comes back at 650 ns. It lasts 1100 ns with a 4 ps maximum step, made by `make record-settling` (`python3 tools/record_settling.py --out runs/vco_settling.md --jobs 3`).

The early frequency is read as the tuning and reach benches read it, 4 ns to 8.5 ns after the start, and compared with the settled frequency at 400 ns to 500 ns. After the code comes back, the frequency in the 100 ns after the 125 ns guard is compared with the end of the run. Frequencies are at the VCO, from rising zero crossings of tank_p minus tank_n over whole cycles.

| Corner | Code | Partner | f early (GHz) | f settled (GHz) | Early minus settled (MHz) | After guard minus end (MHz) | End minus settled (MHz) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 15 | 5.17119 | 5.17880 | -7.61 | -0.93 | +4.02 | 3.8 |
| tt | 8 | 7 | 4.75032 | 4.75624 | -5.92 | -0.70 | +2.82 | 3.8 |
| tt | 15 | 0 | 4.43931 | 4.44242 | -3.11 | -0.34 | +1.30 | 3.6 |
| ss_hot | 0 | 15 | 4.97802 | 4.98147 | -3.45 | -0.79 | +2.35 | 3.8 |
| ss_hot | 8 | 7 | 4.53091 | 4.53253 | -1.62 | -0.28 | +1.08 | 3.7 |
| ss_hot | 15 | 0 | 4.19182 | 4.19128 | +0.53 | +0.05 | -0.21 | 3.6 |
| ss_cold | 0 | 15 | 5.06975 | 5.07910 | -9.36 | -1.50 | +4.88 | 3.6 |
| ss_cold | 8 | 7 | 4.61143 | 4.61694 | -5.50 | -0.69 | +2.69 | 3.5 |
| ss_cold | 15 | 0 | 4.27028 | 4.27071 | -0.43 | +0.02 | -0.02 | 3.4 |
| ff_cold | 0 | 15 | 5.33243 | 5.34455 | -12.12 | -0.83 | +5.81 | 4.3 |
| ff_cold | 8 | 7 | 4.94570 | 4.95754 | -11.84 | -1.08 | +4.78 | 3.8 |
| ff_cold | 15 | 0 | 4.66194 | 4.67199 | -10.06 | -1.07 | +3.57 | 3.9 |

The largest early error is 12.12 MHz and the largest error after the guard is 1.50 MHz, over the runs above.
