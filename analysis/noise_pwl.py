#!/usr/bin/env python3
"""Seeded white-noise current source as an inline PWL, for ngspice to include."""

import argparse
import math
import sys

import numpy as np

POINTS_PER_LINE = 6


def samples(seed, rms, step, stop):
    """Times and currents: Gaussian at every step from 0 to stop, with zero at both ends."""
    count = int(round(stop / step))
    if count < 2 or abs(count * step - stop) > 1e-6 * step:
        raise ValueError(f"stop = {stop:g} s must be a whole number (at least 2) of steps of {step:g} s")
    times = np.arange(count + 1) * step
    currents = np.random.default_rng(seed).normal(0.0, rms, count + 1)

    # Start and end at zero so that the operating point and the quiet tail of
    # the run carry no random offset.
    currents[0] = 0.0
    currents[-1] = 0.0
    return times, currents


def rms_for_density(density, step, f0):
    """Sample rms that gives a one-sided density (A/rtHz) at f0.

    Linear interpolation between samples spaced by step gives a one-sided density of
    2 rms^2 step sinc^4(f step) (sinc(x) = sin(pi x) / (pi x)), so the rms is
    density / sqrt(2 step) / sinc^2(f0 step).
    """
    x = math.pi * f0 * step
    sinc = math.sin(x) / x if x else 1.0
    return density / math.sqrt(2.0 * step) / sinc ** 2


def deck_text(name, node, partner, seed, rms, step, stop):
    times, currents = samples(seed, rms, step, stop)
    lines = [f"* seeded noise current, seed {seed}, {rms:.4g} A rms, step {step:.4g} s, "
             f"0 to {stop:.4g} s, zero after",
             f"{name} {node} {partner} pwl("]
    pairs = [f"{time:.6e} {current:.5e}" for time, current in zip(times, currents)]
    for first in range(0, len(pairs), POINTS_PER_LINE):
        lines.append("+ " + " ".join(pairs[first:first + POINTS_PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a seeded white Gaussian noise current as an ngspice PWL source. "
                    "Held between samples and interpolated linearly, it has a one-sided "
                    "density of about 2 rms^2 step at low frequency.")
    parser.add_argument("--seed", type=int, required=True)
    size = parser.add_mutually_exclusive_group(required=True)
    size.add_argument("--rms", type=float, help="current in A rms")
    size.add_argument("--density", type=float,
                      help="one-sided current density in A/rtHz at --f0, from which the rms follows")
    parser.add_argument("--f0", type=float, default=0.0,
                        help="frequency in Hz at which --density holds (default 0, the low-frequency density)")
    parser.add_argument("--step", type=float, default=50e-9, help="sample step in s")
    parser.add_argument("--stop", type=float, default=100e-6, help="end of the noise in s")
    parser.add_argument("--node", nargs=2, required=True, metavar=("NODE", "PARTNER"),
                        help="the source draws from NODE and pushes into PARTNER (0 for ground)")
    parser.add_argument("--name", default="inoise", help="instance name, starting with i")
    parser.add_argument("--out", required=True, help="file to write")
    args = parser.parse_args(argv)

    if not args.name.lower().startswith("i"):
        parser.error(f"--name {args.name}: a current source name must start with i")
    if not (args.step > 0 and args.stop > 0):
        parser.error("--step and --stop must be positive")
    if args.density is not None:
        if args.density < 0 or args.f0 < 0 or args.f0 * args.step >= 0.5:
            parser.error("--density and --f0 must not be negative, and --f0 must lie under half the sample rate")
        args.rms = rms_for_density(args.density, args.step, args.f0)
    if args.rms < 0:
        parser.error("--rms must not be negative")
    try:
        text = deck_text(args.name, args.node[0], args.node[1], args.seed, args.rms, args.step, args.stop)
    except ValueError as error:
        parser.error(str(error))
    with open(args.out, "w", encoding="ascii") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
