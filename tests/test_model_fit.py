"""Fits of the model's parameters on records made from the model's own equations."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import model_fit  # noqa: E402
from analysis.measure import MeasurementError  # noqa: E402

FREQUENCY = np.logspace(3, math.log10(3e6), 56)


# Integrators

def test_transconductance_and_its_pole():
    gm = 15.4e-6 / (1 + 1j * FREQUENCY / 2.6e6)
    fit = model_fit.transconductance(FREQUENCY, gm, 1e6)
    assert fit["gm"] == pytest.approx(15.4e-6, rel=1e-4)
    assert fit["fg"] == pytest.approx(2.6e6, rel=1e-3)


def test_transconductance_keeps_the_sign_of_an_inverting_pair():
    fit = model_fit.transconductance(FREQUENCY, -15.4e-6 / (1 + 1j * FREQUENCY / 40e6), 1e6)
    assert fit["gm"] == pytest.approx(-15.4e-6, rel=1e-4)


def test_transconductance_rejects_a_second_pole():
    gm = 15.4e-6 / (1 + 1j * FREQUENCY / 300e3) ** 2
    with pytest.raises(MeasurementError, match="residual"):
        model_fit.transconductance(FREQUENCY, gm, 1e6)


def test_admittance_of_conductance_and_capacitance():
    y = 0.79e-6 + 2j * math.pi * FREQUENCY * 15.2e-12
    fit = model_fit.admittance(FREQUENCY, y, 20e3, 500e3)
    assert fit["g"] == pytest.approx(0.79e-6, rel=1e-6)
    assert fit["c"] == pytest.approx(15.2e-12, rel=1e-6)


def test_admittance_rejects_an_inductive_record():
    y = 0.79e-6 - 2j * math.pi * FREQUENCY * 15.2e-12
    with pytest.raises(MeasurementError, match="capacitance"):
        model_fit.admittance(FREQUENCY, y, 20e3, 500e3)


@pytest.mark.parametrize("shape", [2.5, 6.0])
def test_pair_limit_and_shape(shape):
    v = np.linspace(-0.6, 0.6, 121)
    current = model_fit.pair_current(v, 15.3e-6, 9e-6, shape)
    fit = model_fit.pair(v, current, 0.6)
    assert fit["gm"] == pytest.approx(15.3e-6, rel=1e-3)
    assert fit["imax"] == pytest.approx(9e-6, rel=1e-3)
    assert fit["shape"] == pytest.approx(shape, rel=1e-2)


def test_pair_rejects_a_falling_transfer():
    v = np.linspace(-0.6, 0.6, 121)
    with pytest.raises(MeasurementError, match="does not rise"):
        model_fit.pair(v, -model_fit.pair_current(v, 15e-6, 9e-6, 3), 0.6)


def test_pair_rejects_garbled_records():
    v = np.linspace(-0.6, 0.6, 121)
    current = model_fit.pair_current(v, 15e-6, 9e-6, 3)
    current[7] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        model_fit.pair(v, current, 0.6)
    with pytest.raises(MeasurementError, match="unequal"):
        model_fit.pair(v[:-1], current[8:], 0.6)


# Steering

def test_steering_recovers_its_parameters():
    truth = dict(itail=5.9e-6, vs=0.45, vk=0.05, r3=36e3, vt2=0.12, shape=3.7)
    vctl = np.linspace(0, 1.2, 241)
    gneg = model_fit.steered_conductance(vctl, truth["itail"], truth["vs"], truth["vk"], truth["r3"], truth["vt2"])
    v = np.linspace(-0.3, 0.3, 31)
    sweeps = [(held, v, model_fit.steered_current(v, held, **truth)) for held in (0.33, 0.37, 0.41, 0.45)]
    fit = model_fit.steering(vctl, 14.7e-6, 14.7e-6 - gneg, sweeps)
    for name, value in truth.items():
        assert fit[name] == pytest.approx(value, rel=0.02), name


def test_steering_needs_a_negative_conductance():
    vctl = np.linspace(0, 1.2, 241)
    v = np.linspace(-0.3, 0.3, 31)
    with pytest.raises(MeasurementError, match="no negative conductance"):
        model_fit.steering(vctl, 14.7e-6, np.full(vctl.size, 14.7e-6), [(0.4, v, np.zeros(v.size))])


# Detector and OTA

def _detector_record(offset, gain, tau):
    t = np.arange(0, 40e-6, 10e-9)
    amplitude = np.where(t < 20e-6, 0.13, 0.17)
    phase = 2 * math.pi * 161e3 * t
    v1, v2 = amplitude * np.cos(phase), amplitude * np.sin(phase)
    start = offset + gain * 0.13
    return t, v1, v2, model_fit.detector_response(10e-9, v1, v2, start, offset, gain, tau)


def test_detector_offset_gain_and_time_constant():
    t, v1, v2, vdet = _detector_record(0.0012, 1.67, 1.2e-6)
    fit = model_fit.detector(t, v1, v2, vdet, start=0)
    assert fit["offset"] == pytest.approx(0.0012, abs=2e-5)
    assert fit["gain"] == pytest.approx(1.67, rel=1e-3)
    assert fit["tau"] == pytest.approx(1.2e-6, rel=1e-3)


def test_detector_response_settles_to_the_peak():
    # a steady quadrature pair gives a target whose mean is offset + gain * peak
    t, v1, v2, vdet = _detector_record(0.01, 1.5, 0.3e-6)
    late = t >= t[-1] - 3 / 161e3
    assert np.mean(vdet[late]) == pytest.approx(0.01 + 1.5 * 0.17, rel=2e-3)


def test_detector_rejects_a_flat_record():
    t, v1, v2, vdet = _detector_record(0.0012, 1.67, 1.2e-6)
    with pytest.raises(MeasurementError, match="does not move"):
        model_fit.detector(t, v1, v2, np.full(t.size, 0.25), start=0)


def test_ota_output_network():
    frequency = np.logspace(1, 6, 51)
    omega = 2 * math.pi * frequency
    y = 1.1e-9 + 1j * omega * 0.6e-12 + 1 / (2.9e6 + 1 / (1j * omega * 14.7e-12))
    fit = model_fit.ota_output(frequency, y, 30e3)
    assert fit["r"] == pytest.approx(2.9e6, rel=1e-3)
    assert fit["c"] == pytest.approx(14.7e-12, rel=1e-3)
    assert fit["g"] == pytest.approx(1.1e-9, rel=1e-2)


def test_ota_transfer_with_offset():
    v = np.linspace(-0.06, 0.3, 181)
    current = model_fit.pair_current(v, 107e-9, 50e-9, 2.5, -0.0026)
    fit = model_fit.ota_transfer(v, current, -0.06, 0.3)
    assert fit["gm"] == pytest.approx(107e-9, rel=1e-3)
    assert fit["offset"] == pytest.approx(-0.0026, abs=1e-5)
    assert fit["imax"] == pytest.approx(50e-9, rel=1e-2)


def test_ota_transfer_rejects_a_reversed_output():
    v = np.linspace(-0.06, 0.3, 181)
    with pytest.raises(MeasurementError, match="does not rise"):
        model_fit.ota_transfer(v, -model_fit.pair_current(v, 107e-9, 50e-9, 2.5), -0.06, 0.3)


# Large-signal triangle of the model bench

def test_triangle_average_cancels_the_displacement_current():
    from analysis import model_bench

    t = np.linspace(0, 1e-3, 2001)
    v = np.interp(t, [0, 0.25e-3, 0.75e-3, 1e-3], [0, 0.25, -0.25, 0])
    current = model_fit.pair_current(v, 14e-6, 5e-6, 4) + 15e-12 * np.gradient(v, t)
    grid, average = model_bench.ramp_average(t, v, current)
    assert 0.2 < grid[-1] < 0.25
    assert np.max(np.abs(average - model_fit.pair_current(grid, 14e-6, 5e-6, 4))) < 1e-9


def test_triangle_that_stops_early_fails():
    from analysis import model_bench

    t = np.linspace(0, 0.3e-3, 601)
    v = np.interp(t, [0, 0.25e-3, 0.75e-3], [0, 0.25, -0.25])
    with pytest.raises(MeasurementError, match="covers V1 only"):
        model_bench.ramp_average(t, v, 1e-5 * v)


# Operating point handed to the fits as nodesets

RAW = """Title: op
Date: Thu Dec 24 20:35:23  2026
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\ti(vshort)\tcurrent
\t2\tv(xdut.out)\tvoltage
\t3\tv(n.xdut.xm1.nsg13_lv_nmos#gp)\tvoltage
Values:
 0\t1.200000000000000e+00
\t-2.500000000000000e-06
\t7.816246440000000e-01
\t3.000000000000000e-01
"""


def test_operating_point_reads_node_voltages(tmp_path):
    from analysis import model_bench

    path = tmp_path / "op.raw"
    path.write_text(RAW)
    voltages = model_bench.read_operating_point(path)
    assert voltages == pytest.approx({"vdd": 1.2, "xdut.out": 0.781624644, "n.xdut.xm1.nsg13_lv_nmos#gp": 0.3})


def test_operating_point_rejects_a_short_file(tmp_path):
    from analysis import model_bench

    path = tmp_path / "op.raw"
    path.write_text(RAW.rsplit("\t", 1)[0] + "\n")
    with pytest.raises(model_bench.BenchError, match="values"):
        model_bench.read_operating_point(path)
