#!/usr/bin/env python3
"""Envelope overshoot of the amplitude-loop bench, from agc.dat and agc.cfg in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import measure  # noqa: E402
from analysis.measure import MeasurementError  # noqa: E402

VECTORS = ["time", "out0", "out90", "out180", "out270"]

SETTLE_CYCLES = 10


def figures(folder):
    folder = Path(folder)
    data = measure.read_wrdata(folder / "agc.dat", VECTORS)
    settings = measure.read_settings(folder / "agc.cfg", ["t_step", "t_stop"])
    t_step, t_stop = settings["t_step"], settings["t_stop"]
    t = data["time"]
    if t[-1] < t_stop * (1 - 1e-9):
        raise MeasurementError(f"agc.dat ends at {t[-1]:.6g} s, before t_stop = {t_stop:.6g} s")
    if not t[0] < t_step < t_stop:
        raise MeasurementError(f"t_step = {t_step:.6g} s is not inside the run")

    times, amplitudes = measure.envelope(t, data["out0"], data["out180"])
    keep = times <= t_stop
    times, amplitudes = times[keep], amplitudes[keep]
    value = measure.overshoot(times, amplitudes, t_step, SETTLE_CYCLES)
    results = [("overshoot_pct", value)]

    # How settled the two ends are: the change of the envelope from the SETTLE_CYCLES before the
    # settled window to the window itself, as a share of the step's change. No row holds them.
    before = amplitudes[times < t_step]
    after = amplitudes[times > t_step]
    if min(before.size, after.size) >= 2 * SETTLE_CYCLES:
        change = after[-SETTLE_CYCLES:].mean() - before[-SETTLE_CYCLES:].mean()
        for name, side in (("drift_before_pct", before), ("drift_after_pct", after)):
            drift = side[-SETTLE_CYCLES:].mean() - side[-2 * SETTLE_CYCLES:-SETTLE_CYCLES].mean()
            results.append((name, 100.0 * drift / change))
    return results


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("$SIGNOFF_DIR is not set")
        results = figures(folder)
    except MeasurementError as error:
        print(f"post_agc: {error}", file=sys.stderr)
        return 1
    if not all(np.isfinite(value) for _, value in results):
        print("post_agc: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
