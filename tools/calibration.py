"""Calibration bench: the band search in d_cosim on the tank model, characterised again at this corner."""

import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tank_model  # noqa: E402
from tank_model import BenchError, Runner, echoed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "band_search_cosim.so"

TARGETS = (2.402e9, 2.480e9)        # Hz at the I output, the two channel ends
REFERENCE = 32e6
CYCLE = 1 / REFERENCE
RELEASE = 10e-9                     # reset release
HOLD_VOLTAGE = 0.9
LOOP_VOLTAGE = 1.4                  # vctrl while hold is low
CONTROLS = (0.4, 0.9, 1.4)
DRIFT = 5                           # half counts, as in the RTL
WINDOW = 64 * CYCLE
SEARCH_STEP = 2e-12                 # max step of the searches
POINT_STEP = 0.5e-12                # max step of the frequency runs
COUNT_SLACK = 0.05                  # counts, model frequency in a window against its kicked reading
CHANNELS = [2.402e9 + 2e6 * index for index in range(40)]   # 2.402 to 2.480 GHz at the I output

# Cases: (reset target, cal_start edge in reference cycles after release, length in cycles)
# The search from reset waits 224 cycles for the bias; the restart during a search
# lands in its second window.
CASES = {
    "search": (None, None, 600),
    "restart_bias": ("other", 40, 600),
    "restart_search": ("other", 328, 708),
}


def half_counts(frequency):
    """The RTL's target unit, round(f_I / 2 MHz)."""
    return int(round(frequency / 2e6))


# MODEL FREQUENCY PER CODE

def code_frequencies(runner, values):
    """Kicked model transients at every code and three control voltages, read over 32 periods from 8 ns."""
    body = ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "", ".param code=8 vt=0.9", "",
            *tank_model.model_tank(values), "",
            "* START-UP KICK", "ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)"]
    points = [(code, control) for control in CONTROLS for code in range(16)]
    control = []
    for code, control_voltage in points:
        control += [f"alterparam code = {code}", f"alterparam vt = {control_voltage}", "reset", "save v(tank_p) v(tank_n)",
                    f"tran 0.5p 18n 7.5n {POINT_STEP:.3g}", "let vd = v(tank_p) - v(tank_n)",
                    "meas tran t_start when vd=0 rise=2 from=8n", "meas tran t_stop when vd=0 rise=34 from=8n",
                    "let point_frequency = 32/(t_stop - t_start)", "echo \"point_frequency = $&point_frequency\"",
                    "destroy all"]
    text = runner.run("codes", "tank model at every code, 0.4, 0.9 and 1.4 V", "\n".join(body), control)
    frequencies = echoed(text, "point_frequency")
    if len(frequencies) != len(points):
        raise BenchError(f"codes: {len(frequencies)} points measured of {len(points)}")
    return dict(zip(points, frequencies))


def expected_codes(frequencies, target):
    """Codes that a correct search may keep, with each count read one low or one high."""
    threshold = half_counts(target) + DRIFT
    counts = {code: frequencies[(code, HOLD_VOLTAGE)] * 1.25e-7 for code in range(16)}
    passing = {code: 2 * counts[code] - threshold for code in range(16)}
    surely = [code for code in range(16) if 2 * math.floor(counts[code] - COUNT_SLACK) >= threshold]
    possibly = [code for code in range(16) if 2 * math.ceil(counts[code] + COUNT_SLACK) >= threshold]
    codes = {max(surely) if surely else 0, max(possibly) if possibly else 0}
    return codes, passing


def drift_room(frequencies, target):
    """Room for drift at the VCO both ways, in MHz, at the worst code that the search may keep."""
    codes, _ = expected_codes(frequencies, target)
    down = min(frequencies[(code, 0.4)] - 2 * target for code in codes) / 1e6
    up = min(2 * target - frequencies[(code, 1.4)] for code in codes) / 1e6
    return down, up, codes


def circuit_points(runner, code):
    """The kept code on the extracted loaded tank at 0.4, 0.9 and 1.4 V, read as the model bench reads it."""
    points = {control: (code, control) for control in CONTROLS}
    found = tank_model.tank_runs(runner, "circuit", f"extracted loaded tank at code {code}, 0.4, 0.9 and 1.4 V",
                                 tank_model.LOADED_TANK, points)
    return {control: frequency for control, (frequency, _) in found.items()}


# SHARED DECK PIECES

def reference_clock():
    return [
        "* 32 MHz with its first rising edge at 2 ns, and 0.5 ns edges. A pulse source stopped the runs",
        "* with too small a timestep when one of its breakpoints met a step cut by d_cosim; this one has none.",
        f"bclk clk_ref 0 v = {{vdd}}*0.5*(1 + tanh(20*sin(2*pi*{REFERENCE:.6g}*(time - 2n))))",
    ]


def counted_tank(values, control):
    """The tank model on the code bits b0 to b3 and the control net given, kicked, with clk_div = f_VCO / 16."""
    settings = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return [
        "* TANK",
        "xinductor tank_p tank_n vdd tank_inductor",
        ".model tank_model tank",
        f"ntank tank_p tank_n {control} b0 b1 b2 b3 vdd vss tank_model {settings}",
        "xw_tank_p tank_p vss wire len=60",
        "xw_tank_n tank_n vss wire len=60",
        "ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)", "",
        "* COUNTER CLOCK",
        "* The tank's zero crossings clock four toggles, f_VCO / 16 as in the transistor chain.",
        "etank tank_diff 0 tank_p tank_n 1",
        "atank [tank_diff] [vco] tank_edge",
        ".model tank_edge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p",
        "aone one high",
        ".model high d_pullup load=0",
        "adiv2 one vco NULL NULL div2 NULL toggle",
        "adiv4 one div2 NULL NULL div4 NULL toggle",
        "adiv8 one div4 NULL NULL div8 NULL toggle",
        "adiv16 one div8 NULL NULL clk_div NULL toggle",
        ".model toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0",
    ]


def search_logic(inputs, targets):
    """The band search in d_cosim, counting clk_div from the toggles and driving b0 to b3 and hold.

    inputs are the nets of clk_ref, rst_n, cal_start, override_en, window_short, code_override
    from bit 0 and en; targets the nets of target from bit 0. A net named low is held at 0 V here.
    """
    if len(inputs) != 10 or len(targets) != 11:
        raise BenchError(f"search logic: {len(inputs)} inputs and {len(targets)} target bits, expected 10 and 11")
    return [
        "* LOGIC",
        "vlow low 0 0",
        f"aref [{' '.join(inputs)}] [d0 d2 d3 d4 d5 d6 d7 d8 d9 d10] logic_in",
        f"atarget [{' '.join(targets)}] [{' '.join(f't{bit}' for bit in range(11))}] logic_in",
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "* d_cosim lists each vector from its MSB: din[21] first, dout[16] first.",
        f"asearch [d10 {' '.join(f't{bit}' for bit in reversed(range(11)))} d9 d8 d7 d6 d5 d4 d3 d2 clk_div d0]",
        f"+ [{' '.join(f'o{bit}' for bit in reversed(range(17)))}] search_model",
        "* The logic answers 20 ps after its inputs, longer than any time step, so that d_cosim never cuts one.",
        f".model search_model d_cosim simulation=\"{COSIM}\" delay=20p",
        "aout [o0 o1 o2 o3 o4] [b0 b1 b2 b3 hold] logic_out",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]


# SEARCH ON THE MODEL

def pwl(level_before, level_after, switch, edge=50e-12):
    if switch is None or level_before == level_after:
        return f"dc {level_before}"
    return f"pwl(0 {level_before} {switch:.6e} {level_before} {switch + edge:.6e} {level_after})"


def search_deck(values, target, case):
    other = TARGETS[1] if target == TARGETS[0] else TARGETS[0]
    first, edge_cycles, cycles = CASES[case]
    start_target = half_counts(other if first == "other" else target)
    final_target = half_counts(target)
    edge = None if edge_cycles is None else RELEASE + edge_cycles * CYCLE
    stop = RELEASE + cycles * CYCLE

    target_sources = []
    for bit in range(11):
        before, after = (start_target >> bit) & 1, (final_target >> bit) & 1
        source = pwl(0, "{vdd}", edge) if (before, after) == (0, 1) else pwl("{vdd}", 0, edge) if (before, after) == (1, 0) \
            else f"dc {'{vdd}' if before else 0}"
        target_sources.append(f"vtarget{bit} target{bit} 0 {source}")
    start_source = "dc 0" if edge is None else f"pwl(0 0 {edge:.6e} 0 {edge + 50e-12:.6e} {{vdd}} {edge + 8 * CYCLE:.6e} {{vdd}} {edge + 8 * CYCLE + 50e-12:.6e} 0)"

    lines = [
        "* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
        "* REFERENCE, RESET AND START",
        *reference_clock(),
        f"vreset rst_n 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 50e-12:.6e} {{vdd}})",
        f"vstart cal_start 0 {start_source}",
        *target_sources, "",
        "* CONTROL VOLTAGE",
        f"* Hold sets {HOLD_VOLTAGE} V; the loop sits at {LOOP_VOLTAGE} V otherwise, so a window counted without hold reads far off.",
        f"bvctrl vctrl 0 v = {LOOP_VOLTAGE} - {LOOP_VOLTAGE - HOLD_VOLTAGE}*v(hold)/{{vdd}}", "",
        *counted_tank(values, "vctrl"), "",
        *search_logic(["clk_ref", "rst_n", "cal_start", "low", "low", "low", "low", "low", "low", "vdd"],
                      [f"target{bit}" for bit in range(11)]),
    ]
    outputs = " ".join(f"o{bit}" for bit in range(17))
    control = ["save v(hold)", f"tran 1n {stop:.6e} 0 {SEARCH_STEP:.3g}", f"eprint {outputs} > {case}_logic.txt"]
    return "\n".join(lines), control, edge, stop


def read_events(path):
    """Digital output history from eprint: (time, code, hold, done, error, count) at each change."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no eprint output")
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) != 18 or not re.fullmatch(r"[-+0-9.eE]+", fields[0]):
            continue
        levels = fields[1:]
        if any(level[0] not in "01" for level in levels):
            continue
        bits = [int(level[0]) for level in levels]
        code = sum(bits[bit] << bit for bit in range(4))
        count = sum(bits[7 + bit] << bit for bit in range(10))
        rows.append((float(fields[0]), code, bits[4], bits[5], bits[6], count))
    if not rows:
        raise BenchError(f"{path.name}: no event rows")
    return rows


def run_search(runner, values, target, case):
    body, control, edge, stop = search_deck(values, target, case)
    runner.run(case, f"band search on the tank model, {case.replace('_', ' ')}", body, control)
    rows = read_events(runner.folder / f"{case}_logic.txt")

    # windows: the count is latched one reference cycle before the code moves on or cal_done rises
    windows = []
    for previous, row in zip(rows, rows[1:]):
        if previous[2] and (row[1] != previous[1] or (row[3] and not previous[3])):
            windows.append((row[0], previous[1], row[5]))
    done_rises = [row[0] for previous, row in zip(rows, rows[1:]) if row[3] and not previous[3]]
    final = rows[-1]
    return {"windows": windows, "done_rises": done_rises, "final": final, "edge": edge, "stop": stop}


# REPORT

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    if "SIGNOFF_TARGET" not in os.environ:
        raise BenchError("no target: the bench runs at target = 2.402e9 or 2.480e9")
    target = float(os.environ["SIGNOFF_TARGET"])
    if target not in TARGETS:
        raise BenchError(f"target {target:g} is not one of {TARGETS}")
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing (make cosim)")
    started = time.time()

    values, _ = tank_model.characterise(runner)
    frequencies = code_frequencies(runner, values)
    allowed, passing = expected_codes(frequencies, target)

    results = {case: run_search(runner, values, target, case) for case in CASES}

    # full search from reset release
    search = results["search"]
    if not search["done_rises"]:
        raise BenchError("search: cal_done never rose")
    _, code, hold, done, error, count = search["final"]
    search_us = (search["done_rises"][0] - RELEASE) * 1e6
    count_errors = [count - frequencies[(window_code, HOLD_VOLTAGE)] * 1.25e-7 for _, window_code, count in search["windows"]]
    if not count_errors:
        raise BenchError("search: no window counted")

    # margin of the kept code, 0.4 to 1.4 V, at the I output
    f_high, f_low = frequencies[(code, 0.4)] / 2, frequencies[(code, 1.4)] / 2
    margin = min(f_high - target, target - f_low) / 1e6

    # the kept code on the circuit, at the VCO
    circuit = circuit_points(runner, code)

    # room for drift over the channels, at the VCO
    rooms = {channel: drift_room(frequencies, channel) for channel in CHANNELS}
    worst_down = min(CHANNELS, key=lambda channel: rooms[channel][0])
    worst_up = min(CHANNELS, key=lambda channel: rooms[channel][1])

    print(f"target_half_counts = {half_counts(target)}")
    print(f"search_us = {search_us:.4f}")
    print(f"margin_mhz = {margin:.3f}")
    print(f"code = {code}")
    print(f"cal_done = {done}")
    print(f"cal_error = {error}")
    print(f"hold_after_done = {hold}")
    print(f"windows = {len(search['windows'])}")
    print(f"count_error_max = {max(count_errors, key=abs):.3f}")
    print(f"code_expected_low = {min(allowed)}")
    print(f"code_expected_high = {max(allowed)}")
    print(f"f_i_code_0v4_mhz = {f_high / 1e6:.2f}")
    print(f"f_i_code_0v9_mhz = {frequencies[(code, 0.9)] / 2e6:.2f}")
    print(f"f_i_code_1v4_mhz = {f_low / 1e6:.2f}")
    print(f"model_above_target_mhz = {(frequencies[(code, 0.9)] - 2 * target) / 1e6:.2f}")
    print(f"model_below_target_mhz = {(2 * target - frequencies[(code, 1.4)]) / 1e6:.2f}")
    print(f"model_room_down_mhz = {(frequencies[(code, 0.4)] - 2 * target) / 1e6:.2f}")
    print(f"circuit_f_0v4_mhz = {circuit[0.4] / 1e6:.2f}")
    print(f"circuit_f_0v9_mhz = {circuit[0.9] / 1e6:.2f}")
    print(f"circuit_f_1v4_mhz = {circuit[1.4] / 1e6:.2f}")
    print(f"circuit_above_target_mhz = {(circuit[0.9] - 2 * target) / 1e6:.2f}")
    print(f"circuit_below_target_mhz = {(2 * target - circuit[1.4]) / 1e6:.2f}")
    print(f"circuit_room_down_mhz = {(circuit[0.4] - 2 * target) / 1e6:.2f}")
    print(f"circuit_room_mhz = {min(circuit[0.4] - 2 * target, 2 * target - circuit[1.4]) / 1e6:.2f}")
    print(f"drift_room_down_mhz = {rooms[worst_down][0]:.2f}")
    print(f"drift_room_up_mhz = {rooms[worst_up][1]:.2f}")
    print(f"drift_room_mhz = {min(rooms[worst_down][0], rooms[worst_up][1]):.2f}")
    print(f"# least room down {rooms[worst_down][0]:.2f} MHz at channel {worst_down / 1e9:.3f} GHz, "
          f"codes {sorted(rooms[worst_down][2])}; least room up {rooms[worst_up][1]:.2f} MHz at channel "
          f"{worst_up / 1e9:.3f} GHz, codes {sorted(rooms[worst_up][2])}")
    for time_point, window_code, window_count in search["windows"]:
        print(f"# window at {time_point * 1e6:.3f} us: code {window_code}, count {window_count}, "
              f"expected {frequencies[(window_code, HOLD_VOLTAGE)] * 1.25e-7:.2f}")

    # restarts
    for case in ("restart_bias", "restart_search"):
        result = results[case]
        _, case_code, _, case_done, case_error, _ = result["final"]
        after = [moment for moment in result["done_rises"] if moment > result["edge"]]
        good = bool(after) and case_done == 1 and case_error == 0 and case_code in allowed
        print(f"{case}_ok = {int(good)}")
        print(f"{case}_code = {case_code}")
        print(f"{case}_cal_error = {case_error}")
        print(f"{case}_us = {((after[0] if after else result['stop']) - result['edge']) * 1e6:.4f}")

    print(f"bench_cpu_s = {runner.seconds:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    if code not in allowed:
        print(f"# code {code} is not among the codes expected from the model's frequencies, {sorted(allowed)}")


if __name__ == "__main__":
    tank_model.run_bench(main, "calibration bench")
