"""Recorded run: each block's shortest bench at every crossing of the specification's ranges."""

import argparse
import concurrent.futures
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
TARGET = "record-crossings"
BENCHES = ("divider", "reach", "startup", "stress", "tuning_shape")

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>\w+=.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<verdict>[^:]+)(: (?P<detail>.*))?$")
NOTE_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<note>(?!\w+=).*)$")


# CORNERS

def crossings():
    with open(ROOT / CONFIG, "rb") as handle:
        table = tomllib.load(handle)
    return table["corner"]


def conditions(corner):
    passives = f", res and cap {corner['res']}" if corner.get("res") else ""
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives}"


# RUNS

def simulate(bench, corner, work):
    folder = Path(work) / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return {"command": command, "exit": result.returncode, "output": result.stdout + result.stderr,
            "seconds": time.monotonic() - started}


def parse(output):
    """Figures, row verdicts and notes of one signoff sim run; every line must be one of them."""
    figures, rows, notes, unread = [], [], [], []
    for line in output.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off"):
            continue
        match = ROW_LINE.match(line)
        if match:
            rows.append((match["row"], match["verdict"], match["detail"] or ""))
            continue
        match = FIGURE_LINE.match(line)
        if match:
            pairs = [item.split("=", 1) for item in match["figures"].split(", ")]
            shown = [f"{name} {value}" for name, value in pairs if not name.startswith("t_")]
            figures.append((match["where"], "; ".join(shown)))
            continue
        match = NOTE_LINE.match(line)
        if match:
            notes.append((match["where"], match["note"]))
            continue
        unread.append(line)
    return figures, rows, notes, unread


# RECORD

def cell(text):
    return text.replace("|", "/")


def write_record(path, benches, corners, results, command):
    lines = ["# Crossings", "",
             "We ran each block's shortest bench, with the drawn blocks from the netlists of their layout (make layout) "
             "and the rest from the schematic with estimated wire loads, at every crossing "
             "that the specification's ranges allow, one `signoff sim` run a bench and crossing, made by "
             f"`make {TARGET}` (`{command}`). The crossings are the corners of the sweep configuration below. "
             "Rows are the sign-off rows of each bench, judged at the crossing. Runs that did not finish "
             "or printed a line that could not be read are listed as failures.", "",
             "| Crossing | Conditions |", "|---|---|"]
    lines += [f"| {corner['name']} | {conditions(corner)} |" for corner in corners]
    lines.append("")
    failures = []
    for bench in benches:
        lines += [f"## {bench}", "", "| Crossing | Run | Figures | Rows |", "|---|---|---|---|"]
        for corner in corners:
            result = results.get((bench, corner["name"]))
            if result is None:
                lines.append(f"| {corner['name']} | not run | | |")
                failures.append(f"{bench} at {corner['name']}: not run")
                continue
            figures, rows, notes, unread = parse(result["output"])
            shown = "<br>".join(cell(f"{where.removeprefix(corner['name']).strip()}: {text}".lstrip(": "))
                                for where, text in figures + notes)
            verdicts = "<br>".join(cell(f"{row} {verdict}: {detail}") for row, verdict, detail in rows)
            status = "finished" if result["exit"] == 0 else f"exit {result['exit']}"
            lines.append(f"| {corner['name']} | {status}, {result['seconds'] / 60:.1f} min | {shown} | {verdicts} |")
            if result["exit"] != 0 and not rows:
                failures.append(f"{bench} at {corner['name']}: exit {result['exit']} with no row verdict")
            failures += [f"{bench} at {corner['name']}: unread line: {line}" for line in unread]
        lines.append("")
    if failures:
        lines += ["## Failures to run", ""] + [f"- {cell(failure)}" for failure in failures] + [""]
    Path(path).write_text("\n".join(lines))
    return failures


def missed(results):
    misses = []
    for (bench, corner), result in results.items():
        _, rows, _, _ = parse(result["output"])
        misses += [f"{bench} at {corner}: {row} {verdict}" for row, verdict, _ in rows
                   if not verdict.startswith("met")]
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=str(ROOT / "build" / "records" / "crossings"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES)
    args = parser.parse_args()
    command = shlex.join(["python3", "tools/record_crossings.py", *sys.argv[1:]])

    corners = crossings()
    jobs = [(bench, corner["name"]) for bench in args.benches for corner in corners]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(simulate, bench, corner, args.work): (bench, corner) for bench, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            results[key] = future.result()
            print(f"{key[0]} at {key[1]}: exit {results[key]['exit']}, "
                  f"{results[key]['seconds'] / 60:.1f} min", flush=True)

    failures = write_record(args.out, args.benches, corners, results, command)
    misses = missed(results)
    print(f"wrote {args.out}")
    for line in failures:
        print(line, file=sys.stderr)
    if failures:
        sys.exit(1)
    if misses:
        print("rows missed:\n  " + "\n  ".join(misses), file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
