"""The model chain at one corner: fit from block simulations, then training on the model."""

import os
import re

import numpy as np

import lanemeas
import marginmeas
import modelfiles
from lanedeck import UI
from spice import ROOT, BenchError, run_step

FIT = ROOT / "model/fit.py"
TRAIN = ROOT / "tb/train_lane.sh"
TRAINING = "training.txt"

# parameter names of the fit, in ps, mV and V
APERTURE = "aperture_ps"
MEAN_PAD = "mean_pad_v"
TX_PHASE = "tx_phase_ps"
DATA_PHASE = "data_phase_ps"
TAP_DELAY = "tx_tap_delay_ps"
LAUNCH = {"even": "launch_even_ps", "odd": "launch_odd_ps"}
EDGE_LAUNCH = {(direction, parity): f"launch_{direction}_{parity}_ps" for direction, parity in marginmeas.KINDS}
DELAY = {"even": "delay_even_ps", "odd": "delay_odd_ps"}
TRIP = {"even": "trip_even_mv", "odd": "trip_odd_mv"}
OWN_OFFSET = {"even": "offset_even_mv", "odd": "offset_odd_mv"}
EDGE = {"rise": "edge_rise_mv", "fall": "edge_fall_mv"}
EDGE_STEP = "edge_step_ps"
EDGE_START = "edge_start_ps"
COUPLING_TAU = "coupling_tau_ns"
VB_PER_TRIP = "vb_per_trip"

SLICERS = ("even", "odd")
FIT_STEPS = {}


def run_fit(env, watch=None):
    out = env["folder"] / f"params_{env['corner']}.txt"
    if out.exists():
        out.unlink()
    result = run_step("fit", ["python3", str(FIT)], ROOT, 90, env=dict(os.environ), watch=watch)
    (env["folder"] / "fit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"fit failed (exit {result.returncode}), see {env['folder'] / 'fit.log'}")
    if not out.exists():
        raise BenchError(f"fit wrote no {out}")
    # the fit's own steps, kept apart under the fit's name
    for name, value in re.findall(r"^# cpu_seconds_(\w+): ([0-9.]+)$", result.stdout, re.M):
        if name != "total":
            FIT_STEPS[f"fit_{name}"] = float(value)
    return out


# train_lane.sh's exit code for a harness run that ended with the link reported down
LINK_DOWN = 3


def run_training(env, params):
    """The harness's result file, and whether the logic brought the link up."""
    folder = env["folder"] / "train"
    out = folder / TRAINING
    if out.exists():
        out.unlink()
    result = run_step("train", ["bash", str(TRAIN), str(folder), str(params)], ROOT, 30)
    (env["folder"] / "train.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, LINK_DOWN):
        raise BenchError(f"training harness failed (exit {result.returncode}), see {env['folder'] / 'train.log'}")
    if not out.exists():
        raise BenchError(f"training harness wrote no {out}")
    return out, result.returncode == 0


def read_model(params_path):
    """The fit's figures in seconds and volts, each one present."""
    scalars, tables, first = modelfiles.read_params(params_path)
    if "fit.py" not in first:
        raise modelfiles.FileError(f"{params_path}: first line does not name its generator")
    for name in (APERTURE, MEAN_PAD, TX_PHASE, DATA_PHASE, TAP_DELAY, *LAUNCH.values(), *EDGE_LAUNCH.values(),
                 *OWN_OFFSET.values(), EDGE_STEP, EDGE_START, COUPLING_TAU, VB_PER_TRIP):
        if name not in scalars:
            raise modelfiles.FileError(f"{params_path}: no {name}")
    for name in (*DELAY.values(), *TRIP.values(), *EDGE.values()):
        if name not in tables:
            raise modelfiles.FileError(f"{params_path}: no table {name}")
    return {
        "aperture": scalars[APERTURE] * 1e-12,
        "mean_pad": scalars[MEAN_PAD],
        "vb_per_trip": scalars[VB_PER_TRIP],
        "tx_phase": scalars[TX_PHASE] * 1e-12,
        "data_phase": scalars[DATA_PHASE] * 1e-12,
        "tap_delay": scalars[TAP_DELAY] * 1e-12,
        "launch": {name: scalars[LAUNCH[name]] * 1e-12 for name in SLICERS},
        "edges": {direction: tables[name] * 1e-3 for direction, name in EDGE.items()},
        "edge_launch": {kind: scalars[name] * 1e-12 for kind, name in EDGE_LAUNCH.items()},
        "edge_step": scalars[EDGE_STEP] * 1e-12,
        "edge_start": scalars[EDGE_START] * 1e-12,
        "coupling_tau": scalars[COUPLING_TAU] * 1e-9,
        "delay": {name: tables[DELAY[name]] * 1e-12 for name in SLICERS},
        "trip": {name: tables[TRIP[name]] * 1e-3 for name in SLICERS},
        "own_offset": {name: scalars[OWN_OFFSET[name]] * 1e-3 for name in SLICERS},
    }


def load(params_path, training_path, up=True):
    """The fit's figures and the trained codes and trims, checked for range.

    A link reported down carries the codes and trims where the logic left them, and no training time.
    """
    model = read_model(params_path)
    values, rows = modelfiles.read_training(training_path)
    trained = {"rows": rows, "status": values.get("status"), "up": up, "fault": values.get("fault")}
    for name in SLICERS:
        trained[f"code_{name}"] = modelfiles.integer(values, f"code_{name}", 0, model["delay"][name].size - 1)
        trained[f"trim_{name}"] = modelfiles.integer(values, f"trim_{name}", 0, model["trip"][name].size - 1)
        if f"sample_{name}_ps" in values:
            trained[f"sample_{name}"] = float(values[f"sample_{name}_ps"]) * 1e-12
    # the centre that the first pass picked last, recorded for a link that does not come up
    centre = [f"centre_{kind}_{name}" for kind in ("code", "trim") for name in SLICERS]
    if any(name in values for name in centre):
        trained["centre"] = {}
        for name in SLICERS:
            trained["centre"][f"code_{name}"] = modelfiles.integer(values, f"centre_code_{name}", 0,
                                                                   model["delay"][name].size - 1)
            trained["centre"][f"trim_{name}"] = modelfiles.integer(values, f"centre_trim_{name}", 0,
                                                                   model["trip"][name].size - 1)
    if not up:
        if not isinstance(trained["fault"], float) or trained["fault"] < 1:
            raise modelfiles.FileError(f"{training_path}: link down with no fault code")
        return model, trained
    if "train_ns" not in values or isinstance(values["train_ns"], str) or values["train_ns"] <= 0:
        raise modelfiles.FileError(f"{training_path}: no training time")
    trained["train_ns"] = float(values["train_ns"])
    return model, trained


def pass_centre(trained):
    """Codes and trims at which the model eye of a link reported down is swept, and the reason for them.

    The codes where the harness stopped lie wherever the logic's last pass had moved them, and the
    trims may be those of a calibration under way, so the eye is swept at the centre that the
    logic's first pass picked last, with the trims of that attempt, as the harness records them.
    A link whose first pass never picked a centre has no sampling point, and that fails.
    """
    step, fault = (f"{value:.0f}" if isinstance(value, float) else str(value) for value in (trained["status"], trained["fault"]))
    if "centre" not in trained:
        raise BenchError(f"the link is down (step {step}, fault {fault}) and the logic's first pass picked no centre,"
                         " so the model's eye has no sampling point for the margin")
    reason = (f"the link is down (step {step}, fault {fault}), so the eye is swept at the centre that the logic's"
              " first pass picked last, with that attempt's trims")
    return dict(trained["centre"]), reason


def vb_shift(model, trained):
    """Settled move of vb, in volts, from both slicers' trim currents at the trained trims.

    Each trim current moves vb in proportion to its own trip shift from no current (trim 0),
    as the model's bias equation has it.
    """
    shift = sum(model["trip"][name][trained[f"trim_{name}"]] - model["trip"][name][0] for name in SLICERS)
    return model["vb_per_trip"] * shift


def sampling_delays(model, trained):
    """The model's delay from the clock pad's crossing to each slicer's sampling instant."""
    delays = {}
    for name in SLICERS:
        if f"sample_{name}" in trained:
            delays[name] = trained[f"sample_{name}"]
        else:
            delays[name] = model["delay"][name][trained[f"code_{name}"]] + model["aperture"]
    return delays


def model_eye(model, bits, first, count):
    """The model's slicer input over bits first to first + count, with the window in time.

    Time zero is the even launch, the mean crossing of transitions into even bits, at the first
    bit's boundary. Each kind of transition leaves at its own launch, so the model's duty error
    and its rise and fall asymmetry are kept.
    """
    even = model["launch"]["even"]
    launches = {}
    for (direction, parity), launch in model["edge_launch"].items():
        launches[(direction, parity)] = launch - even - (UI if parity == "odd" else 0.0)
    time, signal = marginmeas.edge_train(bits, model["edges"], model["edge_step"], UI, launches,
                                         start=model["edge_start"], tau=model["coupling_tau"])
    start = first * UI
    stop = (first + count) * UI
    if stop + UI / 2 > time[-1]:
        raise lanemeas.MeasureError(f"the model's stream holds {bits.size} bits, fewer than {first + count}")
    return time, signal, start, stop


def margins(model, trained, time, signal, start, stop, sigma, bits):
    """Bathtub width at each slicer's trip point, less its code step; the narrower slicer.

    bits are the stream's bits of the window, one a unit interval from start; the opening
    counts only phases at which every one of them is decided right.
    """
    result = {}
    for name in SLICERS:
        threshold = model["trip"][name][trained[f"trim_{name}"]] + model["own_offset"][name]
        found = marginmeas.decided_opening(time, signal, threshold, UI, start, stop, bits)
        step = marginmeas.code_step(model["delay"][name], trained[f"code_{name}"])
        width = marginmeas.bathtub_width(found["opening"], sigma)
        result[name] = {"opening": found["opening"], "width": width, "step": step, "threshold": threshold}
    worst = min(SLICERS, key=lambda name: result[name]["width"] - result[name]["step"])
    return result, worst
