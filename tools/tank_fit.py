"""Fits of the tank model's parameters to block runs."""

import math

import numpy as np

from measure import MeasurementError


# FUNDAMENTAL ADMITTANCE

def admittance(time, voltage, current, frequency, periods):
    """Complex admittance of the fundamental over the last whole `periods` of the record.

    voltage and current are sampled on `time` (any spacing) and are resampled on
    64 points a period. The result is I1/V1, so a capacitor C gives j 2 pi f C.
    """
    time = np.asarray(time, dtype=float)
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if periods < 1 or start < time[0]:
        raise MeasurementError(f"admittance: record of {time[-1] - time[0]:.4g} s holds no {periods} periods")
    samples = 64 * periods
    grid = start + period * periods * np.arange(samples) / samples
    phasor = np.exp(-2j * math.pi * frequency * (grid - start))
    volts = np.sum(np.interp(grid, time, voltage) * phasor)
    amperes = np.sum(np.interp(grid, time, current) * phasor)
    if abs(volts) == 0.0:
        raise MeasurementError("admittance: no drive at the fundamental")
    return complex(amperes / volts)


# PAIR

def saturating_pair(voltage, current):
    """gm and vsat of i = -gm vsat tanh(v/vsat) from a DC sweep of the pair's differential current.

    gm is the slope at 0 V and gm vsat the mean of the currents at the two ends of the sweep.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 5 or voltage.min() >= 0 or voltage.max() <= 0:
        raise MeasurementError("pair: the sweep must cross 0 V with at least 5 points")
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    middle = int(np.argmin(np.abs(voltage)))
    gm = -float(np.polyfit(voltage[middle - 1:middle + 2], current[middle - 1:middle + 2], 1)[0])
    limit = 0.5 * float(current[0] - current[-1])
    if gm <= 0 or limit <= 0:
        raise MeasurementError(f"pair: no negative conductance (gm {gm:.4g} S, limit {limit:.4g} A)")
    return gm, limit / gm


# VARACTOR

def varactor_curve(control, capacitance):
    """c_low, c_span, v_mid, v_width of C = c_low + c_span (1 + tanh((v - v_mid)/v_width))/2.

    v_mid and v_width are searched on a grid; c_low and c_span follow by least squares.
    Returns the four parameters and the largest error of the fit in farads.
    """
    control = np.asarray(control, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if control.size < 4:
        raise MeasurementError("varactor: at least 4 control voltages needed")
    best = None
    for middle in np.linspace(control.min() - 0.5, control.max() + 0.5, 121):
        for width in np.geomspace(0.05, 2.0, 121):
            shape = 0.5 * (1.0 + np.tanh((control - middle) / width))
            basis = np.column_stack([np.ones_like(shape), shape])
            (low, span), *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
            error = float(np.max(np.abs(basis @ np.array([low, span]) - capacitance)))
            if best is None or error < best[-1]:
                best = (float(low), float(span), float(middle), float(width), error)
    return best


def describing_conductance(gm, vsat, amplitude):
    """Fundamental conductance of i = -gm vsat tanh(v/vsat) driven by a sine of the given peak."""
    angle = (np.arange(512) + 0.5) * math.pi / 512
    current = -gm * vsat * np.tanh(amplitude * np.sin(angle) / vsat)
    return float(2.0 / math.pi * np.sum(current * np.sin(angle)) * math.pi / 512 / amplitude)


def saturation_for(gm, amplitude, conductance):
    """vsat at which the tanh's fundamental conductance at `amplitude` equals `conductance` (negative)."""
    if not -gm < conductance < 0:
        raise MeasurementError(f"pair: fundamental conductance {conductance:.4g} S lies outside 0 to -gm ({-gm:.4g} S)")
    low, high = 1e-4, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if describing_conductance(gm, middle, amplitude) > conductance:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def amplitude_where(amplitudes, conductances, loss):
    """The amplitude at which the pair's fundamental conductance cancels the loss, by linear interpolation."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    total = np.asarray(conductances, dtype=float) + loss
    if np.any(np.diff(total) <= 0):
        raise MeasurementError("pair: fundamental conductance does not fall in magnitude with amplitude")
    if not total[0] < 0 < total[-1]:
        raise MeasurementError(f"pair: no amplitude from {amplitudes[0]:g} to {amplitudes[-1]:g} V where it cancels {loss:.4g} S")
    return float(np.interp(0.0, total, amplitudes))
