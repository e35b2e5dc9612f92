# VCO settling

We simulated the schematic with estimated wire loads of tank_inductor, vco_core, varactor, cap_array and quad_divider, with 20 fF on each divider output for the buffers' inputs, at vtune 0.9 V. The tail and divider currents are 50 uA sources and the code bits come through 1 kohm with 50 ps edges. Each run starts from the operating point with a 50 fC kick at the code under test, leaves it for its partner code at 500 ns and comes back at 650 ns. It lasts 1100 ns with a 4 ps maximum step, made by `make record-settling` (`python3 tools/record_settling.py --out build/records/vco_settling.md --jobs 3`).

The early frequency is read as the tuning and reach benches read it, 4 ns to 8.5 ns after the start, and compared with the settled frequency at 400 ns to 500 ns. After the code comes back, the frequency in the 100 ns after the 125 ns guard is compared with the end of the run. Frequencies are at the VCO, from rising zero crossings of tank_p minus tank_n over whole cycles.

| Corner | Code | Partner | f early (GHz) | f settled (GHz) | Early minus settled (MHz) | After guard minus end (MHz) | End minus settled (MHz) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 15 | 5.36297 | 5.35686 | +6.11 | -0.31 | +3.36 | 8.9 |
| tt | 8 | 7 | 4.84878 | 4.84732 | +1.47 | -0.63 | +2.53 | 7.5 |
| tt | 15 | 0 | 4.48462 | 4.48357 | +1.05 | -0.57 | +1.32 | 7.1 |
| ss_hot | 0 | 15 | 5.04718 | 5.04539 | +1.79 | -0.12 | +2.06 | 7.8 |
| ss_hot | 8 | 7 | 4.53983 | 4.53976 | +0.06 | -0.31 | +1.12 | 6.6 |
| ss_hot | 15 | 0 | 4.16833 | 4.16724 | +1.10 | -0.29 | -0.05 | 7.2 |
| ss_cold | 0 | 15 | 5.29067 | 5.29043 | +0.24 | -0.94 | +4.41 | 9.6 |
| ss_cold | 8 | 7 | 4.73268 | 4.73440 | -1.72 | -0.74 | +2.92 | 7.9 |
| ss_cold | 15 | 0 | 4.33492 | 4.33376 | +1.17 | -0.26 | +0.61 | 7.6 |
| ff_cold | 0 | 15 | 5.64954 | 5.65423 | -4.68 | -0.27 | +4.77 | 10.6 |
| ff_cold | 8 | 7 | 5.13905 | 5.14657 | -7.52 | -0.89 | +3.98 | 10.1 |
| ff_cold | 15 | 0 | 4.78189 | 4.78918 | -7.29 | -1.09 | +3.00 | 9.1 |

The largest early error is 7.52 MHz and the largest error after the guard is 1.09 MHz, over the runs above.
