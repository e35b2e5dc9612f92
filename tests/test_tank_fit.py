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

def test_describing_conductance_limits():
    assert tank_fit.describing_conductance(9e-3, 0.25, 1e-3) == pytest.approx(-9e-3, rel=1e-4)
    # square-wave limit: 4/pi of the saturated current over the amplitude
    assert tank_fit.describing_conductance(9e-3, 0.001, 1.3) == pytest.approx(-4 / math.pi * 9e-6 / 1.3, rel=2e-3)


def test_describing_conductance_of_array_matches_scalar():
    amplitudes = np.array([0.8, 1.3, 2.0])
    found = tank_fit.describing_conductance(9e-3, 0.27, amplitudes)
    for amplitude, value in zip(amplitudes, found):
        assert value == pytest.approx(tank_fit.describing_conductance(9e-3, 0.27, amplitude), rel=1e-12)


def test_amplitude_where_cancels_loss():
    amplitudes = [0.6, 0.9, 1.2, 1.5]
    conductances = [-4.0e-3, -3.4e-3, -2.8e-3, -2.2e-3]
    assert tank_fit.amplitude_where(amplitudes, conductances, 2.5e-3) == pytest.approx(1.35)
    with pytest.raises(MeasurementError):
        tank_fit.amplitude_where(amplitudes, conductances, 5e-3)


# PAIR IN TRIODE

def triode_record(offsets=(-0.4e9, 0.0, 0.4e9)):
    amplitude = np.tile(np.arange(0.8, 2.01, 0.2), len(offsets))
    frequency = 4.8e9 + np.repeat(offsets, 7)
    depth = tank_fit.triode_depth(amplitude, 1.08, 0.01)
    offset = frequency - 4.8e9
    capacitance = 98e-15 + 70e-15 * depth - 10e-15 * depth ** 2 + offset * (5e-24 - 4e-24 * depth)
    conductance = (tank_fit.describing_conductance(8.5e-3, 0.3, amplitude) + 0.45e-3 * depth
                   + offset * (-0.11e-12 + 0.2e-12 * depth))
    return amplitude, frequency, capacitance, conductance


def test_triode_fit_round_trip():
    found = tank_fit.triode_fit(*triode_record(), 4.8e9)
    assert found["v_knee"] == pytest.approx(1.08, abs=1e-6)
    assert found["vsat"] == pytest.approx(0.3, abs=1e-6)
    assert found["gm"] == pytest.approx(8.5e-3, rel=1e-4)
    assert found["c_triode"] == pytest.approx(70e-15, rel=1e-3)
    assert found["c_disp"] == pytest.approx(5e-24, rel=1e-3)
    assert found["g_disp_triode"] == pytest.approx(0.2e-12, rel=1e-3)
    assert found["c_error"] < 1e-18 and found["g_error"] < 1e-9


def test_triode_fit_one_frequency_fails():
    with pytest.raises(MeasurementError):
        tank_fit.triode_fit(*triode_record(offsets=(0.0, 0.0)), 4.8e9)


# VARACTOR

def test_varactor_surface_round_trip():
    control = np.repeat([0.4, 0.65, 0.9, 1.0, 1.1, 1.25, 1.4], 3)
    amplitude = np.tile([1.0, 1.4, 1.8], 7)
    shape = tank_fit.varactor_shape(control, amplitude, 1.08, -0.01, 0.17, 0.03, 1.3)
    found = tank_fit.varactor_surface(control, amplitude, 216e-15 + 66e-15 * shape, 36e-6 - 28e-6 * shape, 1.3)
    low, span, middle, k_middle, width, k_width, g_low, g_span, error = found
    assert error < 0.01e-15
    assert (low, span) == (pytest.approx(216e-15, rel=1e-4), pytest.approx(66e-15, rel=1e-3))
    assert (middle, k_middle) == (pytest.approx(1.08, abs=1e-4), pytest.approx(-0.01, abs=1e-3))
    assert (width, k_width) == (pytest.approx(0.17, abs=1e-4), pytest.approx(0.03, abs=1e-3))
    assert (g_low, g_span) == (pytest.approx(36e-6, rel=1e-3), pytest.approx(-28e-6, rel=1e-3))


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


# SEARCH

def test_nelder_mead_finds_minimum_of_a_bowl():
    found = tank_fit.nelder_mead(lambda x: (x[0] - 1.2) ** 2 + 3 * (x[1] + 0.4) ** 2 + 1, [0.0, 0.0], [0.1, 0.1], tolerance=1e-12)
    assert found == pytest.approx([1.2, -0.4], abs=1e-4)
