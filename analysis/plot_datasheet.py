#!/usr/bin/env python3
"""Draws the datasheet's wake-up envelopes, the spectrum of OUT0 at tt and the model's long spectrum."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import measure  # noqa: E402
from analysis.model_bench import MODEL_CYCLES, MODEL_SETTLE  # noqa: E402

CORNERS = ["tt", "slow", "fast", "slow_hot"]
LABELS = {"tt": "tt, 1.2 V, 27 C", "slow": "slow, 1.08 V, -40 C", "fast": "fast, 1.32 V, 85 C",
          "slow_hot": "slow_hot, 1.08 V, 85 C"}


def envelopes(macro, out):
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=90)
    for corner in CORNERS:
        data = measure.read_wrdata(macro / corner / "macro.dat", ["time", "out0", "out180", "ready"])
        times, amplitudes = measure.envelope(data["time"], data["out0"], data["out180"])
        line, = axis.plot(times * 1e6, amplitudes * 1e3, label=LABELS[corner])
        ready = measure.crossing_time(data["time"], data["ready"], 0.5 * data["ready"].max())
        axis.axvline(ready * 1e6, color=line.get_color(), linestyle=":", linewidth=1)
    axis.set_xlabel("time (us), EN rises at 10 us; dotted: READY")
    axis.set_ylabel("OUT0 - OUT180 peak (mV)")
    axis.set_yscale("log")
    axis.set_ylim(0.1, 300)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title("wake-up envelope (macro bench, extracted integrators)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def spectrum_plot(samples, cycles, xlabel, floor, title, out, linewidth):
    spectrum = measure.windowed_spectrum(samples)
    db = 20 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-12))
    harmonics = np.arange(db.size) / cycles
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=90)
    keep = harmonics <= 10.5
    axis.plot(harmonics[keep], db[keep], linewidth=linewidth)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("dBc")
    axis.set_ylim(floor, 5)
    axis.grid(alpha=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def output_spectrum(macro, out):
    data = measure.read_wrdata(macro / "tt" / "macro.dat", ["time", "out0", "out180"])
    t = data["time"]
    stop = t[-1]
    f0 = measure.frequency(t, data["out0"] - data["out180"], stop - 20 / 150e3, stop)
    samples, cycles = measure.resample_cycles(t, data["out0"], f0, stop - 32 / f0, stop, 32, "OUT0 spectrum")
    spectrum_plot(samples, cycles, f"frequency / f0 (f0 = {f0 / 1e3:.1f} kHz, last 32 cycles)", -120,
                  "OUT0 at tt (macro bench, extracted integrators)", out, 0.8)


def model_spectrum(model, out):
    data = measure.read_wrdata(model / "tt" / "loop_model.dat", ["time", "v1"])
    t = data["time"]
    stop = t[-1]
    f0 = measure.frequency(t, data["v1"], stop - 40 / 150e3, stop)
    samples, cycles = measure.resample_cycles(t, data["v1"], f0, MODEL_SETTLE, stop, MODEL_CYCLES, "model spectrum")
    spectrum_plot(samples, cycles, f"frequency / f0 (f0 = {f0 / 1e3:.1f} kHz, {cycles} cycles)", -160,
                  "model loop at tt, OUT0 - OUT180 (model bench, fitted to the extracted blocks)", out, 0.6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", required=True, help="run folder of the macro bench, with tt, slow and fast")
    parser.add_argument("--model", required=True, help="run folder of the model bench, with tt")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    try:
        envelopes(Path(args.macro), doc / "wakeup_corners.png")
        output_spectrum(Path(args.macro), doc / "spectrum_tt.png")
        model_spectrum(Path(args.model), doc / "model_spectrum_tt.png")
    except measure.MeasurementError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
