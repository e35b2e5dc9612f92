import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# WAVEFORM FILES

def read_wrdata(path, columns, single_scale=False):
    """Read an ngspice wrdata file holding `columns` vectors.

    Each vector is a time/value pair of columns, or with `single_scale`
    (ngspice `set wr_singlescale`) one time column leads all values.
    Returns (time, [values, ...]). Every line must be numeric and complete.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    width = columns + 1 if single_scale else 2 * columns

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {width}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data lines")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value that is not finite")
    if single_scale:
        time = table[:, 0]
        values = [table[:, 1 + k] for k in range(columns)]
    else:
        time = table[:, 0]
        for k in range(1, columns):
            if not np.array_equal(table[:, 2 * k], time):
                raise MeasurementError(f"{path}: time column of vector {k} differs")
        values = [table[:, 2 * k + 1] for k in range(columns)]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    return time, values


# CROSSINGS

def rising_crossings(time, wave, level=None):
    """Interpolated times where `wave` rises through `level` (mid-level by default)."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("time and wave must be 1-D arrays of equal length")
    if level is None:
        level = 0.5 * (wave.max() + wave.min())
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _last_cycles(edges, cycles, what):
    available = edges.size - 1
    if available < 3:
        raise MeasurementError(f"{what}: {max(available, 0)} whole cycles, at least 3 needed")
    if cycles is not None:
        if cycles < 3:
            raise MeasurementError(f"{what}: at least 3 cycles must be asked for")
        if cycles > available:
            raise MeasurementError(f"{what}: record truncated, {available} whole cycles of {cycles}")
        edges = edges[-(cycles + 1):]
    return edges


# FREQUENCY

def frequency(time, wave, cycles=None, stop=None):
    """Frequency from rising mid-level crossings over whole cycles.

    With `cycles` only the last that many cycles are used, and fewer raise.
    With `stop` a record that ends before that time raises.
    """
    time = np.asarray(time, dtype=float)
    if stop is not None and time[-1] < stop * (1.0 - 1.0e-9):
        raise MeasurementError(f"record truncated at {time[-1]:.6g} s, expected {stop:.6g} s")
    edges = _last_cycles(rising_crossings(time, wave), cycles, "frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


# COUNTS

def fractional_count(opening, closing, clock_edges):
    """Clock periods inside the window from `opening` to `closing`, with sub-count resolution.

    The period is the mean spacing of the first and last rising edges inside
    the window, so the result is the window's length over that period. The
    record must hold an edge on each side of the window, and every gap inside
    it, the two ends included, must be within a quarter of that period.
    """
    edges = np.asarray(clock_edges, dtype=float)
    for name, moment in (("opening", opening), ("closing", closing)):
        if not (isinstance(moment, (int, float, np.floating)) and math.isfinite(moment)):
            raise MeasurementError(f"count: window {name} {moment!r} is not a number")
    if closing <= opening:
        raise MeasurementError(f"count: window closes at {closing:.6g} s, not after it opens at {opening:.6g} s")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("count: clock edges must be finite and strictly rising in time")
    if edges.size == 0 or edges[0] >= opening or edges[-1] <= closing:
        raise MeasurementError(f"count: clock record does not cover the window {opening:.6g} to {closing:.6g} s")

    inside = edges[(edges >= opening) & (edges <= closing)]
    if inside.size < 3:
        raise MeasurementError(f"count: {inside.size} clock edges in the window, at least 3 needed")
    period = (inside[-1] - inside[0]) / (inside.size - 1)

    # A missing or doubled edge shows as a gap far from the period.
    gaps = np.concatenate([[inside[0] - opening], np.diff(inside), [closing - inside[-1]]])
    if np.diff(inside).min() < 0.75 * period or gaps.max() > 1.25 * period:
        raise MeasurementError(f"count: clock gaps of {gaps.min():.4g} to {gaps.max():.4g} s in the window, "
                               f"period {period:.4g} s")
    return (closing - opening) / period


# QUADRATURE

def phase_error_deg(time, i_p, i_n, q_p, q_n, cycles=None, stop=None):
    """Quadrature error of Q against I in degrees, averaged over whole cycles.

    The delay from each rising zero crossing of I = i_p - i_n to the next
    rising crossing of Q = q_p - q_n is taken as a lag over that I cycle.
    The result is the lag minus 90, wrapped into (-180, 180]. Q lagging I by
    exactly 90 degrees gives 0, Q lagging by 92 gives +2 and by 88 gives -2.
    Falling crossings are not measured.
    """
    time = np.asarray(time, dtype=float)
    if stop is not None and time[-1] < stop * (1.0 - 1.0e-9):
        raise MeasurementError(f"record truncated at {time[-1]:.6g} s, expected {stop:.6g} s")
    in_phase = np.asarray(i_p, dtype=float) - np.asarray(i_n, dtype=float)
    quadrature = np.asarray(q_p, dtype=float) - np.asarray(q_n, dtype=float)
    i_edges = rising_crossings(time, in_phase)
    q_edges = rising_crossings(time, quadrature)

    # An I cycle without a Q edge can only be at a cut end of the record.
    lags = []
    for start, end in zip(i_edges[:-1], i_edges[1:]):
        inside = q_edges[(q_edges >= start) & (q_edges < end)]
        if inside.size > 1:
            raise MeasurementError(f"phase: {inside.size} Q edges in the I cycle at {start:.6g} s")
        if inside.size == 1:
            lags.append(360.0 * (inside[0] - start) / (end - start))
    lags = np.array(lags)
    if lags.size < 3:
        raise MeasurementError(f"phase: {lags.size} whole cycles, at least 3 needed")
    if cycles is not None:
        if cycles > lags.size:
            raise MeasurementError(f"phase: record truncated, {lags.size} whole cycles of {cycles}")
        lags = lags[-cycles:]

    error = float(np.mean(lags)) - 90.0
    while error <= -180.0:
        error += 360.0
    while error > 180.0:
        error -= 360.0
    return error


# PHASE NOISE ESTIMATES

def tank_phase_noise_dbc(offset, noise_current, tank_resistance, amplitude, f0, q_tank, divide=2):
    """Estimate of the tank phase noise in dBc/Hz at `offset` Hz.

    The tank equation, from "Low power low phase noise 2.4/4.8 GHz CMOS QVCO
    with source-degenerated and conventional CML dividers and an all-pMOS VCO
    with a MOS switched-capacitor array", Section III, equation 19:
    L = 10 log10[(i_n^2/df) R_T^2 / (2 P_s) (f0 / (2 Q_T df))^2], P_s = A^2 / 2.
    noise_current is the differential noise current across the tank in
    A/sqrt(Hz) (squared here), tank_resistance the parallel resistance in ohm,
    amplitude the differential peak voltage across the tank and f0 the tank
    frequency. The result is referred to the output after division by `divide`
    (20 log10(2) lower at the I output). This is an estimate from .noise, not
    a periodic noise analysis.
    """
    _positive(offset=offset, noise_current=noise_current, tank_resistance=tank_resistance,
              amplitude=amplitude, f0=f0, q_tank=q_tank, divide=divide)
    power = amplitude ** 2 / 2.0
    ratio = noise_current ** 2 * tank_resistance ** 2 / (2.0 * power) \
        * (f0 / (2.0 * q_tank * offset)) ** 2
    return 10.0 * math.log10(ratio) - 20.0 * math.log10(divide)


def fm_phase_noise_dbc(offset, kvco, noise_voltage, divide=2):
    """Estimate of the FM phase noise in dBc/Hz at `offset` Hz.

    L_fm = 10 log10[(K_VCO v_n)^2 / (2 df^2)], with K_VCO in Hz/V at the VCO
    and v_n the noise voltage on the tuning node in V/sqrt(Hz) at the offset.
    The result is referred to the output after division by `divide`. This is
    an estimate from .noise.
    """
    _positive(offset=offset, kvco=kvco, noise_voltage=noise_voltage, divide=divide)
    ratio = (kvco * noise_voltage) ** 2 / (2.0 * offset ** 2)
    return 10.0 * math.log10(ratio) - 20.0 * math.log10(divide)


def total_phase_noise_dbc(*terms_dbc):
    """Estimate of the total phase noise, the power sum of terms in dBc/Hz."""
    if not terms_dbc:
        raise MeasurementError("no phase noise terms")
    for term in terms_dbc:
        if not math.isfinite(term):
            raise MeasurementError(f"phase noise term {term} is not finite")
    return 10.0 * math.log10(sum(10.0 ** (term / 10.0) for term in terms_dbc))


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be a positive number, got {value!r}")
