import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def reduce(tmp_path, source=CASE):
    out = tmp_path / "reduced.spice"
    run = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "reduce_netlist.py"), str(source), str(out)],
        capture_output=True, text=True,
    )
    return run, out


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("Xm"):
            fields = line.split()
            params = dict(item.split("=") for item in fields[6:])
            found[tuple(fields[1:5]) + (params["w"],)] = {key: float(value) for key, value in params.items()}
    return found


# GROUPING

def test_fingers_group_by_nets_and_size(tmp_path):
    run, out = reduce(tmp_path)
    assert run.returncode == 0, run.stderr
    found = devices(out)
    # X0 to X2 are one device (X1 drawn the other way round); X3 and the 5 um X4 stand alone
    assert found[("a", "b", "tail", "vss", "10")]["m"] == 3
    assert found[("a", "b", "tail", "vss", "10")]["mult"] == 3
    assert found[("b", "a", "tail", "vss", "10")]["m"] == 1
    assert found[("a", "b", "tail", "vss", "5")]["m"] == 1


def test_junction_totals_kept(tmp_path):
    run, out = reduce(tmp_path)
    assert run.returncode == 0, run.stderr
    group = devices(out)[("a", "b", "tail", "vss", "10")]
    # drain a: 1.45 + 0 (X1's source) + 1.45; source tail: 2.9 + 0 + 0
    assert group["ad"] * group["m"] == pytest.approx(2.9)
    assert group["as"] * group["m"] == pytest.approx(2.9)
    assert group["pd"] * group["m"] == pytest.approx(20.58)


def test_other_lines_kept(tmp_path):
    run, out = reduce(tmp_path)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert "sky130_fd_pr__cap_mim_m3_1" in text
    assert "Cw0 a b 1.2e-15" in text and "Cw1 a vss 3.4e-15" in text
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt pair a b tail vss"
    assert lines[-1] == ".ends pair"


# REFUSALS

def test_unknown_parameter_refused(tmp_path):
    source = tmp_path / "odd.spice"
    source.write_text(CASE.read_text().replace("w=5 l=0.15", "w=5 l=0.15 nf=2"))
    run, _ = reduce(tmp_path, source)
    assert run.returncode != 0
    assert "unexpected MOS parameters" in run.stderr


def test_netlist_without_mos_refused(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt none a vss\nC0 a vss 1e-15\n.ends none\n")
    run, _ = reduce(tmp_path, source)
    assert run.returncode != 0
