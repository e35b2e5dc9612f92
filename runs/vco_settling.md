# VCO settling

We simulated vco_core, varactor, cap_array and quad_divider from the netlists of their drawn layout (make layout) and tank_inductor from its schematic, with 20 fF on each divider output for the buffers' inputs, at vtune 0.9 V. The tail and divider currents are 50 uA sources and the code bits come through 1 kohm with 50 ps edges. Each run starts from the operating point with a 50 fC kick at the code under test, leaves it for its partner code at 500 ns and comes back at 650 ns. It lasts 1100 ns with a 4 ps maximum step, made by `make record-settling` (`python3 tools/record_settling.py --out runs/vco_settling.md --jobs 3`).

The early frequency is read as the tuning and reach benches read it, 4 ns to 8.5 ns after the start, and compared with the settled frequency at 400 ns to 500 ns. After the code comes back, the frequency in the 100 ns after the 125 ns guard is compared with the end of the run. Frequencies are at the VCO, from rising zero crossings of tank_p minus tank_n over whole cycles.

| Corner | Code | Partner | f early (GHz) | f settled (GHz) | Early minus settled (MHz) | After guard minus end (MHz) | End minus settled (MHz) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 15 | 5.25301 | 5.26036 | -7.35 | -0.94 | +4.28 | 3.9 |
| tt | 8 | 7 | 4.81678 | 4.82287 | -6.09 | -0.76 | +3.06 | 3.8 |
| tt | 15 | 0 | 4.49586 | 4.49931 | -3.44 | -0.41 | +1.52 | 3.7 |
| ss_hot | 0 | 15 | 5.05171 | 5.05301 | -1.30 | -0.84 | +2.55 | 3.7 |
| ss_hot | 8 | 7 | 4.59094 | 4.59167 | -0.73 | -0.33 | +1.26 | 3.7 |
| ss_hot | 15 | 0 | 4.24280 | 4.24176 | +1.04 | +0.03 | -0.12 | 3.8 |
| ss_cold | 0 | 15 | 5.14658 | 5.15620 | -9.62 | -1.53 | +5.11 | 3.8 |
| ss_cold | 8 | 7 | 4.67102 | 4.67695 | -5.93 | -0.76 | +2.93 | 3.5 |
| ss_cold | 15 | 0 | 4.31986 | 4.32065 | -0.79 | -0.01 | +0.12 | 3.5 |
| ff_cold | 0 | 15 | 5.42140 | 5.43370 | -12.30 | -0.73 | +5.75 | 4.1 |
| ff_cold | 8 | 7 | 5.01709 | 5.02926 | -12.17 | -1.12 | +4.94 | 3.6 |
| ff_cold | 15 | 0 | 4.72230 | 4.73278 | -10.48 | -1.15 | +3.72 | 3.5 |

The largest early error is 12.30 MHz and the largest error after the guard is 1.53 MHz, over the runs above.
