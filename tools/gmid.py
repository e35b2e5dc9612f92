"""Build gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice DC sweeps.

Writes build/gmid/{device}_{corner}.csv with one row a bias point:
l_um, vgs, vds, id_per_um, gm_id, gds_id, ft_ghz, cgg_per_um_ff.
The sweep is at |VDS| = vdd/2 with the source on the body, W = 10 um.
"""

import argparse
import csv
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS = [0.15, 0.25, 0.5, 1.0, 2.0]
WIDTH = 10.0
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def deck(device, length, corner):
    model = DEVICES[device]
    vdd = kit.corners()[corner]["vdd"]
    sign = 1 if device == "nfet" else -1
    inner = f"@m.xm1.m{model}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    return f"""gm/ID sweep
{kit.header(corner)}
xm1 d g 0 0 {model} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
vd d 0 {sign * vdd / 2}
vg g 0 0
.options savecurrents
.control
set num_threads=1
save {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg]
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata out.txt {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg]
quit
.endc
.end
"""


def sweep(device, length, corner):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "run.sp").write_text(deck(device, length, corner))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        out = Path(folder, "out.txt")
        if result.returncode != 0 or not out.exists():
            raise RuntimeError(f"ngspice failed for {device} L={length} at {corner}:\n{result.stdout[-2000:]}")
        rows = []
        for line in out.read_text().split("\n"):
            fields = line.split()
            if len(fields) != 8:
                continue
            vgs, drain, _, gm, _, gds, _, cgg = (float(value) for value in fields)
            current = abs(drain)
            if current < 1e-12:
                continue
            cgg = abs(cgg)
            ft = gm / (2 * 3.141592653589793 * cgg) / 1e9 if cgg > 0 else 0.0
            rows.append([length, abs(vgs), kit.corners()[corner]["vdd"] / 2, current / WIDTH,
                         gm / current, gds / current, ft, cgg / WIDTH * 1e15])
        if not rows:
            raise RuntimeError(f"empty sweep for {device} L={length} at {corner}")
        return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        path = Path(args.out) / f"{device}_{args.corner}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["l_um", "vgs", "vds", "id_per_um", "gm_id", "gds_id", "ft_ghz", "cgg_per_um_ff"])
            for length in LENGTHS:
                writer.writerows(sweep(device, length, args.corner))
        print(f"wrote {path}")


def lookup(device, corner, length, gm_id, folder="build/gmid"):
    """Interpolate one row of a built table at a gm/ID target and the nearest length."""
    path = Path(folder) / f"{device}_{corner}.csv"
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle)]
    lengths = sorted({float(row["l_um"]) for row in rows})
    nearest = min(lengths, key=lambda value: abs(value - length))
    points = [row for row in rows if float(row["l_um"]) == nearest]
    # walk down from strong inversion, so that the weak-inversion bend is never picked
    points.sort(key=lambda row: -float(row["vgs"]))
    for low, high in zip(points, points[1:]):
        a, b = float(low["gm_id"]), float(high["gm_id"])
        if a <= gm_id <= b:
            share = (gm_id - a) / (b - a) if b > a else 0.0
            return {key: float(low[key]) + share * (float(high[key]) - float(low[key])) for key in low}
    raise ValueError(f"gm/ID {gm_id} outside the table at L={nearest}")


if __name__ == "__main__":
    main()
