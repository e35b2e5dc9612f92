# VCO settling with the follower-biased varactor

We simulated the schematic with estimated wire loads of tank_inductor, vco_core, varactor, cap_array and quad_divider, with 20 fF on each divider output for the buffers' inputs, at vtune 0.9 V. The tail and divider currents are 50 uA sources and the code bits come through 1 kohm with 50 ps edges. Each run starts from the operating point with a 50 fC kick at the code under test, leaves it for its partner code at 500 ns and comes back at 650 ns. It lasts 1100 ns with a 4 ps maximum step, made by `make record-settling` (`python3 tools/record_settling.py --out runs/vco_settling_follower.md --jobs 1 --corners ff_cold --codes 8 15`).

The early frequency is read as the tuning and reach benches read it, 4 ns to 8.5 ns after the start, and compared with the settled frequency at 400 ns to 500 ns. After the code comes back, the frequency in the 100 ns after the 125 ns guard is compared with the end of the run. Frequencies are at the VCO, from rising zero crossings of tank_p minus tank_n over whole cycles.

| Corner | Code | Partner | f early (GHz) | f settled (GHz) | Early minus settled (MHz) | After guard minus end (MHz) | End minus settled (MHz) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 8 | 7 | 5.08021 | 5.09050 | -10.29 | -0.90 | +3.95 | 7.5 |
| ff_cold | 15 | 0 | 4.73117 | 4.73978 | -8.61 | -0.93 | +2.94 | 6.6 |

The largest early error is 10.29 MHz and the largest error after the guard is 0.93 MHz, over the runs above.

Only ff_cold at codes 8 and 15 was run with the current varactor (n-well on vtune, gates from the follower through 1.5 kohm), because the earlier record had its largest early errors there. The other corners and code 0 were not rerun. The reach bench adds 10.3 MHz for the early error, from the code 8 row above.
