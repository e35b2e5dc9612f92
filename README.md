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

The figures below were printed by `.ci/run` on a clean clone of commit 6523538 with an empty HOME and
CI=true, and are read from `build/signoff/lo/spec/values.csv` of that run. The four block
configurations and `signoff/crossings.toml` ended SIGNOFF PASS and `signoff/lo.toml` SIGNOFF OPEN:
36 of its 37 rows are met, and count_agreement stands in `signoff/pending`. The whole run took
19 minutes on 8 cores: the spec check of lo.toml 998 s, its two faults 26 s, the crossings 57 s.
Later commits add documents only. The phase-noise rows are estimates from .noise at the DC point with
the tank equation, not a periodic noise analysis. The model and calibration rows come from the
Verilog-A tank model (`model/tank.va`, `doc/model.md`), whose parameters the bench measures on the
extracted tank at each corner, and the flow rows from the routed band-search logic (`flow/`,
`doc/logic.md`).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| band_2g400, margin at 2.400 GHz (MHz) | at least 0 | 50.58 | 70.17 | 57.10 | 47.49 |
| band_2g4835, margin at 2.4835 GHz (MHz) | at least 0 | 62.25 | 71.74 | 64.99 | 53.56 |
| tuning_monotonic, least fall over 0.4 to 1.4 V (MHz/V) | above 0 | 2.9 | 16.6 | 0.1 | 0.1 |
| tuning_monotonic_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V (MHz/V) | above 0 | | | | 31.05, 15.65 |
| startup_margin, code 15, 1.4 V | at least 2 | | 2.263 | | |
| divider_range, ratio at 4.6, 4.85 and 5.1 GHz, 400 mVpp | 1.999 to 2.001 | 2 | 2 | 2 | 2 |
| divider_range_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V | 1.999 to 2.001 | | | | 2 |
| counter_clock_ratio, 4.6 to 5.1 GHz | 15.9 to 16.1 | 15.983 to 15.987 | 15.978 to 15.985 | 15.986 to 15.994 | 15.995 to 15.997 |
| counter_clock_ratio_fast_hot | 15.9 to 16.1 | | | | 15.992 to 15.998 |
| iq_error (deg) | within 3 | -0.397 | -0.824 | -0.396 | -0.151 |
| iq_error_mismatch, mean and 3 sigma, 30 samples (deg) | within 5 | -2.59 to 1.94 | | | |
| phase_noise at 1 MHz from 2.44 GHz, estimate (dBc/Hz) | at most -94 | -111.1 | -106.9 | -111.0 | -114.1 |
| supply_power after the count window (mW) | at most 40 | 24.25 | | | |
| macro_typical, macro_corners, whole macro I/Q error (deg) | within 3 | -0.360 | -0.675 | -0.332 | -0.136 |
| varactor_reach (MHz) | at least 0 | 122.62 | 110.51 | 161.50 | 110.07 |
| varactor_reach_fast_hot, ff_cold at 1.62 V, 105 C (MHz) | at least 0 | | | | 30.3 |
| device_stress, peak device voltage of the tank (V) | at most 1.98 | 1.80 | 1.62 | 1.62 | 1.98 |
| device_stress_fast_hot and _slow_high_supply (V) | at most 1.98 | | | 1.98 | 1.62, 1.98 |
| counter_chain_stress, converter and divide-by-4 (V) | at most 1.98 | 1.730 | 1.550 | 1.695 | 1.905 |
| counter_chain_stress at 105 C and at ss 1.98 V (V) | at most 1.98 | | | 1.914 | 1.874 |
| varactor_oxide, gate to n-well (V) | at most 1.98 | 1.566 | 1.384 | 1.512 | 1.697 |
| varactor_oxide_high_supply, 1.98 V at -40 and 105 C (V) | at most 1.98 | | | 1.874, 1.746 | 1.697, 1.582 |
| tuning_port_settling, 0.9 and 1.3 V (ns) | at most 75 | 16.2, 54.4 | 24.3, 59.4 | 19.1, 52.3 | 10.1, 44.2 |
| logic_bench, logic_reset | 0 | 0 | | | |
| model_agreement, code 8, 0.9 V (%) | within 1 | -0.31 | -0.31 | -0.34 | -0.39 |
| calibration_time, 2.402 and 2.480 GHz (us) | at most 20 | 11.87 | 11.87 | 11.87 | 11.87 |
| calibration_band, 2.402 and 2.480 GHz (MHz) | at least 0 | 47.52, 33.49 | 63.90, 63.18 | 31.94, 28.97 | 25.47, 26.62 |
| calibration_restart_bias, calibration_restart_search | 1 | 1 | 1 | 1 | 1 |
| logic_setup_slack, logic_hold_slack, slow and fast Liberty (ns) | at least 0 | 0.346, 0.095 | | | |
| logic_route_violations | 0 | 0 | | | |
| count_agreement | within 1 | open | | | |

The macro bench counted 38, 36, 37 and 39 clk_div cycles over four reference cycles at code 8 (tt,
ss_hot, ss_cold, ff_cold); count_agreement needs the tank model's count in the same bench, which is not built yet. `signoff/crossings.toml` met
its five rows at the crossings where a case once failed (divider range, varactor reach, device stress,
oxide and the counter chain).

Recorded runs outside CI, each made by its make target on the drawn netlists:

| Record | Figures |
|---|---|
| `runs/iq_mismatch_300.md` (commit 4962426) | 300 samples: mean -0.396 deg, sigma 0.674 deg, mean and 3 sigma -2.42 to +1.63 deg, worst -2.665 deg |
| `runs/vco_settling.md` | early reading at most 12.30 MHz from the settled VCO, within 1.53 MHz after the 125 ns guard |
| `runs/power_up_ss_cold.md` | tail gate settled at 2.88 us, vtune at 1.14 us, amplitude at 3.44 us, all before the first window at 4 us |
| `runs/varactor_gate_dc.md` | gate DC against gbias at code 0 over 5 us, every corner |
| `runs/crossings.md` | the short benches at every crossing of the specification's ranges |

Rows that are not met or not built yet stand in `signoff/pending` with their reason, and CI prints
that list after the sign-off run.

## Sign-off

The project needs the `signoff` command that is installed on the machine (`signoff help`). It runs
every bench of `signoff/lo.toml` at the corners of the locked limits (`signoff/lo.limits.toml`,
tt, ss_hot, ss_cold and ff_cold), with a 30-sample fixed-seed mismatch run of the quadrature bench,
and holds each figure to its limit. `signoff/crossings.toml` runs the short benches at the
crossings of the specification's ranges that no CI corner reproduces. `signoff/vco_core.toml`, `signoff/cap_array.toml`, `signoff/quad_divider.toml` and
`signoff/varactor.toml` check each drawn block on its own (drc, lvs, extraction and one row), and
`.ci/run` runs all six, the blocks first. Only a last line of SIGNOFF PASS is signed off. While rows stand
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
| `layout/` | the drawing script of the tank's four blocks |
| `tools/` | gm/ID tables, the model header, measurements and bench post-processing |
| `tests/` | measurement tests, logic testbenches, planted faults and test cases |
| `doc/` | datasheet, design review, logic notes, design failures |
| `runs/` | recorded runs outside CI |
| `sweeps/` | the crossing corners of the recorded crossing sweep |
