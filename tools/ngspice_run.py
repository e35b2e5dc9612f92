"""Own ngspice decks on the cells as they stand, for the recorded runs."""

import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import kit
import measure

ROOT = kit.ROOT
CELLS = ROOT / "cells"
CONFIG = ROOT / "signoff" / "lo.toml"

# ngspice prints these on a run that went wrong but still exits 0
FAILURE_PATTERN = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                             r"no such vector|singular matrix", re.IGNORECASE)


class RunError(RuntimeError):
    pass


# NETLIST

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def ports(cell):
    path = CELLS / f"{cell}.spice"
    if not path.is_file():
        raise RunError(f"{path}: no such cell")
    for line in _logical_lines(path.read_text()):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise RunError(f"{path}: no .subckt {cell}")


def instance(name, cell, nets):
    """Instance line of a cell with its nets given by port name, checked against the cell file."""
    order = ports(cell)
    missing = [port for port in order if port not in nets]
    unknown = [port for port in nets if port not in order]
    if missing or unknown:
        raise RunError(f"{cell}: ports {order}, missing {missing}, unknown {unknown}")
    return f"x{name} {' '.join(nets[port] for port in order)} {cell}"


def loaded_tank(bits, tank_current="ib_vco", divider_current="ib_qdiv"):
    """Netlist lines of the tank with its real load, the code bits on the nets given."""
    rails = {"vdd": "vdd", "vss": "vss"}
    tank = {"tank_p": "tank_p", "tank_n": "tank_n", **rails}
    return [
        "* TANK AND LOAD",
        instance("inductor", "tank_inductor", {"tank_p": "tank_p", "tank_n": "tank_n", "tank_ct": "vdd"}),
        instance("core", "vco_core", {**tank, "ib": tank_current}),
        instance("var", "varactor", {**tank, "vtune": "vtune", "vref": "vref_cal", "en": "vdd"}),
        instance("array", "cap_array", {**tank, **{f"b{bit}": net for bit, net in enumerate(bits)}, "en": "vdd"}),
        instance("qdiv", "quad_divider", {"inp": "tank_p", "inn": "tank_n", "ip": "ip", "in": "in",
                                          "qp": "qp", "qn": "qn", "ib": divider_current, **rails}),
        "xw_tank_p tank_p vss wire len=60",
        "xw_tank_n tank_n vss wire len=60",
        "xw_vtune vtune vss wire len=80",
        "",
        "* DIVIDER OUTPUT LOADS",
        "* lo_buffer pair gate (8 fF), cml_divider input through its coupling (6 fF) and 40 um of wire",
        "cload_ip ip 0 20f",
        "cload_in in 0 20f",
        "cload_qp qp 0 20f",
        "cload_qn qn 0 20f",
    ]


def kicked_tank_deck(title, corner, cells, vtune, sources, bits, control):
    """A deck of the loaded tank at vtune, started by a 50 fC kick with the divider set."""
    return "\n".join([
        title,
        header(corner, cells),
        "* SUPPLY AND CONTROL",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vtune vtune 0 {vtune:g}",
        "vcal cal 0 0.9",
        "rcal cal vref_cal 1k",
        "ivco vdd ib_vco 50u",
        "iqdiv vdd ib_qdiv 50u",
        *sources,
        "",
        *loaded_tank(bits),
        "",
        "* START",
        "* 50 fC kick, divider from a defined state",
        "ikick tank_n tank_p pulse(0 1m 10p 10p 10p 50p)",
        ".ic v(ip)={vdd} v(in)={vdd-0.75} v(qp)={vdd} v(qn)={vdd-0.75}",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def spice_options():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def drawn_netlists():
    """Drawn blocks simulate the netlist that the sign-off configuration gives them."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return {cell["name"]: ROOT / cell["extracted"].replace("{cell}", cell["name"])
            for cell in config.get("cell", []) if cell.get("extracted")}


def header(corner, cells):
    """The signoff model header and options, then the cells' own files or drawn netlists."""
    lines = [kit.header(corner).rstrip("\n")]
    options = spice_options()
    if options:
        lines.append(f".option {options}")
    netlists = drawn_netlists()
    for cell in cells:
        path = netlists.get(cell, CELLS / f"{cell}.spice")
        if not path.is_file():
            raise RunError(f"{path}: no such cell (a drawn block's netlist comes from make layout)")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


# CONTROL

def window_commands(name, start, stop, vectors):
    """Control lines that copy a time window of the plot named by $run into a plot of its own and write it.

    vectors maps a column name to a saved vector, e.g. {"tank_p": "v(tank_p)"}. The copy is needed
    because wrdata of a sliced vector runs on past its end.
    """
    lines = [
        "setplot $run",
        "let samples = length(time)",
        f"let first = floor(samples - mean(time ge {start:.6e})*samples + 0.5)",
        f"let last = floor(samples - mean(time gt {stop:.6e})*samples + 0.5) - 1",
    ]
    for column, vector in vectors.items():
        lines.append(f"let cut_{column} = {vector}[first,last]")
    lines.append("let cut_time = time[first,last]")
    lines.append("setplot new")
    for column in vectors:
        lines.append(f"let {column} = {{$run}}.cut_{column}")
    lines.append("let time = {$run}.cut_time")
    lines += ["setscale time", "set wr_singlescale", f"wrdata {name}.txt {' '.join(vectors)}"]
    return lines


# RUNS

def run(deck_path, log_path):
    """Run ngspice in batch on a deck in its own folder; returns the CPU seconds it used."""
    deck_path = Path(deck_path)
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                       stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
    except FileNotFoundError as error:
        raise RunError(f"ngspice not found: {error}") from None
    exit_code = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime

    text = Path(log_path).read_text(errors="replace").replace("\r", "\n")
    failures = [line.strip() for line in text.splitlines() if FAILURE_PATTERN.search(line)]
    if exit_code != 0:
        raise RunError(f"{deck_path.name}: ngspice exit {exit_code}, see {log_path}")
    if failures:
        raise RunError(f"{deck_path.name}: {failures[0]} (see {log_path})")
    return seconds


def window(folder, name, columns, start, stop, step):
    """Read a window written by window_commands; it must cover start to stop within two steps."""
    time, values = measure.read_wrdata(Path(folder) / f"{name}.txt", len(columns), single_scale=True)
    if time[0] > start + 2 * step or time[-1] < stop - 2 * step:
        raise measure.MeasurementError(
            f"{name}: window {time[0]:.4g} to {time[-1]:.4g} s, expected {start:.4g} to {stop:.4g} s")
    return time, dict(zip(columns, values))


def time_average(time, wave):
    return float(((wave[1:] + wave[:-1]) * 0.5 * (time[1:] - time[:-1])).sum() / (time[-1] - time[0]))


def run_in_parallel(simulate, keys, jobs, describe=str):
    """simulate(key) for every key on up to `jobs` threads; returns the results and the errors by key."""
    results, errors = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(simulate, key): key for key in keys}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
                print(f"{describe(key)}: done in {results[key]['cpu_seconds'] / 60:.1f} CPU minutes", flush=True)
            except (RunError, measure.MeasurementError, OSError) as error:
                errors[key] = str(error)
                print(f"{describe(key)}: {error}", file=sys.stderr, flush=True)
    return results, errors
