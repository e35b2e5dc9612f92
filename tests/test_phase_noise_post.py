import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import phase_noise_post  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_estimate_from_a_run_log():
    figures = phase_noise_post.read_figures(CASES / "phase_noise_run.log")
    tank, fm, total = phase_noise_post.estimate(figures)

    # hand calculation, in dBc/Hz at the I output
    power = 1.558 ** 2 / 2
    tank_hand = 10 * math.log10((1.673e-11 * 457.5) ** 2 / (2 * power) * (4.88e9 / (2 * 6.61 * 1e6)) ** 2) \
        - 20 * math.log10(2)
    # common gate noise at full power, each gate's own (differential over sqrt 2) at half
    control = math.sqrt(1.233e-8 ** 2 + 1.063e-8 ** 2 + (7.09e-9 / math.sqrt(2)) ** 2 / 2)
    fm_hand = 10 * math.log10((7.07e8 * control) ** 2 / (2 * 1e12)) - 20 * math.log10(2)
    assert tank == pytest.approx(tank_hand, abs=0.01)
    assert fm == pytest.approx(fm_hand, abs=0.01)
    assert total == pytest.approx(10 * math.log10(10 ** (tank_hand / 10) + 10 ** (fm_hand / 10)), abs=0.01)
    assert fm > tank


def test_common_gate_noise_counts_four_times_the_differential():
    figures = phase_noise_post.read_figures(CASES / "phase_noise_run.log")
    quiet = dict(figures, tune_noise_v=0.0, gate_common_noise_v=0.0, gate_differential_noise_v=0.0)
    common = phase_noise_post.estimate(dict(quiet, gate_common_noise_v=1e-8))[1]
    differential = phase_noise_post.estimate(dict(quiet, gate_differential_noise_v=1e-8))[1]
    assert common - differential == pytest.approx(20 * math.log10(2), abs=0.01)


def test_negative_kvco_gives_the_same_estimate():
    figures = phase_noise_post.read_figures(CASES / "phase_noise_run.log")
    flipped = dict(figures, kvco_hz_per_v=-figures["kvco_hz_per_v"])
    assert phase_noise_post.estimate(flipped) == pytest.approx(phase_noise_post.estimate(figures))


@pytest.mark.parametrize("name", ["phase_noise_missing.log", "phase_noise_no_common.log",
                                  "phase_noise_empty_value.log", "no_such_run.log"])
def test_incomplete_run_log_fails(name):
    with pytest.raises(MeasurementError):
        phase_noise_post.read_figures(CASES / name)
