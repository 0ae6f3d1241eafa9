#!/usr/bin/env python3
"""Prints the model's fitted parameters at each corner as a Markdown table, from model_fit.json of a model run."""

import argparse
import json
import sys
from pathlib import Path

# name in model_fit.json, row label, scale, format
ROWS = [
    ("gm1", "lossless Gm (uS)", 1e6, "{:.2f}"),
    ("fg1", "lossless Gm pole (MHz)", 1e-6, "{:.2f}"),
    ("g1", "lossless node conductance (uS)", 1e6, "{:.3f}"),
    ("c1", "lossless node capacitance (pF)", 1e12, "{:.2f}"),
    ("imax1", "lossless pair limit (uA)", 1e6, "{:.2f}"),
    ("shape1", "lossless pair shape", 1, "{:.2f}"),
    ("gm2", "lossy Gm (uS)", 1e6, "{:.2f}"),
    ("fg2", "lossy Gm pole (MHz)", 1e-6, "{:.1f}"),
    ("g2", "lossy node conductance, M13 off (uS)", 1e6, "{:.2f}"),
    ("c2", "lossy node capacitance (pF)", 1e12, "{:.2f}"),
    ("imax2", "lossy pair limit (uA)", 1e6, "{:.2f}"),
    ("shape2", "lossy pair shape", 1, "{:.2f}"),
    ("neg_itail", "M13, M14 steered tail (uA)", 1e6, "{:.2f}"),
    ("neg_vs", "steering midpoint (V)", 1, "{:.3f}"),
    ("neg_vk", "steering slope (mV)", 1e3, "{:.1f}"),
    ("neg_r3", "M13, M14 degeneration (kOhm)", 1e-3, "{:.1f}"),
    ("neg_vt2", "M13, M14 2 n Vt / I scale (mV)", 1e3, "{:.1f}"),
    ("neg_shape", "M13, M14 shape", 1, "{:.2f}"),
    ("det_offset", "detector offset (mV)", 1e3, "{:.2f}"),
    ("det_gain", "detector gain (VDET per V of peak)", 1, "{:.3f}"),
    ("det_tau", "detector time constant (us)", 1e6, "{:.2f}"),
    ("ota_gm", "OTA gm (nS)", 1e9, "{:.1f}"),
    ("ota_imax", "OTA output limit (nA)", 1e9, "{:.1f}"),
    ("ota_offset", "OTA input offset (mV)", 1e3, "{:.2f}"),
    ("ota_g", "OTA output conductance (nS)", 1e9, "{:.2f}"),
    ("ota_r", "OTA series R (MOhm)", 1e-6, "{:.2f}"),
    ("ota_c", "OTA series C (pF)", 1e12, "{:.2f}"),
    ("ota_cp", "VCTL shunt capacitance (pF)", 1e12, "{:.2f}"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench, holding one folder a corner")
    parser.add_argument("--corners", default="tt,slow,fast")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    records = {}
    for corner in corners:
        path = Path(args.run) / corner / "model_fit.json"
        try:
            records[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            print(f"model_table: {path}: {error}", file=sys.stderr)
            return 1

    print("| Parameter | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for key, label, scale, form in ROWS:
        cells = []
        for corner in corners:
            params = records[corner]["params"]
            if key not in params:
                print(f"model_table: {corner} has no {key}", file=sys.stderr)
                return 1
            cells.append(form.format(params[key] * scale))
        print(f"| {label} | " + " | ".join(cells) + " |")
    print(f"| VCTL of the OTA fit (V) | " + " | ".join(f"{records[c]['vctl_reg']:.3f}" for c in corners) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
