import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import tank_fit  # noqa: E402
from measure import MeasurementError  # noqa: E402

F = 4.85e9


# ADMITTANCE

def driven_record(capacitance, conductance, periods=20, amplitude=1.2):
    # uneven steps, as a transient writes them
    steps = np.random.default_rng(1).uniform(0.5, 1.5, 64 * periods * 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time *= periods / F / time[-1]
    omega = 2 * math.pi * F
    voltage = 1.8 + amplitude * np.sin(omega * time)
    current = 2e-3 + conductance * amplitude * np.sin(omega * time) + capacitance * amplitude * omega * np.cos(omega * time)
    return time, voltage, current


def test_admittance_of_known_capacitor_and_conductance():
    time, voltage, current = driven_record(150e-15, -2.5e-3)
    found = tank_fit.admittance(time, voltage, current, F, 10)
    assert found.imag / (2 * math.pi * F) == pytest.approx(150e-15, rel=2e-3)
    assert found.real == pytest.approx(-2.5e-3, rel=2e-3)


def test_admittance_sign_of_lagging_current():
    # an inductor's current lags, so its susceptance is negative
    time, voltage, current = driven_record(-100e-15, 0.0)
    assert tank_fit.admittance(time, voltage, current, F, 10).imag < 0


def test_admittance_short_record_fails():
    time, voltage, current = driven_record(150e-15, 1e-3, periods=5)
    with pytest.raises(MeasurementError):
        tank_fit.admittance(time, voltage, current, F, 10)


# PAIR

def test_saturating_pair_known_tanh_both_orders():
    voltage = np.arange(-1.6, 1.6001, 0.02)
    current = -9e-3 * 0.22 * np.tanh(voltage / 0.22)
    for order in (slice(None), slice(None, None, -1)):
        gm, vsat = tank_fit.saturating_pair(voltage[order], current[order])
        assert gm == pytest.approx(9e-3, rel=5e-3)
        assert vsat == pytest.approx(0.22, rel=5e-3)


def test_saturating_pair_positive_slope_fails():
    voltage = np.linspace(-1, 1, 51)
    with pytest.raises(MeasurementError):
        tank_fit.saturating_pair(voltage, 1e-3 * np.tanh(voltage / 0.2))


def test_describing_conductance_limits():
    assert tank_fit.describing_conductance(9e-3, 0.25, 1e-3) == pytest.approx(-9e-3, rel=1e-4)
    # square-wave limit: 4/pi of the saturated current over the amplitude
    assert tank_fit.describing_conductance(9e-3, 0.001, 1.3) == pytest.approx(-4 / math.pi * 9e-6 / 1.3, rel=2e-3)


def test_saturation_for_round_trip():
    target = tank_fit.describing_conductance(9e-3, 0.27, 1.3)
    assert tank_fit.saturation_for(9e-3, 1.3, target) == pytest.approx(0.27, rel=1e-6)
    with pytest.raises(MeasurementError):
        tank_fit.saturation_for(9e-3, 1.3, -10e-3)


def test_amplitude_where_cancels_loss():
    amplitudes = [0.6, 0.9, 1.2, 1.5]
    conductances = [-4.0e-3, -3.4e-3, -2.8e-3, -2.2e-3]
    assert tank_fit.amplitude_where(amplitudes, conductances, 2.5e-3) == pytest.approx(1.35)
    with pytest.raises(MeasurementError):
        tank_fit.amplitude_where(amplitudes, conductances, 5e-3)


# VARACTOR

def test_varactor_curve_known_tanh():
    control = np.array([0.4, 0.65, 0.9, 1.15, 1.4])
    capacitance = 216e-15 + 66e-15 * 0.5 * (1 + np.tanh((control - 1.05) / 0.18))
    low, span, middle, width, error = tank_fit.varactor_curve(control, capacitance)
    assert error < 0.3e-15
    assert low == pytest.approx(216e-15, rel=0.01)
    assert span == pytest.approx(66e-15, rel=0.03)
    assert middle == pytest.approx(1.05, abs=0.01)


def test_varactor_curve_too_few_points_fails():
    with pytest.raises(MeasurementError):
        tank_fit.varactor_curve([0.4, 0.9, 1.4], [1e-13, 2e-13, 3e-13])
