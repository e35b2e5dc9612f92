# Band-search logic

`band_search` picks the capacitor-array code by counting clk_div (f_VCO / 16) against clk_ref (32 MHz). It holds the varactor at 0.9 V through `hold` while it searches, then releases the loop. The RTL is in `rtl/band_search.sv`, and `rtl/band_search_cosim.sv` wraps it for d_cosim in ngspice.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk_ref | in | 32 MHz reference |
| rst_n | in | asynchronous reset, active low, a search starts on release |
| en | in | power-down when low: every flop in reset and clk_ref stopped at the clock gate, a search starts when it rises |
| cal_start | in | a search starts on each rising edge |
| target[10:0] | in | target in half counts, round(f_I / 2 MHz), latched when a search starts |
| override_en | in | code_override drives the array and windows repeat, no search |
| code_override[3:0] | in | fixed code in override mode |
| window_short | in | windows of 4 reference cycles instead of 64 |
| clk_div | in | f_VCO / 16, up to 362 MHz at 5.8 GHz |
| code[3:0] | out | array code, bit set means capacitor in |
| hold | out | asserted during a search |
| cal_done | out | search finished, or in override mode a count is valid |
| cal_error | out | target beyond either end of the array, end code kept |
| count[9:0] | out | count of the last window |

## Search

A window of 64 reference cycles (2 us) gives count = f_VCO x 1.25e-7, so 2 x count is in the unit of target. A trial passes when 2 x count is at least target + 5 half counts (the drift allowance, 20 MHz at the VCO). A count can read one high, which is 8 MHz at the VCO, so the kept code still lies at least 12 MHz above the target and the loop has 10 MHz for drift after calibration. Because 2 x count is even, an even target acts as target + 6 (24 MHz). A 4-cycle window is scaled by 32 instead of 2, so a short search compares the same way at a coarser step.

The search sets bit 3 first and keeps each bit whose trial passes, so it ends on the highest code whose frequency at 0.9 V is not below the target plus the allowance. The loop then only has to raise the control voltage. The bit trials never count code 0, so when every bit is rejected a fifth window counts it.

cal_error is set in two cases:
- code 0 fails its window, so the target lies above the array;
- the search ends on code 15 and 2 x count(15) exceeds target + 5 by more than one step, where the step is count(14) minus count(15) from the earlier trials.

The end code is kept in both cases.

## Timing

| Step | Reference cycles |
|---|---|
| reset release to first window | at least 224 (tail bias and the varactor's vref_cal filter from 0 V) |
| cal_start edge to first window | at least 8 (hold switch), and never before the reset wait has passed |
| code change to window | 4 (guard) |
| window | 64, or 4 with window_short |
| window close to count read | 2, then one cycle to decide |
| bit trial | 71 |
| search from cal_start, 4 windows | 292 (9.1 us) |
| search from reset, 5 windows | 452 (14.1 us) |

The testbench measures the first window 99.5 cycles after rst_n rises, 292 cycles from a cal_start edge to cal_done for four windows and 363 for five. The last row adds a fifth window to the measured 381 cycles of a four-window search from reset.

Every cal_start edge restarts the search with a new target, also during the reset wait and in the middle of a window. A cal_start that is high through reset gives no edge.

## Power-down

en low closes the clock gate (the library's latch-based `sky130_fd_sc_hd__dlclkp_1`, in `rtl/clock_gate.sv`) at the root of clk_ref and holds every flop in reset through the same asynchronous reset as rst_n. The code resets to 15, every unit in, so that the array's plate-bias dividers carry no current in power-down. The gate's latch takes en while clk_ref is low, so the gated clock never gets a short pulse. When en rises, the logic leaves reset through the two synchroniser flops and searches again after the 224-cycle wait, so a search cut short by en is never resumed. The testbench drops en in the middle of a search, checks the reset outputs, counts no gated clock edge over 100 cycles and sees the next search finish.

## Clock crossings

- The window is a state bit in the reference domain and reaches the counter through two flops on clk_div.
- The counter is cleared asynchronously by another state bit during the guard. The clear is released at least one reference cycle before the window opens, while the synchronised window is low, so the release has no recovery hazard. The same clear resets the synchronisers, so a stopped clk_div leaves a count of 0, never a stale one.
- The count is read two reference cycles after the window closes, when the counter has been still for at least 15 clk_div cycles. The paths from the counter to `count` and from the state bits into the clk_div domain are therefore false paths for timing, and the two clocks are asynchronous groups.
- The counter carries into its upper 6 bits from a registered flag, to keep the clk_div path short at 362 MHz.
- The state register carries `fsm_encoding = "none"` so that synthesis keeps window and clear as flop outputs.

## Override mode

With override_en high the code follows code_override and no search runs. Windows repeat with the 4-cycle guard from reset release. They do not wait for the bias, so a bench that starts without a settled bias discards the early counts. cal_done rises after the first window and count shows the last one. hold stays low, and cal_start edges are ignored. When override_en falls, the logic idles until the next cal_start edge. override_en and window_short are meant to be static while windows run.

## d_cosim wrapper

vlnggen reorders the ports of a top module, so `band_search_cosim` has exactly one input vector `din[21:0]` and one output vector `dout[16:0]`. d_cosim connects each vector from its MSB, so the first node of the input list is din[21] and the first node of the output list is dout[16].

| Bits | Signal |
|---|---|
| din[0] | clk_ref |
| din[1] | clk_div |
| din[2] | rst_n |
| din[3] | cal_start |
| din[4] | override_en |
| din[5] | window_short |
| din[9:6] | code_override[3:0] |
| din[20:10] | target[10:0] |
| din[21] | en |
| dout[3:0] | code[3:0] |
| dout[4] | hold |
| dout[5] | cal_done |
| dout[6] | cal_error |
| dout[16:7] | count[9:0] |

`make cosim` builds `build/cosim/band_search_cosim.so` with `ngspice vlnggen`. Verilator is two-state, so an unknown input from a bridge is ignored. Each vector must stay within 32 bits, because the shim sets bits with an `int` shift. Bridges need delays in ps (the default is 1 ns).

## Verification

`make logic-bench` runs `tests/logic/band_search_tb.sv` in Verilator and prints `failures`. The same file runs in Icarus. It drives clk_div from a frequency-per-code tank model (code 0 at 5.35 GHz, code 15 at 4.45 GHz) and four variants (centre frequency 5 percent low and high with the unit 17.5 percent larger and 15.6 percent smaller, and skewed bit weights). It checks:
- every latched count against the model, rounded either way;
- the guard before every window, the reset and cal_start waits, and hold during every search window;
- the searched code and cal_error for 2.402 and 2.480 GHz and a sweep in 15 MHz steps beyond both ends of each variant, accepting either result only where the rounding of a count can change it;
- explicit cases above code 0, just below code 15 and two steps below code 15;
- a cal_start edge during the reset wait, and restarts 20, 70, 140 and 260 cycles into a search;
- search time within 20 us, and override mode with a short window after reset.

`make logic-reset` runs `tests/logic/band_search_reset_tb.sv` in Icarus and prints `reset_unknown_outputs`. It asserts reset from an unknown level with no clock running and samples every output bit in reset and for hundreds of cycles after, with clk_div stopped, running and in override mode.

## Results

These are RTL runs, with no model, schematic or layout involved.

| Run | Tool | Result |
|---|---|---|
| logic bench | Verilator 5.046 | 5200 checks, 727 windows, failures = 0 |
| logic bench | Icarus 13.0 | 5200 checks, 727 windows, failures = 0 |
| reset test | Icarus 13.0 | 813 samples, reset_unknown_outputs = 0 |
| d_cosim deck, override code 8, 4-cycle window, 305.2 MHz clk_div | ngspice 45 | code 8, count 39 (38.15 expected from the clock) |

Copies of the RTL with one slip each were run through the bench to see that it catches them: no drift allowance (19 failures), no code 0 window (13), no low-end cal_error (14), a 64-cycle reset wait (2), a 3-cycle guard (544), a count not doubled (308) and a target that is never latched (302). A 1-cycle settle before the count is read passes, as it should in RTL, because the count is already still by then.

## Place and route

`make flow` runs `flow/run_flow.sh`, which takes `band_search` through the stock OpenROAD-flow-scripts of the kit on sky130_fd_sc_hd, from synthesis (Yosys with read_slang) to the routed and extracted layout, in build/flow. It then reads the routed design back with both Liberty corners and the extracted parasitics, sets a 5 percent derate (early 0.95, late 1.05) and prints the worst setup and hold slack over both corners, and the violations that detailed routing left. The command bench `flow` in signoff/lo.toml runs it. Every run starts from an empty build/flow, and the script exits non-zero when the flow fails or a figure is missing.

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

The kit has no library at 105 C or 1.62 V, so the slow corner runs at 100 C and 1.60 V.

### Constraints

| Item | Value |
|---|---|
| clk_ref | 31.25 ns (32 MHz) |
| clk_div | 2.762 ns (362 MHz, 5.8 GHz over 16) |
| clock uncertainty | 0.1 ns setup, 0.05 ns hold |
| target, override_en, code_override, window_short | input delay 6.25 ns max, 0 min, from clk_ref |
| outputs | output delay 6.25 ns max, 0 min, to clk_ref, 10 fF load |
| input drivers | sky130_fd_sc_hd__buf_4, clocks too |

The two clocks are asynchronous groups, and the two asynchronous inputs are false paths from their ports. Nothing else is excepted. Timed with its two clocks alone, the routed netlist has exactly the three crossings below between them.

| Path | Declared by | Reason |
|---|---|---|
| state[0] (window) to window_meta | clock groups | two flops on clk_div, window_meta to window_sync is timed at 362 MHz |
| state[1] (clear) to the asynchronous resets of the counter and of window_meta and window_sync | clock groups | released while the synchronised window is low, so the counter holds |
| count_low and count_high to count | clock groups | read two reference cycles after the window closes, with the counter still |
| rst_n to reset_meta and reset_n | false path from the port | asserted asynchronously, released through two flops on clk_ref |
| cal_start to start_meta | false path from the port | sampled by two flops on clk_ref before its edge is taken |

Note that OpenSTA ignores a set_max_delay between clocks in asynchronous groups, so none of the crossings keeps a bound. Paths from reset_n to the resets of the reference domain are timed as recovery and removal at clk_ref.

### Flow settings

- CORNERS = slow fast, so that the flow repairs both corners.
- SETUP_SLACK_MARGIN of 0.2 ns and HOLD_SLACK_MARGIN of 0.1 ns.
- ADDER_MAP_FILE is cleared and ABC_CLOCK_PERIOD_IN_PS is 2762, so that ABC maps the counter's adders for clk_div. With the stock half-adder map the counter missed 362 MHz at the slow corner.
- 30 percent core utilisation, 1024 cells on a die of 0.021 mm2.

### Results

Routed layout, extracted by OpenRCX, from `signoff sim signoff/lo.toml flow` on commit 0a00924 (Yosys 0.69, OpenROAD 26Q2).

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| setup slack (ns) | 0.346 | 1.970 | setup_slack_ns = 0.346 |
| hold slack (ns) | 0.294 | 0.095 | hold_slack_ns = 0.095 |
| violations after detailed routing | | | route_violations = 0 |

The worst setup path runs from count_high[0] to count_high[5] on clk_div at the slow corner, and the worst hold paths start at reset_n at the fast corner. The run took 2 min 48 s on 2 cores, of which the flow took 166 s. A second run on commit f72e953 gave the same figures in 3 min 6 s.
