#!/usr/bin/env python3
"""Model bench: block fits, the Verilog-A loop and a transistor loop of its own at one corner."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import measure, model_fit  # noqa: E402
from analysis.measure import MeasurementError  # noqa: E402

VREF = 0.251

# the steering sweeps hold V1 10 mV either way
STEER_STEP = 0.01

# transistor loop: settling from its start at the model's amplitude, then the cycles for its frequency
LOOP_SETTLE = 60e-6
LOOP_CYCLES = 12

# model record: settling, then the long record for the spectrum
MODEL_SETTLE = 400e-6
MODEL_CYCLES = 1000
MODEL_SHORT_CYCLES = 200
MODEL_POINTS_PER_CYCLE = 100
MODEL_START_AMPLITUDE = 0.14

# loop_model.sp is written into the run folder by run_model, with its step and stop
DECKS = ["fit_integrators.sp", "fit_negative.sp", "fit_detector.sp", "fit_ota.sp", "loop_transistor.sp"]


class BenchError(RuntimeError):
    """A simulation or a file of the bench that failed."""


def prepare(work):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("$SIGNOFF_HEADER and $SIGNOFF_NETLIST must name the corner and the cells")
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = work / name
        if Path(source).resolve() != target.resolve():
            shutil.copyfile(source, target)

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    copies = [
        (pdk / "libs.tech/ngspice/.spiceinit", ".spiceinit"),
        (ROOT / "spice/scopesine_core.spice", "scopesine_core.spice"),
        (ROOT / "build/model/scopesine.osdi", "scopesine.osdi"),
    ] + [(ROOT / "model" / deck, deck) for deck in DECKS]
    for source, name in copies:
        if not source.is_file():
            raise BenchError(f"{source} is missing (make all builds the model)")
        shutil.copyfile(source, work / name)


def start(work, deck):
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    log = open(work / (Path(deck).stem + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                            env=environment), log


def finish(work, deck, process, log, outputs):
    code = process.wait()
    log.close()
    text = (work / (Path(deck).stem + ".log")).read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if line.lstrip().lower().startswith("error")
                or any(word in line.lower() for word in ("simulation interrupted", "aborted", "timestep too small"))]
    if code != 0 or problems:
        detail = problems[0] if problems else f"exit {code}"
        raise BenchError(f"{deck}: {detail}")
    for name in outputs:
        if not (work / name).is_file():
            raise BenchError(f"{deck} wrote no {name}")


def run(work, deck, outputs):
    process, log = start(work, deck)
    finish(work, deck, process, log, outputs)


def read_operating_point(path):
    """Node voltages of an ngspice ASCII raw file of one operating point."""
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        variables = [lines[first + k].split() for k in range(count)]
        fields = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(field) for field in fields[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path.name}: not an operating point ({error})") from None
    if len(values) != count:
        raise BenchError(f"{path.name}: {len(values)} values for {count} variables")
    return {name[2:-1]: value for (_, name, kind), value in zip(variables, values)
            if kind == "voltage" and name.startswith("v(")}


def operating_point(work, deck):
    """Solves the deck's circuit at DC alone and hands every node to the deck as a nodeset.

    Each analysis of a deck solves its operating point afresh, which from a cold start takes
    the extracted integrators some 600 Newton iterations and from these nodesets a handful.
    The cold solution skips the first plain Newton try, which fails on these circuits anyway.
    """
    stem = Path(deck).stem
    nodesets = work / f"{stem}_nodesets.spice"
    nodesets.write_text("* filled in from the operating point\n")
    circuit = (work / deck).read_text().split("\n.control", 1)[0]
    control = (f"\n.option noopiter\n.control\nset num_threads=1\nset filetype=ascii\nop\n"
               f"write {stem}_op.raw\n.endc\n\n.end\n")
    (work / f"{stem}_op.sp").write_text(circuit + control)
    run(work, f"{stem}_op.sp", [f"{stem}_op.raw"])
    voltages = read_operating_point(work / f"{stem}_op.raw")

    # device-internal nodes of the compact models carry a '#' and take no nodeset
    lines = [f".nodeset v({node})={value:.9g}" for node, value in voltages.items() if "#" not in node]
    nodesets.write_text("* written by analysis/model_bench.py\n" + "\n".join(lines) + "\n")
    return voltages


def write_params(path, values):
    lines = [f".param {name}={value:.9g}" for name, value in values.items()]
    path.write_text("* written by analysis/model_bench.py\n" + "\n".join(lines) + "\n")


# Block fits

def fit_integrators(work):
    ac_gm = measure.read_wrdata(work / "ac_gm.dat", ["frequency", "gm_l_re", "gm_l_im", "gm_y_re", "gm_y_im"])
    ac_y = measure.read_wrdata(work / "ac_y.dat", ["frequency", "y_l_re", "y_l_im", "y_y_re", "y_y_im"])
    dc = measure.read_wrdata(work / "dc_pair.dat", ["vin", "i_l", "i_y"])
    frequency = ac_gm["frequency"]
    if not np.array_equal(frequency, ac_y["frequency"]):
        raise MeasurementError("the two AC runs have different frequencies")

    result = {}
    for tag, sign, gm_name, y_name, i_name in (("1", 1, "gm_l", "y_l", "i_l"), ("2", -1, "gm_y", "y_y", "i_y")):
        gm = model_fit.transconductance(frequency, ac_gm[gm_name + "_re"] + 1j * ac_gm[gm_name + "_im"], 1e6)
        node = model_fit.admittance(frequency, ac_y[y_name + "_re"] + 1j * ac_y[y_name + "_im"], 20e3, 500e3)
        limit = model_fit.pair(dc["vin"], sign * dc[i_name], 0.4)
        if sign * gm["gm"] <= 0:
            raise MeasurementError(f"integrator {tag}: its transconductance has the wrong sign")
        result.update({f"gm{tag}": sign * gm["gm"], f"fg{tag}": gm["fg"], f"imax{tag}": limit["imax"],
                       f"shape{tag}": limit["shape"], f"g{tag}": node["g"], f"c{tag}": node["c"]})
    return result


# the current triangle repeats each ms, M13, M14 off in the first slice and VCTL stepped after it
RAMP_PERIOD = 1e-3
RAMP_SLICES = 4
RAMP_SPAN = 0.25

# net small-signal conductance across V1 at the VCTL of each held slice, all positive so
# that the current drive stays stable
SLICE_CONDUCTANCE = [1.5e-6, 3e-6, 6e-6]


def ramp_average(t, v, i):
    """V1 grid and current, the mean of a triangle's rising and falling halves."""
    slope = np.gradient(v, t)
    halves = []
    for rising in (True, False):
        keep = slope > 0 if rising else slope < 0
        order = np.argsort(v[keep])
        halves.append((v[keep][order], i[keep][order]))
    span = 0.95 * min(min(-vv[0], vv[-1]) for vv, _ in halves)
    if any(vv.size < 20 for vv, _ in halves) or span < 0.1:
        raise MeasurementError(f"the triangle covers V1 only to +-{span:.3g} V both ways")
    grid = np.linspace(-span, span, 41)
    current = sum(np.interp(grid, vv, ii) for vv, ii in halves) / 2
    return grid, current


def slices(work):
    """VCTL, V1 grid and ramp-averaged current of each ms of the large-signal transient."""
    data = measure.read_wrdata(work / "tran_neg.dat", ["time", "v1", "i_v1", "vctl_held"])
    t = data["time"]
    if t[-1] < RAMP_SLICES * RAMP_PERIOD * (1 - 1e-6):
        raise MeasurementError(f"tran_neg.dat ends at {t[-1]:.6g} s, before the last slice")
    result = []
    for step in range(RAMP_SLICES):
        # leave out the VCTL step at the start of each slice
        inside = (t >= (step + 0.05) * RAMP_PERIOD) & (t <= (step + 1) * RAMP_PERIOD)
        grid, current = ramp_average(t[inside], data["v1"][inside], data["i_v1"][inside])
        result.append((float(np.median(data["vctl_held"][inside])), grid, current))
    return result


def small_signal_steering(work):
    up = measure.read_wrdata(work / "dc_steer_up.dat", ["vc", "i_up"])
    down = measure.read_wrdata(work / "dc_steer_down.dat", ["vc", "i_down"])
    if not np.allclose(up["vc"], down["vc"]):
        raise MeasurementError("the two steering sweeps have different VCTL points")
    conductance = (up["i_up"] - down["i_down"]) / (2 * STEER_STEP)
    order = np.argsort(up["vc"])
    return up["vc"][order], conductance[order]


def vctl_at(vctl, conductance, target, what):
    """Highest VCTL at which the conductance across V1 falls to target, coming down from the off end."""
    below = np.nonzero(conductance <= target)[0]
    if below.size == 0 or below[-1] == conductance.size - 1:
        raise MeasurementError(f"the steering range does not reach {what} ({target * 1e6:.2f} uS)")
    k = below[-1]
    share = (target - conductance[k]) / (conductance[k + 1] - conductance[k])
    return float(vctl[k] + share * (vctl[k + 1] - vctl[k]))


def slice_settings(vctl, conductance):
    """VCTL and current peak of each slice of the large-signal transient."""
    off = conductance[-1]
    values = {"neg_ipk0": RAMP_SPAN * off}
    for number, target in enumerate(SLICE_CONDUCTANCE, start=1):
        values[f"neg_vctl{number}"] = vctl_at(vctl, conductance, target, "a slice's conductance")

        # the pair's compression adds about a third of its small-signal current at the span
        values[f"neg_ipk{number}"] = RAMP_SPAN * (target + 0.35 * (off - target))
    return values


def fit_steering(work, params, vctl, conductance):
    (_, grid_off, i_off), *held = slices(work)
    sweeps = []
    for vctl_held, grid, i_on in held:
        if grid[-1] > grid_off[-1]:
            keep = np.abs(grid) <= grid_off[-1]
            grid, i_on = grid[keep], i_on[keep]
        sweeps.append((vctl_held, grid, np.interp(grid, grid_off, i_off) - i_on))
    steer = model_fit.steering(vctl, conductance[-1], conductance, sweeps)

    # VCTL where the lossy node's net conductance cancels the lossless node's loss
    target = -params["g1"] * params["c2"] / params["c1"]
    vctl_reg = vctl_at(vctl, conductance, target, "the conductance of oscillation")
    return {"neg_itail": steer["itail"], "neg_vs": steer["vs"], "neg_vk": steer["vk"], "neg_r3": steer["r3"],
            "neg_vt2": steer["vt2"], "neg_shape": steer["shape"]}, vctl_reg


def fit_detector(work):
    data = measure.read_wrdata(work / "detector.dat", ["time", "v1", "v2", "vdet"])
    fit = model_fit.detector(data["time"], data["v1"], data["v2"], data["vdet"], start=5e-6)
    return {"det_offset": fit["offset"], "det_gain": fit["gain"], "det_tau": fit["tau"]}


def fit_ota(work):
    gm = measure.read_wrdata(work / "ota_gm.dat", ["frequency", "gm_re", "gm_im"])
    y = measure.read_wrdata(work / "ota_y.dat", ["frequency", "y_re", "y_im"])
    dc = measure.read_wrdata(work / "ota_dc.dat", ["vdiff", "iout"])
    output = model_fit.ota_output(y["frequency"], y["y_re"] + 1j * y["y_im"], 30e3)

    # below about -70 mV the start-up clamp takes over, which the model leaves out
    transfer = model_fit.ota_transfer(dc["vdiff"], dc["iout"], -0.06, 0.3)
    small = gm["gm_re"][0]
    if abs(small - transfer["gm"]) > 0.1 * abs(small):
        raise MeasurementError(f"OTA: AC transconductance {small:.3g} S and DC slope "
                               f"{transfer['gm']:.3g} S differ by more than 10%")
    return {"ota_gm": small, "ota_imax": transfer["imax"], "ota_shape": transfer["shape"],
            "ota_offset": transfer["offset"], "ota_g": output["g"], "ota_r": output["r"], "ota_c": output["c"],
            "ota_cp": output["cp"]}


# Loop figures

def loop_figures(t, v1, v2, start, stop):
    zero = np.zeros_like(v1)
    return {"freq_hz": measure.frequency(t, v1, start, stop),
            "amp_v": measure.amplitude(t, v1, zero, start, stop),
            "amp_q_v": measure.amplitude(t, v2, zero, start, stop)}


def run_model(work, params, vctl_reg, stop, period):
    """The model loop from its fitted parameters, with the OTA's output level at vctl_reg."""
    values = dict(params, vref=VREF, vctl_reg=vctl_reg, start_amp=MODEL_START_AMPLITUDE)
    write_params(work / "model_values.spice", values)
    deck = (ROOT / "model/loop_model.sp").read_text()
    deck = deck.replace("$&tstep_value", f"{period / MODEL_POINTS_PER_CYCLE:.9g}")
    deck = deck.replace("$&tstop_value", f"{stop:.9g}")
    (work / "loop_model.sp").write_text(deck)
    run(work, "loop_model.sp", ["loop_model.dat"])
    model = measure.read_wrdata(work / "loop_model.dat", ["time", "v1", "v2", "vdet", "vctl"])
    if model["time"][-1] < stop * (1 - 1e-6):
        raise MeasurementError("the model loop ended before its stop time")
    return model


def start_vctl(params, vctl_model, vctl, conductance):
    """VCTL at which the measured steering gives the M13, M14 conductance of the model at vctl_model.

    The fitted steering misses the measured one by a few percent of its conductance, which
    is up to 60 mV of VCTL at fast, and the transistor loop's amplitude follows VCTL closely.
    """
    gneg = float(model_fit.steered_conductance(vctl_model, params["neg_itail"], params["neg_vs"],
                                               params["neg_vk"], params["neg_r3"], params["neg_vt2"]))
    return vctl_at(vctl, conductance, conductance[-1] - gneg, "the model's M13, M14 conductance")


def fits_and_loops(work, running):
    """Block fits, both loops, and the figures of both."""
    operating = operating_point(work, "fit_integrators.sp")
    run(work, "fit_integrators.sp", ["ac_gm.dat", "ac_y.dat", "dc_pair.dat", "dc_steer_up.dat", "dc_steer_down.dat"])
    params = fit_integrators(work)
    vctl, conductance = small_signal_steering(work)
    write_params(work / "fit_values.spice", slice_settings(vctl, conductance))
    run(work, "fit_negative.sp", ["tran_neg.dat"])
    steer, vctl_reg = fit_steering(work, params, vctl, conductance)
    params.update(steer)
    f_est = math.sqrt(params["gm1"] * params["gm2"] / (params["c1"] * params["c2"])) / (2 * math.pi)

    values = {"vref": VREF, "cm_v1": (operating["y0"] + operating["y180"]) / 2,
              "cm_v2": (operating["l90"] + operating["l270"]) / 2, "vcm": operating["ycm"],
              "vstr": operating["ystr"], "f_est": f_est, "vctl_reg": vctl_reg}
    write_params(work / "fit_values.spice", values)
    run(work, "fit_detector.sp", ["detector.dat"])
    params.update(fit_detector(work))

    # The OTA is fitted with its output held where the model loop settles, because near
    # the start-up clamp its offset and output conductance change. A short model run
    # with the OTA fitted at the small-signal estimate finds that point.
    period = 1 / f_est
    run(work, "fit_ota.sp", ["ota_gm.dat", "ota_y.dat", "ota_dc.dat"])
    params.update(fit_ota(work))
    short = run_model(work, params, vctl_reg, MODEL_SETTLE + MODEL_SHORT_CYCLES * period, period)
    settled_from = short["time"][-1] - 20 * period
    settled = short["time"] >= settled_from
    model_period = 1 / measure.frequency(short["time"], short["v1"], settled_from, short["time"][-1])
    vctl_reg = float(np.mean(short["vctl"][settled]))

    values["vctl_reg"] = vctl_reg
    write_params(work / "fit_values.spice", values)
    run(work, "fit_ota.sp", ["ota_gm.dat", "ota_y.dat", "ota_dc.dat"])
    params.update(fit_ota(work))

    # model loop: settling, then whole cycles for the spectrum at the short run's own
    # frequency, which may lie well away from the estimate
    stop = MODEL_SETTLE + 1.02 * MODEL_CYCLES * model_period
    model = run_model(work, params, vctl_reg, stop, model_period)
    stop = model["time"][-1]
    window = stop - 40 * model_period

    # The transistor loop starts where the model loop settles, so that it needs only a short
    # settling before the cycles that its frequency is measured on.
    settled = model["time"] >= window
    model_loop = loop_figures(model["time"], model["v1"], model["v2"], window, stop)

    # whole 0.1 us, because ngspice passes the stop time on with six digits
    loop_stop = math.ceil((LOOP_SETTLE + LOOP_CYCLES * model_period) * 1e7) / 1e7
    write_params(work / "loop_values.spice",
                 {"vref": VREF, "cm_v1": values["cm_v1"], "cm_v2": values["cm_v2"], "amp": model_loop["amp_v"],
                  "vdet0": float(np.mean(model["vdet"][settled])),
                  "vctl0": start_vctl(params, float(np.mean(model["vctl"][settled])), vctl, conductance),
                  "loop_stop": loop_stop})
    running.append(start(work, "loop_transistor.sp"))

    model_loop["thd_pct"] = measure.thd(model["time"], model["v1"], model_loop["freq_hz"], window, stop)
    sfdr = measure.sfdr(model["time"], model["v1"], model_loop["freq_hz"], MODEL_SETTLE, stop, MODEL_CYCLES)

    finish(work, "loop_transistor.sp", *running.pop(), ["loop_transistor.dat"])
    transistor = measure.read_wrdata(work / "loop_transistor.dat",
                                     ["time", "out0", "out90", "out180", "out270"])
    stop = transistor["time"][-1]
    if stop < loop_stop * (1 - 1e-6):
        raise MeasurementError("the transistor loop ended before its stop time")
    v1 = transistor["out0"] - transistor["out180"]
    v2 = transistor["out90"] - transistor["out270"]
    transistor_loop = loop_figures(transistor["time"], v1, v2, LOOP_SETTLE, stop)
    return params, vctl_reg, f_est, model_loop, transistor_loop, sfdr


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model_bench: $SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(folder)
    running = []
    try:
        prepare(work)
        params, vctl_reg, f_est, model_loop, transistor_loop, sfdr = fits_and_loops(work, running)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    finally:
        for process, log in running:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()

    freq_err = 100 * abs(model_loop["freq_hz"] - transistor_loop["freq_hz"]) / transistor_loop["freq_hz"]
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "params": params, "vctl_reg": vctl_reg,
              "f_est_hz": f_est, "model": model_loop, "transistor": transistor_loop, "sfdr_dbc": sfdr,
              "freq_err_pct": freq_err}
    (work / "model_fit.json").write_text(json.dumps(record, indent=2, default=float) + "\n")

    figures = [("freq_err_pct", freq_err), ("sfdr_dbc", sfdr),
               ("model_freq_khz", model_loop["freq_hz"] / 1e3),
               ("transistor_freq_khz", transistor_loop["freq_hz"] / 1e3),
               ("model_amp_mv", model_loop["amp_v"] * 1e3),
               ("model_thd_pct", model_loop["thd_pct"])]
    if not all(math.isfinite(value) for _, value in figures):
        print("model_bench: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
