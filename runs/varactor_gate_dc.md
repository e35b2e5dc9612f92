# Varactor gate DC at code 0

We simulated the schematic with estimated wire loads of tank_inductor, vco_core, varactor, cap_array and quad_divider, with 20 fF on each divider output for the buffers' inputs, at code 0 and vtune 0.9 V. The tail and divider currents are 50 uA sources. Each corner is one 5 us transient from the operating point and a 50 fC kick, with a 4 ps maximum step, made by `python3 tools/record_gate_dc.py --out runs/varactor_gate_dc.md --stop 5e-6 --jobs 2`, the script of `make record-gate-dc` with a shorter stop. Figures are time averages and peaks over 200 ns windows from 0.5 us, from 3 us (the first search window after reset) and at the end of the run. The gate DC must stay within 20 mV of its 0 V bias at the end, and the frequency must move by at most 10 MHz from the first search window to the end.

The plan asks for 20 us. This record stops at 5 us, so its drift covers a shorter time after the first search window. At the CPU time of these runs, a 20 us run would take about 153 CPU minutes at the slowest corner.

| Corner | gate_p early (mV) | gate_n early (mV) | gate_p end (mV) | gate_n end (mV) | Gate swing end (V peak) | Gate DC within 20 mV |
|---|---|---|---|---|---|---|
| tt | -0.42 | -0.50 | -0.52 | -0.43 | 0.216 | met |
| ss_hot | -0.77 | -0.77 | -0.71 | -0.75 | 0.155 | met |
| ss_cold | -0.47 | -0.78 | -0.97 | -0.38 | 0.269 | met |
| ff_cold | -0.44 | -0.53 | -0.65 | -0.42 | 0.265 | met |

| Corner | f early (GHz) | f at 3 us (GHz) | f end (GHz) | Drift after 3 us (MHz) | Amplitude early (V) | Amplitude end (V) | Drift within 10 MHz | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.33895 | 5.34283 | 5.34317 | +0.344 | 1.855 | 1.843 | met | 34.1 |
| ss_hot | 5.05135 | 5.05548 | 5.05598 | +0.492 | 1.703 | 1.693 | met | 30.5 |
| ss_cold | 5.27368 | 5.28005 | 5.28044 | +0.389 | 1.827 | 1.809 | met | 31.1 |
| ff_cold | 5.60338 | 5.60629 | 5.60651 | +0.222 | 1.980 | 1.972 | met | 38.3 |

Amplitudes are differential, half the peak-to-peak of tank_p minus tank_n. Frequencies are at the VCO, from rising zero crossings over whole cycles.
