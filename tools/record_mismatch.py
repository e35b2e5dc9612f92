"""Recorded run: I/Q phase error of the quadrature bench over many fixed-seed mismatch samples."""

import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

import tomllib

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lo.toml"
TARGET = "record-mismatch"
FIGURE = re.compile(r"^phase_error_deg = (\S+)$", re.MULTILINE)
LIMIT = 5.0
BINS = np.arange(-5.0, 5.01, 0.5)


# SAMPLES

def sample_errors(folder, samples):
    """Phase error of every sample from its post-processing log; a missing or unread one fails."""
    values, missing = [], []
    for sample in range(1, samples + 1):
        log = Path(folder) / "spec" / "quadrature" / f"tt_sample_{sample}" / "post.log"
        found = FIGURE.findall(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            missing.append(sample)
            continue
        values.append((sample, float(found[0])))
    return values, missing


# NETLIST
MULTIPLIER = re.compile(r"\sm\s*=", re.IGNORECASE)


def drawn_blocks():
    """Blocks that the benches simulate from their extraction, by their layout key."""
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def unscaled_groups():
    """Instances of the drawn netlists whose m is not matched by mult, so their draw is not averaged."""
    found = []
    for name, path in ngspice_run.drawn_netlists().items():
        if not path.is_file():
            sys.exit(f"{path}: no netlist; run make layout")
        for line in path.read_text().splitlines():
            fields = dict(item.split("=", 1) for item in line.split()[1:] if "=" in item)
            if line[:1].lower() == "x" and fields.get("m", "1") != fields.get("mult", "1"):
                found.append(f"{name}: {line.split()[0]}")
    return found


def multiplied_instances():
    """Instance lines of the project's cells that carry m=, which would share one mismatch draw."""
    found = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            code = line.split(";")[0]
            if code[:1].lower() == "x" and MULTIPLIER.search(code):
                found.append(f"{path.name}:{number}")
    return found


def commit():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return run.stdout.strip() or "unknown"


# RECORD

def write_record(path, values, missing, samples, command, drawn, multiplied, unscaled):
    errors = np.array([value for _, value in values])
    worst_sample, worst = max(values, key=lambda item: abs(item[1]))
    mean, sigma = float(errors.mean()), float(errors.std(ddof=1))
    counts, _ = np.histogram(errors, bins=BINS)
    lines = [
        "# I/Q phase error over mismatch", "",
        "We ran the quadrature bench (VCO core, quadrature divider and buffers at the 100 fF loads, code 8, "
        f"0.9 V) at tt, {samples} fixed-seed mismatch samples (seeds 1 to {samples}), made by "
        f"`make {TARGET}` (`{command}`) on commit {commit()}. "
        + (f"The drawn blocks ({', '.join(drawn)}) are simulated from Magic's capacitance-only extraction, "
           "and the rest from the schematic with estimated wire loads. " if drawn else
           "Every block is simulated from the schematic with estimated wire loads. ")
        + "Every MOS, cap_mim_m3_1 and res_high_po instance carries its own mismatch draw in the kit's "
        "models. "
        + ("A scan of cells/*.spice found no instance with m=, so no matched device shares a draw. " if not multiplied
           else f"Instances with m= (one shared draw each): {', '.join(multiplied)}. ")
        + ("In the drawn blocks' netlists, the parallel fingers of each device are one instance with m and mult "
           "(tools/reduce_netlist.py). The kit's mismatch term divides by sqrt(l w mult), so each such instance "
           "draws the averaged mismatch of its fingers, and the two halves of a matched pair are separate "
           "instances with their own draws. " if drawn and not unscaled else "")
        + (f"Instances with m but no matching mult: {', '.join(unscaled)}." if unscaled else ""), "",
        "| Quantity | Value |", "|---|---|",
        f"| Samples read | {len(values)} of {samples} |",
        f"| Mean (deg) | {mean:+.3f} |",
        f"| Sigma (deg) | {sigma:.3f} |",
        f"| Mean minus and plus three sigma (deg) | {mean - 3 * sigma:+.3f} to {mean + 3 * sigma:+.3f} |",
        f"| Worst sample (deg) | {worst:+.3f} (seed {worst_sample}) |",
        f"| Within {LIMIT:g} deg at three sigma | {'met' if abs(mean) + 3 * sigma <= LIMIT else 'missed'} |", "",
        "| Bin (deg) | Samples |", "|---|---|"]
    lines += [f"| {low:+.1f} to {high:+.1f} | {count} |" for low, high, count in zip(BINS[:-1], BINS[1:], counts)]
    outside = len(errors) - int(counts.sum())
    lines += [f"| outside -5 to +5 | {outside} |", ""]
    if missing:
        lines += ["## Failures", "", f"- no phase error read for samples {', '.join(map(str, missing))}", ""]
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=str(ROOT / "build" / "records" / "mismatch"))
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    command = shlex.join(["python3", "tools/record_mismatch.py", *sys.argv[1:]])

    run = subprocess.run(["signoff", "sim", CONFIG, "quadrature", "--corner", "tt", "--samples",
                          str(args.samples), "-j", str(args.jobs), "--out", args.work], cwd=ROOT)
    values, missing = sample_errors(args.work, args.samples)
    if not values:
        sys.exit(f"no sample gave a phase error (signoff sim exit {run.returncode})")
    write_record(args.out, values, missing, args.samples, command, drawn_blocks(), multiplied_instances(),
                 unscaled_groups())
    print(f"wrote {args.out}")
    if missing or run.returncode != 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
