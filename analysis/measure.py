"""Waveform measurements on ngspice transient data for the scopesine benches."""

import math
import re

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(ValueError):
    """Input that cannot give the figure asked for."""


# Whole-cycle windows get this many uniform points a cycle.
POINTS_PER_CYCLE = 128

# Fewer raw samples than this a cycle cannot carry the tenth harmonic.
MIN_SAMPLES_PER_CYCLE = 20

THD_MIN_CYCLES = 16

_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


# Input checks

def _as_waveforms(t, signals, what):
    """Checked float copies of a time axis and the signals sampled on it."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1:
        raise MeasurementError(f"{what}: time must be a 1-D array")
    if t.size < 2:
        raise MeasurementError(f"{what}: {t.size} samples, need at least 2")
    if not np.all(np.isfinite(t)):
        raise MeasurementError(f"{what}: time holds NaN or infinity")
    checked = []
    for v in signals:
        v = np.asarray(v, dtype=float)
        if v.ndim != 1 or v.size != t.size:
            raise MeasurementError(f"{what}: {t.size} time points but values of shape {v.shape}")
        if not np.all(np.isfinite(v)):
            raise MeasurementError(f"{what}: values hold NaN or infinity")
        checked.append(v)
    step = np.diff(t)
    if np.any(step < 0):
        where = int(np.argmax(step < 0))
        raise MeasurementError(f"{what}: time goes backwards at sample {where + 1} "
                               f"({t[where]:.6g} s to {t[where + 1]:.6g} s)")

    # ngspice prints time with 9 digits, so two steps a femtosecond apart at a
    # breakpoint can carry the same stamp. Keep the later sample of each pair.
    if np.any(step == 0):
        keep = np.append(step > 0, True)
        t = t[keep]
        checked = [v[keep] for v in checked]
        if t.size < 2:
            raise MeasurementError(f"{what}: all samples share one time point")
    return t, checked


def _as_waveform(t, v, what="signal"):
    t, (v,) = _as_waveforms(t, [v], what)
    return t, v


def _check_window(t, start, stop, what):
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError(f"{what}: window bounds must be finite")
    if stop <= start:
        raise MeasurementError(f"{what}: empty window {start:.6g} s to {stop:.6g} s")
    tolerance = 1e-9 * max(abs(t[0]), abs(t[-1]), stop - start)
    if start < t[0] - tolerance or stop > t[-1] + tolerance:
        raise MeasurementError(f"{what}: window {start:.6g} s to {stop:.6g} s is outside "
                               f"the data ({t[0]:.6g} s to {t[-1]:.6g} s)")


def _whole_cycles(f0, start, stop, min_cycles, what):
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasurementError(f"{what}: frequency must be positive, got {f0}")
    cycles = int(math.floor((stop - start) * f0 + 1e-6))
    if cycles < min_cycles:
        raise MeasurementError(f"{what}: window holds {cycles} whole cycles of {f0:.6g} Hz, "
                               f"need at least {min_cycles}")
    return cycles


def resample_cycles(t, v, f0, start, stop, min_cycles, what):
    """Uniform samples over the last whole cycles of the window, end point excluded."""
    t, v = _as_waveform(t, v, what)
    _check_window(t, start, stop, what)
    cycles = _whole_cycles(f0, start, stop, min_cycles, what)
    begin = stop - cycles / f0

    inside = (t >= begin) & (t <= stop)
    raw = np.count_nonzero(inside)
    if raw < MIN_SAMPLES_PER_CYCLE * cycles:
        raise MeasurementError(f"{what}: {raw} samples over {cycles} cycles, need at least "
                               f"{MIN_SAMPLES_PER_CYCLE} a cycle")

    # spline over the window and a sample or two either side
    first = max(int(np.searchsorted(t, begin, side="right")) - 2, 0)
    last = min(int(np.searchsorted(t, stop, side="left")) + 2, t.size)
    spline = CubicSpline(t[first:last], v[first:last])
    count = cycles * POINTS_PER_CYCLE
    grid = begin + np.arange(count) / (POINTS_PER_CYCLE * f0)
    return spline(grid), cycles


def _harmonic(samples, cycles, order):
    """Peak amplitude and phase (cosine reference) of one harmonic of the window."""
    bins = np.fft.rfft(samples)
    index = order * cycles
    if index >= bins.size:
        raise MeasurementError(f"harmonic {order} lies above the resampled band")
    value = bins[index] * 2.0 / samples.size
    return abs(value), math.degrees(np.angle(value))


def _time_mean(t, v):
    area = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2
    return float(area / (t[-1] - t[0]))


def _slice(t, v, start, stop):
    """Samples inside [start, stop], with interpolated end points added."""
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return tt, vv


def mean_over(t, v, start, stop):
    """Time-weighted mean of v over the window."""
    t, v = _as_waveform(t, v, "mean")
    _check_window(t, start, stop, "mean")
    return _time_mean(*_slice(t, v, start, stop))


def minimum_over(t, v, start, stop):
    """Smallest value of v over the window, end points interpolated."""
    t, v = _as_waveform(t, v, "minimum")
    _check_window(t, start, stop, "minimum")
    return float(_slice(t, v, start, stop)[1].min())


# Crossings

def _crossings(t, v, level, rising=True, hysteresis=0.0):
    """Interpolated times where v passes level, armed only after it leaves level by hysteresis."""
    sign = 1.0 if rising else -1.0
    x = sign * (v - level)
    times = []
    armed = x[0] < -hysteresis
    for i in range(1, x.size):
        if not armed:
            armed = x[i] < -hysteresis
            continue
        if x[i] >= 0 > x[i - 1]:
            fraction = -x[i - 1] / (x[i] - x[i - 1])
            times.append(t[i - 1] + fraction * (t[i] - t[i - 1]))
            armed = False
    return np.array(times)


def crossing_time(t, v, level, rising=True, after=0.0):
    """First interpolated crossing of level at or after the time given."""
    t, v = _as_waveform(t, v, "crossing")
    if after > t[-1]:
        raise MeasurementError(f"crossing: start time {after:.6g} s is past the data end {t[-1]:.6g} s")
    begin = max(int(np.searchsorted(t, after, side="right")) - 1, 0)
    times = _crossings(t[begin:], v[begin:], level, rising)
    times = times[times >= after]
    if times.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"crossing: no {edge} crossing of {level:.6g} after {after:.6g} s")
    return float(times[0])


# Frequency and spectra

def frequency(t, v, start, stop):
    """Mean frequency from rising crossings of the window's mean, with 10% hysteresis."""
    t, v = _as_waveform(t, v, "frequency")
    _check_window(t, start, stop, "frequency")
    tt, vv = _slice(t, v, start, stop)
    mean = _time_mean(tt, vv)
    swing = vv.max() - vv.min()
    if swing <= 0:
        raise MeasurementError("frequency: signal is flat in the window")
    times = _crossings(tt, vv, mean, rising=True, hysteresis=0.1 * swing / 2)
    if times.size < 3:
        raise MeasurementError(f"frequency: {times.size} rising crossings in the window, "
                               "need at least 3")
    return (times.size - 1) / (times[-1] - times[0])


def thd(t, v, f0, start, stop):
    """THD in percent, harmonics 2 to 10, over the last whole cycles (at least 16) before stop."""
    samples, cycles = resample_cycles(t, v, f0, start, stop, THD_MIN_CYCLES, "thd")
    samples = samples - samples.mean()
    fundamental, _ = _harmonic(samples, cycles, 1)
    if fundamental <= 0:
        raise MeasurementError("thd: no fundamental at the given frequency")
    power = sum(_harmonic(samples, cycles, order)[0] ** 2 for order in range(2, 11))
    return 100.0 * math.sqrt(power) / fundamental


def windowed_spectrum(samples):
    """Magnitude spectrum of samples less their mean, under a 4-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(samples.size) / samples.size
    window = (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
              - 0.01168 * np.cos(3 * phase))
    return np.abs(np.fft.rfft((samples - samples.mean()) * window))


# Spurs within this many bins of the fundamental or of DC are the window's own main lobe.
SFDR_GUARD_BINS = 4


def sfdr(t, v, f0, start, stop, min_cycles):
    """Spurious-free dynamic range in dBc over the last whole cycles before stop.

    The record is resampled on whole cycles and windowed (4-term Blackman-Harris),
    and the largest bin outside the main lobes of DC and the fundamental is the spur.
    """
    samples, cycles = resample_cycles(t, v, f0, start, stop, min_cycles, "sfdr")
    spectrum = windowed_spectrum(samples)
    lobe = slice(cycles - SFDR_GUARD_BINS, cycles + SFDR_GUARD_BINS + 1)
    fundamental = spectrum[lobe].max()
    if fundamental <= 0:
        raise MeasurementError("sfdr: no fundamental at the given frequency")
    spurs = spectrum.copy()
    spurs[:SFDR_GUARD_BINS + 1] = 0
    spurs[lobe] = 0
    spur = spurs.max()
    if spur <= 0:
        raise MeasurementError("sfdr: the spectrum holds nothing but the fundamental")
    return 20 * math.log10(fundamental / spur)


def phases(t, outs, f0, start, stop, min_cycles=4):
    """Phase in degrees of each output at f0, against a cosine that starts with the window.

    A lagging output reads more negative.
    """
    if len(outs) != 4:
        raise MeasurementError(f"phase: need 4 outputs, got {len(outs)}")
    result = []
    for index, v in enumerate(outs):
        samples, cycles = resample_cycles(t, v, f0, start, stop, min_cycles, f"phase, output {index}")
        amplitude, angle = _harmonic(samples - samples.mean(), cycles, 1)
        if amplitude <= 0:
            raise MeasurementError(f"phase: output {index} has no component at f0")
        result.append(angle)
    return np.array(result)


def _wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def quadrature_lags(t, outs, f0, start, stop):
    """Lag in degrees of each output behind the one before.

    The pairs are OUT0 to OUT90, OUT90 to OUT180, OUT180 to OUT270 and OUT270 to OUT0.
    """
    phase = phases(t, outs, f0, start, stop)
    return _wrap(phase - np.roll(phase, -1))


def phase_error(t, outs, f0, start, stop):
    """Worst absolute deviation from a 90 degree lag between adjacent outputs, in degrees.

    The outputs come in the order OUT0, OUT90, OUT180, OUT270, and each must lag
    the one before it by 90 degrees. A lead of 90 degrees reads as 180 degrees of error.
    """
    lags = quadrature_lags(t, outs, f0, start, stop)
    return float(np.max(np.abs(_wrap(lags - 90.0))))


def common_mode_ripple(t, vp, vn, f0, start, stop):
    """Peak volts of the 2 f0 component of (vp + vn) / 2 over whole cycles."""
    t, (vp, vn) = _as_waveforms(t, [vp, vn], "common mode")
    samples, cycles = resample_cycles(t, (vp + vn) / 2, f0, start, stop, 4, "common mode")
    amplitude, _ = _harmonic(samples - samples.mean(), cycles, 2)
    return amplitude


# Amplitude and envelope

def _differential(t, vp, vn, what):
    t, (vp, vn) = _as_waveforms(t, [vp, vn], what)
    return t, vp - vn


def _cycles(t, vd, hysteresis_fraction=1e-3):
    """Cycle bounds from rising zero crossings and the per-cycle peak, (max - min) / 2."""
    peak = np.max(np.abs(vd))
    if peak <= 0:
        return np.empty(0), np.empty(0), np.empty(0)
    edges = _crossings(t, vd, 0.0, rising=True, hysteresis=hysteresis_fraction * peak)
    if edges.size < 2:
        return np.empty(0), np.empty(0), np.empty(0)
    index = np.searchsorted(t, edges)
    amplitudes = np.empty(edges.size - 1)
    for k in range(edges.size - 1):
        segment = vd[index[k]:index[k + 1]]
        amplitudes[k] = (segment.max() - segment.min()) / 2 if segment.size else 0.0
    return edges[:-1], edges[1:], amplitudes


def envelope(t, vp, vn):
    """Per-cycle differential peak amplitude, (max - min) / 2 of vp - vn, and each cycle's mid time.

    Cycles run between rising zero crossings of vp - vn, and start to count once
    the swing passes a thousandth of the largest peak in the record.
    """
    t, vd = _differential(t, vp, vn, "envelope")
    begins, ends, amplitudes = _cycles(t, vd)
    if amplitudes.size == 0:
        raise MeasurementError("envelope: fewer than 2 rising zero crossings of vp - vn")
    return (begins + ends) / 2, amplitudes


def envelope_at(t, vp, vn, time):
    """Envelope amplitude at a time, interpolated between cycle mid times."""
    times, amplitudes = envelope(t, vp, vn)
    if time < times[0] or time > times[-1]:
        raise MeasurementError(f"envelope: {time:.6g} s is outside the measured cycles "
                               f"({times[0]:.6g} s to {times[-1]:.6g} s)")
    return float(np.interp(time, times, amplitudes))


def amplitude(t, vp, vn, start, stop):
    """Differential peak amplitude, the mean per-cycle peak of vp - vn over whole cycles in the window."""
    t, vd = _differential(t, vp, vn, "amplitude")
    _check_window(t, start, stop, "amplitude")
    begins, ends, amplitudes = _cycles(t, vd)
    inside = (begins >= start) & (ends <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"amplitude: {np.count_nonzero(inside)} whole cycles in the window, "
                               "need at least 2")
    return float(amplitudes[inside].mean())


def sustain_ratio(t, vp, vn, stop, cycles=8):
    """Mean amplitude of the last 8 cycles before stop over that of the 8 before them."""
    t, vd = _differential(t, vp, vn, "sustain")
    begins, ends, amplitudes = _cycles(t, vd)
    amplitudes = amplitudes[ends <= stop]
    if amplitudes.size < 2 * cycles:
        raise MeasurementError(f"sustain: {amplitudes.size} cycles before {stop:.6g} s, "
                               f"need {2 * cycles}")
    earlier = amplitudes[-2 * cycles:-cycles].mean()
    if earlier <= 0:
        raise MeasurementError("sustain: earlier cycles have no amplitude")
    return float(amplitudes[-cycles:].mean() / earlier)


def first_rise(amplitudes, low, high, what="rise"):
    """Cycle indices (first, last) of the envelope's first rise from low to high.

    first is the first cycle at or above low, and last the first cycle after it
    above high, so amplitudes[first:last] is the rise, which may be empty.
    """
    if not (0 < low < high):
        raise MeasurementError(f"{what}: need 0 < low < high, got {low:.6g} and {high:.6g}")
    above_low = np.nonzero(amplitudes >= low)[0]
    if above_low.size == 0:
        raise MeasurementError(f"{what}: envelope never reaches {low:.6g}")
    first = int(above_low[0])
    above_high = np.nonzero(amplitudes[first:] > high)[0]
    if above_high.size == 0:
        raise MeasurementError(f"{what}: envelope never passes {high:.6g}")
    return first, first + int(above_high[0])


def growth_rate(t, vp, vn, low, high):
    """E-folds a cycle of the envelope on its first rise from low to high.

    The rate is the slope of a straight-line fit of ln(amplitude) against cycle count.
    """
    _, amplitudes = envelope(t, vp, vn)
    first, last = first_rise(amplitudes, low, high, "growth")
    rise = amplitudes[first:last]
    if rise.size < 3:
        raise MeasurementError(f"growth: {rise.size} cycles between {low:.6g} and {high:.6g}, "
                               "need at least 3")
    slope, _ = np.polyfit(np.arange(rise.size), np.log(rise), 1)
    return float(slope)


def overshoot(times, amplitudes, t_step, settle_cycles=10):
    """Envelope overshoot in percent after a step at t_step.

    The settled values are the means of the last settle_cycles points before the
    step and the last settle_cycles points of the record. The overshoot is the
    furthest excursion past the final value, in the direction of the step, over
    the change between the two settled values. A monotonic approach reads 0.
    """
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if times.ndim != 1 or times.size != amplitudes.size:
        raise MeasurementError("overshoot: times and amplitudes must be 1-D and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(amplitudes))):
        raise MeasurementError("overshoot: envelope holds NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("overshoot: envelope times must increase")
    before = amplitudes[times < t_step]
    after = amplitudes[times > t_step]
    if before.size < settle_cycles:
        raise MeasurementError(f"overshoot: {before.size} cycles before the step, need {settle_cycles}")
    if after.size < settle_cycles + 1:
        raise MeasurementError(f"overshoot: {after.size} cycles after the step, need {settle_cycles + 1}")
    initial = before[-settle_cycles:].mean()
    final = after[-settle_cycles:].mean()
    change = final - initial
    if abs(change) < 0.01 * max(abs(initial), abs(final)):
        raise MeasurementError(f"overshoot: settled values {initial:.6g} and {final:.6g} differ by "
                               "under 1%, no step to measure")
    direction = math.copysign(1.0, change)
    excursion = np.max(direction * (after - final))
    return float(max(excursion, 0.0) / abs(change) * 100.0)


# ngspice wrdata files

def _read_text(path):
    try:
        with open(path, "r", encoding="ascii") as handle:
            return handle.read()
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file ({error})") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name.

    The first column is time and is returned as "time" when asked for. Names
    match without regard to case, as ngspice lowers them.
    """
    text = _read_text(path)

    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no newline, the file is truncated")
    lines = [line for line in text.splitlines() if line.strip()]
    header = [name.lower() for name in lines[0].split()]
    if not header or _NUMBER.match(header[0]):
        raise MeasurementError(f"{path}: first line is not a header of vector names "
                               "(set wr_vecnames before wrdata)")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: header repeats a vector name")
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no vector named {', '.join(missing)} "
                               f"(the file holds {', '.join(header)})")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header but no data rows")

    width = len(header)
    rows = [line.split() for line in lines[1:]]
    for row, fields in enumerate(rows):
        if len(fields) != width:
            raise MeasurementError(f"{path}: data line {row + 1} has {len(fields)} fields, "
                                   f"header has {width}")
    flat = [field for fields in rows for field in fields]
    for position, field in enumerate(flat):
        if not _NUMBER.match(field):
            row, column = divmod(position, width)
            raise MeasurementError(f"{path}: data line {row + 1}, column {header[column]}: "
                                   f"'{field}' is not a finite number")
    data = np.array(flat, dtype=float).reshape(len(rows), width)

    if np.any(np.diff(data[:, 0]) < 0):
        row = int(np.argmax(np.diff(data[:, 0]) < 0)) + 2
        raise MeasurementError(f"{path}: time goes backwards at data line {row}")
    return {name: data[:, header.index(name)].copy() for name in wanted}


# Bench settings files

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_SETTING = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"
                      r"(meg|[fpnumkgt])?\s*$", re.IGNORECASE)


def read_settings(path, keys):
    """Values of the 'name = number' lines that a deck echoes, SPICE scale suffixes allowed."""
    text = _read_text(path)
    if text and not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no newline, the file is truncated")

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _SETTING.match(line)
        if not match:
            raise MeasurementError(f"{path}: line {number} is not 'name = number': '{line.strip()}'")
        name = match.group(1).lower()
        if name in values:
            raise MeasurementError(f"{path}: {name} is given twice")
        scale = _SCALE[match.group(3).lower()] if match.group(3) else 1.0
        values[name] = float(match.group(2)) * scale

    missing = [key for key in keys if key.lower() not in values]
    if missing:
        raise MeasurementError(f"{path}: no line for {', '.join(missing)}")
    return {key: values[key.lower()] for key in keys}
