"""Measurements, post scripts and the noise source on signals with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import measure, noise_pwl  # noqa: E402
from analysis.measure import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 160e3


def grid(stop, step=50e-9, seed=1):
    """Time points from 0 to stop with steps between 0.2 and 1 of step, like a transient run."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, int(2 * stop / step) + 10) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def tone(t, amplitude, frequency=F0, degrees=0.0, offset=0.0):
    return offset + amplitude * np.cos(2 * math.pi * frequency * t + math.radians(degrees))


def quadrature(t, lags, amplitude=0.075, offset=0.5):
    """Four outputs, output k lagging OUT0 by lags[k] degrees."""
    return [tone(t, amplitude, degrees=-lag, offset=offset) for lag in lags]


# Frequency

def test_frequency_on_nonuniform_grid():
    t = grid(200e-6)
    v = tone(t, 0.07, 157.3e3, offset=0.55) + tone(t, 0.002, 2 * 157.3e3, degrees=40)
    assert measure.frequency(t, v, 50e-6, 200e-6) == pytest.approx(157.3e3, rel=1e-5)


def test_frequency_counts_each_cycle_once():
    t = grid(200e-6)
    v = tone(t, 0.075, offset=0.5) + 1e-4 * np.random.default_rng(3).normal(size=t.size)
    assert measure.frequency(t, v, 20e-6, 200e-6) == pytest.approx(F0, rel=1e-3)


def test_frequency_needs_two_cycles():
    t = grid(20e-6)
    with pytest.raises(MeasurementError, match="crossings"):
        measure.frequency(t, tone(t, 0.075), 0, 1.5 / F0)


# THD

def test_thd_second_and_third():
    t = grid(200e-6)
    v = tone(t, 0.075, offset=0.5) + tone(t, 0.075 * 0.01, 2 * F0, 30) + tone(t, 0.075 * 0.005, 3 * F0, 70)
    assert measure.thd(t, v, F0, 50e-6, 200e-6) == pytest.approx(math.hypot(1.0, 0.5), rel=0.02)


def test_thd_counts_tenth_not_eleventh():
    t = grid(200e-6, step=20e-9)
    v = tone(t, 0.1) + tone(t, 0.001, 10 * F0) + tone(t, 0.001, 11 * F0)
    assert measure.thd(t, v, F0, 50e-6, 200e-6) == pytest.approx(1.0, rel=0.02)


def test_thd_of_pure_sine_with_offset():
    t = grid(200e-6)
    assert measure.thd(t, tone(t, 0.075, offset=0.9), F0, 50e-6, 200e-6) < 0.005


def test_thd_window_off_the_cycle_grid_does_not_leak():
    t = grid(200e-6)
    v = tone(t, 0.075, offset=0.5) + tone(t, 0.075 * 0.01, 2 * F0)
    start = 200e-6 - 20.4 / F0
    assert measure.thd(t, v, F0, start, 200e-6) == pytest.approx(1.0, rel=0.02)


def test_thd_needs_16_cycles():
    t = grid(200e-6)
    with pytest.raises(MeasurementError, match="15 whole cycles.*at least 16"):
        measure.thd(t, tone(t, 0.075), F0, 200e-6 - 15.5 / F0, 200e-6)


def test_thd_rejects_sparse_data():
    t = np.linspace(0, 200e-6, 300)
    with pytest.raises(MeasurementError, match="a cycle"):
        measure.thd(t, tone(t, 0.075), F0, 50e-6, 200e-6)


# SFDR

def test_sfdr_of_third_harmonic():
    t = grid(400e-6, step=40e-9)
    v = tone(t, 0.15) + tone(t, 0.15 * 10 ** (-50 / 20), 3 * F0, 40)
    assert measure.sfdr(t, v, F0, 0, 400e-6, 60) == pytest.approx(50.0, abs=0.3)


def test_sfdr_finds_a_spur_off_the_harmonics():
    # a spur between harmonics, larger than the second harmonic
    t = grid(400e-6, step=40e-9)
    v = tone(t, 0.15) + tone(t, 0.15 * 1e-3, 2 * F0) + tone(t, 0.15 * 10 ** (-45 / 20), 1.5 * F0)
    assert measure.sfdr(t, v, F0, 0, 400e-6, 60) == pytest.approx(45.0, abs=0.3)


def test_sfdr_ignores_the_fundamental_lobe_and_offset():
    t = grid(400e-6, step=40e-9)
    v = tone(t, 0.15, offset=0.8) + tone(t, 0.15 * 10 ** (-70 / 20), 5 * F0)
    assert measure.sfdr(t, v, F0, 0, 400e-6, 60) == pytest.approx(70.0, abs=0.5)


def test_sfdr_needs_its_cycles():
    t = grid(200e-6)
    with pytest.raises(MeasurementError, match="need at least 1000"):
        measure.sfdr(t, tone(t, 0.15), F0, 0, 200e-6, 1000)


def test_sfdr_rejects_garbled_input():
    t = grid(400e-6, step=40e-9)
    v = tone(t, 0.15)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.sfdr(t, v, F0, 0, 400e-6, 60)


# Phase

def test_phase_error_of_one_late_output():
    t = grid(100e-6)
    outs = quadrature(t, [0, 92, 180, 270])
    assert measure.phase_error(t, outs, F0, 20e-6, 100e-6) == pytest.approx(2.0, abs=0.01)
    lags = measure.quadrature_lags(t, outs, F0, 20e-6, 100e-6)
    assert lags == pytest.approx([92, 88, 90, 90], abs=0.01)


@pytest.mark.parametrize("lags", [[0, 92, 180, 275], [0, 95, 180, 272]])
def test_phase_error_picks_worst_in_either_order(lags):
    t = grid(100e-6)
    outs = quadrature(t, lags)
    assert measure.phase_error(t, outs, F0, 20e-6, 100e-6) == pytest.approx(5.0, abs=0.01)


def test_phase_lag_sign_convention():
    t = grid(100e-6)
    outs = quadrature(t, [0, 90, 180, 270])
    assert measure.phase_error(t, outs, F0, 20e-6, 100e-6) == pytest.approx(0.0, abs=0.01)

    # OUT90 and OUT270 swapped: every output now leads the one before
    swapped = [outs[0], outs[3], outs[2], outs[1]]
    assert measure.phase_error(t, swapped, F0, 20e-6, 100e-6) == pytest.approx(180.0, abs=0.01)
    assert measure.quadrature_lags(t, swapped, F0, 20e-6, 100e-6) == pytest.approx([-90] * 4, abs=0.01)


def test_phase_needs_four_outputs():
    t = grid(100e-6)
    with pytest.raises(MeasurementError, match="4 outputs"):
        measure.phase_error(t, quadrature(t, [0, 90, 180]), F0, 20e-6, 100e-6)


# Amplitude and envelope

def test_amplitude_is_differential_peak():
    t = grid(100e-6)
    vp = tone(t, 0.075, offset=0.51)
    vn = tone(t, -0.075, offset=0.49)
    assert measure.amplitude(t, vp, vn, 20e-6, 100e-6) == pytest.approx(0.150, rel=2e-3)


def test_amplitude_needs_cycles():
    t = grid(100e-6)
    with pytest.raises(MeasurementError, match="whole cycles"):
        measure.amplitude(t, tone(t, 0.075), tone(t, -0.075), 20e-6, 20e-6 + 1.5 / F0)


def growing(t, rate, low=20e-6, final=0.15, t_start=10e-6):
    """Differential pair whose envelope grows by rate e-folds a cycle from low until it reaches final."""
    envelope = np.minimum(low * np.exp(rate * F0 * (t - t_start)), final)
    envelope[t < t_start] = 0.0
    half = envelope / 2 * np.cos(2 * math.pi * F0 * t)
    return 0.5 + half, 0.5 - half


def test_growth_rate_of_exponential_start():
    t = grid(300e-6)
    vp, vn = growing(t, 0.25)
    assert measure.growth_rate(t, vp, vn, 1e-3, 30e-3) == pytest.approx(0.25, rel=0.01)


def test_growth_rate_needs_the_levels_reached():
    t = grid(300e-6)
    vp, vn = growing(t, 0.25)
    with pytest.raises(MeasurementError, match="never passes"):
        measure.growth_rate(t, vp, vn, 1e-3, 0.2)


def test_envelope_follows_a_ramp():
    t = grid(200e-6)
    level = 0.05 + 500.0 * t
    half = level / 2 * np.cos(2 * math.pi * F0 * t)
    times, amplitudes = measure.envelope(t, 0.5 + half, 0.5 - half)
    assert np.all(np.diff(times) == pytest.approx(1 / F0, rel=1e-3))
    assert amplitudes == pytest.approx(0.05 + 500.0 * times, rel=3e-3)
    assert measure.envelope_at(t, 0.5 + half, 0.5 - half, 123e-6) == pytest.approx(0.05 + 500 * 123e-6, rel=3e-3)


def test_envelope_at_outside_cycles():
    t = grid(100e-6)
    vp, vn = tone(t, 0.075), tone(t, -0.075)
    with pytest.raises(MeasurementError, match="outside"):
        measure.envelope_at(t, vp, vn, 99.9e-6)


def test_sustain_ratio_of_slow_decay():
    t = grid(200e-6)
    level = 0.15 * np.exp(-0.005 * F0 * t)
    half = level / 2 * np.cos(2 * math.pi * F0 * t)
    assert measure.sustain_ratio(t, 0.5 + half, 0.5 - half, 190e-6) == pytest.approx(math.exp(-0.04), rel=1e-3)


def test_sustain_ratio_needs_16_cycles():
    t = grid(80e-6)
    with pytest.raises(MeasurementError, match="need 16"):
        measure.sustain_ratio(t, tone(t, 0.075), tone(t, -0.075), 80e-6)


# Common mode

def test_common_mode_ripple_at_2f0():
    t = grid(100e-6)
    common = tone(t, 2e-3, 2 * F0, 25)
    odd = tone(t, 1e-3, 2 * F0, 60)
    vp = tone(t, 0.075, offset=0.5) + common + odd
    vn = tone(t, -0.075, offset=0.5) + common - odd
    assert measure.common_mode_ripple(t, vp, vn, F0, 20e-6, 100e-6) == pytest.approx(2e-3, rel=0.01)


# Crossings and overshoot

def test_crossing_time_edges():
    t = grid(50e-6)
    v = tone(t, 1.0, degrees=-90)
    period = 1 / F0
    assert measure.crossing_time(t, v, 0.5) == pytest.approx(period / 12, abs=1e-9)
    assert measure.crossing_time(t, v, 0.5, rising=False) == pytest.approx(5 * period / 12, abs=1e-9)
    assert measure.crossing_time(t, v, 0.5, after=period / 2) == pytest.approx(13 * period / 12, abs=1e-9)


def test_crossing_time_none():
    t = grid(50e-6)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        measure.crossing_time(t, tone(t, 1.0), 1.5)


def second_order(times, t_step, initial, final, overshoot_fraction, natural=2 * math.pi * 5e3):
    zeta = -math.log(overshoot_fraction) / math.sqrt(math.pi ** 2 + math.log(overshoot_fraction) ** 2)
    damped = natural * math.sqrt(1 - zeta ** 2)
    age = np.maximum(times - t_step, 0.0)
    response = 1 - np.exp(-zeta * natural * age) * (np.cos(damped * age)
                                                    + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * age))
    return initial + (final - initial) * response


@pytest.mark.parametrize("initial, final", [(0.150, 0.165), (0.165, 0.150)])
def test_overshoot_of_envelope_points(initial, final):
    times = np.arange(200) / F0
    amplitudes = second_order(times, 300e-6, initial, final, 0.2)
    assert measure.overshoot(times, amplitudes, 300e-6) == pytest.approx(20.0, rel=0.01)


def test_overshoot_of_monotonic_step_is_zero():
    times = np.arange(200) / F0
    amplitudes = 0.150 + 0.015 * (1 - np.exp(-np.maximum(times - 300e-6, 0) / 50e-6))
    assert measure.overshoot(times, amplitudes, 300e-6) == pytest.approx(0.0, abs=1e-3)


def test_overshoot_needs_a_step():
    times = np.arange(200) / F0
    with pytest.raises(MeasurementError, match="no step"):
        measure.overshoot(times, np.full(200, 0.15), 300e-6)


def test_overshoot_of_waveform_envelope():
    t = grid(800e-6)
    level = second_order(t, 300e-6, 0.150, 0.165, 0.2)
    half = level / 2 * np.cos(2 * math.pi * F0 * t)
    times, amplitudes = measure.envelope(t, 0.5 + half, 0.5 - half)
    assert measure.overshoot(times, amplitudes, 300e-6) == pytest.approx(20.0, rel=0.03)


# Bad arrays

def test_nan_samples_fail():
    t = grid(100e-6)
    v = tone(t, 0.075)
    v[500] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.frequency(t, v, 20e-6, 100e-6)


def test_time_going_backwards_fails():
    t = grid(100e-6)
    t[300], t[301] = t[301], t[300]
    with pytest.raises(MeasurementError, match="backwards"):
        measure.thd(t, tone(t, 0.075), F0, 0, 100e-6)


def test_window_outside_data_fails():
    t = grid(100e-6)
    with pytest.raises(MeasurementError, match="outside the data"):
        measure.amplitude(t, tone(t, 0.075), tone(t, -0.075), 50e-6, 120e-6)


def test_repeated_time_stamps_are_merged():
    t = grid(100e-6)
    t = np.insert(t, 400, t[400])
    v = tone(t, 0.075)
    assert measure.frequency(t, v, 20e-6, 100e-6) == pytest.approx(F0, rel=1e-5)


# wrdata files

def test_read_wrdata_from_ngspice():
    data = measure.read_wrdata(CASES / "sine.dat", ["time", "OUT0", "out180"])
    assert data["time"].size == 508
    assert data["time"][-1] == pytest.approx(25e-6)
    assert measure.frequency(data["time"], data["out0"], 0, 25e-6) == pytest.approx(F0, rel=1e-4)
    assert np.max(data["out0"] + data["out180"]) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("truncated.dat", "truncated"),
    ("empty.dat", "empty"),
    ("header_only.dat", "no data rows"),
    ("nan.dat", "'nan' is not a finite number"),
    ("garbled.dat", "'4.821x2706e-01' is not a finite number"),
    ("ragged.dat", "2 fields, header has 3"),
    ("backwards.dat", "backwards"),
])
def test_read_wrdata_bad_files(case, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / case, ["time", "out0", "out180"])


def test_read_wrdata_missing_vector():
    with pytest.raises(MeasurementError, match="no vector named out90"):
        measure.read_wrdata(CASES / "sine.dat", ["time", "out0", "out90"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.dat", ["time"])


def test_read_settings(tmp_path):
    path = tmp_path / "run.cfg"
    path.write_text("t_en = 10u\nt_stop = 6.4e-04\n\n")
    assert measure.read_settings(path, ["t_en", "t_stop"]) == pytest.approx({"t_en": 10e-6, "t_stop": 640e-6})
    path.write_text("t_en = 10u\nt_stop = 6.4x-04\n")
    with pytest.raises(MeasurementError, match="line 2"):
        measure.read_settings(path, ["t_en", "t_stop"])
    path.write_text("t_en = 10u\n")
    with pytest.raises(MeasurementError, match="no line for t_stop"):
        measure.read_settings(path, ["t_en", "t_stop"])


# Post scripts on synthetic runs

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in table:
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")


def macro_run(folder, final=0.15, ready_at=251e-6, t_stop=640e-6):
    """Macro run at 161.3 kHz with EN at 10 us and known figures."""
    f0 = 161.3e3
    t = grid(t_stop, step=60e-9, seed=5)
    theta = 2 * math.pi * f0 * t
    t_en = 10e-6

    # envelope: exponential start at 0.25 e-folds a cycle, then a settling tail
    level = np.minimum(20e-6 * np.exp(0.25 * f0 * (t - t_en)), final)
    t_full = t_en + math.log(final / 20e-6) / (0.25 * f0)
    level = np.where(t > t_full, final * (1 + 0.08 * np.exp(-(t - t_full) / 20e-6)), level)
    level[t < t_en] = 0.0
    half = level / 2
    second = {"out0": 0.45e-3, "out90": 0.225e-3, "out180": 0.6e-3, "out270": 0.225e-3}
    lags = {"out0": 0.0, "out90": 91.5, "out180": 180.0, "out270": 270.0}
    columns = {"time": t}
    for name in second:
        phase = theta - math.radians(lags[name])
        scale = level / 0.15
        columns[name] = 0.5 + half * np.cos(phase) + second[name] * scale * np.cos(2 * phase)
    columns["sq"] = np.where(np.cos(theta) > 0, 1.2, 0.0)
    columns["ready"] = np.clip((t - ready_at) / 20e-9, 0, 1) * 1.2 if ready_at else 0 * t
    columns["en"] = np.clip((t - t_en) / 20e-9, 0, 1) * 1.2
    columns["i_vdd"] = np.where(t > t_en, 70e-6 + 2e-6 * np.cos(2 * theta), 0.0)
    columns["i_vddd"] = np.where(t > t_en, 0.5e-6, 0.0)
    columns["vds_tail"] = 0.2 + 0.05 * np.cos(theta)
    columns["vref"] = np.full_like(t, 0.251)
    columns["vdet"] = 0.2535 + 0.004 * np.cos(4 * theta)
    columns["vctl"] = np.full_like(t, 0.31)
    columns["vstr"] = np.full_like(t, 0.52)
    write_wrdata(folder / "macro.dat", columns)
    (folder / "macro.cfg").write_text(f"t_en = {t_en:.6e}\nt_stop = {t_stop:.6e}\n")
    return t_full


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    environment.pop("SIGNOFF_VDDD", None)
    done = subprocess.run([sys.executable, str(ROOT / "analysis" / script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


@pytest.fixture(scope="module")
def macro_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("macro")
    t_full = macro_run(folder)
    code, figures, errors = run_post("post_macro.py", folder)
    assert code == 0, errors
    return figures, t_full


def test_post_macro_figures(macro_figures):
    figures, t_full = macro_figures
    assert figures["freq_khz"] == pytest.approx(161.3, rel=1e-4)
    assert figures["amp_i_mv"] == pytest.approx(150, rel=3e-3)
    assert figures["amp_q_mv"] == pytest.approx(150, rel=3e-3)
    assert figures["thd_pct"] == pytest.approx(0.8, rel=0.02)
    assert figures["phase_err_deg"] == pytest.approx(1.5, abs=0.02)
    assert figures["sustain_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["power_uw"] == pytest.approx(1.2 * 70.5, rel=1e-3)
    assert figures["cm2f0_mv"] == pytest.approx(0.525, rel=0.02)
    assert figures["vds_tail_min_mv"] == pytest.approx(150, rel=1e-3)
    assert figures["vdet_err_mv"] == pytest.approx(2.5, abs=0.05)
    assert figures["vstr_vctl_mv"] == pytest.approx(210, rel=1e-3)
    assert figures["growth_per_cycle"] == pytest.approx(0.25, rel=0.02)


def test_post_macro_wake_up(macro_figures):
    figures, t_full = macro_figures
    assert figures["t_ready_us"] == pytest.approx(241.01, abs=0.01)
    expected = 8 * math.exp(-(251e-6 - t_full) / 20e-6)
    assert figures["ready_amp_err_pct"] == pytest.approx(expected, rel=0.05)


def test_post_macro_without_oscillation(tmp_path):
    macro_run(tmp_path, final=0.4e-3, ready_at=None)
    code, figures, errors = run_post("post_macro.py", tmp_path)
    assert code == 0, errors
    assert figures["sustain_ratio"] == 0
    assert figures["amp_i_mv"] == pytest.approx(0.4, rel=0.02)
    assert "freq_khz" not in figures and "thd_pct" not in figures
    assert "no oscillation" in errors


def test_post_macro_ready_never_rises(tmp_path):
    macro_run(tmp_path, ready_at=None)
    code, figures, errors = run_post("post_macro.py", tmp_path)
    assert code == 0, errors
    assert "t_ready_us" not in figures and "ready_amp_err_pct" not in figures
    assert figures["freq_khz"] == pytest.approx(161.3, rel=1e-4)
    assert "READY never rises" in errors


def test_post_macro_truncated_run(tmp_path):
    macro_run(tmp_path)
    text = (tmp_path / "macro.dat").read_text()
    (tmp_path / "macro.dat").write_text(text[:len(text) // 2])
    code, figures, errors = run_post("post_macro.py", tmp_path)
    assert code != 0 and not figures
    assert "truncated" in errors


def test_post_macro_run_shorter_than_t_stop(tmp_path):
    macro_run(tmp_path)
    (tmp_path / "macro.cfg").write_text("t_en = 10u\nt_stop = 700u\n")
    code, figures, errors = run_post("post_macro.py", tmp_path)
    assert code != 0 and not figures
    assert "before t_stop" in errors


def test_post_agc_overshoot(tmp_path):
    t = grid(800e-6, step=60e-9, seed=9)
    level = second_order(t, 300e-6, 0.150, 0.165, 0.2)
    columns = {"time": t}
    for name, lag in (("out0", 0), ("out90", 90), ("out180", 180), ("out270", 270)):
        columns[name] = 0.5 + level / 2 * np.cos(2 * math.pi * F0 * t - math.radians(lag))
    write_wrdata(tmp_path / "agc.dat", columns)
    (tmp_path / "agc.cfg").write_text("t_step = 300u\nt_stop = 800u\n")
    code, figures, errors = run_post("post_agc.py", tmp_path)
    assert code == 0, errors
    assert figures["overshoot_pct"] == pytest.approx(20.0, rel=0.03)


def test_post_agc_missing_settings(tmp_path):
    t = grid(100e-6)
    write_wrdata(tmp_path / "agc.dat", {"time": t, "out0": t, "out90": t, "out180": t, "out270": t})
    (tmp_path / "agc.cfg").write_text("t_stop = 100u\n")
    code, figures, errors = run_post("post_agc.py", tmp_path)
    assert code != 0 and not figures
    assert "no line for t_step" in errors


# Noise source

def test_noise_pwl_repeats_with_seed(tmp_path):
    arguments = ["--rms", "2e-9", "--step", "50e-9", "--stop", "1e-4",
                 "--node", "v1a", "v1b", "--name", "inoise"]
    for name, seed in (("first", "11"), ("second", "11"), ("other", "12")):
        noise_pwl.main(["--seed", seed, "--out", str(tmp_path / name)] + arguments)
    first = (tmp_path / "first").read_text()
    assert first == (tmp_path / "second").read_text()
    assert first != (tmp_path / "other").read_text()
    assert first.splitlines()[1] == "inoise v1a v1b pwl("
    assert all(line.startswith("+ ") for line in first.splitlines()[2:])


def test_noise_pwl_rms_and_ends():
    times, currents = noise_pwl.samples(4, 2e-9, 50e-9, 100e-6)
    assert times.size == 2001
    assert times[-1] == pytest.approx(100e-6)
    assert currents[0] == 0 and currents[-1] == 0
    assert np.sqrt(np.mean(currents ** 2)) == pytest.approx(2e-9, rel=0.05)
    assert abs(np.mean(currents)) < 2e-9 * 4 / math.sqrt(currents.size)


def test_noise_pwl_rejects_voltage_name(tmp_path):
    with pytest.raises(SystemExit):
        noise_pwl.main(["--seed", "1", "--rms", "1e-9", "--node", "a", "0", "--name", "vnoise",
                        "--out", str(tmp_path / "noise.inc")])
