#!/usr/bin/env python3
"""Runs the sequencer's testbench and its reset test in Icarus Verilog and prints their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RUN_TIMEOUT_S = 600


class BenchError(Exception):
    pass


def read_count(log, name):
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def simulate(testbench, top, seq, work):
    image = work / f"{top}.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(testbench), str(seq)],
                           capture_output=True, text=True)
    (work / f"{top}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {testbench}:\n{build.stdout}{build.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"vvp {top} ran past {RUN_TIMEOUT_S} s") from error
    (work / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp {top} ended with status {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def run_benches(seq, work):
    bench_log = simulate(Path("rtl/seq_tb.sv"), "seq_tb", seq, work)
    failures = read_count(bench_log, "bench_failures")
    checks = read_count(bench_log, "bench_checks")
    if checks == 0:
        raise BenchError("the testbench ran no checks")

    reset_log = simulate(Path("rtl/seq_reset_tb.sv"), "seq_reset_tb", seq, work)
    unknowns = read_count(reset_log, "reset_unknowns")
    samples = read_count(reset_log, "reset_samples")
    if samples == 0:
        raise BenchError("the reset test took no samples")
    # Known outputs before any reset mean that the flops were given a start value,
    # which silicon does not have, so the test would prove nothing.
    if read_count(reset_log, "reset_ramp_unknowns") == 0:
        raise BenchError("READY is known before reset asserts, so the power-up is not modelled")

    return {"bench_failures": failures, "bench_checks": checks,
            "reset_unknowns": unknowns, "reset_samples": samples}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seq", type=Path, default=Path("rtl/seq.sv"), help="sequencer RTL (default rtl/seq.sv)")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or "build/logic"),
                        help="folder for images and logs (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--check", action="store_true", help="exit 1 unless both figures are 0")
    args = parser.parse_args()

    if not args.seq.is_file():
        print(f"logic: no sequencer RTL at {args.seq}", file=sys.stderr)
        return 1
    args.work.mkdir(parents=True, exist_ok=True)

    try:
        figures = run_benches(args.seq, args.work)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    if args.check and (figures["bench_failures"] or figures["reset_unknowns"]):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
