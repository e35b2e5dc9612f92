# VCO settling

We simulated vco_core, varactor, cap_array and quad_divider from the netlists of their drawn layout (make layout) and tank_inductor from its schematic, with 20 fF on each divider output for the buffers' inputs, at vtune 0.9 V. The tail and divider currents are 50 uA sources and the code bits come through 1 kohm with 50 ps edges. Each run starts from the operating point with a 50 fC kick at the code under test, leaves it for its partner code at 500 ns and comes back at 650 ns. It lasts 3000 ns with a 4 ps maximum step, made by `make record-settling` (`python3 tools/record_settling.py --out runs/vco_settling.md --jobs 2`).

The early frequency is read as the tuning and reach benches read it, 4 ns to 8.5 ns after the start, and compared with the frequency at the end of the run, 2900 ns to 3000 ns, by which time the tail-bias filter (time constant 0.4 to 0.6 us) is within about 1 percent of its final value. The reading at 400 ns to 500 ns, before the code leaves, is given against the end too. After the code comes back, the frequency in the 100 ns after the 125 ns guard is compared with the end of the run. Frequencies are at the VCO, from rising zero crossings of tank_p minus tank_n over whole cycles.

| Corner | Code | Partner | f early (GHz) | f end (GHz) | Early minus end (MHz) | At 0.4 us minus end (MHz) | After guard minus end (MHz) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 15 | 5.25301 | 5.26626 | -13.25 | -5.90 | -2.56 | 7.7 |
| tt | 8 | 7 | 4.81678 | 4.82721 | -10.43 | -4.34 | -2.04 | 7.3 |
| tt | 15 | 0 | 4.49586 | 4.50149 | -5.62 | -2.18 | -1.07 | 6.3 |
| ss_hot | 0 | 15 | 5.05171 | 5.05722 | -5.51 | -4.21 | -2.50 | 6.7 |
| ss_hot | 8 | 7 | 4.59094 | 4.59359 | -2.65 | -1.92 | -0.99 | 8.3 |
| ss_hot | 15 | 0 | 4.24280 | 4.24158 | +1.22 | +0.18 | +0.10 | 8.4 |
| ss_cold | 0 | 15 | 5.14658 | 5.16425 | -17.67 | -8.06 | -4.47 | 8.9 |
| ss_cold | 8 | 7 | 4.67102 | 4.68127 | -10.25 | -4.32 | -2.15 | 7.9 |
| ss_cold | 15 | 0 | 4.31986 | 4.32077 | -0.91 | -0.12 | -0.00 | 6.9 |
| ff_cold | 0 | 15 | 5.42140 | 5.44056 | -19.16 | -6.86 | -1.84 | 8.6 |
| ff_cold | 8 | 7 | 5.01709 | 5.03576 | -18.68 | -6.50 | -2.69 | 7.1 |
| ff_cold | 15 | 0 | 4.72230 | 4.73805 | -15.75 | -5.27 | -2.70 | 6.5 |

The largest early error is 19.16 MHz and the largest error after the guard is 4.47 MHz, over the runs above.
These runs were made at commit 1d137b3, before the varactor gained its vref_cal low-pass. vref_cal is a DC source in every run, so that filter starts at its operating point and does not move.
