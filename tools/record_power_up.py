"""Recorded run: supply ramp of the bias, hold path and tank, settling before the first search window."""

import argparse
import shlex
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import measure  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import instance  # noqa: E402

CELLS = ("wire", "tank_inductor", "vco_core", "varactor", "cap_array", "cml_latch", "quad_divider",
         "vctrl_mux", "bias")
TARGET = "record-power-up"

RAMP = 1e-6
SOURCE_RESISTANCE = 1.0  # supply source and grid, ohm
STOP = 10.2e-6
MAX_STEP = 4e-12
SEGMENT = 20e-9
WINDOW = 200e-9
FIRST_WINDOW = RAMP + 7e-6  # 224 reference cycles after reset, released at the end of the ramp
COUNT_WINDOW = 2e-6         # 64 reference cycles
COUNT_TOLERANCE = 0.1       # counts of clk_div

VREF_CAL = 0.9
VCTRL = 0.6
GATE_TOLERANCE = 0.01
QUIET_TOLERANCE = 1e-3
VTUNE_TOLERANCE = 5e-3
GATE_LIMIT = 20e-3
START_FRACTION = 0.1
AMPLITUDE_TOLERANCE = 0.02

SEGMENT_VECTORS = {
    "gate": ("avg", "v(xcore.gate)"),
    "vtune": ("avg", "v(vtune)"),
    "gate_p": ("avg", "v(xvar.gate_p)"),
    "gate_n": ("avg", "v(xvar.gate_n)"),
    "quiet": ("avg", "v(xvar.vref_quiet)"),
    "vdd": ("avg", "v(vdd)"),
    "swing": ("pp", "differential"),
}
WINDOW_VECTORS = {
    "tank_p": "v(tank_p)",
    "tank_n": "v(tank_n)",
    "gate_p": "v(xvar.gate_p)",
    "gate_n": "v(xvar.gate_n)",
    "bias": "v(xvar.gbias)",
}
UNMEASURED = 1e30


# DECK

def segment_commands(count):
    """Averages and peak-to-peak swings over consecutive segments, written as one small table."""
    lines = ["let differential = v(tank_p) - v(tank_n)", f"let segment_end = vector({count})"]
    lines += [f"let segment_{name} = vector({count})" for name in SEGMENT_VECTORS]
    lines += ["let k = 0", f"while k < {count}",
              f"  let from_time = k*{SEGMENT:.6e}", f"  let to_time = from_time + {SEGMENT:.6e}"]
    # A failed meas keeps its old value, so each one starts from a value that the script refuses.
    for name, (kind, vector) in SEGMENT_VECTORS.items():
        lines += [f"  let measured_{name} = {UNMEASURED:g}",
                  f"  meas tran measured_{name} {kind} {vector} from=$&from_time to=$&to_time",
                  f"  let segment_{name}[k] = measured_{name}"]
    lines += ["  let segment_end[k] = to_time", "  let k = k + 1", "end",
              "setplot new"]
    lines += [f"let {name} = {{$run}}.segment_{name}" for name in SEGMENT_VECTORS]
    lines += ["let time = {$run}.segment_end", "setscale time", "set wr_singlescale",
              f"wrdata segments.txt {' '.join(SEGMENT_VECTORS)}"]
    return lines


def deck(corner, stop):
    vdd = kit.corners()[corner]["vdd"]
    control = ["set num_threads=1",
               f"save v(vdd) v(vtune) v(xcore.gate) v(xvar.vref_quiet) {' '.join(WINDOW_VECTORS.values())}",
               f"tran 2p {stop:.6e} 0 {MAX_STEP:.1e}", "set run = $curplot"]
    control += segment_commands(round(stop / SEGMENT))
    control += ngspice_run.window_commands("count", FIRST_WINDOW, FIRST_WINDOW + COUNT_WINDOW,
                                           {"tank_p": "v(tank_p)", "tank_n": "v(tank_n)"})
    control += ngspice_run.window_commands("final", stop - WINDOW, stop, WINDOW_VECTORS)
    control.append("quit")

    rails = {"vdd": "vdd", "vss": "vss"}
    return "\n".join([
        f"supply ramp of the bias, hold path and tank at code 8, {corner}",
        ngspice_run.header(corner, CELLS),
        "* SUPPLY RAMP",
        f"vramp supply 0 pwl(0 0 {RAMP:.6e} {vdd})",
        f"rsupply supply vdd {SOURCE_RESISTANCE:g}",
        "vground vss 0 0",
        "",
        "* REFERENCES",
        "* The references come up with the supply, so that no junction of the mux is forward-biased",
        "* from a live input on a dead rail.",
        f"iref vdd ibias pwl(0 0 {RAMP:.6e} 50u)",
        f"vcal cal 0 pwl(0 0 {RAMP:.6e} {VREF_CAL})",
        "rcal cal vref_cal 1k",
        f"vloop loop 0 pwl(0 0 {RAMP:.6e} {VCTRL})",
        "rloop loop vctrl 10k",
        "",
        "* CODE AND HOLD",
        "* code 8 and hold asserted, through the output resistance of the logic",
        "rbit0 vss b0 1k",
        "rbit1 vss b1 1k",
        "rbit2 vss b2 1k",
        "rbit3 vdd b3 1k",
        "rhold vdd hold 1k",
        "",
        "* BIAS AND CONTROL",
        "* The buffer and divider outputs of the bias block are open, where a pfet mirror draws no current.",
        instance("bias", "bias", {"ibias": "ibias", "en": "vdd", "ib_vco": "ib_vco", "ib_qdiv": "ib_qdiv",
                                  "ib_bufi": "ib_bufi", "ib_bufq": "ib_bufq", "ib_div2": "ib_div2",
                                  "ib_dummy": "ib_dummy", "ib_c2c": "ib_c2c", **rails}),
        instance("mux", "vctrl_mux", {"vctrl": "vctrl", "vref_cal": "vref_cal", "hold": "hold",
                                      "vtune": "vtune", **rails}),
        "",
        *ngspice_run.loaded_tank(("b0", "b1", "b2", "b3")),
        "",
        "* START",
        "* The symmetric tank gets no noise in a transient, so a 50 fC kick at the end of the ramp starts it.",
        f"ikick tank_n tank_p pulse(0 1m {RAMP:.6e} 10p 10p 50p)",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


# MEASURES

def settled_after(time, wave, target, tolerance):
    """End of the last segment outside target +- tolerance, None when the last one is outside."""
    outside = np.nonzero(np.abs(wave - target) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == wave.size - 1:
        return None
    return float(time[outside[-1]])


def simulate(corner, stop, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "power_up.sp"
    deck_path.write_text(deck(corner, stop))
    seconds = ngspice_run.run(deck_path, folder / "power_up.log")
    return {"cpu_seconds": seconds, **figures(folder, stop)}


def figures(folder, stop):
    folder = Path(folder)
    time, segments = measure.read_wrdata(folder / "segments.txt", len(SEGMENT_VECTORS), single_scale=True)
    segments = dict(zip(SEGMENT_VECTORS, segments))
    if time.size != round(stop / SEGMENT) or abs(time[-1] - stop) > MAX_STEP:
        raise measure.MeasurementError(f"segments: {time.size} up to {time[-1]:.4g} s, expected up to {stop:.4g} s")
    for name, values in segments.items():
        if np.any(values >= UNMEASURED):
            first = time[np.nonzero(values >= UNMEASURED)[0][0]]
            raise measure.MeasurementError(f"segments: {name} not measured in the segment ending {first:.4g} s")
    amplitude = segments["swing"] / 2

    window_time, waves = ngspice_run.window(folder, "final", list(WINDOW_VECTORS), stop - WINDOW, stop, MAX_STEP)
    differential = waves["tank_p"] - waves["tank_n"]
    final_amplitude = float(np.ptp(differential)) / 2
    last = time > stop - WINDOW + SEGMENT / 2
    gate_final = float(np.mean(segments["gate"][last]))
    if not final_amplitude > 0.1:
        raise measure.MeasurementError(f"no oscillation at the end, {final_amplitude:.3g} V differential peak")

    # first window's count against the count of the VCO at the end of the run
    count_time, count_waves = ngspice_run.window(folder, "count", ["tank_p", "tank_n"], FIRST_WINDOW,
                                                 FIRST_WINDOW + COUNT_WINDOW, MAX_STEP)
    window_frequency = measure.frequency(count_time, count_waves["tank_p"] - count_waves["tank_n"])
    final_frequency = measure.frequency(window_time, differential)
    quiet_final = float(np.mean(segments["quiet"][last]))

    above = np.nonzero(amplitude > START_FRACTION * final_amplitude)[0]
    return {
        "quiet_final": quiet_final,
        "quiet_settled": settled_after(time, segments["quiet"], quiet_final, QUIET_TOLERANCE),
        "window_count": window_frequency * COUNT_WINDOW / 16,
        "settled_count": final_frequency * COUNT_WINDOW / 16,
        "vdd_final": float(np.mean(segments["vdd"][last])),
        "gate_final": gate_final,
        "gate_settled": settled_after(time, segments["gate"], gate_final, GATE_TOLERANCE * gate_final),
        "vtune_final": float(np.mean(segments["vtune"][last])),
        "vtune_settled": settled_after(time, segments["vtune"], VREF_CAL, VTUNE_TOLERANCE),
        "gate_p": ngspice_run.time_average(window_time, waves["gate_p"]),
        "gate_n": ngspice_run.time_average(window_time, waves["gate_n"]),
        "bias": ngspice_run.time_average(window_time, waves["bias"]),
        "oscillation_start": float(time[above[0]]) if above.size else None,
        "amplitude_settled": settled_after(time, amplitude, final_amplitude, AMPLITUDE_TOLERANCE * final_amplitude),
        "amplitude": final_amplitude,
        "frequency": final_frequency,
    }


# RECORD

def at(seconds):
    return "never" if seconds is None else f"{seconds * 1e6:.2f} us"


def by_first_window(seconds):
    if seconds is None:
        return "missed (not settled at the end)"
    if seconds <= FIRST_WINDOW:
        return f"met ({(FIRST_WINDOW - seconds) * 1e6:.2f} us early)"
    return f"missed ({(seconds - FIRST_WINDOW) * 1e6:.2f} us late)"


def criteria(result):
    gate_dc = max(abs(result["gate_p"] - result["bias"]), abs(result["gate_n"] - result["bias"]))
    return {
        "bias": result["gate_settled"] is not None and result["gate_settled"] <= FIRST_WINDOW,
        "hold": result["vtune_settled"] is not None and result["vtune_settled"] <= FIRST_WINDOW,
        "amplitude": result["amplitude_settled"] is not None and result["amplitude_settled"] <= FIRST_WINDOW,
        "gate_dc": gate_dc <= GATE_LIMIT,
        "vref_filter": result["quiet_settled"] is not None and result["quiet_settled"] <= FIRST_WINDOW,
        "count": abs(result["window_count"] - result["settled_count"]) <= COUNT_TOLERANCE,
    }


def write_record(path, corner, stop, result, error, command):
    corner_table = kit.corners()[corner]
    made_by = f"`make {TARGET}`" if stop == STOP else f"`{command}`, the script of `make {TARGET}` with another stop"
    lines = [f"# Power-up at {corner}", "",
             "We simulated vco_core, varactor, cap_array and quad_divider from the netlists of their drawn layout "
             "(make layout) and bias, vctrl_mux and tank_inductor from their schematic, with 20 fF on each divider output for the buffers' inputs, "
             f"at {corner} ({corner_table['vdd']} V, {corner_table['temp']} C). "
             f"The supply ramps from 0 to {corner_table['vdd']} V in {RAMP * 1e6:g} us through {SOURCE_RESISTANCE:g} ohm, "
             "and the 50 uA reference, vref_cal and vctrl come up with it. "
             f"Code 8 is set and hold is asserted, with vref_cal at {VREF_CAL} V through 1 kohm and vctrl at "
             f"{VCTRL} V through 10 kohm, so vtune reaches {VREF_CAL} V only through the hold path. "
             f"A 50 fC kick at the end of the ramp starts the tank. The run lasts {stop * 1e6:g} us with a "
             f"{MAX_STEP * 1e12:g} ps maximum step and was made by {made_by}.",
             "",
             f"Reset is taken as released at the end of the ramp, so the first search window opens at "
             f"{FIRST_WINDOW * 1e6:g} us (224 reference cycles later). The tail-mirror gate must be within "
             f"{GATE_TOLERANCE * 100:g}% of its final value, the varactor's filtered vref_cal (vref_quiet) within "
             f"{QUIET_TOLERANCE * 1e3:g} mV of its final value, vtune within {VTUNE_TOLERANCE * 1e3:g} mV of "
             f"{VREF_CAL} V and the oscillation within {AMPLITUDE_TOLERANCE * 100:g}% of its final amplitude by then, "
             f"and the varactor gate DC within {GATE_LIMIT * 1e3:g} mV of the follower's output (gbias) at the end. "
             f"The first window counts the VCO from {FIRST_WINDOW * 1e6:g} to "
             f"{(FIRST_WINDOW + COUNT_WINDOW) * 1e6:g} us; its count, the mean frequency there times "
             f"{COUNT_WINDOW * 1e6:g} us over 16, must lie within {COUNT_TOLERANCE:g} count of the count at the "
             f"frequency of the last {WINDOW * 1e9:g} ns. "
             f"Settling times come from {SEGMENT * 1e9:g} ns segment averages, final values from the last "
             f"{WINDOW * 1e9:g} ns.",
             ""]
    if result is None:
        lines += ["The run failed, so no criterion was checked.", "", "## Failure", "", f"- {error}", ""]
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(lines))
        return

    met = criteria(result)
    verdict = {True: "met", False: "missed"}
    gate_dc = max(abs(result["gate_p"] - result["bias"]), abs(result["gate_n"] - result["bias"]))
    lines += ["| Quantity | Value | Criterion |", "|---|---|---|",
              f"| vdd at the end | {result['vdd_final']:.4f} V | |",
              f"| Tail-mirror gate, final | {result['gate_final']:.4f} V | |",
              f"| Tail-mirror gate within {GATE_TOLERANCE * 100:g}% | {at(result['gate_settled'])} "
              f"| {by_first_window(result['gate_settled'])} |",
              f"| Filtered vref_cal (vref_quiet), final | {result['quiet_final']:.4f} V | |",
              f"| vref_quiet within {QUIET_TOLERANCE * 1e3:g} mV | {at(result['quiet_settled'])} "
              f"| {by_first_window(result['quiet_settled'])} |",
              f"| vtune, final | {result['vtune_final']:.4f} V | |",
              f"| vtune within {VTUNE_TOLERANCE * 1e3:g} mV of {VREF_CAL} V | {at(result['vtune_settled'])} "
              f"| {by_first_window(result['vtune_settled'])} |",
              f"| Oscillation above {START_FRACTION * 100:g}% of final amplitude | {at(result['oscillation_start'])} | |",
              f"| Oscillation within {AMPLITUDE_TOLERANCE * 100:g}% of final amplitude "
              f"| {at(result['amplitude_settled'])} | {by_first_window(result['amplitude_settled'])} |",
              f"| Final amplitude, differential peak | {result['amplitude']:.3f} V | |",
              f"| Final frequency at the VCO | {result['frequency'] / 1e9:.5f} GHz | |",
              f"| Count of the first window | {result['window_count']:.3f} | {verdict[met['count']]} |",
              f"| Count at the final frequency | {result['settled_count']:.3f} | |",
              f"| Varactor gate_p DC, end | {result['gate_p'] * 1e3:.2f} mV | {verdict[met['gate_dc']]} |",
              f"| Varactor gate_n DC, end | {result['gate_n'] * 1e3:.2f} mV | {verdict[met['gate_dc']]} |",
              f"| Gate bias (gbias), end | {result['bias'] * 1e3:.2f} mV | |",
              "",
              f"The worst gate DC is {gate_dc * 1e3:.2f} mV from its bias. The run took "
              f"{result['cpu_seconds'] / 60:.1f} CPU minutes.", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="ss_cold", choices=sorted(kit.corners()))
    parser.add_argument("--work", default=None)
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args()
    if args.stop < FIRST_WINDOW + COUNT_WINDOW + WINDOW:
        parser.error(f"--stop must reach past the first search window at {FIRST_WINDOW:g} s")
    folder = args.work or str(ngspice_run.ROOT / "build" / "records" / f"power_up_{args.corner}")
    command = shlex.join(["python3", "tools/record_power_up.py", *sys.argv[1:]])

    result, error = None, None
    try:
        result = simulate(args.corner, args.stop, folder)
    except (ngspice_run.RunError, measure.MeasurementError, OSError) as failure:
        error = str(failure)
        print(error, file=sys.stderr)
    write_record(args.out, args.corner, args.stop, result, error, command)
    print(f"wrote {args.out}")
    if result is None:
        sys.exit(1)
    missed = [name for name, ok in criteria(result).items() if not ok]
    if missed:
        print(f"criteria missed: {', '.join(missed)}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
