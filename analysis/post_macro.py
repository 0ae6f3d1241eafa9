#!/usr/bin/env python3
"""Figures of the whole-macro bench, from macro.dat and macro.cfg in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import measure  # noqa: E402
from analysis.measure import MeasurementError  # noqa: E402

VECTORS = ["time", "out0", "out90", "out180", "out270", "sq", "ready", "en",
           "i_vdd", "i_vddd", "vds_tail", "vref", "vdet", "vctl", "vstr"]

STEADY_CYCLES = 16

# 16 cycles at 110 kHz, the lowest corner frequency allowed
END_WINDOW = 16 / 110e3

DEAD_AMPLITUDE = 1e-3

# start-up fit from 1 mV to a fifth of the final amplitude
GROWTH_LOW = 1e-3
GROWTH_HIGH_SHARE = 0.2


def _half_swing(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    return float((v[inside].max() - v[inside].min()) / 2)


def figures(folder, vdd, vddd):
    """Figures as (name, value) pairs and notes for stderr."""
    folder = Path(folder)
    data = measure.read_wrdata(folder / "macro.dat", VECTORS)
    settings = measure.read_settings(folder / "macro.cfg", ["t_en", "t_stop"])
    t_en, t_stop = settings["t_en"], settings["t_stop"]

    t, wave = data["time"], data
    if t[-1] < t_stop * (1 - 1e-9):
        raise MeasurementError(f"macro.dat ends at {t[-1]:.6g} s, before t_stop = {t_stop:.6g} s")
    if t_stop - END_WINDOW < t_en:
        raise MeasurementError(f"t_stop = {t_stop:.6g} s leaves under {END_WINDOW * 1e6:.0f} us after EN")

    out0, out90, out180, out270 = (wave[name] for name in ("out0", "out90", "out180", "out270"))
    vd_i, vd_q = out0 - out180, out90 - out270
    results, notes = [], []

    # oscillation present
    end_start = t_stop - END_WINDOW
    swing_i = _half_swing(t, vd_i, end_start, t_stop)
    swing_q = _half_swing(t, vd_q, end_start, t_stop)
    if min(swing_i, swing_q) < DEAD_AMPLITUDE:
        notes.append(f"no oscillation: differential half swing {swing_i * 1e3:.3g} mV (I) and "
                     f"{swing_q * 1e3:.3g} mV (Q) over the last {END_WINDOW * 1e6:.0f} us, "
                     "figures that need a frequency are left out")
        results += [("sustain_ratio", 0.0), ("amp_i_mv", swing_i * 1e3), ("amp_q_mv", swing_q * 1e3)]
        return results, notes

    # steady window of 16 whole cycles before t_stop
    rough = measure.frequency(t, vd_i, end_start, t_stop)
    f0 = measure.frequency(t, vd_i, t_stop - STEADY_CYCLES / rough, t_stop)
    start = t_stop - STEADY_CYCLES / f0
    if start < t_en:
        raise MeasurementError(f"the last {STEADY_CYCLES} cycles start before EN rises")

    amp_i = measure.amplitude(t, out0, out180, start, t_stop)
    amp_q = measure.amplitude(t, out90, out270, start, t_stop)
    thd = max(measure.thd(t, v, f0, start, t_stop) for v in (out0, out90, out180, out270))
    phase = measure.phase_error(t, [out0, out90, out180, out270], f0, start, t_stop)
    ratios = [measure.sustain_ratio(t, vp, vn, t_stop) for vp, vn in ((out0, out180), (out90, out270))]
    sustain = max(ratios, key=lambda ratio: abs(ratio - 1))
    power = measure.mean_over(t, vdd * (wave["i_vdd"] + wave["i_vddd"]), start, t_stop)
    ripple = max(measure.common_mode_ripple(t, vp, vn, f0, start, t_stop)
                 for vp, vn in ((out0, out180), (out90, out270)))
    vds_min = measure.minimum_over(t, wave["vds_tail"], start, t_stop)
    detector_error = measure.mean_over(t, wave["vdet"] - wave["vref"], start, t_stop)
    control_margin = measure.mean_over(t, wave["vstr"] - wave["vctl"], start, t_stop)

    results += [("freq_khz", f0 / 1e3), ("amp_i_mv", amp_i * 1e3), ("amp_q_mv", amp_q * 1e3),
                ("thd_pct", thd), ("phase_err_deg", phase), ("sustain_ratio", sustain),
                ("power_uw", power * 1e6)]

    # wake-up
    try:
        t_ready = measure.crossing_time(t, wave["ready"], vddd / 2, rising=True, after=t_en)
    except MeasurementError:
        notes.append("READY never rises after EN, t_ready_us and ready_amp_err_pct are left out")
    else:
        ready_amp = measure.envelope_at(t, out0, out180, t_ready)
        results += [("t_ready_us", (t_ready - t_en) * 1e6),
                    ("ready_amp_err_pct", abs(ready_amp / amp_i - 1) * 100)]

    # The growth rate has no limit of its own, so a start-up that the fit cannot
    # follow is reported on stderr rather than failing every other figure.
    try:
        growth = measure.growth_rate(t, out0, out180, GROWTH_LOW, GROWTH_HIGH_SHARE * amp_i)
    except MeasurementError as error:
        notes.append(f"growth_per_cycle left out: {error}")
    else:
        results.append(("growth_per_cycle", growth))

    # control during the growth: from 1 mV to a fifth of the final amplitude
    try:
        times, amplitudes = measure.envelope(t, out0, out180)
        first, last = measure.first_rise(amplitudes, GROWTH_LOW, GROWTH_HIGH_SHARE * amp_i, "growth")
        if last == first:
            raise MeasurementError("the envelope jumps past a fifth of its final amplitude in one cycle")
        start_margin = measure.mean_over(t, wave["vstr"] - wave["vctl"], times[first], times[last - 1])
    except MeasurementError as error:
        notes.append(f"vstr_vctl_start_mv left out: {error}")
    else:
        results.append(("vstr_vctl_start_mv", start_margin * 1e3))

    results += [("cm2f0_mv", ripple * 1e3), ("vds_tail_min_mv", vds_min * 1e3),
                ("vdet_err_mv", detector_error * 1e3), ("vstr_vctl_mv", control_margin * 1e3)]
    return results, notes


def _environment_float(name, default=None):
    text = os.environ.get(name, default)
    if text is None:
        raise MeasurementError(f"${name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"${name} is not a number: '{text}'") from None


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("$SIGNOFF_DIR is not set")
        vdd = _environment_float("SIGNOFF_VDD")
        vddd = _environment_float("SIGNOFF_VDDD", str(vdd))
        results, notes = figures(folder, vdd, vddd)
    except MeasurementError as error:
        print(f"post_macro: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"post_macro: {note}", file=sys.stderr)
    broken = [name for name, value in results if not np.isfinite(value)]
    if broken:
        print(f"post_macro: {', '.join(broken)} not finite", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
