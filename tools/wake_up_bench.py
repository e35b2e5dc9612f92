"""Wake-up bench: the whole macro leaving power-down, its first window against the settled tank, and en falling mid-count."""

import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_power  # noqa: E402
import calibration  # noqa: E402
import macro_bench  # noqa: E402
import measure  # noqa: E402
import ngspice_run  # noqa: E402
import tank_model  # noqa: E402
from tank_model import BenchError, Runner, echoed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 31.25e-9
ENABLE_RISE = 20e-9

# FIRST WINDOW
# The search waits 224 reference cycles after reset before its first window, so the
# window opens no earlier than this after en rises; its state is taken there, and
# the settled state at the end of the run.
FIRST_WINDOW = ENABLE_RISE + 224 * REFERENCE_PERIOD
WINDOW_LENGTH = 64 * REFERENCE_PERIOD
SETTLE_STOP = 20e-6
DIVISION = 16               # VCO periods a clk_div period
FREQUENCY_SPAN = (120e-9, 200e-9)
TANK_STOP = 200e-9
DAMPING = 20                # ohm across the tank while the bias settles, against the core's -110 ohm

# Nodes of the settle run that the tank runs start from: every node inside the macro and its
# analog inputs, but not the bias outputs that are open in the settle run, and not the tank, whose
# inductor would have to carry a current for any other start than the kick.
INPUTS = {"ibias", "vctrl", "vref_cal"}
OPEN = {f"xlo.ib_{block}" for block in ("qdiv", "bufi", "bufq", "div2", "dummy", "c2c")}

# EN FALLING MID-COUNT
# The override count's window is open from about 190 to 315 ns; en falls inside it,
# stays low long enough for every node to discharge, and rises again.
MID_FALL = 250e-9
MID_RISE = 1.25e-6
MID_STOP = 1.75e-6
MID_CHECK = (1.15e-6, 1.2e-6)
RAIL_TOLERANCE = 0.1        # V
# Nets of the macro that drive a CMOS gate, or a mirror gate that power-down clamps.
GATE_NETS = ["code0", "code1", "code2", "code3", "hold", "clk_div", "xlo.half_cmos", "xlo.ib_vco", "xlo.ib_qdiv",
             "xlo.ib_bufi", "xlo.ib_bufq", "xlo.ib_div2", "xlo.ib_dummy", "xlo.ib_c2c", "ibias"]


# RAW FILES

def read_raw(path):
    """Names and values (points by variables) of a binary ngspice raw file of real data."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    count = int(next(line.split(":")[1] for line in header if line.startswith("No. Variables")))
    points = int(next(line.split(":")[1] for line in header if line.startswith("No. Points")))
    start = header.index("Variables:") + 1
    names = [header[start + index].split()[1] for index in range(count)
             if header[start + index].split()[2] in ("time", "voltage")]
    if len(names) != count:
        kept = [index for index in range(count) if header[start + index].split()[2] in ("time", "voltage")]
    else:
        kept = list(range(count))
    values = np.frombuffer(data[marker + 8:], dtype="<f8", count=count * points)
    return names, values.reshape(points, count)[:, kept]


def state_at(names, values, moment):
    """Node voltages at one moment, interpolated, for .ic."""
    time = values[:, names.index("time")]
    if not time[0] <= moment <= time[-1] * (1 + 1e-9):
        raise BenchError(f"state at {moment * 1e6:.3f} us lies outside the run")
    state = {}
    for index, name in enumerate(names):
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or "(" in node or node == "time":
            continue
        if (node.startswith("xlo.") or node in INPUTS) and node not in OPEN:
            state[node] = float(np.interp(moment, time, values[:, index]))
    return state


# RUNS

def enable_pwl(*edges):
    """en source lines from (time, level) pairs, levels as fractions of vdd."""
    points = " ".join(f"{moment:.6e} {{vdd*{level}}}" for moment, level in edges)
    return f"ven en_source 0 pwl({points})"


def settle_lines():
    """lo_analog with the blocks that set the tank's slow nodes only: bias, mux, core, varactor and array.

    The dividers are left out because, with the tank held still, they run free near their own
    frequency and would hold the run to picosecond steps. Their bias outputs are open, where a pMOS
    mirror output draws no current and its gate settles as in the macro. The instance names are the
    macro's, so the saved nodes carry the names that the tank runs give them.
    """
    kept, wires, ports = [], [], None
    for line in block_power.body("lo_analog"):
        fields = line.split()
        if fields[0] in ("xbias", "xmux", "xcore", "xvar", "xarray"):
            kept.append(line)
        elif fields[0].startswith("xw_"):
            wires.append(fields)
    used = {net for line in kept for net in line.split()[1:-1]}
    kept += [" ".join(fields) for fields in wires if fields[1] in used]
    for line in ngspice_run._logical_lines((ROOT / "cells" / "lo_analog.spice").read_text()):
        if line.split()[:2] == [".subckt", "lo_analog"]:
            ports = line.split()[2:]
    if ports is None:
        raise BenchError("cells/lo_analog.spice: no subcircuit lo_analog")
    return [f".subckt lo_settle {' '.join(ports)}", *kept, ".ends lo_settle"]


def analog_inputs():
    """Supply, ibias, inductor and the control inputs as in the macro bench; code 8 and hold low from rails.

    The logic is left out of the settle and tank runs: after its reset it would drive code 15 for
    the first two reference cycles, and the array's plates would still be settling from it."""
    return [
        "* SUPPLY, BIAS AND INPUTS AS IN THE MACRO BENCH",
        "vsupply vdd 0 {vdd}",
        "iref vdd ibias 50u",
        "xinductor tank_p tank_n vdd tank_inductor",
        "vloop loop 0 0.9", "rloop loop vctrl 10k",
        "vcal cal 0 0.9", "rcal cal vref_cal 1k",
        "",
        "* CODE 8 AND HOLD LOW, through a standard cell's output resistance",
        "rcode0 code0 0 1k", "rcode1 code1 0 1k", "rcode2 code2 0 1k", "rcode3 code3 vdd 1k", "rhold hold 0 1k",
        "",
    ]


def settle_run(runner):
    """en rises at 20 ns from power-down with ibias and vref_cal present, and every node is saved."""
    body = "\n".join([
        *analog_inputs(),
        "* ENABLE",
        enable_pwl((0, 0), (ENABLE_RISE, 0), (ENABLE_RISE + 1e-9, 1)),
        "ren en_source en 50",
        "",
        "* MACRO",
        "xlo vdd 0 en ibias tank_p tank_n vctrl vref_cal hold code0 code1 code2 code3",
        "+ i_p i_n q_p q_n clk_div lo_settle",
        *settle_lines(),
        "",
        "* A resistor across the tank holds it still, so that the run takes long steps through the",
        "* bias's settling. Both tank nodes sit at vdd through the inductor, so it carries no DC current.",
        f"rdamp tank_p tank_n {DAMPING:g}",
        f".tran 5n {SETTLE_STOP:.6e}",
        ".save all",
    ])
    runner.run("settle", "Bias, mux and tank leaving power-down at code 8, tank held still", body,
               ["run", "set filetype=binary", "write settle.raw"])
    return read_raw(runner.folder / "settle.raw")


def tank_run(runner, name, state):
    """The awake macro from a saved state, with the tank kicked; the tank's frequency late in the run."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    state = dict(state)
    state["tank_p"], state["tank_n"] = vdd + 0.05, vdd - 0.05
    # The dividers start from a set state, as in the macro bench.
    for high, low in (("xlo.ip", "xlo.in"), ("xlo.qp", "xlo.qn"), ("xlo.half_p", "xlo.half_n")):
        state[high], state[low] = vdd, vdd - 0.75
    conditions = [f"+ v({node})={value:.6g}" for node, value in sorted(state.items())]
    body = "\n".join([
        *analog_inputs(),
        "ven en 0 {vdd}",
        "xlo vdd 0 en ibias tank_p tank_n vctrl vref_cal hold code0 code1 code2 code3",
        "+ i_p i_n q_p q_n clk_div lo_analog",
        ".include " + str(ROOT / "cells" / "lo_analog.spice"),
        "",
        "* LOADS, as in the macro bench",
        "cload_i_p i_p 0 100f", "cload_i_n i_n 0 100f", "cload_q_p q_p 0 100f", "cload_q_n q_n 0 100f",
        "ccounter clk_div 0 2f",
        "",
        ".ic", *conditions, f".tran 2p {TANK_STOP:.6e} 0 4p", ".save v(tank_p) v(tank_n)"])
    runner.run(name, f"Whole LO macro from the {name} state, tank kicked", body,
               ["run", "let differential = v(tank_p) - v(tank_n)", "linearize differential",
                f"wrdata {name}_tank.txt differential"])
    time, (wave,) = measure.read_wrdata(runner.folder / f"{name}_tank.txt", 1)
    inside = (time >= FREQUENCY_SPAN[0]) & (time <= FREQUENCY_SPAN[1])
    return measure.frequency(time[inside], wave[inside])


def mid_count_run(runner):
    """en falls inside the override count's window and rises again; rails and the second count."""
    enable = enable_pwl((0, 1), (MID_FALL, 1), (MID_FALL + 1e-9, 0), (MID_RISE, 0), (MID_RISE + 1e-9, 1))
    body = macro_bench.macro_lines("iref vdd ibias 50u", enable) + f"""

* The first start is kicked as in the macro bench; the second by a 1 ns current pulse into tank_p
* at the wake-up, in place of the noise that starts a real tank.
.ic v(tank_p)={{vdd+0.05}} v(tank_n)={{vdd-0.05}}
+ v(xlo.ip)={{vdd}} v(xlo.in)={{vdd-0.75}} v(xlo.qp)={{vdd}} v(xlo.qn)={{vdd-0.75}}
+ v(xlo.half_p)={{vdd}} v(xlo.half_n)={{vdd-0.75}}
ikick 0 tank_p pulse(0 200u {MID_RISE + 2e-9:.6e} 100p 100p 1n 1)
.tran 5p {MID_STOP:.6e} 0 20p
.save v(vdd) v(done) {' '.join(f'v({net})' for net in GATE_NETS)}"""
    control = ["run"]
    for net in GATE_NETS:
        control += [f"let level = 100", f"meas tran level avg v({net}) from={MID_CHECK[0]:.6e} to={MID_CHECK[1]:.6e}",
                    f"echo \"level {net} = $&level\""]
    control += ["let done_before = -1", f"meas tran done_before find v(done) at={MID_RISE:.6e}",
                "echo \"done_before = $&done_before\"",
                "let done_after = -1", f"meas tran done_after find v(done) at={MID_STOP:.6e}",
                "echo \"done_after = $&done_after\""]
    text = runner.run("mid_count", "Whole LO macro, en falling inside the count window and rising again", body, control)
    vdd = float(os.environ["SIGNOFF_VDD"])
    distance = 0.0
    for net in GATE_NETS:
        level = echoed(text, f"level {net}")[-1]
        if level > 50:
            raise BenchError(f"mid_count: no level of {net}")
        distance = max(distance, min(abs(level), abs(vdd - level)))
        if min(abs(level), abs(vdd - level)) > RAIL_TOLERANCE:
            print(f"# {net} at {level:.4f} V in power-down")
    return distance, echoed(text, "done_before")[-1], echoed(text, "done_after")[-1]


# REPORT

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not calibration.COSIM.is_file():
        raise BenchError(f"{calibration.COSIM} is missing (make cosim)")
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    mid_runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    started = time.time()

    # The mid-count run shares nothing with the others, so it runs beside them.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        mid_count = pool.submit(mid_count_run, mid_runner)
        names, values = settle_run(runner)
        first = tank_run(runner, "first_window", state_at(names, values, FIRST_WINDOW))
        settled = tank_run(runner, "settled", state_at(names, values, SETTLE_STOP))
        distance, done_before, done_after = mid_count.result()
    count_error = (first - settled) / DIVISION * WINDOW_LENGTH
    vdd = float(os.environ["SIGNOFF_VDD"])

    print(f"f_first_window_ghz = {first / 1e9:.6f}")
    print(f"f_settled_ghz = {settled / 1e9:.6f}")
    print(f"first_window_count_error = {count_error:.5f}")
    print(f"powered_down_rail_distance_v = {distance:.4f}")
    print(f"done_in_power_down = {done_before / vdd:.3f}")
    print(f"wake_up_searches_again = {1 if done_before < 0.1 * vdd and done_after > 0.9 * vdd else 0}")
    print(f"bench_cpu_s = {runner.seconds + mid_runner.seconds:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    tank_model.run_bench(main, "wake-up bench")
