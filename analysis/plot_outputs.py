#!/usr/bin/env python3
"""Draws the four outputs of a macro run: the wake-up envelope and the last two cycles."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import measure  # noqa: E402

NAMES = ["out0", "out90", "out180", "out270"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the macro bench, holding macro.dat")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="scopesine outputs")
    args = parser.parse_args(argv)

    data = measure.read_wrdata(Path(args.run) / "macro.dat", ["time", *NAMES, "ready"])
    t = data["time"]
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=90)

    # wake-up
    for name in NAMES:
        whole.plot(t * 1e6, data[name], linewidth=0.4, label=name.upper())
    whole.plot(t * 1e6, data["ready"], color="black", linewidth=0.8, label="READY")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.legend(loc="upper right", fontsize=7, ncol=5)
    whole.set_title(args.title, fontsize=9)

    # last two cycles
    f0 = measure.frequency(t, data["out0"] - data["out180"], t[-1] - 20 / 110e3, t[-1])
    start = t[-1] - 2 / f0
    keep = t >= start
    for name in NAMES:
        detail.plot((t[keep] - start) * 1e6, data[name][keep], label=name.upper())
    detail.set_xlabel(f"time in the last two cycles (us), f0 = {f0 / 1e3:.1f} kHz")
    detail.set_ylabel("V")
    detail.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
