# I/Q phase error over mismatch

We ran the quadrature bench (VCO core, quadrature divider and buffers at the 100 fF loads, code 8, 0.9 V) on the schematic with estimated wire loads at tt, 300 fixed-seed mismatch samples (seeds 1 to 300), made by `make record-mismatch` (`python3 tools/record_mismatch.py --samples 300 --jobs 2 --out runs/iq_mismatch_300.md`). Every MOS, cap_mim_m3_1 and res_high_po instance carries its own mismatch draw in the kit's models, and no matched device is an m= copy.

| Quantity | Value |
|---|---|
| Samples read | 300 of 300 |
| Mean (deg) | +0.209 |
| Sigma (deg) | 0.619 |
| Mean minus and plus three sigma (deg) | -1.647 to +2.065 |
| Worst sample (deg) | +2.378 (seed 35) |
| Within 5 deg at three sigma | met |

| Bin (deg) | Samples |
|---|---|
| -5.0 to -4.5 | 0 |
| -4.5 to -4.0 | 0 |
| -4.0 to -3.5 | 0 |
| -3.5 to -3.0 | 0 |
| -3.0 to -2.5 | 0 |
| -2.5 to -2.0 | 0 |
| -2.0 to -1.5 | 0 |
| -1.5 to -1.0 | 6 |
| -1.0 to -0.5 | 30 |
| -0.5 to +0.0 | 81 |
| +0.0 to +0.5 | 85 |
| +0.5 to +1.0 | 67 |
| +1.0 to +1.5 | 25 |
| +1.5 to +2.0 | 5 |
| +2.0 to +2.5 | 1 |
| +2.5 to +3.0 | 0 |
| +3.0 to +3.5 | 0 |
| +3.5 to +4.0 | 0 |
| +4.0 to +4.5 | 0 |
| +4.5 to +5.0 | 0 |
| outside -5 to +5 | 0 |
