"""Fits of the behavioural model's parameters to block simulations, and the model's own equations."""

import math

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

from analysis.measure import MeasurementError


# Model equations, as in model/scopesine.va

def limit(u, shape):
    """Smooth limit of a degenerated pair, slope 1 at zero and flat at +-1."""
    u = np.asarray(u, dtype=float)
    return u / (1.0 + np.abs(u) ** shape) ** (1.0 / shape)


def pair_current(v, gm, imax, shape, offset=0.0):
    return imax * limit(gm * (np.asarray(v, dtype=float) - offset) / imax, shape)


def steered_tail(vctl, itail, vs, vk):
    exponent = np.clip((np.asarray(vctl, dtype=float) - vs) / vk, -80.0, 80.0)
    return itail / (1.0 + np.exp(exponent)) + 1e-15


def steered_conductance(vctl, itail, vs, vk, r3, vt2):
    current = steered_tail(vctl, itail, vs, vk)
    return current / (current * r3 + vt2)


def steered_current(v, vctl, itail, vs, vk, r3, vt2, shape):
    current = steered_tail(vctl, itail, vs, vk)
    gneg = current / (current * r3 + vt2)
    return current * limit(gneg * np.asarray(v, dtype=float) / current, shape)


def detector_response(step, v1, v2, start, offset, gain, tau):
    """VDET of the model detector on a uniform grid of the given step, from start."""
    target = offset + gain * math.pi / 4 * (np.abs(v1) + np.abs(v2))
    decay = math.exp(-step / tau)

    # first-order lag, exact for a target that is linear between samples
    ratio = tau / step
    b = [1 - ratio * (1 - decay), ratio * (1 - decay) - decay]
    a = [1, -decay]
    initial = [start * decay - b[1] * target[0]]
    out, _ = lfilter(b, a, target[1:], zi=initial)
    return np.concatenate(([start], out))


# Input checks

def _records(name, *arrays, minimum=4):
    result = []
    for array in arrays:
        array = np.asarray(array)
        if array.ndim != 1 or array.size < minimum:
            raise MeasurementError(f"{name}: need a 1-D record of at least {minimum} points")
        if np.iscomplexobj(array):
            ok = np.all(np.isfinite(array.real)) and np.all(np.isfinite(array.imag))
        else:
            array = array.astype(float)
            ok = np.all(np.isfinite(array))
        if not ok:
            raise MeasurementError(f"{name}: data hold NaN or infinity")
        result.append(array)
    sizes = {array.size for array in result}
    if len(sizes) != 1:
        raise MeasurementError(f"{name}: records of unequal length {sorted(sizes)}")
    return result


def _check_fit(name, result, residual_limit):
    if not result.success:
        raise MeasurementError(f"{name}: fit did not converge ({result.message})")
    worst = float(np.max(np.abs(result.fun)))
    if worst > residual_limit:
        raise MeasurementError(f"{name}: worst residual {worst:.3g} of full scale, "
                               f"above {residual_limit}")
    return worst


# Integrators

def transconductance(frequency, gm, high):
    """Low-frequency transconductance and its pole from a complex AC record up to high.

    The sign of the low-frequency value is kept in the magnitude, so a pair wired
    to invert reads negative.
    """
    frequency, gm = _records("transconductance", frequency, np.asarray(gm, dtype=complex))
    band = frequency <= high
    if np.count_nonzero(band) < 4:
        raise MeasurementError(f"transconductance: fewer than 4 points up to {high:.3g} Hz")
    frequency, gm = frequency[band], gm[band]
    sign = 1.0 if gm[0].real >= 0 else -1.0
    scale = abs(gm[0])
    if scale <= 0:
        raise MeasurementError("transconductance: zero at the lowest frequency")

    def residual(p):
        model = p[0] / (1 + 1j * frequency / p[1])
        error = (model - sign * gm) / scale
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, [scale, 10 * frequency[-1]],
                           bounds=([0, frequency[0]], [np.inf, 1e12]), x_scale=[scale, frequency[-1]])
    worst = _check_fit("transconductance", result, 0.02)
    return {"gm": sign * result.x[0], "fg": result.x[1], "worst": worst}


def admittance(frequency, y, low, high):
    """Conductance and capacitance of G + j 2 pi f C over a band of a complex AC record."""
    frequency, y = _records("admittance", frequency, np.asarray(y, dtype=complex))
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise MeasurementError(f"admittance: fewer than 3 points between {low:.3g} and {high:.3g} Hz")
    omega = 2 * math.pi * frequency[band]
    conductance = float(np.mean(y[band].real))
    capacitance = float(np.sum(omega * y[band].imag) / np.sum(omega ** 2))
    if capacitance <= 0:
        raise MeasurementError("admittance: the capacitance is not positive")
    model = conductance + 1j * omega * capacitance
    worst = float(np.max(np.abs(model - y[band]) / np.abs(y[band])))
    if worst > 0.05:
        raise MeasurementError(f"admittance: G + j w C misses the record by {100 * worst:.1f}%")
    return {"g": conductance, "c": capacitance, "worst": worst}


def pair(v, current, span):
    """Transconductance, limit and shape of a pair's DC transfer within +-span."""
    v, current = _records("pair", v, current)
    inside = np.abs(v) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 8:
        raise MeasurementError(f"pair: fewer than 8 points within +-{span} V")
    v, current = v[inside], current[inside]
    order = np.argsort(v)
    v, current = v[order], current[order]
    slope = float(np.gradient(current, v)[np.argmin(np.abs(v))])
    full = float(np.max(np.abs(current)))
    if slope <= 0 or full <= 0:
        raise MeasurementError("pair: the current does not rise with the input")

    def residual(p):
        return (pair_current(v, p[0], p[1], p[2]) - current) / full

    result = least_squares(residual, [slope, 1.2 * full, 3.0],
                           bounds=([0, 0.2 * full, 1.05], [np.inf, 20 * full, 20]),
                           x_scale=[slope, full, 1.0])
    worst = _check_fit("pair", result, 0.02)
    return {"gm": result.x[0], "imax": result.x[1], "shape": result.x[2], "worst": worst}


# Steering and the negative conductance

def steering(vctl, conductance_off, conductance, sweeps):
    """Steered tail and negative conductance of M13, M14 against VCTL.

    conductance is the small-signal conductance across V1 at each vctl and
    conductance_off its value with M13, M14 off. sweeps holds (vctl, v, i_neg)
    for large-signal sweeps of V1, i_neg being the current that the pair adds.
    """
    vctl, conductance = _records("steering", vctl, conductance)
    gneg = conductance_off - conductance
    top = float(np.max(gneg))
    if top <= 0:
        raise MeasurementError("steering: no negative conductance anywhere in the sweep")
    large = []
    for held, v, current in sweeps:
        v, current = _records("steering sweep", v, current)
        large.append((float(held), v, current))
    if not large:
        raise MeasurementError("steering: no large-signal sweep")
    full = max(float(np.max(np.abs(current))) for _, _, current in large)

    half = float(np.interp(0.5 * top, gneg[::-1], vctl[::-1])) if gneg[0] > gneg[-1] else float(np.median(vctl))

    def residual(p):
        itail, vs, vk, r3, vt2, shape = p
        parts = [(steered_conductance(vctl, itail, vs, vk, r3, vt2) - gneg) / top]
        for held, v, current in large:
            parts.append((steered_current(v, held, itail, vs, vk, r3, vt2, shape) - current) / full)
        return np.concatenate(parts)

    start = [2 * full, half, 0.04, 0.5 / top, 0.5 / top * full, 5.0]
    lower = [0.1 * full, float(vctl.min()) - 0.5, 0.003, 0.0, 1e-4, 1.05]
    upper = [50 * full, float(vctl.max()) + 0.5, 0.3, 10 / top, 10.0, 20.0]
    result = least_squares(residual, start, bounds=(lower, upper),
                           x_scale=[full, 0.05, 0.02, 0.5 / top, 0.05, 1.0])
    worst = _check_fit("steering", result, 0.08)
    names = ["itail", "vs", "vk", "r3", "vt2", "shape"]
    fitted = dict(zip(names, (float(x) for x in result.x)))
    fitted["worst"] = worst
    return fitted


# Detector and OTA

def detector(t, v1, v2, vdet, start, step=10e-9):
    """Offset, gain and time constant of the detector from an amplitude-step record after start."""
    t, v1, v2, vdet = _records("detector", t, v1, v2, vdet, minimum=20)
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("detector: time does not increase")
    if not t[0] <= start < t[-1]:
        raise MeasurementError("detector: start lies outside the record")
    grid = np.arange(start, t[-1], step)
    if grid.size < 100:
        raise MeasurementError("detector: fewer than 100 grid points after start")
    a, b, d = (np.interp(grid, t, x) for x in (v1, v2, vdet))
    swing = float(np.ptp(d))
    if swing <= 0:
        raise MeasurementError("detector: VDET does not move")
    peak = math.pi / 4 * (np.abs(a) + np.abs(b))

    def residual(p):
        return (detector_response(step, a, b, d[0], p[0], p[1], p[2]) - d) / swing

    gain = swing / max(float(np.ptp(peak)), 1e-9)
    result = least_squares(residual, [float(np.mean(d)) - gain * float(np.mean(peak)), gain, 1e-6],
                           bounds=([-2, 0, 1e-9], [2, 20, 1e-3]), x_scale=[0.05, gain, 1e-6])
    worst = _check_fit("detector", result, 1.0)
    return {"offset": result.x[0], "gain": result.x[1], "tau": result.x[2], "worst": worst}


def ota_output(frequency, y, high):
    """Output conductance, shunt capacitance and series R and C at the OTA's output.

    The series resistor is a long poly line, so only the band up to high, well
    below its distributed corner, is fitted.
    """
    frequency, y = _records("OTA output", frequency, np.asarray(y, dtype=complex))
    band = frequency <= high
    if np.count_nonzero(band) < 6:
        raise MeasurementError(f"OTA output: fewer than 6 points up to {high:.3g} Hz")
    frequency, y = frequency[band], y[band]
    omega = 2 * math.pi * frequency

    # at the lowest frequency the series branch is C alone, at the highest R alone
    g0 = float(y[0].real)
    c0 = float(y[0].imag / omega[0])
    r0 = float(1 / (y[-1].real - g0)) if y[-1].real > g0 else -1.0
    if r0 <= 0 or c0 <= 0:
        raise MeasurementError("OTA output: not a series R and C")

    # fitted on logarithms, so that each value stays positive and the scales do not matter
    def residual(q):
        r, c, g, cp = np.exp(q)
        model = g + 1j * omega * cp + 1 / (r + 1 / (1j * omega * c))
        error = (model - y) / np.abs(y)
        return np.concatenate((error.real, error.imag))

    start = np.log([r0, c0, max(g0, 1e-15), 0.02 * c0])
    result = least_squares(residual, start, method="lm")
    result.x = np.exp(result.x)
    worst = _check_fit("OTA output", result, 0.05)
    return {"r": result.x[0], "c": result.x[1], "g": result.x[2], "cp": result.x[3], "worst": worst}


def ota_transfer(v, current, low, high):
    """Transconductance, output limit, shape and input offset of the OTA's DC transfer."""
    v, current = _records("OTA", v, current)
    inside = (v >= low - 1e-9) & (v <= high + 1e-9)
    v, current = v[inside], current[inside]
    if v.size < 8:
        raise MeasurementError(f"OTA: fewer than 8 points from {low} to {high} V")
    span = max(abs(low), abs(high))
    order = np.argsort(v)
    v, current = v[order], current[order]
    full = float(np.max(np.abs(current)))
    crossing = int(np.argmin(np.abs(current)))
    slope = float(np.gradient(current, v)[crossing])
    if slope <= 0 or full <= 0:
        raise MeasurementError("OTA: the output current does not rise with VDET")

    def residual(p):
        return (pair_current(v, p[0], p[1], p[2], p[3]) - current) / full

    result = least_squares(residual, [slope, full, 2.0, float(v[crossing])],
                           bounds=([0, 0.2 * full, 1.05, -span], [np.inf, 20 * full, 20, span]),
                           x_scale=[slope, full, 1.0, 0.005])
    worst = _check_fit("OTA", result, 0.05)
    return {"gm": result.x[0], "imax": result.x[1], "shape": result.x[2], "offset": result.x[3],
            "worst": worst}
