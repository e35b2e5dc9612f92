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

def describing_conductance(gm, vsat, amplitude):
    """Fundamental conductance of i = -gm vsat tanh(v/vsat) driven by a sine of the given peak (scalar or array)."""
    angle = (np.arange(512) + 0.5) * math.pi / 512
    peak = np.atleast_1d(np.asarray(amplitude, dtype=float))
    current = -gm * vsat * np.tanh(np.outer(peak, np.sin(angle)) / vsat)
    conductance = 2.0 / 512 * np.sum(current * np.sin(angle), axis=1) / peak
    return float(conductance[0]) if np.ndim(amplitude) == 0 else conductance


def amplitude_where(amplitudes, conductances, loss):
    """The amplitude at which the pair's fundamental conductance cancels the loss, by linear interpolation."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    total = np.asarray(conductances, dtype=float) + loss
    if np.any(np.diff(total) <= 0):
        raise MeasurementError("pair: fundamental conductance does not fall in magnitude with amplitude")
    if not total[0] < 0 < total[-1]:
        raise MeasurementError(f"pair: no amplitude from {amplitudes[0]:g} to {amplitudes[-1]:g} V where it cancels {loss:.4g} S")
    return float(np.interp(0.0, total, amplitudes))


# PAIR IN TRIODE

C_TOLERANCE = 0.2e-15      # F and S of equal weight in the knee search: 8 uS moves the amplitude by
G_TOLERANCE = 8e-6         # about 3 mV, and so the pair's capacitance by about 0.2 fF


def triode_depth(amplitude, knee, width):
    """How far the amplitude lies above the knee, a smooth ramp of the given width."""
    x = (np.asarray(amplitude, dtype=float) - knee) / width
    return width * (np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x))))


def triode_fit(amplitude, frequency, capacitance, conductance, f_ref):
    """The pair's fundamental admittance over amplitude and frequency as the model carries it.

    c = c0 + c1 t + c2 t^2 + (f - f_ref)(c3 + c4 t)
    g = describing function of -gm vsat tanh(v/vsat) + g1 t + (f - f_ref)(g2 + g3 t)
    with t the triode depth about a knee shared by both. The knee, its width and vsat
    are searched on a grid, and the rest, gm too, follows by least squares. Returns a
    dict of the coefficients and the largest errors of both fits.
    """
    amplitude, frequency = np.asarray(amplitude, dtype=float), np.asarray(frequency, dtype=float)
    capacitance, conductance = np.asarray(capacitance, dtype=float), np.asarray(conductance, dtype=float)
    if amplitude.size < 9 or np.unique(frequency).size < 2:
        raise MeasurementError("pair: at least 9 points at 2 frequencies needed")
    offset = frequency - f_ref
    saturations = np.linspace(0.1, 0.6, 51)
    shapes = [describing_conductance(1.0, vsat, amplitude) for vsat in saturations]
    best = None
    for knee in np.linspace(0.6, 1.5, 46):
        for width in np.geomspace(0.01, 0.4, 20):
            depth = triode_depth(amplitude, knee, width)
            basis = np.column_stack([np.ones_like(depth), depth, depth ** 2, offset, offset * depth])
            c_coefficients, *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
            c_error = basis @ c_coefficients - capacitance
            for vsat, shape in zip(saturations, shapes):
                basis = np.column_stack([shape, depth, offset, offset * depth])
                g_coefficients, *_ = np.linalg.lstsq(basis, conductance, rcond=None)
                g_error = basis @ g_coefficients - conductance
                score = np.sqrt(np.mean(c_error ** 2)) / C_TOLERANCE + np.sqrt(np.mean(g_error ** 2)) / G_TOLERANCE
                if best is None or score < best[0]:
                    best = (score, knee, width, c_coefficients, vsat, g_coefficients,
                            float(np.max(np.abs(c_error))), float(np.max(np.abs(g_error))))
    _, knee, width, (c0, c1, c2, c3, c4), vsat, (gm, g1, g2, g3), c_error, g_error = best
    if gm <= 0:
        raise MeasurementError(f"pair: no negative conductance (gm {gm:.4g} S)")
    return {"v_knee": knee, "v_knee_width": width, "c_pair": c0, "c_triode": c1, "c_triode2": c2,
            "c_disp": c3, "c_disp_triode": c4, "gm": gm, "vsat": vsat, "g_triode": g1, "g_disp": g2, "g_disp_triode": g3,
            "c_error": c_error, "g_error": g_error}


# VARACTOR

WIDTH_RANGE = (0.0, 2.5)   # V of amplitude, over which the varactor's width stays above 10 mV, start-up included


def varactor_shape(control, amplitude, middle, k_middle, width, k_width, a_ref):
    return 0.5 * (1.0 + np.tanh((control - middle - k_middle * (amplitude - a_ref)) / (width + k_width * (amplitude - a_ref))))


def varactor_surface(control, amplitude, capacitance, conductance, a_ref):
    """The varactor's large-signal C-V as a tanh in the control voltage whose middle and width move with the amplitude.

    c = c_low + c_span s, g = g_low + g_span s, s = (1 + tanh((v - mid - k_mid (a - a_ref)) / (width + k_width (a - a_ref))))/2.
    Starts from the fit at a_ref's nearest amplitude and refines by Nelder-Mead on the RMS error.
    Returns the ten values in that order and the largest capacitance error.
    """
    control, amplitude = np.asarray(control, dtype=float), np.asarray(amplitude, dtype=float)
    capacitance, conductance = np.asarray(capacitance, dtype=float), np.asarray(conductance, dtype=float)
    nearest = np.abs(amplitude - a_ref) == np.min(np.abs(amplitude - a_ref))
    _, _, middle, width, _ = varactor_curve(control[nearest], capacitance[nearest])

    def linear(parameters, values):
        shape = varactor_shape(control, amplitude, *parameters, a_ref)
        basis = np.column_stack([np.ones_like(shape), shape])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return coefficients, basis @ coefficients - values

    def cost(parameters):
        if np.min(parameters[2] + parameters[3] * (np.array(WIDTH_RANGE) - a_ref)) <= 0.01:
            return np.inf
        return float(np.sqrt(np.mean(linear(parameters, capacitance)[1] ** 2)))

    parameters = nelder_mead(cost, [middle, 0.0, width, 0.0], [0.02, 0.02, 0.02, 0.02])
    (low, span), error = linear(parameters, capacitance)
    (g_low, g_span), _ = linear(parameters, conductance)
    return (float(low), float(span), *map(float, parameters), float(g_low), float(g_span), float(np.max(np.abs(error))))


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


# SEARCH

def nelder_mead(cost, start, steps, iterations=2000, tolerance=1e-6):
    """Minimum of cost near start, by the Nelder-Mead simplex; tolerance is on the spread of cost over the simplex."""
    points = [np.asarray(start, dtype=float)]
    points += [points[0] + step * np.eye(len(start))[index] for index, step in enumerate(steps)]
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points, values = [points[index] for index in order], [values[index] for index in order]
        if values[-1] - values[0] <= tolerance * max(abs(values[0]), 1e-30):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = 2 * centre - points[-1]
        value = cost(reflected)
        if value < values[0]:
            expanded = 3 * centre - 2 * points[-1]
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = 0.5 * (centre + points[-1])
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0]] + [0.5 * (points[0] + point) for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    return points[int(np.argmin(values))]
