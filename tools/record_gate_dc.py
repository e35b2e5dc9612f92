"""Recorded run: settled varactor gate DC and frequency drift of the oscillating tank at code 0."""

import argparse
import shlex
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import instance  # noqa: E402

CELLS = ("wire", "tank_inductor", "vco_core", "varactor", "cap_array", "cml_latch", "quad_divider")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TARGET = "record-gate-dc"

STOP = 20e-6
SAVE_FROM = 0.4e-6
MAX_STEP = 4e-12  # 47 points a cycle at 5.35 GHz
WINDOW = 200e-9
EARLY = 0.5e-6
SEARCH = 3.0e-6  # first search window after reset

GATE_LIMIT = 20e-3
DRIFT_LIMIT = 10e6  # drift allowed after calibration

COLUMNS = {
    "tank_p": "v(tank_p)",
    "tank_n": "v(tank_n)",
    "gate_p": "v(xvar.gate_p)",
    "gate_n": "v(xvar.gate_n)",
    "bias": "v(xvar.gbias)",
}


# DECK

def deck(corner, stop):
    windows = {"early": (EARLY, EARLY + WINDOW), "search": (SEARCH, SEARCH + WINDOW),
               "late": (stop - WINDOW, stop)}
    control = ["set num_threads=1", f"save {' '.join(COLUMNS.values())}",
               f"tran 2p {stop:.6e} {SAVE_FROM:.6e} {MAX_STEP:.1e}", "set run = $curplot"]
    for name, (start, end) in windows.items():
        control += ngspice_run.window_commands(name, start, end, COLUMNS)
    control.append("quit")

    return ngspice_run.kicked_tank_deck(f"varactor gate DC at code 0 and 0.9 V, {corner}", corner, CELLS, 0.9,
                                        ["vcode code 0 0"], ("code", "code", "code", "code"), control)


# MEASURES

def window_figures(folder, name, start, stop):
    time, waves = ngspice_run.window(folder, name, list(COLUMNS), start, stop, MAX_STEP)
    differential = waves["tank_p"] - waves["tank_n"]
    return {
        "gate_p": ngspice_run.time_average(time, waves["gate_p"]),
        "gate_n": ngspice_run.time_average(time, waves["gate_n"]),
        "bias": ngspice_run.time_average(time, waves["bias"]),
        "gate_swing": float(max(np.ptp(waves["gate_p"]), np.ptp(waves["gate_n"]))) / 2,
        "frequency": measure.frequency(time, differential),
        "amplitude": float(np.ptp(differential)) / 2,
    }


def simulate(corner, stop, folder):
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "gate_dc.sp"
    deck_path.write_text(deck(corner, stop))
    seconds = ngspice_run.run(deck_path, folder / "gate_dc.log")
    result = {"cpu_seconds": seconds}
    for name, (start, end) in {"early": (EARLY, EARLY + WINDOW), "search": (SEARCH, SEARCH + WINDOW),
                               "late": (stop - WINDOW, stop)}.items():
        result[name] = window_figures(folder, name, start, end)
    return result


# RECORD

def microseconds(seconds):
    return f"{seconds * 1e6:g} us"


def write_record(path, stop, results, errors, command):
    lines = ["# Varactor gate DC at code 0", ""]
    made_by = f"`make {TARGET}`" if stop == STOP else f"`{command}`, the script of `make {TARGET}` with a shorter stop"
    lines.append(
        "We simulated vco_core, varactor, cap_array and quad_divider from the netlists of their drawn layout "
        "(make layout) and tank_inductor from its schematic, with 20 fF on each divider output for the buffers' inputs, at code 0 and vtune 0.9 V. "
        f"The tail and divider currents are 50 uA sources. Each corner is one {microseconds(stop)} transient "
        f"from the operating point and a 50 fC kick, with a {MAX_STEP * 1e12:g} ps maximum step, made by {made_by}. "
        f"Figures are time averages and peaks over {WINDOW * 1e9:g} ns windows from {microseconds(EARLY)}, "
        f"from {microseconds(SEARCH)} (the first search window after reset) and at the end of the run. "
        f"The gate DC must stay within {GATE_LIMIT * 1e3:g} mV of the follower's output (gbias) at the end, and "
        f"the frequency must move by at most {DRIFT_LIMIT / 1e6:g} MHz from the first search window to the end.")
    if stop != STOP:
        lines += ["", f"The plan asks for {microseconds(STOP)}. This record stops at {microseconds(stop)}, "
                  "so its drift covers a shorter time after the first search window."]
        if results:
            longest = max(result["cpu_seconds"] for result in results.values())
            lines[-1] += (f" At the CPU time of these runs, a {microseconds(STOP)} run would take about "
                          f"{longest * STOP / stop / 60:.0f} CPU minutes at the slowest corner.")
    lines.append("")

    lines += ["| Corner | gate_p early (mV) | gate_n early (mV) | gate_p end (mV) | gate_n end (mV) | gbias end (mV) "
              f"| Gate swing end (V peak) | Gate DC within {GATE_LIMIT * 1e3:g} mV |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in results:
            lines.append(f"| {corner} | | | | | | | failed to run |")
            continue
        early, late = results[corner]["early"], results[corner]["late"]
        worst = max(abs(late["gate_p"] - late["bias"]), abs(late["gate_n"] - late["bias"]))
        verdict = "met" if worst <= GATE_LIMIT else f"missed ({worst * 1e3:.1f} mV)"
        lines.append(f"| {corner} | {early['gate_p'] * 1e3:.2f} | {early['gate_n'] * 1e3:.2f} "
                     f"| {late['gate_p'] * 1e3:.2f} | {late['gate_n'] * 1e3:.2f} | {late['bias'] * 1e3:.2f} | {late['gate_swing']:.3f} "
                     f"| {verdict} |")
    lines.append("")

    lines += [f"| Corner | f early (GHz) | f at {microseconds(SEARCH)} (GHz) | f end (GHz) "
              f"| Drift after {microseconds(SEARCH)} (MHz) | Amplitude early (V) | Amplitude end (V) "
              f"| Drift within {DRIFT_LIMIT / 1e6:g} MHz | CPU (min) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in results:
            lines.append(f"| {corner} | | | | | | | failed to run | |")
            continue
        result = results[corner]
        early, search, late = result["early"], result["search"], result["late"]
        drift = late["frequency"] - search["frequency"]
        verdict = "met" if abs(drift) <= DRIFT_LIMIT else f"missed ({drift / 1e6:+.2f} MHz)"
        lines.append(f"| {corner} | {early['frequency'] / 1e9:.5f} | {search['frequency'] / 1e9:.5f} "
                     f"| {late['frequency'] / 1e9:.5f} | {drift / 1e6:+.3f} | {early['amplitude']:.3f} "
                     f"| {late['amplitude']:.3f} | {verdict} | {result['cpu_seconds'] / 60:.1f} |")
    lines += ["", "Amplitudes are differential, half the peak-to-peak of tank_p minus tank_n. "
              "Frequencies are at the VCO, from rising zero crossings over whole cycles.", ""]

    if errors:
        lines += ["## Failures", ""]
        lines += [f"- {corner}: {message}" for corner, message in errors.items()]
        lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=str(ngspice_run.ROOT / "build" / "records" / "varactor_gate_dc"))
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args()
    if args.stop < SEARCH + WINDOW + WINDOW:
        parser.error(f"--stop must leave a window after {SEARCH + WINDOW:g} s")
    command = shlex.join(["python3", "tools/record_gate_dc.py", *sys.argv[1:]])

    results, errors = ngspice_run.run_in_parallel(lambda corner: simulate(corner, args.stop, args.work), args.corners,
                                                  min(args.jobs, 3))
    for corner in CORNERS:
        if corner not in args.corners:
            errors[corner] = "not run"

    write_record(args.out, args.stop, results, errors, command)
    missed = [corner for corner, result in results.items()
              if max(abs(result["late"]["gate_p"] - result["late"]["bias"]), abs(result["late"]["gate_n"] - result["late"]["bias"])) > GATE_LIMIT
              or abs(result["late"]["frequency"] - result["search"]["frequency"]) > DRIFT_LIMIT]
    print(f"wrote {args.out}")
    if errors:
        sys.exit(1)
    if missed:
        print(f"criteria missed at {', '.join(sorted(missed))}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
