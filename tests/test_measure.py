import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_I = 2.44e9


def sine_record(f, cycles, points=64, phase=0.3, amplitude=0.4, middle=0.9):
    time = np.arange(int(cycles * points) + 1) / (f * points)
    return time, middle + amplitude * np.sin(2 * np.pi * f * time + phase)


def quadrature_record(lag_deg, cycles=30, points=200, phase=0.7, i_delay_deg=0.0):
    time = np.arange(cycles * points + 1) / (F_I * points)
    angle = 2 * np.pi * F_I * time + phase
    i_wave = 0.3 * np.sin(angle - np.radians(i_delay_deg))
    q_wave = 0.3 * np.sin(angle - np.radians(lag_deg))
    middle = 1.2
    return time, middle + i_wave, middle - i_wave, middle + q_wave, middle - q_wave


# FREQUENCY

def test_sine_frequency_exact():
    time, wave = sine_record(F_I, 40)
    assert measure.frequency(time, wave) == pytest.approx(F_I, rel=1e-6)


def test_crossings_are_rising_edges():
    time, wave = sine_record(1.0e9, 10, points=100, phase=0.0, middle=0.0)
    edges = measure.rising_crossings(time, wave, level=0.0)
    # phase 0 rises at whole periods; a falling edge would sit half a period off
    whole = edges[edges > 0.5e-9]
    assert np.allclose(whole * 1.0e9, np.round(whole * 1.0e9), atol=1e-4)


def test_pulse_frequency_counts_one_edge_per_cycle():
    f = 305.0e6
    time = np.linspace(0.0, 40 / f, 40 * 400 + 1)
    fraction = (time * f) % 1.0
    wave = np.where(fraction < 0.3, 1.8, 0.0)
    assert measure.frequency(time, wave) == pytest.approx(f, rel=1e-6)


def test_frequency_uses_last_cycles():
    first, tail = 4.0e9, 4.88e9
    time_a, wave_a = sine_record(first, 12, phase=0.0, middle=0.0)
    time_b, wave_b = sine_record(tail, 30, phase=0.0, middle=0.0)
    time = np.concatenate([time_a, time_a[-1] + time_b[1:]])
    wave = np.concatenate([wave_a, wave_b[1:]])
    assert measure.frequency(time, wave, cycles=25) == pytest.approx(tail, rel=1e-6)


def test_truncated_waveform_fails():
    time, wave = sine_record(F_I, 2.5)
    with pytest.raises(MeasurementError):
        measure.frequency(time, wave)
    time, wave = sine_record(F_I, 20)
    with pytest.raises(MeasurementError):
        measure.frequency(time, wave, cycles=50)
    with pytest.raises(MeasurementError):
        measure.frequency(time, wave, stop=2 * time[-1])


def test_flat_wave_fails():
    time = np.linspace(0.0, 1.0e-8, 1001)
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.full_like(time, 0.9))


# QUADRATURE

@pytest.mark.parametrize("lag, expected", [(92.0, 2.0), (88.0, -2.0), (90.0, 0.0)])
def test_phase_error_of_q_skew(lag, expected):
    error = measure.phase_error_deg(*quadrature_record(lag))
    assert error == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("i_delay, expected", [(2.0, -2.0), (-2.0, 2.0)])
def test_phase_error_of_i_skew(i_delay, expected):
    error = measure.phase_error_deg(*quadrature_record(90.0, i_delay_deg=i_delay))
    assert error == pytest.approx(expected, abs=0.05)


def test_phase_error_swapped_q_polarity():
    time, i_p, i_n, q_p, q_n = quadrature_record(92.0)
    error = measure.phase_error_deg(time, i_p, i_n, q_n, q_p)
    assert abs(error) > 170.0


def test_phase_error_swapped_i_and_q():
    time, i_p, i_n, q_p, q_n = quadrature_record(92.0)
    error = measure.phase_error_deg(time, q_p, q_n, i_p, i_n)
    assert error == pytest.approx(178.0, abs=0.05)


def test_phase_truncated_record_fails():
    time, i_p, i_n, q_p, q_n = quadrature_record(92.0, cycles=2)
    with pytest.raises(MeasurementError):
        measure.phase_error_deg(time, i_p, i_n, q_p, q_n)
    time, i_p, i_n, q_p, q_n = quadrature_record(92.0, cycles=10)
    with pytest.raises(MeasurementError):
        measure.phase_error_deg(time, i_p, i_n, q_p, q_n, cycles=20)


# FRACTIONAL COUNT

PERIOD = 3.3e-9


def clock_edges(period=PERIOD, phase=0.7e-9, stop=200e-9):
    return phase + period * np.arange(int((stop - phase) / period) + 1)


def test_fractional_count_known_answer():
    # 125 ns over 3.3 ns is 37.879; an integer count of the same window reads 37 or 38
    count = measure.fractional_count(50e-9, 175e-9, clock_edges())
    assert count == pytest.approx(125 / 3.3, rel=1e-9)


def test_fractional_count_scales_with_the_clock():
    half = measure.fractional_count(50e-9, 175e-9, clock_edges(period=PERIOD / 2))
    double = measure.fractional_count(50e-9, 175e-9, clock_edges(period=2 * PERIOD))
    assert half == pytest.approx(250 / 3.3, rel=1e-9)
    assert double == pytest.approx(125 / 6.6, rel=1e-9)


def test_fractional_count_swapped_window_fails():
    with pytest.raises(MeasurementError):
        measure.fractional_count(175e-9, 50e-9, clock_edges())


def test_fractional_count_both_edges_fail():
    # falling edges mixed into the rising ones, 30 percent of a period later
    edges = clock_edges()
    mixed = np.sort(np.concatenate([edges, edges + 0.3 * PERIOD]))
    with pytest.raises(MeasurementError):
        measure.fractional_count(50e-9, 175e-9, mixed)


def test_fractional_count_missing_edge_fails():
    edges = clock_edges()
    with pytest.raises(MeasurementError):
        measure.fractional_count(50e-9, 175e-9, np.delete(edges, 30))


@pytest.mark.parametrize("opening, closing, edges", [
    (float("nan"), 175e-9, clock_edges()),
    (50e-9, None, clock_edges()),
    (50e-9, "175e-9", clock_edges()),
    (50e-9, 175e-9, []),
    (50e-9, 175e-9, clock_edges()[::-1]),
    (50e-9, 175e-9, np.append(clock_edges(), np.nan)),
    (50e-9, 175e-9, clock_edges(stop=150e-9)),
    (50e-9, 175e-9, clock_edges()[20:]),
    (50e-9, 55e-9, clock_edges()),
])
def test_fractional_count_bad_input_fails(opening, closing, edges):
    with pytest.raises(MeasurementError):
        measure.fractional_count(opening, closing, edges)


# WRDATA FILES

def test_read_wrdata_pairs():
    time, (first, second) = measure.read_wrdata(CASES / "wrdata_pairs.txt", 2)
    assert np.allclose(time, [0.0, 1.0e-12, 2.0e-12])
    assert np.allclose(first, [0.90, 0.91, 0.92])
    assert np.allclose(second, [0.50, 0.52, 0.54])


def test_read_wrdata_round_trip(tmp_path):
    time, wave = sine_record(F_I, 10)
    path = tmp_path / "sine.txt"
    np.savetxt(path, np.column_stack([time, wave, time, -wave]), fmt=" %.8e")
    read_time, (first, second) = measure.read_wrdata(path, 2)
    assert measure.frequency(read_time, first) == pytest.approx(F_I, rel=1e-6)
    assert np.allclose(second, -first)

    path = tmp_path / "single.txt"
    np.savetxt(path, np.column_stack([time, wave, -wave]), fmt=" %.8e")
    read_time, (first, second) = measure.read_wrdata(path, 2, single_scale=True)
    assert np.allclose(second, -first)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_cut_line.txt", "wrdata_empty.txt",
                                  "wrdata_missing.txt"])
def test_bad_wrdata_fails(name):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / name, 2)


def test_wrong_column_count_fails():
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "wrdata_pairs.txt", 1)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "wrdata_pairs.txt", 3)


def test_mismatched_time_columns_fail(tmp_path):
    path = tmp_path / "skewed.txt"
    path.write_text("0 1 0 1\n1e-12 2 2e-12 2\n2e-12 3 3e-12 3\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, 2)


# PHASE NOISE

# Hand calculation: 10 pA/sqrt(Hz), 300 ohm, 1 V peak, 4.88 GHz, Q 6, 1 MHz.
# (1e-22 x 9e4 / 1) x (4.88e9 / 1.2e7)^2 = 9e-18 x 165378 = 1.488e-12, -118.27 dB
# at the tank and -124.29 dBc/Hz at the I output.
def test_tank_phase_noise_hand_calculation():
    tank = measure.tank_phase_noise_dbc(1.0e6, 10.0e-12, 300.0, 1.0, 4.88e9, 6.0, divide=1)
    assert tank == pytest.approx(-118.27, abs=0.1)
    at_i = measure.tank_phase_noise_dbc(1.0e6, 10.0e-12, 300.0, 1.0, 4.88e9, 6.0)
    assert at_i == pytest.approx(-124.29, abs=0.1)


# 100 MHz/V x 10 nV/sqrt(Hz) = 1 Hz/sqrt(Hz); 1 / (2 x 1e12) = 5e-13, -123.01 dB,
# -129.03 dBc/Hz at the I output. Sum at I: (1.488e-12 + 5e-13) / 4, -123.04 dBc/Hz.
def test_fm_and_total_phase_noise_hand_calculation():
    fm = measure.fm_phase_noise_dbc(1.0e6, 100.0e6, 10.0e-9)
    assert fm == pytest.approx(-129.03, abs=0.1)
    tank = measure.tank_phase_noise_dbc(1.0e6, 10.0e-12, 300.0, 1.0, 4.88e9, 6.0)
    assert measure.total_phase_noise_dbc(tank, fm) == pytest.approx(-123.04, abs=0.1)


def test_phase_noise_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.tank_phase_noise_dbc(1.0e6, 10.0e-12, 300.0, 0.0, 4.88e9, 6.0)
    with pytest.raises(MeasurementError):
        measure.fm_phase_noise_dbc(1.0e6, float("nan"), 10.0e-9)
    with pytest.raises(MeasurementError):
        measure.total_phase_noise_dbc()


def test_phase_double_edges_fail():
    time, i_p, i_n, _, _ = quadrature_record(92.0)
    q_fast = 1.2 + 0.3 * np.sin(4 * np.pi * F_I * time)
    with pytest.raises(MeasurementError):
        measure.phase_error_deg(time, i_p, i_n, q_fast, 2.4 - q_fast)
