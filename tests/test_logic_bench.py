"""The sequencer's testbench runner on known logs and on good, missing and broken RTL."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
import logic_bench  # noqa: E402


def run(tmp_path, seq):
    return subprocess.run([sys.executable, "analysis/logic_bench.py", "--seq", str(seq), "--work", str(tmp_path / "work")],
                          cwd=ROOT, capture_output=True, text=True)


def test_read_count_known_answer():
    assert logic_bench.read_count("FAIL x\nbench_failures = 3\n", "bench_failures") == 3


@pytest.mark.parametrize("log", ["", "bench_failures = \n", "bench_failures = 1\nbench_failures = 0\n",
                                 "bench_failures = -1\n", "xbench_failures = 0\n"])
def test_read_count_garbled(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_count(log, "bench_failures")


def test_clean_sequencer(tmp_path):
    result = run(tmp_path, ROOT / "rtl/seq.sv")
    assert result.returncode == 0
    assert "bench_failures = 0" in result.stdout and "reset_unknowns = 0" in result.stdout


def test_missing_sequencer(tmp_path):
    assert run(tmp_path, tmp_path / "none.sv").returncode != 0


def test_garbled_sequencer(tmp_path):
    seq = tmp_path / "seq.sv"
    seq.write_text((ROOT / "rtl/seq.sv").read_text()[:600])
    result = run(tmp_path, seq)
    assert result.returncode != 0 and "bench_failures" not in result.stdout


def test_initialised_ready_is_refused(tmp_path):
    seq = tmp_path / "seq.sv"
    seq.write_text((ROOT / "rtl/seq.sv").read_text().replace("output logic READY", "output logic READY = 1'b0"))
    result = run(tmp_path, seq)
    assert result.returncode != 0 and "not modelled" in result.stderr
