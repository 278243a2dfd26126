#!/usr/bin/env python3
"""Duty and skew at the far taps and timing windows of the receive side's capture stages, from the lane deck's waveforms.

usage: lanetiming.py FOLDER [--deser POST_LOG]
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas  # noqa: E402
import modelfiles  # noqa: E402
from lanedeck import EYE_FROM, EYE_TO, PERIOD  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

# fewest cycles or capturing edges that a figure is taken over
LEAST_EDGES = 8

TAPS = {"rx": ("v(rx_tap)", "v(rx_tapb)"), "tx": ("v(tx_tap)", "v(tx_tapb)")}


def deser_stages(side):
    cell = f"v(xrx.xdeser_{side}."
    sample, word = cell + "sample)", cell + "word)"
    riseslave, fallalign = cell + "riseslave)", cell + "fallalign)"
    data = f"v(xrx.ret_{side})"
    return {
        f"{side}_rise": (data, sample, "rise"),
        f"{side}_fall": (data, sample, "fall"),
        f"{side}_first": (fallalign, word, "fall"),
        f"{side}_second": (riseslave, word, "fall"),
        f"{side}_third": (fallalign, word, "rise"),
        f"{side}_fourth": (riseslave, word, "rise"),
    }


# each capture stage: its input, its clock and the clock edge that captures
STAGES = {
    "retime": {
        "evenfirst": ("v(xrx.dec_even)", "v(xrx.xretime.oddclock)", "rise"),
        "evensecond": ("v(xrx.xretime.qfirst)", "v(xrx.ckr)", "rise"),
        "odd": ("v(xrx.dec_odd)", "v(xrx.ckr)", "rise"),
    },
    "deser": {**deser_stages("even"), **deser_stages("odd")},
}
FIRST_RANK = ("even_rise", "even_fall", "odd_rise", "odd_fall")

VECTORS = sorted({name for pair in TAPS.values() for name in pair}
                 | {name for group in STAGES.values() for stage in group.values() for name in stage[:2]})


def steady(edges, start, stop, what):
    """The edges inside the window, which must run through it without a missing cycle."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < LEAST_EDGES:
        raise MeasureError(f"{what}: {inside.size} edges in the window")
    spacing = np.median(np.diff(inside))
    if np.diff(inside).max() > 1.5 * spacing or inside[0] - start > 1.5 * spacing or stop - inside[-1] > 1.5 * spacing:
        raise MeasureError(f"{what} stops or skips a cycle in the window")
    return inside


# far taps

def high_times(rises, falls, start, stop):
    """Each rising crossing inside the window and the time high until the next falling one."""
    rises = steady(rises, start, stop, "a tap")
    following = np.searchsorted(falls, rises, side="right")
    if following[-1] >= falls.size:
        raise MeasureError("a tap does not fall after its last rise")
    high = falls[following] - rises
    if np.any(high >= PERIOD):
        raise MeasureError("a tap stays high for a whole period")
    return high


def nearest_offsets(starts, others, start, stop):
    """Each crossing in starts inside the window to the nearest crossing in others, signed."""
    starts = steady(starts, start, stop, "a tap")
    if others.size < 2:
        raise MeasureError("a tap pair's other phase does not switch")
    index = np.clip(np.searchsorted(others, starts), 1, others.size - 1)
    before = others[index - 1] - starts
    after = others[index] - starts
    offset = np.where(np.abs(before) <= np.abs(after), before, after)
    if np.any(np.abs(offset) >= PERIOD / 2):
        raise MeasureError("a tap pair is more than half a period apart")
    return offset


def tap_timing(time, tap, tapb, level, start=EYE_FROM, stop=EYE_TO):
    """Duty error and ck to ckb skew of a far tap pair, clk_dist's definitions taken cycle by cycle.

    Duty error is the larger distance of either phase's high time from half a period, skew the
    larger of rising tap to falling tapb and falling tap to rising tapb. Each is given for the worst
    cycle and for the window's mean high times and offsets.
    """
    rise, fall = (lanemeas.crossings(time, tap, level, edge) for edge in ("rise", "fall"))
    rise_b, fall_b = (lanemeas.crossings(time, tapb, level, edge) for edge in ("rise", "fall"))
    high = high_times(rise, fall, start, stop)
    high_b = high_times(rise_b, fall_b, start, stop)
    skew_rise = nearest_offsets(rise, fall_b, start, stop)
    skew_fall = nearest_offsets(fall, rise_b, start, stop)
    return {
        "duty_error": float(max(np.abs(high - PERIOD / 2).max(), np.abs(high_b - PERIOD / 2).max())),
        "duty_error_mean": float(max(abs(high.mean() - PERIOD / 2), abs(high_b.mean() - PERIOD / 2))),
        "skew": float(max(np.abs(skew_rise).max(), np.abs(skew_fall).max())),
        "skew_mean": float(max(abs(skew_rise.mean()), abs(skew_fall.mean()))),
        "high": float(high.mean()),
        "high_b": float(high_b.mean()),
        "cycles": int(min(high.size, high_b.size)),
    }


# capture stages

def capture_windows(time, data, clock, level, edge, start=EYE_FROM, stop=EYE_TO):
    """Least setup and hold windows of one capture stage over its capturing edges inside the window.

    Setup is the edge less the input's last crossing since the previous capturing edge, hold the
    input's first crossing before the next capturing edge less the edge. An edge with no input
    crossing on one side does not count on that side.
    """
    edges = lanemeas.crossings(time, clock, level, edge)
    steady(edges, start, stop, "the clock")
    changes = lanemeas.crossings(time, data, level)
    setups, holds = [], []
    for index in np.nonzero((edges >= start) & (edges <= stop))[0]:
        if index == 0 or index + 1 >= edges.size:
            continue
        at = edges[index]
        before = changes[(changes > edges[index - 1]) & (changes <= at)]
        after = changes[(changes > at) & (changes < edges[index + 1])]
        if before.size:
            setups.append((at - before[-1], at))
        if after.size:
            holds.append((after[0] - at, at))
    if len(setups) < LEAST_EDGES or len(holds) < LEAST_EDGES:
        raise MeasureError(f"{len(setups)} setup and {len(holds)} hold edges with an input change")
    setup = min(setups)
    hold = min(holds)
    return {"setup": setup[0], "setup_at": setup[1], "hold": hold[0], "hold_at": hold[1],
            "setup_edges": len(setups), "hold_edges": len(holds)}


def worst(values):
    """Name of the least value; the first named wins a tie."""
    if not values:
        raise MeasureError("nothing to pick the worst from")
    return min(values, key=lambda name: values[name])


def stage_timing(data, vdd, group, required=None, start=EYE_FROM, stop=EYE_TO):
    """Windows of every stage of a group, and slack where the stage's own setup and hold are given.

    required maps a stage to its (setup, hold) requirement; a stage without one has windows only.
    """
    required = required or {}
    stages = {}
    for stage, (node, clock, edge) in STAGES[group].items():
        for name in (node, clock):
            if name not in data:
                raise MeasureError(f"no vector {name}")
        try:
            found = capture_windows(data["time"], data[node], data[clock], vdd / 2, edge, start, stop)
        except MeasureError as error:
            raise MeasureError(f"{group} {stage}: {error}") from error
        if stage in required:
            setup, hold = required[stage]
            found["setup_slack"] = found["setup"] - setup
            found["hold_slack"] = found["hold"] - hold
        stages[stage] = found
    return stages


def summary(stages):
    """Least window of each side over the stages, and least slack over those with a requirement."""
    result = {}
    for side in ("setup", "hold"):
        name = worst({stage: found[side] for stage, found in stages.items()})
        result[f"{side}_window"] = (stages[name][side], name)
        slacks = {stage: found[f"{side}_slack"] for stage, found in stages.items() if f"{side}_slack" in found}
        if slacks:
            name = worst(slacks)
            result[f"{side}_slack"] = (slacks[name], name)
    return result


# requirements

def retime_required(params_path):
    """The fit's own setup and hold of the retime flip-flop, for each retime stage."""
    scalars, _, first = modelfiles.read_params(params_path)
    if "fit.py" not in first:
        raise modelfiles.FileError(f"{params_path}: first line does not name its generator")
    for name in ("flop_setup_ps", "flop_hold_ps"):
        if name not in scalars:
            raise modelfiles.FileError(f"{params_path}: no {name}")
    pair = (scalars["flop_setup_ps"] * 1e-12, scalars["flop_hold_ps"] * 1e-12)
    return {stage: pair for stage in STAGES["retime"]}


def deser_required(post_log):
    """The deser bench's setup and hold of the first-rank latches, for the lane's first-rank stages.

    The bench measures no requirement of the second rank, so those stages keep their windows only.
    """
    try:
        text = Path(post_log).read_text()
    except OSError as error:
        raise MeasureError(f"{post_log}: {error}") from error
    values = {}
    for name in ("setup_required_ps", "hold_required_ps"):
        found = re.findall(rf"^{name} = ({modelfiles.NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{post_log}: {len(found)} lines of {name}")
        values[name] = float(found[0]) * 1e-12
    pair = (values["setup_required_ps"], values["hold_required_ps"])
    return {stage: pair for stage in FIRST_RANK}


# the whole run

def lane_timing(data, vdd, retime, deser=None, start=EYE_FROM, stop=EYE_TO):
    """Tap figures and capture timing of a lane run; retime and deser as from retime_required and deser_required."""
    for name in VECTORS:
        if name not in data:
            raise MeasureError(f"no vector {name}")
    taps = {}
    for side, (tap, tapb) in TAPS.items():
        try:
            taps[side] = tap_timing(data["time"], data[tap], data[tapb], vdd / 2, start, stop)
        except MeasureError as error:
            raise MeasureError(f"{side} far tap: {error}") from error
    groups = {"retime": stage_timing(data, vdd, "retime", retime, start, stop),
              "deser": stage_timing(data, vdd, "deser", deser, start, stop)}
    return {"taps": taps, "stages": groups, "worst": {group: summary(stages) for group, stages in groups.items()}}


def figures(result):
    """Flat name and value pairs, times in ps."""
    lines = {}
    for side, found in result["taps"].items():
        for name in ("duty_error", "duty_error_mean", "skew", "skew_mean"):
            lines[f"{side}_tap_{name}_ps"] = round(found[name] * 1e12, 3)
    for group, found in result["worst"].items():
        for key, (value, stage) in found.items():
            lines[f"{group}_{key}_ps"] = round(value * 1e12, 3)
            lines[f"{group}_{key}_stage"] = stage
    for group, stages in result["stages"].items():
        for stage, found in stages.items():
            for key in ("setup", "hold"):
                lines[f"{group}_{stage}_{key}_window_ps"] = round(found[key] * 1e12, 3)
                if f"{key}_slack" in found:
                    lines[f"{group}_{stage}_{key}_slack_ps"] = round(found[f"{key}_slack"] * 1e12, 3)
    return lines


def folder_vdd(folder):
    """The supply of a run, from the corner header that signoff writes into its folder."""
    path = Path(folder) / "header.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    found = re.findall(rf"^\.param vdd\s*=\s*({modelfiles.NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines of .param vdd")
    vdd = float(found[0])
    if not 0.3 < vdd < 1.5:
        raise MeasureError(f"{path}: vdd of {vdd} V")
    return vdd


def folder_timing(folder, deser_log=None):
    """All figures of a lane run's folder: lane.txt, header.spice and the fit's params_<corner>.txt."""
    folder = Path(folder)
    vdd = folder_vdd(folder)
    params = sorted(folder.glob("params_*.txt"))
    if len(params) != 1:
        raise MeasureError(f"{folder}: {len(params)} parameter files of the fit")
    retime = retime_required(params[0])
    deser = deser_required(deser_log) if deser_log else None
    data = lanemeas.read_wrdata(folder / "lane.txt", VECTORS)
    return figures(lane_timing(data, vdd, retime, deser))


def main(argv):
    if len(argv) not in (1, 3) or (len(argv) == 3 and argv[1] != "--deser"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        found = folder_timing(argv[0], argv[2] if len(argv) == 3 else None)
    except (MeasureError, modelfiles.FileError) as error:
        print(f"lanetiming: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
