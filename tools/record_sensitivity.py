"""Recorded run: the VCO's sensitivity to each input that reaches the tank, with the noise and drift allowed on it."""

import argparse
import math
import re
import shlex
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice_run  # noqa: E402

CELLS = ("wire", "tank_inductor", "vco_core", "varactor", "cap_array", "cml_latch", "quad_divider")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TARGET = "record-sensitivity"

CODE = 8
CONTROLS = (0.9, 1.1, 1.3)
MAX_STEP = 0.5e-12
START = 4e-9
PERIODS = 64

# input: (parameter, step either way, unit of the sensitivity, scale of the step to that unit)
INPUTS = {
    "vctrl": ("dvt", 10e-3, "MHz/V", 1.0),
    "vref_cal": ("dref", 10e-3, "MHz/V", 1.0),
    "ibias": ("dib", 2.5e-6, "MHz/uA", 1e6),
    "vdd": ("dvdd", 50e-3, "MHz/V", 1.0),
}

OFFSET = 1e6
FM_BUDGET = -110.0          # dBc/Hz at the I output for each input at 1 MHz
DRIFT_SHARE = 2.5e6         # Hz at the VCO of the 10 MHz drift budget for each of vref_cal, ibias and vdd


# DECK

def deck(corner):
    points = [(control, name, sign) for control in CONTROLS for name in (None, *INPUTS) for sign in ((0,) if name is None else (-1, 1))]
    control_lines = ["set num_threads=1"]
    for control, name, sign in points:
        settings = {parameter: 0.0 for parameter, *_ in INPUTS.values()}
        if name is not None:
            parameter, step, *_ = INPUTS[name]
            settings[parameter] = sign * step
        control_lines += [f"alterparam vt = {control}", *(f"alterparam {key} = {value:.6g}" for key, value in settings.items()),
                          "reset", "save v(tank_p) v(tank_n)",
                          f"tran 1p {START + 16e-9:.6e} {START - 1e-9:.6e} {MAX_STEP:.2g}",
                          "let vd = v(tank_p) - v(tank_n)",
                          f"meas tran t_start when vd=0 rise=2 from={START:.6e}",
                          f"meas tran t_stop when vd=0 rise={PERIODS + 2} from={START:.6e}",
                          f"let point_frequency = {PERIODS}/(t_stop - t_start)",
                          "echo \"point_frequency = $&point_frequency\"", "destroy all"]
    control_lines.append("quit")
    text = "\n".join([
        f"VCO input sensitivity at code {CODE}, {corner}",
        ngspice_run.header(corner, CELLS),
        ".param vt=0.9 dvt=0 dref=0 dib=0 dvdd=0",
        "* SUPPLY, CONTROL, REFERENCE AND BIAS",
        "vsupply vdd 0 {vdd + dvdd}",
        "vground vss 0 0",
        "vtune vtune 0 {vt + dvt}",
        "vcal cal 0 {0.9 + dref}",
        "rcal cal vref_cal 1k",
        "ivco vdd ib_vco {50u + dib}",
        "iqdiv vdd ib_qdiv 50u",
        *(f"vb{bit} b{bit} 0 {{vdd*{(CODE >> bit) & 1}}}" for bit in range(4)),
        "",
        *ngspice_run.loaded_tank(("b0", "b1", "b2", "b3")),
        "",
        "* START",
        "ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)",
        ".ic v(ip)={vdd} v(in)={vdd-0.75} v(qp)={vdd} v(qn)={vdd-0.75}",
        "",
        ".control", *control_lines, ".endc", ".end", ""])
    return text, points


# MEASURES

def simulate(corner, folder):
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    text, points = deck(corner)
    (folder / "sensitivity.sp").write_text(text)
    seconds = ngspice_run.run(folder / "sensitivity.sp", folder / "sensitivity.log")
    log = (folder / "sensitivity.log").read_text(errors="replace")
    frequencies = [float(value) for value in re.findall(r"(?m)^point_frequency = (\S+)$", log)]
    if len(frequencies) != len(points):
        raise measure.MeasurementError(f"{corner}: {len(frequencies)} frequencies of {len(points)}")
    found = dict(zip(points, frequencies))
    sensitivity = {}
    for control in CONTROLS:
        for name, (_, step, _, scale) in INPUTS.items():
            sensitivity[(control, name)] = (found[(control, name, 1)] - found[(control, name, -1)]) / (2 * step * scale)
    return {"cpu_seconds": seconds, "frequency": {control: found[(control, None, 0)] for control in CONTROLS},
            "sensitivity": sensitivity}


def allowed_noise(sensitivity_hz_per_unit):
    """Noise density on an input, in its unit per rtHz, whose FM term is FM_BUDGET at the I output."""
    ratio = 10 ** ((FM_BUDGET + 20 * math.log10(2)) / 10)
    return OFFSET * math.sqrt(2 * ratio) / abs(sensitivity_hz_per_unit)


# RECORD

def write_record(path, results, errors, command):
    lines = [
        "# VCO input sensitivity", "",
        "We simulated the loaded tank (vco_core, varactor, cap_array and quad_divider from the netlists of their "
        "drawn layout, tank_inductor from its schematic) at code 8 and vtune 0.9, 1.1 and 1.3 V, and moved each "
        "input that reaches the tank by a step either way: vctrl (vtune) and vref_cal by 10 mV, the tail's "
        "50 uA ibias by 2.5 uA and vdd by 50 mV. Each point is a kicked transient read over 64 periods from 4 ns "
        f"with a {MAX_STEP * 1e12:g} ps maximum step, and the sensitivity is the difference of the two steps over "
        f"twice the step, at the VCO. The early reading carries the settling error of the tail filter, which "
        "is nearly the same in both runs of a pair and drops out of the difference. Made by "
        f"`make {TARGET}` (`{command}`).", "",
        "| Corner | vtune (V) | f (GHz) | vctrl (MHz/V) | vref_cal (MHz/V) | ibias (MHz/uA) | vdd (MHz/V) |",
        "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        result = results.get(corner)
        if result is None:
            lines.append(f"| {corner} | | | | | | failed to run |")
            continue
        for control in CONTROLS:
            values = [result["sensitivity"][(control, name)] / 1e6 for name in INPUTS]
            lines.append(f"| {corner} | {control:g} | {result['frequency'][control] / 1e9:.5f} | "
                         + " | ".join(f"{value:+.1f}" if abs(value) >= 10 else f"{value:+.3f}" for value in values) + " |")
    lines.append("")
    if results:
        worst = {name: max(abs(result["sensitivity"][(control, name)]) for result in results.values()
                           for control in CONTROLS) for name in INPUTS}
        units = {name: INPUTS[name][2].split("/")[1] for name in INPUTS}
        lines += [
            "## Allowed noise and drift", "",
            f"The noise allowed on each input is the density at 1 MHz whose FM term alone is {FM_BUDGET:g} dBc/Hz "
            "at the I output with the largest sensitivity above. The drift allowed after calibration takes "
            f"{DRIFT_SHARE / 1e6:g} MHz of the 10 MHz budget for each of vref_cal, ibias and vdd, and leaves the "
            "rest for temperature. vctrl is the loop's own node, so it has no drift limit.", "",
            "| Input | Largest sensitivity | Allowed noise at 1 MHz | Allowed drift after calibration |",
            "|---|---|---|---|"]
        for name in INPUTS:
            noise = allowed_noise(worst[name])
            drift = DRIFT_SHARE / worst[name]
            if units[name] == "V":
                noise_text, drift_text = f"{noise * 1e9:.1f} nV/rtHz", f"{drift * 1e3:.1f} mV"
            else:
                noise_text, drift_text = f"{noise * 1e6:.1f} pA/rtHz", f"{drift * 1e3:.1f} nA"
            if name == "vctrl":
                drift_text = ""
            lines.append(f"| {name} | {worst[name] / 1e6:.2f} {INPUTS[name][2]} | {noise_text} | {drift_text} |")
        lines.append("")
        cpu = sum(result["cpu_seconds"] for result in results.values()) / 60
        lines += [f"The runs took {cpu:.1f} CPU minutes.", ""]
    if errors:
        lines += ["## Failures", ""] + [f"- {corner}: {message}" for corner, message in errors.items()] + [""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=str(ngspice_run.ROOT / "build" / "records" / "sensitivity"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args()
    command = shlex.join(["python3", "tools/record_sensitivity.py", *sys.argv[1:]])

    results, errors = ngspice_run.run_in_parallel(lambda corner: simulate(corner, args.work), args.corners, args.jobs)
    for corner in CORNERS:
        if corner not in args.corners:
            errors[corner] = "not run"

    write_record(args.out, results, errors, command)
    print(f"wrote {args.out}")
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
