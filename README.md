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

Every figure below comes from the schematic with estimated wire loads (0.15 fF/um, `cells/wire.spice`),
with no layout extracted yet. They were printed by `signoff run` of `signoff/lo.toml` and
`signoff/crossings.toml` as `.ci/run` makes it, on a clean clone of commit 6b93e7f with an empty HOME,
and are read from `build/signoff/*/spec/values.csv` of that run. Both configurations ended SIGNOFF
OPEN. The run took 36 minutes on 8 cores that other simulations were sharing (spec check 32 minutes,
faults 35 s, crossings 43 s). Later commits add only rows at crossings and documents. The phase-noise rows are estimates
from .noise at the DC point with the tank equation, not a periodic noise analysis.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| band_2g400, margin at 2.400 GHz (MHz) | at least 0 | 64.7 | 86.8 | 78.3 | 61.8 |
| band_2g4835, margin at 2.4835 GHz (MHz) | at least 0 | 74.9 | 85.4 | 91.7 | 57.2 |
| startup_margin, code 15, 1.4 V | at least 2 | | 2.42 | | |
| divider_range, ratio at 4.6, 4.85 and 5.1 GHz, 400 mVpp | 1.999 to 2.001 | 1.99998 to 1.99999 | 1.99997 to 1.99998 | 1.99998 to 1.99999 | 1.99998 |
| iq_error, core, divider and buffers (deg) | within 3 | 0.023 | -0.047 | -0.007 | 0.043 |
| iq_error_mismatch, mean and 3 sigma, 30 samples (deg) | within 5 | -1.91 to 2.13 | | | |
| phase_noise at 1 MHz from 2.44 GHz, estimate (dBc/Hz) | at most -94 | -105.8 | -107.6 | -105.2 | -111.8 |
| macro_corners, whole macro I/Q error (deg) | within 3 | 0.023 | 0.032 | 0.048 | 0.047 |
| supply_power after the count window (mW) | at most 40 | 27.0 | | | |
| varactor_reach, own row (MHz) | at least 0 | 85.9 | 12.35 | 173.6 | 121.9 |
| device_stress, peak device voltage (V) | at most 1.98 | 1.80 | 1.62 | 1.64 | 1.98 |
| device_stress_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V (V) | at most 1.98 | | | | 1.62, 1.98 |
| device_stress_slow_high_supply, ss_cold at 1.98 V (V) | at most 1.98 | | | 1.98 | |
| varactor_reach_fast_hot, ff_cold at 1.62 V, 105 C (MHz) | at least 0 | | | | -20.8, unmet |
| divider_range_fast_hot, ff_cold at 1.62 V, 105 C | 1.999 to 2.001 | | | | no ratio, unmet |
| tuning_port_settling (ns) | at most 75 | bench not built | | | |
| count_agreement, calibration_time, calibration_band, model_agreement | | pending | | | |
| logic_setup_slack, logic_hold_slack, logic_route_violations | | pending | | | |

The varactor and vctrl_mux have changed since that run. The varactor's n-well is on vtune and its
gates are biased through 1.5 kohm from a follower of vref_cal, and the loop switch has its bodies on
vtune. One bench at one corner at a time (`signoff sim`) then gave, on the schematic:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| band_2g400 (MHz) | at least 0 | 27.4 | 32.8 | 34.2 | 9.0 |
| band_2g4835 (MHz) | at least 0 | 27.6 | 44.0 | 25.4 | 20.5 |
| startup_margin | at least 2 | | 2.42 | | |
| phase_noise, estimate (dBc/Hz) | at most -94 | -113.8 | -111.6 | -111.4 | -113.9 |
| varactor_reach, settling bound 10.3 MHz (MHz) | at least 0 | 63.2 | 45.8 | 104.5 | 50.9 |
| varactor_reach_fast_hot, ff_cold at 1.62 V, 105 C (MHz) | at least 0 | | | | 17.5 |
| varactor_oxide, gate to well (V) | at most 1.98 | 1.14 | 1.12 | 1.23 | 1.16 |
| device_stress (V) | at most 1.98 | 1.80 | 1.62 | 1.62 | 1.98 |
| iq_error (deg) | within 3 | 0.150 | 0.038 | 0.158 | 0.187 |
| iq_error_mismatch, mean and 3 sigma, 30 samples (deg) | within 5 | -1.62 to 2.03 | | | |
| tuning_port_settling, 0.9 and 1.3 V (ns) | at most 75 | 23.1, 41.2 | 29.3, 48.3 | 30.2, 41.5 | 24.0, 34.2 |

At the crossings the reach margin is 22.0 MHz (sf_1v62_hot), 12.6 MHz (ss_hot_low) and 50.9 MHz
(ff_hot_high), and the gate-to-well voltage is 1.05 to 1.23 V. The tuning port settles in 23.2 and 39.1 ns at
sf_1v62_hot (0.9 and 1.3 V). The reach need now adds 10.3 MHz for
the early reading, from a rerun of the settling record at ff_cold, codes 8 and 15
(`runs/vco_settling_follower.md`), against 7.6 MHz before.

The crossings configuration keeps the crossings that no CI corner reproduces. In the clean-clone run
the stress bench gave 1.98 V (ss_1v98_cold_low, ff_cold_high), 1.62 V (sf_1v62_hot, ff_hot_high),
1.654 V (ss_hot_low) and 1.704 V (ss_cold_low), all met. The bit buffers at the supply give the 1.98 V
figures, and the stress figure is rounded to 0.1 mV (see the datasheet). The macro bench counted 38,
36, 37 and 40 at tt, ss_hot, ss_cold and ff_cold.

The crossing record (`runs/crossings.md`, divider, reach and startup benches) then found more failing
crossings. The first divider fails at sf 1.62 V 105 C (ratio 1.12) and at ss 1.62 V 105 C and -40 C
with res and cap low (1.19 and 1.59), and at ff 1.98 V 105 C (1.04). The reach falls short at ss
1.62 V 105 C with res and cap low (-9.12 MHz) and at ff 1.62 V 105 C with res and cap high
(-5.51 MHz). These cases were added as rows after the clean-clone run and are listed as unmet. A
`signoff run signoff/crossings.toml` with them ended SIGNOFF OPEN. The 300-sample mismatch record
(`make record-mismatch`) has not been run on this circuit.

### Drawn core

vco_core is drawn by `layout/vco_core.py` and passes `signoff run signoff/vco_core.toml` (drc in the
kit's KLayout deck and Magic, lvs in netgen, extraction, and the core's own start-up row). The benches
of `signoff/lo.toml` and `signoff/crossings.toml` simulate its capacitance-only extraction in place of
the schematic and its wire loads. The extraction puts 31.3 fF of wiring on tank_p and 31.1 fF on
tank_n, 20.8 fF of each to the tail. Single `signoff sim` runs on the extracted core, not a clean-clone
sign-off run, gave these figures against the schematic ones above.

| Row | Corner | Schematic | Extracted core |
|---|---|---|---|
| startup_margin | ss_hot | 2.42 | 2.37 |
| device_stress (V) | tt, ff_cold | 1.80, 1.98 | 1.80, 1.98 |
| varactor_reach (MHz) | ss_hot | 12.35 | 12.27 |
| band_2g400, band_2g4835 (MHz) | tt | 64.7, 74.9 | 72.4, 77.9 |
| iq_error (deg) | tt, ss_hot, ff_cold | 0.023, -0.047, 0.043 | 0.203, 0.056, 0.181 |

The I/Q error moved with later divider commits, not with the drawing: the schematic core with its wire
loads gives 0.214 deg at tt on the same commit.

### Drawn varactor

The varactor is drawn by `layout/varactor.py` and passes `signoff run signoff/varactor.toml` (drc in the
kit's KLayout deck and Magic, lvs with 38 devices and 6 ports, extraction, and the span row). Each half
is eight pfet_01v8 of twenty 10 um fingers in one n-well on vtune, ringed by a vss substrate tap, with
its 17 by 17 um coupling MIM above it. tank_p and tank_n leave at the top edge on met4 with vtune
between them. The follower sits in its own p-well over a deep n-well, whose n-well ring is tapped to vdd.
The extraction puts 212 fF from each gate node to vtune.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| varactor_span, 0.4 to 1.4 V, between tank_p and tank_n (fF) | at least 10.05 | 26.9 | 38.4 | 16.9 |

Single `signoff sim` runs with every core block extracted gave:

| Row | Corner | Limit | Figure |
|---|---|---|---|
| varactor_reach (MHz) | ss_hot, ff_cold | at least 0 | 35.9, 38.7 |
| varactor_reach_fast_hot (MHz) | ff_cold at 1.62 V, 105 C | at least 0 | 14.0 |
| device_stress (V) | tt, ff_cold | at most 1.98 | 1.80, 1.98 |
| varactor_oxide (V) | tt, ff_cold | at most 1.98 | 1.14, 1.16 |
| startup_margin | ss_hot | at least 2 | 2.23 |
| band_2g400, band_2g4835 (MHz) | tt | at least 0 | 17.29, -21.95, unmet |
| tuning_port_settling, vstep 0.9 V (ns) | tt | at most 75 | 26.2 |

Rows that are not met or not built yet stand in `signoff/pending` with their reason, and CI prints
that list after the sign-off run.

## Sign-off

The project needs the `signoff` command that is installed on the machine (`signoff help`). It runs
every bench of `signoff/lo.toml` at the corners of the locked limits (`signoff/lo.limits.toml`,
tt, ss_hot, ss_cold and ff_cold), with a 30-sample fixed-seed mismatch run of the quadrature bench,
and holds each figure to its limit. `signoff/crossings.toml` runs the short benches at the
crossings of the specification's ranges that no CI corner reproduces. `signoff/vco_core.toml` checks the drawn core on its own, and `.ci/run` runs all three. Only a last line of SIGNOFF PASS is signed off. While rows stand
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
| `make record-settling` | early against settled VCO frequency at codes 0, 8 and 15, every corner, in `runs/` |
| `make record-crossings` | each block's shortest bench at every crossing of `sweeps/crossings.toml`, in `runs/` |
| `make record-mismatch` | 300 mismatch samples of the quadrature bench, in `runs/` |
| `make datasheet` | tuning curves per code at tt for the datasheet (needs matplotlib) |

`.ci/run` installs what it uses, builds everything from source, runs `make test`, then
`signoff run signoff/lo.toml` whole, and prints `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `lo_analog` is the analog top |
| `benches/` | ngspice decks, one per bench |
| `rtl/` | band_search and its d_cosim wrapper |
| `tools/` | gm/ID tables, the model header, measurements and bench post-processing |
| `tests/` | measurement tests, logic testbenches, planted faults and test cases |
| `doc/` | datasheet, design review, logic notes, design failures |
| `runs/` | recorded runs outside CI |
| `sweeps/` | the crossing corners of the recorded crossing sweep |
