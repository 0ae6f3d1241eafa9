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
    value = measure.overshoot(times[keep], amplitudes[keep], t_step, SETTLE_CYCLES)
    return [("overshoot_pct", value)]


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
