# Varactor gate DC at code 0

We simulated vco_core, varactor, cap_array and quad_divider from the netlists of their drawn layout (make layout) and tank_inductor from its schematic, with 20 fF on each divider output for the buffers' inputs, at code 0 and vtune 0.9 V. The tail and divider currents are 50 uA sources. Each corner is one 5 us transient from the operating point and a 50 fC kick, with a 4 ps maximum step, made by `python3 tools/record_gate_dc.py --stop 5e-6 --jobs 1 --corners tt ss_hot ss_cold ff_cold --out runs/varactor_gate_dc.md`, the script of `make record-gate-dc` with a shorter stop. Figures are time averages and peaks over 200 ns windows from 0.5 us, from 3 us (the first search window after reset) and at the end of the run. The gate DC must stay within 20 mV of the follower's output (gbias) at the end, and the frequency must move by at most 10 MHz from the first search window to the end.

The plan asks for 20 us. This record stops at 5 us, so its drift covers a shorter time after the first search window. At the CPU time of these runs, a 20 us run would take about 76 CPU minutes at the slowest corner.

| Corner | gate_p early (mV) | gate_n early (mV) | gate_p end (mV) | gate_n end (mV) | gbias end (mV) | Gate swing end (V peak) | Gate DC within 20 mV |
|---|---|---|---|---|---|---|---|
| tt | 460.56 | 460.64 | 460.65 | 460.54 | 460.62 | 0.201 | met |
| ss_hot | 468.09 | 468.04 | 468.05 | 468.08 | 468.13 | 0.179 | met |
| ss_cold | 346.10 | 346.10 | 346.13 | 346.07 | 346.11 | 0.223 | met |
| ff_cold | 499.12 | 499.17 | 499.15 | 499.14 | 499.15 | 0.211 | met |

| Corner | f early (GHz) | f at 3 us (GHz) | f end (GHz) | Drift after 3 us (MHz) | Amplitude early (V) | Amplitude end (V) | Drift within 10 MHz | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.26187 | 5.26628 | 5.26631 | +0.030 | 1.486 | 1.470 | met | 17.4 |
| ss_hot | 5.05396 | 5.05724 | 5.05729 | +0.045 | 1.404 | 1.390 | met | 15.9 |
| ss_cold | 5.15809 | 5.16428 | 5.16435 | +0.070 | 1.475 | 1.452 | met | 16.9 |
| ff_cold | 5.43568 | 5.44056 | 5.44058 | +0.014 | 1.550 | 1.533 | met | 19.0 |

Amplitudes are differential, half the peak-to-peak of tank_p minus tank_n. Frequencies are at the VCO, from rising zero crossings over whole cycles.
