# pigtailbandcal

pigtailbandcal is a 2.4 GHz quadrature local-oscillator macro on SKY130 for the radio of a wireless
microcontroller. An LC VCO at 4.80 to 4.97 GHz is divided by two into I and Q. The coarse band is set
by a 4-bit binary-weighted array of cap_mim_m3_1 units switched by nfet_01v8, beside an AC-coupled
inversion-mode pMOS varactor that a PLL elsewhere on the die drives. At power-on the band-search logic
holds the varactor at 0.9 V, counts the divided VCO clock against the 32 MHz reference and
binary-searches the code.

```
               vdd
                |  tank_inductor (0.96 nH + 0.96 nH, Q 8, outside the core)
         tank_p +------+ tank_n
           |    cap_array[3:0]   varactor <- vctrl_mux <- vctrl / vref_cal
           |    vco_core (cross-coupled nMOS, L = 1 um tail mirror, RC-filtered bias)
           v
    quad_divider (CML master-slave /2, AC-coupled clock) --> I, Q
        |  I                          | Q
    lo_buffer x2 (CML, 100 fF on each output pin) --> i_p i_n q_p q_n
        |  I (cml_divider_dummy hangs on Q)
    cml_divider (/2) --> cml_to_cmos --> tspc_div4 --> band_search.clk_div
    clk_ref 32 MHz --> band_search --> code[3:0], hold
```

## Results

The tank's four blocks (vco_core, varactor, cap_array and quad_divider) are drawn by `layout/draw.py`,
and each passes its own configuration (`signoff/BLOCK.toml`: drc in the kit's KLayout deck and Magic,
lvs in netgen, extraction and one row). Every bench of `signoff/lo.toml` and `signoff/crossings.toml`
simulates their extracted layout: Magic's capacitance-only extraction with the parallel fingers of
each device reduced to one instance with m and mult (`make layout`, `tools/reduce_netlist.py`), which
signoff matches against the schematic and its own extraction. The rest of the macro is on the
schematic with estimated wire loads (0.15 fF/um, `cells/wire.spice`). signoff's own tables call every
figure of a models configuration "schematic"; the four tank blocks are extracted all the same.

The figures below were printed by `.ci/run` on a clean clone of commit 62e423f with an empty HOME and
CI=true, and are read from `build/signoff/lo/spec/values.csv` of that run. All six configurations ended
SIGNOFF PASS: the four blocks, `signoff/lo.toml` with 48 of 48 rows met and its three faults caught,
and `signoff/crossings.toml` with its five rows met. The whole run took 17 minutes 29 seconds on
8 cores (105 CPU minutes): the spec check of lo.toml 830 s, its three faults 99 s, the crossings 39 s.
Earlier clean-clone runs of commits cc44d24 and f2939df printed the same figures.

The Source column says what each figure was simulated on. Extracted means the four drawn tank blocks
(vco_core, varactor, cap_array, quad_divider) as extracted, with the rest of the macro on its schematic;
model means the Verilog-A tank model (`model/tank.va`, `doc/model.md`), whose parameters the bench
measures on the extracted blocks at that corner; RTL means the band-search logic in its testbench; flow
means the routed band-search logic. signoff's own tables call every figure "schematic" (a 'tool:' row
of `signoff/pending`). The phase-noise rows are estimates from .noise at the DC point with the tank
equation, not a periodic noise analysis.

| Row | Source | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| band_2g400, margin at 2.400 GHz (MHz) | extracted | at least 0 | 50.58 | 70.17 | 57.10 | 47.49 |
| band_2g4835, margin at 2.4835 GHz (MHz) | extracted | at least 0 | 62.25 | 71.74 | 64.99 | 53.56 |
| tuning_monotonic, least fall over 0.4 to 1.4 V (MHz/V) | extracted | above 0 | 2.85 | 16.6 | 0.1 | 0.1 |
| tuning_monotonic_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V (MHz/V) | extracted | above 0 | | | | 31.05, 15.65 |
| startup_margin, code 15, 1.4 V | extracted | at least 2 | | 2.263 | | |
| divider_range, ratio at 4.6, 4.85 and 5.1 GHz, 400 mVpp | extracted | 1.999 to 2.001 | 2 | 2 | 2 | 2 |
| divider_range_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V | extracted | 1.999 to 2.001 | | | | 2 |
| counter_clock_ratio, 4.6 to 5.1 GHz | extracted | 15.9 to 16.1 | 15.983 to 15.987 | 15.978 to 15.985 | 15.986 to 15.994 | 15.995 to 15.997 |
| counter_clock_ratio_fast_hot | extracted | 15.9 to 16.1 | | | | 15.992 to 15.998 |
| iq_error (deg) | extracted | within 3 | -0.397 | -0.824 | -0.397 | -0.151 |
| iq_error_mismatch, mean and 3 sigma, 30 samples (deg) | extracted | within 5 | -2.50 to 1.53 | | | |
| phase_noise at 1 MHz from 2.44 GHz, estimate (dBc/Hz) | extracted | at most -94 | -109.4 | -105.4 | -109.7 | -112.2 |
| supply_power after the count window (mW) | extracted | at most 40 | 24.25 | | | |
| macro_typical, macro_corners, whole macro I/Q error (deg) | extracted | within 3 | -0.357 | -0.681 | -0.336 | -0.138 |
| count_agreement, transistors minus model (counts) | extracted and model | within 1 | 1 | 0 | 1 | 0 |
| count_agreement_fraction, clk_div periods in the window (counts) | extracted and model | within 0.25 | 0.035 | -0.043 | 0.069 | 0.068 |
| varactor_reach, code kept for 2.400 GHz (MHz) | extracted | at least 0 | 108.14 | 96.21 | 142.64 | 91.21 |
| varactor_reach_fast_hot, ff_cold at 1.62 V, 105 C (MHz) | extracted | at least 0 | | | | 13.28 |
| device_stress, peak device voltage of the tank (V) | extracted | at most 1.98 | 1.80 | 1.62 | 1.62 | 1.98 |
| device_stress_fast_hot and _slow_high_supply (V) | extracted | at most 1.98 | | | 1.98 | 1.62, 1.98 |
| counter_chain_stress, converter and divide-by-4 (V) | extracted | at most 1.98 | 1.730 | 1.550 | 1.695 | 1.905 |
| counter_chain_stress at 105 C and at ss 1.98 V (V) | extracted | at most 1.98 | | | 1.914 | 1.874 |
| varactor_oxide, gate to n-well (V) | extracted | at most 1.98 | 1.566 | 1.384 | 1.512 | 1.697 |
| varactor_oxide_high_supply, 1.98 V at -40 and 105 C (V) | extracted | at most 1.98 | | | 1.874, 1.746 | 1.697, 1.582 |
| tuning_port_settling, 0.9 and 1.3 V (ns) | extracted | at most 75 | 16.2, 54.4 | 25.4, 60.3 | 19.1, 52.3 | 11.1, 44.2 |
| hold_settled, vtune against vref_cal at the first window (mV) | extracted | at most 10 | | 0.19 | 2.48 | |
| model_agreement, code 8, 0.9 V (%) | model and extracted | within 1 | -0.063 | 0.047 | -0.043 | -0.067 |
| model_agreement at code 0, code 15, 0.4, 1.1 and 1.4 V, worst (%) | model and extracted | within 0.25 | -0.086 | -0.148 | -0.134 | -0.131 |
| array_span, model's code 0 minus code 15 at 0.9 V (MHz) | model | at least 655 | 756.8 | 813.9 | 829.1 | 703.9 |
| calibration_time, 2.402 and 2.480 GHz (us) | model | at most 20 | 15.87 | 15.87 | 15.87 | 15.87 |
| calibration_band, 2.402 and 2.480 GHz (MHz) | model | at least 0 | 22.04, 50.33 | 71.78, 62.23 | 21.58, 34.29 | 23.51, 33.40 |
| calibration_circuit_hold_voltage, kept code at 0.9 V above the target, 2.402 and 2.480 GHz (MHz) | extracted | at least 12 | 18.33, 70.32 | 71.33, 35.74 | 39.38, 64.05 | 44.75, 63.37 |
| the same on the model (MHz) | model | | 16.69, 68.55 | 68.85, 33.22 | 35.58, 59.20 | 42.69, 61.60 |
| calibration_circuit_reach, kept code at 1.4 V below the target (MHz) | extracted | at least 10 | 195.58, 166.45 | 144.34, 192.18 | 221.64, 220.68 | 148.91, 149.19 |
| calibration_drift_room, every channel, worst rounding (MHz) | model | at least 10 | 43.3 | 97.4 | 21.7 | 17.4 |
| calibration_restart_bias, calibration_restart_search | model | 1 | 1 | 1 | 1 | 1 |
| logic_bench, logic_reset | RTL | 0 | 0 | | | |
| logic_setup_slack, logic_hold_slack, slow and fast Liberty (ns) | flow | at least 0 | 0.248, 0.119 | | | |
| logic_route_violations | flow | 0 | 0 | | | |

The macro bench counted 38, 36, 37 and 39 clk_div cycles over four reference cycles at code 8 (tt,
ss_hot, ss_cold, ff_cold), and the tank model with the same logic settings 37, 36, 36 and 39. The
fractional counts lie within 0.07 of each other. The whole bench took 218 to 304 CPU seconds a corner,
of which the model's characterisation and counting run take about 40 to 80 s beside the transistor run.
The calibration bench keeps, on the model, a code that the extracted tank places 18.3 to 71.3 MHz above
the target at 0.9 V; the closest case is tt at 2.402 GHz, where code 8 counts 602.6 and passes on a
count read high, as the allowance of 5 half counts provides for. `signoff/crossings.toml` met its five
rows at the crossings where a case once failed (divider range, varactor reach, device stress, oxide and
the counter chain).

The planted faults are the tail mirror's diode drawn with ten fingers (startup_margin), the band search
without its drift allowance (logic_bench) and the array's unit plates netlisted and drawn 3 um square
(array_span, 393 MHz at tt against 655 MHz). The model follows the faulty array, so model_agreement
cannot see the last one.

Recorded runs outside CI, each made by its make target on the drawn netlists:

| Record | Figures |
|---|---|
| `runs/iq_mismatch_300.md` (commit 4962426) | 300 samples: mean -0.396 deg, sigma 0.674 deg, mean and 3 sigma -2.42 to +1.63 deg, worst -2.665 deg |
| `runs/vco_settling.md` | early reading at most 19.16 MHz from the VCO 3 us after the start (the bound that the reach need adds), within 4.47 MHz after the 125 ns guard |
| `runs/power_up_ss_cold.md` | supply, ibias and vref_cal from 0 V: tail gate settled at 2.88 us, amplitude at 3.48 us; first window (8 to 10 us) counts 585.855 against 585.856 settled; the filtered vref_cal is within 1 mV only at 8.28 us, a missed criterion listed in `signoff/pending` |
| `runs/input_sensitivity.md` | vctrl up to 759 MHz/V, vref_cal 536 MHz/V, ibias 5.5 MHz/uA and vdd 187 MHz/V at the VCO, with the noise and drift allowed on each |
| `runs/varactor_gate_dc.md` | gate DC against gbias at code 0 over 5 us, every corner (made before the vref_cal filter) |
| `runs/crossings.md` | the short benches at every crossing of the specification's ranges, every row met; least varactor reach 13.28 MHz at ff, 1.62 V, 105 C |

Rows that are not met or not built yet stand in `signoff/pending` with their reason, and CI prints
that list after the sign-off run.

## Sign-off

The project needs the `signoff` command that is installed on the machine (`signoff help`). It runs
every bench of `signoff/lo.toml` at the corners of the locked limits (`signoff/lo.limits.toml`,
tt, ss_hot, ss_cold and ff_cold), with a 30-sample fixed-seed mismatch run of the quadrature bench,
and holds each figure to its limit. `signoff/crossings.toml` runs the short benches at the
crossings of the specification's ranges that no CI corner reproduces. `signoff/vco_core.toml`, `signoff/cap_array.toml`, `signoff/quad_divider.toml`,
`signoff/varactor.toml` and `signoff/cml_to_cmos.toml` check each drawn block on its own (drc, lvs,
extraction and one row), and `.ci/run` runs all seven, the blocks first. Only a last line of SIGNOFF PASS is signed off. While rows stand
in `signoff/pending`, the run ends with SIGNOFF OPEN.

## Set-up and use

The machine provides ngspice 45, Verilator, Icarus Verilog, `signoff` and the sky130A PDK under
`$PDK_ROOT`. On a fresh machine two commands do all the set-up and the work: `make signoff` runs the
whole sign-off and `make test` passes the tests. Both first build a Python environment in `build/venv`
from `requirements.txt`, the gm/ID tables and the d_cosim library.

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off, `signoff run signoff/lo.toml` |
| `make test` | the measurement tests (pytest) |
| `make bench-NAME CORNER=ss_hot` | one bench at one corner |
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 at every corner, in `build/gmid/` |
| `make logic-bench`, `make logic-reset` | the band-search testbench (Verilator) and reset test (Icarus) |
| `make record-gate-dc`, `make record-power-up` | the recorded runs in `runs/` |
| `make record-settling` | early against settled VCO frequency at codes 0, 8 and 15 over 3 us, every corner, in `runs/` |
| `make record-sensitivity` | the VCO's sensitivity to vctrl, vref_cal, ibias and vdd, every corner, in `runs/` |
| `make record-crossings` | each block's shortest bench at every crossing of `sweeps/crossings.toml`, in `runs/` |
| `make layout` | the drawn blocks' GDS and the reduced netlists that the benches simulate |
| `make record-mismatch` | 300 mismatch samples of the quadrature bench, in `runs/` |
| `make model` | compiles the Verilog-A tank model with OpenVAF into `build/model/` |
| `make flow` | band_search through the stock OpenROAD flow on sky130_fd_sc_hd, with its slack and violation figures |
| `make datasheet RUN=build/signoff` | writes `doc/datasheet.md` from a sign-off run (in a clean clone after `.ci/run`), the records and its own tuning and power runs (installs matplotlib) |

`.ci/run` installs what it uses, builds everything from source, runs `make test`, then
`signoff run signoff/lo.toml` whole, and prints `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `lo_analog` is the analog top |
| `benches/` | ngspice decks, one per bench |
| `rtl/` | band_search and its d_cosim wrapper |
| `model/` | the Verilog-A tank model |
| `flow/` | the OpenROAD flow script, configuration and constraints of band_search |
| `layout/` | the drawing scripts of the drawn blocks |
| `tools/` | gm/ID tables, the model header, measurements and bench post-processing |
| `tests/` | measurement tests, logic testbenches, planted faults and test cases |
| `doc/` | datasheet, design review, logic notes, design failures |
| `runs/` | recorded runs outside CI |
| `sweeps/` | the crossing corners of the recorded crossing sweep |
