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
simulates their capacitance-only extraction (the decks include "extracted by Magic" for the four
blocks, although signoff's values.csv labels the figures of a models configuration "schematic"). The
rest of the macro is on the schematic with estimated wire loads (0.15 fF/um, `cells/wire.spice`).

The figures below were printed by `.ci/run` on a clean clone of commit 44147ed with an empty HOME and
CI=true, and are read from `build/signoff/lo/spec/values.csv` of that run. The four block
configurations and `signoff/crossings.toml` ended SIGNOFF PASS, and `signoff/lo.toml` ended SIGNOFF
FAIL: divider_range missed at ss_hot, and the macro bench timed out, so those rows were added to
`signoff/pending` afterwards. The run took 72 minutes on 8 cores (spec check of lo.toml 63 minutes,
its faults 31 s, crossings spec 403 s), far above the 30-minute aim. Later commits change the pending
list, documents and the layout script's structure (the GDS it writes has the same geometry). The
phase-noise rows are estimates from .noise at the DC point with the tank equation, not a periodic
noise analysis.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| band_2g400, margin at 2.400 GHz (MHz) | at least 0 | 19.57 | 36.69 | 20.93 | 6.38 |
| band_2g4835, margin at 2.4835 GHz (MHz) | at least 0 | 26.56 | 13.97 | 11.79 | 6.02 |
| startup_margin, code 15, 1.4 V | at least 2 | | 2.27 | | |
| divider_range, ratio at 4.6, 4.85 and 5.1 GHz, 400 mVpp | 1.999 to 2.001 | 2 | 2 to 2.364, unmet | 2 | 2 |
| divider_range_fast_hot, ff_cold at 105 C, 1.62 and 1.98 V | 1.999 to 2.001 | | | | 2 |
| iq_error (deg) | within 3 | -0.509 | -0.977 | -0.690 | -0.146 |
| iq_error_mismatch, mean and 3 sigma, 30 samples (deg) | within 5 | -3.19 to 1.97 | | | |
| phase_noise at 1 MHz from 2.44 GHz, estimate (dBc/Hz) | at most -94 | -114.9 | -112.8 | -113.4 | -115.0 |
| varactor_reach (MHz) | at least 0 | 49.76 | 37.92 | 83.80 | 36.81 |
| varactor_reach_fast_hot, ff_cold at 1.62 V, 105 C (MHz) | at least 0 | | | | 12.80 |
| device_stress, peak device voltage (V) | at most 1.98 | 1.80 | 1.62 | 1.62 | 1.98 |
| device_stress_fast_hot and _slow_high_supply (V) | at most 1.98 | | | 1.98 | 1.62, 1.98 |
| varactor_oxide, gate to well (V) | at most 1.98 | 1.141 | 1.123 | 1.232 | 1.159 |
| tuning_port_settling, 0.9 and 1.3 V (ns) | at most 75 | 26.3 to 43.2 | 32.4 to 49.3 | 34.4 to 43.5 | 31.0 to 36.3 |
| supply_power, macro_typical, macro_corners | | bench timed out after 30 minutes, unmet | | | |
| logic_bench, logic_reset | 0 | 0 | | | |

The 300-sample mismatch record (`runs/iq_mismatch_300.md`, `make record-mismatch`) ran on commit
cba275e, the schematic before the drawn core and the varactor change: mean +0.209 deg, sigma 0.619 deg,
worst sample +2.378 deg.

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
