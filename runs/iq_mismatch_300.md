# I/Q phase error over mismatch

We ran the quadrature bench (VCO core, quadrature divider and buffers at the 100 fF loads, code 8, 0.9 V) at tt, 300 fixed-seed mismatch samples (seeds 1 to 300), made by `make record-mismatch` (`python3 tools/record_mismatch.py --samples 300 --jobs 3 --out runs/iq_mismatch_300.md`) on commit 4962426. The drawn blocks (vco_core, cap_array, quad_divider, varactor) are simulated from Magic's capacitance-only extraction, and the rest from the schematic with estimated wire loads. Every MOS, cap_mim_m3_1 and res_high_po instance carries its own mismatch draw in the kit's models. A scan of cells/*.spice found no instance with m=, so no matched device shares a draw. In the drawn blocks' netlists, the parallel fingers of each device are one instance with m and mult (tools/reduce_netlist.py). The kit's mismatch term divides by sqrt(l w mult), so each such instance draws the averaged mismatch of its fingers, and the two halves of a matched pair are separate instances with their own draws. 

| Quantity | Value |
|---|---|
| Samples read | 300 of 300 |
| Mean (deg) | -0.396 |
| Sigma (deg) | 0.674 |
| Mean minus and plus three sigma (deg) | -2.419 to +1.628 |
| Worst sample (deg) | -2.665 (seed 71) |
| Within 5 deg at three sigma | met |

| Bin (deg) | Samples |
|---|---|
| -5.0 to -4.5 | 0 |
| -4.5 to -4.0 | 0 |
| -4.0 to -3.5 | 0 |
| -3.5 to -3.0 | 0 |
| -3.0 to -2.5 | 1 |
| -2.5 to -2.0 | 1 |
| -2.0 to -1.5 | 13 |
| -1.5 to -1.0 | 40 |
| -1.0 to -0.5 | 75 |
| -0.5 to +0.0 | 87 |
| +0.0 to +0.5 | 56 |
| +0.5 to +1.0 | 20 |
| +1.0 to +1.5 | 6 |
| +1.5 to +2.0 | 1 |
| +2.0 to +2.5 | 0 |
| +2.5 to +3.0 | 0 |
| +3.0 to +3.5 | 0 |
| +3.5 to +4.0 | 0 |
| +4.0 to +4.5 | 0 |
| +4.5 to +5.0 | 0 |
| outside -5 to +5 | 0 |
