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
PERIODS = 10               # analysed, after as many to settle; even, so the divider's half rate drops out
CONTROLS = (0.4, 0.65, 0.9, 1.15, 1.4)
BIT_CODES = (0, 1, 2, 4, 8)
POINTS = {                 # name: (code, vctrl)
    "": (8, 0.9),
    "_code0": (0, 0.9),
    "_code15": (15, 0.9),
    "_0v4": (8, 0.4),
    "_1v4": (8, 1.4),
}
SWEEP = 1.6                # V, differential DC sweep of the pair
AMPLITUDES = (0.6, 0.9, 1.2, 1.5, 1.8, 2.1)   # V, differential peak, to find the oscillation amplitude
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

def driven(name, block, amplitude):
    """A block with its tank ports driven by a differential sine about vdd, whose sources measure its current."""
    return [
        f"vdrive_{name}_p {name}_p 0 sin({{vdd}} {amplitude / 2:.6g} {{frequency}} 0 0 0)",
        f"vdrive_{name}_n {name}_n 0 sin({{vdd}} {amplitude / 2:.6g} {{frequency}} 0 0 180)",
        block,
    ]


def core(name, amplitude):
    return [f"icore_{name} vdd {name}_ib 50u", *driven(name, f"x{name} {name}_p {name}_n {name}_ib vdd vss vco_core", amplitude)]


def divider(name, amplitude):
    return [f"idivider_{name} vdd {name}_ib 50u",
            *driven(name, f"x{name} {name}_p {name}_n {name}_ip {name}_in {name}_qp {name}_qn {name}_ib vdd vss quad_divider", amplitude)]


def varactor(name, control, amplitude):
    return [f"vtune_{name} {name}_tune 0 {control}", f"rcal_{name} cal {name}_ref 1k",
            *driven(name, f"x{name} {name}_p {name}_n {name}_tune {name}_ref vdd vss varactor", amplitude)]


def array(name, code, amplitude):
    bits = [f"{name}_b{bit}" for bit in range(4)]
    return [*(f"vbit_{name}_{bit} {net} 0 {{vdd*{(code >> bit) & 1}}}" for bit, net in enumerate(bits)),
            *driven(name, f"x{name} {name}_p {name}_n {' '.join(bits)} vdd vss cap_array", amplitude)]


def admittances(runner, deck, title, blocks, frequency):
    """Fundamental admittance of each driven block, from one transient of 2 PERIODS periods."""
    body = [f".param frequency={frequency:.6g}", "", "* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "vcal cal 0 0.9", ""]
    for name, lines in blocks.items():
        body += [f"* {name.upper()}", *lines, ""]
    names = list(blocks)
    stop = 2 * PERIODS / frequency
    columns = [f"v({name}_p)-v({name}_n)" for name in names] + [f"(i(vdrive_{name}_n)-i(vdrive_{name}_p))/2" for name in names]
    control = [f"save {' '.join(f'v({name}_p) v({name}_n) i(vdrive_{name}_p) i(vdrive_{name}_n)' for name in names)}",
               f"tran 0.5p {stop:.6e} 0 0.5p", "set wr_singlescale", f"wrdata {deck}.txt {' '.join(columns)}"]
    runner.run(deck, title, "\n".join(body), control)
    seconds, waves = measure.read_wrdata(runner.folder / f"{deck}.txt", len(columns), single_scale=True)
    return {name: tank_fit.admittance(seconds, voltage, current, frequency, PERIODS)
            for name, voltage, current in zip(names, waves[:len(names)], waves[len(names):])}


def characterise(runner):
    """Parameters of the model from the blocks at this corner, and what they rest on."""
    # pair, DC
    pair = ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "vsweep sweep 0 0", "",
            "* PAIR, DIFFERENTIAL ABOUT VDD", "epair_p pair_p vdd sweep 0 0.5", "epair_n pair_n vdd sweep 0 -0.5",
            "vmeter_p pair_p core_p 0", "vmeter_n pair_n core_n 0", "icore vdd core_ib 50u",
            "xcore core_p core_n core_ib vdd vss vco_core"]
    control = [f"dc vsweep {-SWEEP} {SWEEP} 0.02", "let current = (i(vmeter_p) - i(vmeter_n))/2", "wrdata pair.txt current"]
    runner.run("pair", "differential DC sweep of the cross-coupled pair", "\n".join(pair), control)
    sweep, (current,) = measure.read_wrdata(runner.folder / "pair.txt", 1)
    gm, vsat_dc = tank_fit.saturating_pair(sweep, current)

    # oscillation amplitude and frequency at code 8 and 0.9 V
    blocks = {f"core{index}": core(f"core{index}", amplitude) for index, amplitude in enumerate(AMPLITUDES)}
    blocks |= {"inductor": driven("inductor", "xinductor inductor_p inductor_n vdd tank_inductor", LOSS_AMPLITUDE),
               "wires": driven("wires", "xwire_p wires_p vss wire len=60\nxwire_n wires_n vss wire len=60", LOSS_AMPLITUDE),
               "divider": divider("divider", LOSS_AMPLITUDE), "varactor": varactor("varactor", 0.9, LOSS_AMPLITUDE),
               "array": array("array", 8, LOSS_AMPLITUDE)}
    found = admittances(runner, "amplitude", "pair against the tank loss at code 8 and 0.9 V", blocks, FREQUENCY)
    rest = sum(found[name] for name in ("wires", "divider", "varactor", "array"))
    core_conductance = [found[f"core{index}"].real for index in range(len(AMPLITUDES))]
    core_capacitance = [found[f"core{index}"].imag / (2 * math.pi * FREQUENCY) for index in range(len(AMPLITUDES))]
    impedance = 1 / found["inductor"]
    resistance, inductance = impedance.real, impedance.imag / (2 * math.pi * FREQUENCY)
    frequency = FREQUENCY
    for _ in range(4):
        omega = 2 * math.pi * frequency
        loss = rest.real + (1 / (resistance + 1j * omega * inductance)).real
        amplitude = tank_fit.amplitude_where(AMPLITUDES, core_conductance, loss)
        capacitance = rest.imag / (2 * math.pi * FREQUENCY) + float(np.interp(amplitude, AMPLITUDES, core_capacitance))
        frequency = math.sqrt(inductance / capacitance - resistance ** 2) / inductance / (2 * math.pi)
    omega = 2 * math.pi * frequency

    # blocks at that amplitude
    blocks = {"core": core("core", amplitude), "divider": divider("divider", amplitude)}
    blocks |= {f"varactor{index}": varactor(f"varactor{index}", control, amplitude) for index, control in enumerate(CONTROLS)}
    blocks |= {f"array{code}": array(f"array{code}", code, amplitude) for code in BIT_CODES}
    found = admittances(runner, "blocks", "tank blocks driven at the oscillation amplitude", blocks, frequency)
    capacitance = {name: value.imag / omega for name, value in found.items()}
    low, span, middle, width, fit_error = tank_fit.varactor_curve(CONTROLS, [capacitance[f"varactor{index}"] for index in range(len(CONTROLS))])
    values = {
        "c_fixed": capacitance["core"] + capacitance["divider"] + capacitance["array0"],
        **{f"c_bit{bit}": capacitance[f"array{1 << bit}"] - capacitance["array0"] for bit in range(4)},
        "c_var_low": low, "c_var_span": span, "v_var_mid": middle, "v_var_width": width,
        "g_loss": found["divider"].real + found["array0"].real + found[f"varactor{CONTROLS.index(0.9)}"].real,
        **{f"g_bit{bit}": found[f"array{1 << bit}"].real - found["array0"].real for bit in range(4)},
        "gm": gm,
        "vsat": tank_fit.saturation_for(gm, amplitude, found["core"].real),
    }
    figures = {"amplitude_v": amplitude, "frequency_ghz": frequency / 1e9, "vsat_dc_v": vsat_dc, "loss_code8_ms": loss * 1e3,
               "c_var_fit_error_ff": fit_error * 1e15, "c_core_ff": capacitance["core"] * 1e15,
               "g_core_ms": found["core"].real * 1e3, "c_divider_ff": capacitance["divider"] * 1e15,
               **{f"c_varactor_{control:.2f}_ff".replace(".", "v"): capacitance[f"varactor{index}"] * 1e15
                  for index, control in enumerate(CONTROLS)}}
    return values, figures


# TANK RUNS

def tank_runs(runner, name, title, tank):
    """Kicked transients at each point, read as the tuning bench reads them: 16 periods from 4 ns."""
    body = ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "", ".param code=8 vt=0.9", "", *tank, "",
            "* START-UP KICK", "* 50 fC, the same at every point", "ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)"]
    control = []
    for code, control_voltage in POINTS.values():
        control += [f"alterparam code = {code}", f"alterparam vt = {control_voltage}", "reset", "save v(tank_p) v(tank_n)",
                    "tran 1p 8.5n 3.5n 2p", "let vd = v(tank_p) - v(tank_n)",
                    "meas tran t_start when vd=0 rise=2 from=4n", "meas tran t_stop when vd=0 rise=18 from=4n",
                    "meas tran swing_high max vd from=6n to=8.5n", "meas tran swing_low min vd from=6n to=8.5n",
                    "let point_frequency = 16/(t_stop - t_start)", "let point_amplitude = (swing_high - swing_low)/2",
                    "echo \"point_frequency = $&point_frequency\"", "echo \"point_amplitude = $&point_amplitude\"",
                    "destroy all"]
    text = runner.run(name, title, "\n".join(body), control)
    frequencies, amplitudes = echoed(text, "point_frequency"), echoed(text, "point_amplitude")
    if len(frequencies) != len(POINTS) or len(amplitudes) != len(POINTS):
        raise BenchError(f"{name}: {len(frequencies)} points measured of {len(POINTS)}")
    return dict(zip(POINTS, zip(frequencies, amplitudes)))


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

UNITS = {"c_": ("ff", 1e15), "v_": ("v", 1), "g_": ("us", 1e6), "gm": ("ms", 1e3), "vsat": ("v", 1)}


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
    model = tank_runs(runner, "model", "tank model at five points", model_tank(values))
    transistors = tank_runs(runner, "transistors", "extracted loaded tank at five points", LOADED_TANK)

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
