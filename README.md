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

Every analog block of the macro but the divide-by-4 is drawn, each by its own short gdstk script under
`layout/` (`layout/draw.py` places the kit's devices from Magic's generators): the tank's vco_core,
varactor and cap_array, the quadrature divider, the two output buffers' lo_buffer, the second divider
cml_divider and its dummy, cml_to_cmos, vctrl_mux and bias. Each passes its own configuration
(`signoff/BLOCK.toml`: drc in the kit's KLayout deck and Magic, lvs in netgen, extraction and one row
on that block alone). Every bench of `signoff/lo.toml` and `signoff/crossings.toml` simulates their
extracted layout: Magic's capacitance-only extraction with the parallel fingers of each device reduced
to one instance with m and mult (`make layout`, `tools/reduce_netlist.py`). The divide-by-4 missed
toggles once drawn (failure note "Divide-by-4 stops dividing once drawn"), so it stays on its schematic
with estimated wire loads (0.15 fF/um, `cells/wire.spice`) and stands in `signoff/pending`. The wires between
the blocks at the macro's top level keep their estimated loads, because the top level is not drawn.

en powers the macro down. Small switches pull every mirror gate to its rail, the varactor follower's
load and the array's low-level divider open, the converter's and the divide-by-4's bleeds open, and
the logic is held in reset with clk_ref stopped by the library's clock-gating cell at its root. The
analog share of the power-down current comes from a transient of the whole macro with en low and
clk_ref running, the logic's share from the routed flow's power report (`flow/power.tcl`), because
d_cosim draws nothing from vdd. At typical they add up to 0.49 uA (0.030 analog, 0.459 logic) against the 1 uA limit, and at
ff, 1.98 V, 105 C to 7.04 uA (3.185 analog, 3.851 logic) against 10 uA (the logic read at the kit's ff, 1.95 V, 100 C library).
A present ibias adds at most 0.024 uA to the supply; its own 50 uA flows to vss through the bias
block's input switch. The wake-up bench finds the tank in its state at the earliest first window
within 0.00014 counts of its settled state at ss_cold and at sf, 1.62 V, 105 C, and after en falls
inside a count window every gate-driving net lies within 0.026 V of a rail and the logic counts
again on the next wake-up.

The figures below were printed by `.ci/run` on a clean clone of commit 623df80 with an empty HOME and
CI=true, and are read from `build/signoff/*/spec/values.csv` of that run. All eleven configurations
ended SIGNOFF PASS: the nine block configurations, `signoff/lo.toml` with 56 of 56 rows met and its
three faults caught, and `signoff/crossings.toml` with 8 of 8 rows met; `signoff/pending` lists the
undrawn divide-by-4 and two earlier items. The whole run took 41 minutes on 8 cores (191 CPU minutes):
the spec check of lo.toml 1567 s, its three faults 130 s, the crossings 603 s. That is within about
200 CPU minutes on 2 cores but above the aim of 30 minutes on 8; the macro and wake-up benches are the
long poles.

The Source column says what each figure was simulated on. Extracted means the drawn blocks as
extracted, with the divide-by-4 and the top-level wires on their schematic;
model means the Verilog-A tank model (`model/tank.va`, `doc/model.md`), whose parameters the bench
measures on the extracted blocks at that corner; RTL means the band-search logic in its testbench; flow
means the routed band-search logic. signoff's own tables call every figure "schematic" (a 'tool:' row
of `signoff/pending`). The phase-noise rows are estimates from .noise at the DC point with the tank
equation, not a periodic noise analysis. The I/Q rows here and in the datasheet (iq_error,
iq_error_mismatch, macro_typical and macro_corners) are the lag between rising zero crossings of I
and Q; falling crossings are not measured.

| Row | Source | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| band_2g400, margin at 2.400 GHz (MHz) | extracted | at least 0 | 50.58 | 70.03 | 57.01 | 47.22 |
| band_2g4835, margin at 2.4835 GHz (MHz) | extracted | at least 0 | 62.27 | 71.69 | 65.00 | 53.28 |
| tuning_monotonic, least fall over 0.4 to 1.4 V (MHz/V) | extracted | above 0 | 2.85 | 16.55 | 0.15 | 0.10 |
| tuning_monotonic_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V (MHz/V) | extracted | above 0 |  |  |  | 30.95, 15.65 |
| startup_margin, code 15, 1.4 V | extracted | at least 2 |  | 2.266 |  |  |
| divider_range, ratio at 4.6, 4.85 and 5.1 GHz, 400 mVpp | extracted | 1.999 to 2.001 | 2.000 | 2.000 | 2.000 | 2.000 |
| divider_range_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V | extracted | 1.999 to 2.001 |  |  |  | 2.000 |
| counter_clock_ratio, 4.6 to 5.1 GHz | extracted | 15.9 to 16.1 | 15.999 to 16.000 | 15.997 to 15.998 | 15.998 to 15.999 | 16.000 |
| counter_clock_ratio_fast_hot | extracted | 15.9 to 16.1 |  |  |  | 16.000 |
| iq_error (deg) | extracted | within 3 | -0.351 | -0.693 | -0.358 | -0.062 |
| phase_noise at 1 MHz from 2.44 GHz, estimate (dBc/Hz) | extracted | at most -94 | -109.5 | -105.5 | -109.8 | -112.2 |
| supply_power after the count window (mW) | extracted | at most 40 | 24.77 |  |  |  |
| macro_corners, whole macro I/Q error (deg) | extracted | within 3 | -0.305 | -0.564 | -0.292 | -0.064 |
| count_agreement, transistors minus model (counts) | extracted and model | within 1 | 0 | 0 | 0 | 0 |
| count_agreement_fraction, clk_div periods in the window (counts) | extracted and model | within 0.25 | 0.033 | -0.051 | 0.063 | 0.069 |
| varactor_reach, code kept for 2.400 GHz (MHz) | extracted | at least 0 | 108.16 | 96.23 | 142.63 | 91.17 |
| varactor_reach_fast_hot, ff_cold at 1.62 V, 105 C (MHz) | extracted | at least 0 |  |  |  | 13.43 |
| device_stress, peak device voltage of the tank (V) | extracted | at most 1.98 | 1.800 | 1.620 | 1.620 | 1.980 |
| device_stress_fast_hot and _slow_high_supply (V) | extracted | at most 1.98 |  |  | 1.980 | 1.620, 1.980 |
| counter_chain_stress, converter and divide-by-4 (V) | extracted | at most 1.98 | 1.706 | 1.546 | 1.686 | 1.879 |
| counter_chain_stress at 105 C and at ss 1.98 V (V) | extracted | at most 1.98 |  |  | 1.877 | 1.813 |
| varactor_oxide, gate to n-well (V) | extracted | at most 1.98 | 1.566 | 1.384 | 1.512 | 1.697 |
| varactor_oxide_high_supply, 1.98 V at -40 and 105 C (V) | extracted | at most 1.98 |  |  | 1.873, 1.745 | 1.697, 1.582 |
| tuning_port_settling, 0.9 and 1.3 V (ns) | extracted | at most 75 | 16.2, 54.4 | 25.4, 59.4 | 17.2, 52.3 | 11.1, 44.2 |
| hold_settled, vtune against vref_cal at the first window (mV) | extracted | at most 10 |  | 0.08 | 3.07 |  |
| model_agreement, code 8, 0.9 V (%) | model and extracted | within 1 | -0.060 | 0.050 | -0.043 | -0.062 |
| model_agreement at code 0, code 15, 0.4, 1.1 and 1.4 V, worst (%) | model and extracted | within 0.25 | -0.083 | -0.154 | -0.136 | -0.126 |
| array_span, model's code 0 minus code 15 at 0.9 V (MHz) | model | at least 655 | 756.2 | 813.4 | 828.7 | 703.8 |
| calibration_time, 2.402 and 2.480 GHz (us) | model | at most 20 | 15.87 | 15.87 | 15.87 | 15.87 |
| calibration_band, 2.402 and 2.480 GHz (MHz) | model | at least 0 | 22.10, 50.30 | 71.58, 62.22 | 21.70, 34.30 | 23.34, 33.23 |
| calibration_circuit_hold_voltage, kept code at 0.9 V above the target, 2.402 and 2.480 GHz (MHz) | extracted | at least 12 | 18.37, 70.30 | 71.56, 35.82 | 39.56, 64.13 | 44.24, 62.82 |
| calibration_circuit_reach, kept code at 1.4 V below the target (MHz) | extracted | at least 10 | 195.54, 166.49 | 144.06, 192.02 | 221.42, 220.53 | 149.38, 149.70 |
| calibration_drift_room, every channel, worst rounding (MHz) | model | at least 10 | 43.3 | 97.6 | 19.4 | 17.1 |
| calibration_restart_bias, calibration_restart_search | model | 1 | 1 | 1 | 1 | 1 |
| powerdown_analog_typical and _corners, en low, ibias present or stopped (uA) | extracted | at most 0.4 at tt, 5 | 0.0304 | 0.0770 | 0.0221 | 0.0197 |
| powerdown_analog_fast_hot, ff_cold at 1.98 V, 105 C (uA) | extracted | at most 5 |  |  |  | 3.185 |
| powerdown_logic_typical and _fast_hot, tt 1.80 V 25 C and ff 1.95 V 100 C Liberty (uA) | flow | at most 0.6, 5 | 0.459, 3.851 |  |  |  |
| wake_up_first_window, count error at the first window (counts) | extracted | within 0.1 |  |  | -0.00014 |  |
| wake_up_rails, farthest gate-driving net from a rail in power-down (V) | extracted | at most 0.1 |  |  | 0.0198 |  |
| wake_up_counts_again | extracted | 1 |  |  | 1 |  |
| logic_bench, logic_reset | RTL | 0 | 0 |  |  |  |
| logic_setup_slack, logic_hold_slack, slow and fast Liberty (ns) | flow | at least 0 | 0.246, 0.112 |  |  |  |
| logic_route_violations | flow | 0 | 0 |  |  |  |

| Crossing row | Crossings | Least | Greatest |
|---|---|---|---|
| device_stress | ss_1v98_cold_low, sf_1v62_hot, ss_hot_low, ss_cold_low, ff_cold_high, ff_hot_high | 1.62 | 1.98 |
| divider_range | ss_1v98_cold_low, sf_1v62_hot, ss_hot_low, ss_cold_low | 2 | 2 |
| varactor_reach | sf_1v62_hot, ss_hot_low, ff_hot_high | 44.3 | 66.34 |
| varactor_oxide | ss_1v98_cold_low, sf_1v62_hot, ss_hot_low, ss_cold_low, ff_cold_high, ff_hot_high | 1.2509 | 1.853 |
| counter_chain_stress | ss_1v98_cold_low, sf_1v62_hot, ss_hot_low, ss_cold_low, ff_cold_high, ff_hot_high | 1.4963 | 1.9086 |
| wake_up_first_window | sf_1v62_hot | -5e-05 | -5e-05 |
| wake_up_rails | sf_1v62_hot | 0.026 | 0.026 |
| wake_up_counts_again | sf_1v62_hot | 1 | 1 |

The macro bench counted 38, 36, 36 and 39 clk_div cycles over four reference cycles at code 8 (tt,
ss_hot, ss_cold, ff_cold), and the tank model with the same logic settings 38, 36, 36 and 39. The
fractional counts lie within 0.07 of each other. The whole bench took 390 to 555 CPU seconds a corner,
of which the model's characterisation and counting run take about 45 s beside the transistor run. The
power-down bench took 110 to 122 CPU seconds a corner, the wake-up bench 799 CPU seconds at ss_cold
(574 s of wall time, its mid-count run beside the others). `signoff/crossings.toml` met its rows at the
crossings where a case once failed (divider range, varactor reach, device stress, oxide and the counter
chain) and the wake-up rows at sf, 1.62 V, 105 C.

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
| `runs/crossings.md` (commit 1d8ac72) | the short benches at every crossing of the specification's ranges, every row met; least varactor reach 13.43 MHz at ff, 1.62 V, 105 C; first divider ratio 2 at every crossing with the top level's wires on its outputs |

Rows that are not met or not built yet stand in `signoff/pending` with their reason, and CI prints
that list after the sign-off run.

## Sign-off

The project needs the `signoff` command that is installed on the machine (`signoff help`). It runs
every bench of `signoff/lo.toml` at the corners of the locked limits (`signoff/lo.limits.toml`,
tt, ss_hot, ss_cold and ff_cold), with a 30-sample fixed-seed mismatch run of the quadrature bench,
and holds each figure to its limit. `signoff/crossings.toml` runs the short benches at the
crossings of the specification's ranges that no CI corner reproduces. Each drawn block has a
configuration of its own (`signoff/BLOCK.toml`, the second divider's holding its dummy too) that checks
it alone: drc, lvs, extraction and one row. `.ci/run` runs every block configuration first
(`make block-configs` lists them), then lo.toml and crossings.toml. Only a last line of SIGNOFF PASS is signed off. While rows stand
in `signoff/pending`, the run ends with SIGNOFF OPEN.

## Set-up and use

The machine provides ngspice 45, Verilator, Icarus Verilog, `signoff` and the sky130A PDK under
`$PDK_ROOT`. On a fresh machine two commands do all the set-up and the work: `make signoff` runs the
whole sign-off and `make test` passes the tests. Both first build a Python environment in `build/venv`
from `requirements.txt`, the gm/ID tables and the d_cosim library.

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off: every block configuration, `signoff/lo.toml` and `signoff/crossings.toml` |
| `make test` | the measurement tests (pytest) |
| `make bench-NAME CORNER=ss_hot` | one bench at one corner |
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 at every corner, in `build/gmid/` |
| `make logic-bench`, `make logic-reset` | the band-search testbench (Verilator) and reset test (Icarus) |
| `make record-gate-dc`, `make record-power-up` | the recorded runs in `runs/` |
| `make record-settling` | early against settled VCO frequency at codes 0, 8 and 15 over 3 us, every corner, in `runs/` |
| `make record-sensitivity` | the VCO's sensitivity to vctrl, vref_cal, ibias and vdd, every corner, in `runs/` |
| `make record-crossings` | each block's shortest bench at every crossing of `sweeps/crossings.toml`, in `runs/` |
| `make layout` | the drawn blocks' GDS and the reduced netlists that the benches simulate |
| `make layout-plots` | a picture of each drawn block in `doc/plots/` (needs KLayout's Python module, `$PYTHON_EXE`) |
| `make record-mismatch` | 300 mismatch samples of the quadrature bench, in `runs/` |
| `make model` | compiles the Verilog-A tank model with OpenVAF into `build/model/` |
| `make flow` | band_search through the stock OpenROAD flow on sky130_fd_sc_hd, with its slack, violation and power-down current figures |
| `make datasheet RUN=build/signoff` | writes `doc/datasheet.md` from a sign-off run (in a clean clone after `.ci/run`), the records and its own tuning and power runs (installs matplotlib) |

`.ci/run` installs what it uses, builds everything from source, runs `make test`, then every
configuration under `signoff/` whole, and prints `signoff/pending`.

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
