"""Model bench: the tank model's parameters from block runs at one corner, then the model against the extracted core."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tank_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY = 4.85e9         # Hz, first guess of code 8 at 0.9 V
PERIODS = 6                # analysed, after as many to settle; even, so the divider's half rate drops out
STEP = 2e-12               # s, max step of the block runs, as of the tank runs
POINTS = {                 # name: (code, vctrl)
    "": (8, 0.9),
    "_code0": (0, 0.9),
    "_code15": (15, 0.9),
    "_0v4": (8, 0.4),
    "_1v1": (8, 1.1),
    "_1v4": (8, 1.4),
}
AMPLITUDES = (0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)   # V, differential peak, tank copies at FREQUENCY
SPREAD = (0.91, 1.09)      # tank copies at these fractions of the code-8 frequency, codes 15 and 0
SPREAD_AMPLITUDES = (1.0, 1.3, 1.6, 1.9)
CONTROLS = (0.4, 0.65, 0.9, 1.0, 1.1, 1.25, 1.4)
VARACTOR_AMPLITUDES = (1.0, 1.4, 1.8)
BIT_CODES = (0, 1, 2, 4, 8)
LOSS_AMPLITUDE = 1.2

FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"singular matrix|failed!", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


# RUNS

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.seconds = 0.0

    def run(self, name, title, body, control):
        deck = "\n".join([title, f".include {self.header}", f".include {self.netlist}", body, "",
                          ".control", "set num_threads=1", *control, "quit", ".endc", ".end", ""])
        (self.folder / f"{name}.sp").write_text(deck)
        with open(self.folder / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        self.seconds += usage.ru_utime + usage.ru_stime
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if os.waitstatus_to_exitcode(status) != 0:
            raise BenchError(f"{name}: ngspice exit {os.waitstatus_to_exitcode(status)}, see {name}.log")
        if found := FAILURE.search(text):
            raise BenchError(f"{name}: {found.group(0).strip()}, see {name}.log")
        return text


def echoed(text, name):
    """The numbers that the deck echoed as 'name = number', in order."""
    values = [float(value) for value in re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)]
    if not values:
        raise BenchError(f"no value of {name} in the log")
    return values


# BLOCK RUNS

class Drive:
    """Lines of a driven block, its frequency, and its measured currents by label (differential, into the block)."""

    def __init__(self, name, lines, frequency, currents):
        self.name, self.lines, self.frequency, self.currents = name, lines, frequency, currents


def driven(name, block, amplitude, frequency):
    """A block with its tank ports driven by a differential sine about vdd, whose sources measure its current."""
    return Drive(name, [
        f"vdrive_{name}_p {name}_p 0 sin({{vdd}} {amplitude / 2:.6g} {frequency:.6g} 0 0 0)",
        f"vdrive_{name}_n {name}_n 0 sin({{vdd}} {amplitude / 2:.6g} {frequency:.6g} 0 0 180)",
        block,
    ], frequency, {name: f"(i(vdrive_{name}_n)-i(vdrive_{name}_p))/2"})


def varactor(name, control, amplitude, frequency):
    return driven(name, f"vtune_{name} {name}_tune 0 {control}\nrcal_{name} cal {name}_ref 1k\n"
                        f"x{name} {name}_p {name}_n {name}_tune {name}_ref vdd vdd vss varactor", amplitude, frequency)


def array(name, code, amplitude, frequency):
    bits = [f"{name}_b{bit}" for bit in range(4)]
    sources = "\n".join(f"vbit_{name}_{bit} {net} 0 {{vdd*{(code >> bit) & 1}}}" for bit, net in enumerate(bits))
    return driven(name, f"{sources}\nx{name} {name}_p {name}_n {' '.join(bits)} vdd vdd vss cap_array", amplitude, frequency)


def tank_copy(name, amplitude, frequency):
    """The loaded tank at code 8 and 0.9 V, driven across the inductor, so that its common mode moves as when it oscillates.

    The pair (core and divider input) and the load (varactor, array and wires) sit behind probes of their own.
    """
    bits = [f"{name}_b{bit}" for bit in range(4)]
    return Drive(name, [
        f"vdrive_{name} {name}_p {name}_n sin(0 {amplitude:.6g} {frequency:.6g})",
        f"x{name}_inductor {name}_p {name}_n vdd tank_inductor",
        f"vprobe_{name}_pair_p {name}_p {name}_pair_p 0", f"vprobe_{name}_pair_n {name}_n {name}_pair_n 0",
        f"vprobe_{name}_load_p {name}_p {name}_load_p 0", f"vprobe_{name}_load_n {name}_n {name}_load_n 0",
        f"icore_{name} vdd {name}_core_ib 50u",
        f"x{name}_core {name}_pair_p {name}_pair_n {name}_core_ib vdd vss vco_core",
        f"idivider_{name} vdd {name}_divider_ib 50u",
        f"x{name}_divider {name}_pair_p {name}_pair_n {name}_ip {name}_in {name}_qp {name}_qn {name}_divider_ib vdd vss"
        " quad_divider",
        f"vtune_{name} {name}_tune vss 0.9", f"rcal_{name} cal {name}_ref 1k",
        f"x{name}_varactor {name}_load_p {name}_load_n {name}_tune {name}_ref vdd vdd vss varactor",
        *(f"vbit_{name}_{bit} {net} vss {{vdd*{(8 >> bit) & 1}}}" for bit, net in enumerate(bits)),
        f"x{name}_array {name}_load_p {name}_load_n {' '.join(bits)} vdd vdd vss cap_array",
        f"x{name}_wire_p {name}_load_p vss wire len=60", f"x{name}_wire_n {name}_load_n vss wire len=60",
        f"x{name}_wire_tune {name}_tune vss wire len=80",
    ], frequency, {f"{name}_{part}": f"(i(vprobe_{name}_{part}_p)-i(vprobe_{name}_{part}_n))/2" for part in ("pair", "load")})


def admittances(runner, deck, title, drives):
    """Fundamental admittance of each measured current, over the last PERIODS periods of its block's frequency."""
    body = ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "vcal cal 0 0.9", ""]
    for drive in drives:
        body += [f"* {drive.name.upper()}", *drive.lines, ""]
    stop = 2 * PERIODS / min(drive.frequency for drive in drives)
    labels = [label for drive in drives for label in drive.currents]
    branches = {branch for drive in drives for current in drive.currents.values() for branch in re.findall(r"i\([^)]*\)", current)}
    saves = sorted({f"v({drive.name}_p) v({drive.name}_n)" for drive in drives} | branches)
    control = [f"save {' '.join(saves)}", f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
               *(f"let v_{drive.name} = v({drive.name}_p)-v({drive.name}_n)" for drive in drives),
               *(f"let i_{label} = {current}" for drive in drives for label, current in drive.currents.items()),
               "set wr_singlescale",
               f"wrdata {deck}.txt {' '.join(f'v_{drive.name}' for drive in drives)} {' '.join(f'i_{label}' for label in labels)}"]
    runner.run(deck, title, "\n".join(body), control)
    seconds, waves = measure.read_wrdata(runner.folder / f"{deck}.txt", len(drives) + len(labels), single_scale=True)
    voltages = dict(zip((drive.name for drive in drives), waves[:len(drives)]))
    currents = dict(zip(labels, waves[len(drives):]))
    return {label: tank_fit.admittance(seconds, voltages[drive.name], currents[label], drive.frequency, PERIODS)
            for drive in drives for label in drive.currents}


def copy_admittances(runner, copies):
    """Each tank copy in a deck of its own, because in one deck their Newton iterations grow faster than their number."""
    found = {}
    for copy in copies:
        found |= admittances(runner, copy.name, f"loaded tank driven at {copy.frequency / 1e9:.4f} GHz", [copy])
    return found


def model_capacitance(values, code, control, amplitude):
    """The model's capacitance without the frequency terms, as tank.va forms c_base."""
    depth = float(tank_fit.triode_depth(amplitude, values["v_knee"], values["v_knee_width"]))
    shape = float(tank_fit.varactor_shape(control, amplitude, values["v_var_mid"], values["k_var_mid"],
                                          values["v_var_width"], values["k_var_width"], values["a_ref"]))
    return (values["c_fixed"] + sum(values[f"c_bit{bit}"] for bit in range(4) if (code >> bit) & 1)
            + values["c_var_low"] + values["c_var_span"] * shape + values["c_triode"] * depth + values["c_triode2"] * depth ** 2)


def characterise(runner):
    """Parameters of the model from the blocks at this corner, and what they rest on."""
    # oscillation amplitude and frequency at code 8 and 0.9 V
    found = copy_admittances(runner, [tank_copy(f"tank{index}", level, FREQUENCY) for index, level in enumerate(AMPLITUDES)])
    inductor = driven("inductor", "xinductor inductor_p inductor_n vdd tank_inductor", LOSS_AMPLITUDE, FREQUENCY)
    found |= admittances(runner, "inductor", "tank inductor", [inductor])
    pair = [found[f"tank{index}_pair"] for index in range(len(AMPLITUDES))]
    load = [found[f"tank{index}_load"] for index in range(len(AMPLITUDES))]
    impedance = 1 / found["inductor"]
    resistance, inductance = impedance.real, impedance.imag / (2 * math.pi * FREQUENCY)
    frequency = FREQUENCY
    for _ in range(4):
        omega = 2 * math.pi * frequency
        inductor_loss = (1 / (resistance + 1j * omega * inductance)).real
        amplitude = tank_fit.amplitude_where(AMPLITUDES, [(p + l).real for p, l in zip(pair, load)], inductor_loss)
        susceptance = float(np.interp(amplitude, AMPLITUDES, [(p + l).imag for p, l in zip(pair, load)]))
        capacitance = susceptance / (2 * math.pi * FREQUENCY)
        frequency = math.sqrt(inductance / capacitance - resistance ** 2) / inductance / (2 * math.pi)
    omega = 2 * math.pi * frequency

    # pair at three frequencies, varactor and array at the amplitude
    spread = {f"tank{fraction:.2f}_{index}".replace(".", "p"): (level, fraction * frequency)
              for fraction in SPREAD for index, level in enumerate(SPREAD_AMPLITUDES)}
    found |= copy_admittances(runner, [tank_copy(name, level, at) for name, (level, at) in spread.items()])
    grid = {f"varactor{index}_{level}": (control, peak)
            for index, control in enumerate(CONTROLS) for level, peak in enumerate(VARACTOR_AMPLITUDES)}
    found |= admittances(runner, "varactor", "varactor at several control voltages and amplitudes",
                         [varactor(name, control, peak, frequency) for name, (control, peak) in grid.items()])
    found |= admittances(runner, "array", "array at the oscillation",
                         [array(f"array{code}", code, amplitude, frequency) for code in BIT_CODES])

    points = [(level, at, found[f"{name}_pair"]) for name, (level, at) in spread.items()]
    points += [(level, FREQUENCY, value) for level, value in zip(AMPLITUDES, pair)]
    levels, frequencies, admittance = (np.array(column) for column in zip(*points))
    triode = tank_fit.triode_fit(levels, frequencies, admittance.imag / (2 * math.pi * frequencies), admittance.real, frequency)

    controls, peaks = zip(*grid.values())
    low, span, middle, k_middle, width, k_width, g_low, g_span, fit_error = tank_fit.varactor_surface(
        controls, peaks, [found[name].imag / omega for name in grid], [found[name].real for name in grid], amplitude)

    capacitance = {code: found[f"array{code}"].imag / omega for code in BIT_CODES}
    values = {
        "c_fixed": triode["c_pair"] + capacitance[0],
        **{f"c_bit{bit}": capacitance[1 << bit] - capacitance[0] for bit in range(4)},
        "c_var_low": low, "c_var_span": span, "v_var_mid": middle, "v_var_width": width,
        "k_var_mid": k_middle, "k_var_width": k_width, "g_var_low": g_low, "g_var_span": g_span,
        **{name: triode[name] for name in ("v_knee", "v_knee_width", "c_triode", "c_triode2", "c_disp", "c_disp_triode",
                                           "g_triode", "g_disp", "g_disp_triode")},
        "g_loss": found["array0"].real,
        **{f"g_bit{bit}": found[f"array{1 << bit}"].real - found["array0"].real for bit in range(4)},
        "gm": triode["gm"], "vsat": triode["vsat"],
        "f_ref": frequency, "a_ref": amplitude,
    }
    values["l_tank"] = 1 / (omega ** 2 * model_capacitance(values, 8, 0.9, amplitude))
    figures = {"c_pair_fit_error_ff": triode["c_error"] * 1e15, "g_pair_fit_error_us": triode["g_error"] * 1e6,
               "c_var_fit_error_ff": fit_error * 1e15,
               **{f"c_pair_{level:.1f}_ff".replace(".", "v"): value.imag / (2 * math.pi * FREQUENCY) * 1e15
                  for level, value in zip(AMPLITUDES, pair)},
               **{f"g_pair_{level:.1f}_ms".replace(".", "v"): value.real * 1e3 for level, value in zip(AMPLITUDES, pair)}}
    return values, figures


# TANK RUNS

def tank_runs(runner, name, title, tank, points=POINTS):
    """Kicked transients at each point, read as the tuning bench reads them: 16 periods from 4 ns."""
    body = ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "", ".param code=8 vt=0.9", "", *tank, "",
            "* START-UP KICK", "* 50 fC, the same at every point", "ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)"]
    control = []
    for code, control_voltage in points.values():
        control += [f"alterparam code = {code}", f"alterparam vt = {control_voltage}", "reset", "save v(tank_p) v(tank_n)",
                    "tran 1p 8.5n 3.5n 2p", "let vd = v(tank_p) - v(tank_n)",
                    "meas tran t_start when vd=0 rise=2 from=4n", "meas tran t_stop when vd=0 rise=18 from=4n",
                    "meas tran swing_high max vd from=6n to=8.5n", "meas tran swing_low min vd from=6n to=8.5n",
                    "let point_frequency = 16/(t_stop - t_start)", "let point_amplitude = (swing_high - swing_low)/2",
                    "echo \"point_frequency = $&point_frequency\"", "echo \"point_amplitude = $&point_amplitude\"",
                    "destroy all"]
    text = runner.run(name, title, "\n".join(body), control)
    frequencies, amplitudes = echoed(text, "point_frequency"), echoed(text, "point_amplitude")
    if len(frequencies) != len(points) or len(amplitudes) != len(points):
        raise BenchError(f"{name}: {len(frequencies)} points measured of {len(points)}")
    return dict(zip(points, zip(frequencies, amplitudes)))


LOADED_TANK = [f".include {ROOT / 'benches' / 'loaded_tank.spice'}", "xtank tank_p tank_n vdd vss loaded_tank"]


def model_tank(values):
    """The loaded tank with the four blocks replaced by the model; inductor, wires and sources as on transistors."""
    settings = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return [
        "* CONTROL AND CODE",
        "vtune vtune vss {vt}",
        "vb0 b0 vss {vdd*(code - 2*floor(code/2))}",
        "vb1 b1 vss {vdd*(floor(code/2) - 2*floor(code/4))}",
        "vb2 b2 vss {vdd*(floor(code/4) - 2*floor(code/8))}",
        "vb3 b3 vss {vdd*floor(code/8)}",
        "",
        "* TANK",
        "xinductor tank_p tank_n vdd tank_inductor",
        ".model tank_model tank",
        f"ntank tank_p tank_n vtune b0 b1 b2 b3 vdd vss tank_model {settings}",
        "xw_tank_p tank_p vss wire len=60",
        "xw_tank_n tank_n vss wire len=60",
    ]


# REPORT

UNITS = {                  # first matching prefix
    "c_disp_triode": ("ff_per_ghz_v", 1e24), "c_disp": ("ff_per_ghz", 1e24),
    "c_triode2": ("ff_per_v2", 1e15), "c_triode": ("ff_per_v", 1e15), "c_": ("ff", 1e15),
    "g_disp_triode": ("us_per_ghz_v", 1e15), "g_disp": ("us_per_ghz", 1e15), "g_triode": ("ms_per_v", 1e3), "g_": ("us", 1e6),
    "gm": ("ms", 1e3), "vsat": ("v", 1), "v_": ("v", 1), "k_": ("v_per_v", 1), "a_": ("v", 1),
    "f_": ("ghz", 1e-9), "l_": ("nh", 1e9),
}


def unit(name):
    for prefix, (suffix, scale) in UNITS.items():
        if name.startswith(prefix):
            return f"{name}_{suffix}", scale
    raise BenchError(f"no unit for {name}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    started = time.time()

    values, figures = characterise(runner)
    model = tank_runs(runner, "model", "tank model at six points", model_tank(values))
    transistors = tank_runs(runner, "transistors", "extracted loaded tank at six points", LOADED_TANK)

    for name, value in values.items():
        label, scale = unit(name)
        print(f"{label} = {value * scale:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for point in POINTS:
        (f_model, a_model), (f_transistor, a_transistor) = model[point], transistors[point]
        print(f"freq_error{point}_pct = {100 * (f_model - f_transistor) / f_transistor:.4f}")
        print(f"f_model{point}_ghz = {f_model / 1e9:.5f}")
        print(f"f_transistor{point}_ghz = {f_transistor / 1e9:.5f}")
        print(f"amplitude_model{point}_v = {a_model:.4f}")
        print(f"amplitude_transistor{point}_v = {a_transistor:.4f}")
    print(f"span_model_mhz = {(model['_code0'][0] - model['_code15'][0]) / 1e6:.2f}")
    print(f"bench_cpu_s = {runner.seconds:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")


def run_bench(entry, label):
    """A bench's entry point: a failed simulation or measure ends it with exit 1."""
    try:
        entry()
    except (BenchError, measure.MeasurementError) as error:
        sys.stderr.write(f"{label} failed: {error}\n")
        sys.exit(1)


if __name__ == "__main__":
    run_bench(main, "model bench")
