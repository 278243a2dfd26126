#!/usr/bin/env python3
"""The wires-doubled study: the lane and the clock trunk at every corner with clkwire 1 and 2.

usage: wires.py LANE_ROOT CLK_DIST_ROOT SUPPLY_ROOT TABLE.md FIGURE_FOLDER "run named in the captions"

LANE_ROOT holds the lane bench's folders CORNER_clkwire_1.0 and CORNER_clkwire_2.0 as
`signoff sim signoff/gait.toml lane --corner typical,slow,fast --at clkwire=1,2` leaves
them, CLK_DIST_ROOT the clk_dist bench's folders of the same command, and SUPPLY_ROOT the
supply bench's folders CORNER as `make supply` leaves them. A run that
printed no figures is entered as failed with its last error line, and the script then
exits 1 after writing everything else.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas  # noqa: E402
import lanetiming  # noqa: E402
import marginmeas  # noqa: E402
import supplymeas  # noqa: E402
from lanedeck import UI  # noqa: E402

CORNERS = ("typical", "slow", "fast")
WIRES = (1, 2)
SLICERS = ("even", "odd")
# the margin row's floor
MARGIN_FLOOR = 0.25
# sampling-edge jitter added to the 0.5 ps rms that the margin assumes, in quadrature
ADDED_JITTER = np.arange(0.0, 3.0001, 0.25) * 1e-12

DETAIL = re.compile(r"^# (\w+): (.*?)[ \t]*$", re.M)
FAILURE = re.compile(r"(error|failed|stopped|no operating point|too few|timestep too small|traceback)", re.I)

# label, unit, where it is read, name, digits
LANE_ROWS = (
    ("bit errors", "bits", "figure", "bit_errors", 0),
    ("bits compared", "bits", "figure", "bits_compared", 0),
    ("eye height", "mV", "figure", "eye_height_mv", 1),
    ("eye width", "UI", "figure", "eye_width_ui", 3),
    ("centring, worse slicer", "ps", "figure", "centre_error_ps", 2),
    ("model margin at 1e-15", "UI", "detail", "model_margin_ui", 3),
    ("model opening, even", "ps", "detail", "model_opening_even_ps", 1),
    ("model opening, odd", "ps", "detail", "model_opening_odd_ps", 1),
    ("transistor sampling opening", "ps", "detail", "sampling_margin_lane_ps", 1),
    ("model agreement", "%", "figure", "margin_error_pct", 1),
    ("sample error", "ps", "figure", "sample_error_ps", 2),
    ("threshold error", "mV", "figure", "threshold_error_mv", 2),
    ("launch error", "ps", "figure", "launch_error_ps", 2),
    ("baseline wander", "mV", "figure", "wander_mv", 2),
    ("trained code, even", "code", "detail", "code_even", 0),
    ("trained code, odd", "code", "detail", "code_odd", 0),
    ("code step at the trained code, even", "ps", "detail", "code_step_even_ps", 3),
    ("code step at the trained code, odd", "ps", "detail", "code_step_odd_ps", 3),
    ("trained trim, even", "code", "detail", "trim_even", 0),
    ("trained trim, odd", "code", "detail", "trim_odd", 0),
    ("training time", "us", "detail", "model_train_us", 2),
    ("energy", "pJ/bit", "figure", "energy_pj_per_bit", 4),
    ("energy, delay lines", "pJ/bit", "detail", "energy_delay_lines_pj_per_bit", 4),
    ("energy, clock share", "pJ/bit", "detail", "energy_clock_pj_per_bit", 4),
)

TIMING_ROWS = (
    ("receive far tap, duty error of the mean cycle", "ps", "rx_tap_duty_error_mean_ps", 2),
    ("receive far tap, duty error of the worst cycle", "ps", "rx_tap_duty_error_ps", 2),
    ("receive far tap, ck to ckb skew of the mean cycle", "ps", "rx_tap_skew_mean_ps", 2),
    ("receive far tap, ck to ckb skew of the worst cycle", "ps", "rx_tap_skew_ps", 2),
    ("transmit far tap, duty error of the mean cycle", "ps", "tx_tap_duty_error_mean_ps", 2),
    ("transmit far tap, duty error of the worst cycle", "ps", "tx_tap_duty_error_ps", 2),
    ("transmit far tap, ck to ckb skew of the mean cycle", "ps", "tx_tap_skew_mean_ps", 2),
    ("transmit far tap, ck to ckb skew of the worst cycle", "ps", "tx_tap_skew_ps", 2),
    ("retime, least setup slack", "ps", "retime_setup_slack_ps", 1),
    ("retime, least hold slack", "ps", "retime_hold_slack_ps", 1),
    ("deserialisers, least setup window", "ps", "deser_setup_window_ps", 1),
    ("deserialisers, least hold window", "ps", "deser_hold_window_ps", 1),
)

CLK_DIST_ROWS = (
    ("trunk bench, receive duty error at the last tap", "ps", "rx_duty_error_ps", 3),
    ("trunk bench, receive skew at the last tap", "ps", "rx_skew_ps", 3),
    ("trunk bench, transmit duty error at the last tap", "ps", "tx_duty_error_ps", 3),
    ("trunk bench, transmit skew at the last tap", "ps", "tx_skew_ps", 3),
)


def read_log(path):
    """The figures ('name = value') and details ('# name: value') that a command bench printed."""
    path = Path(path)
    if not path.is_file():
        raise lanemeas.MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    try:
        figures = supplymeas.read_figures(text)
    except lanemeas.MeasureError as error:
        raise lanemeas.MeasureError(f"{path}: {error}") from None
    return figures, dict(DETAIL.findall(text))


def failure_line(path):
    """The last line of a log that reads as an error, or its last line."""
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        return "empty log"
    for line in reversed(lines):
        if FAILURE.search(line):
            return line
    return lines[-1]


def folder(root, corner, clkwire):
    return Path(root) / f"{corner}_clkwire_{float(clkwire):.1f}"


def lane_run(root, corner, clkwire):
    """One lane run's figures, or its failure."""
    where = folder(root, corner, clkwire)
    log = where / "command.log"
    if not log.is_file():
        return {"failed": f"no log in {where}"}
    figures, details = read_log(log)
    if "bit_errors" not in figures:
        return {"failed": failure_line(log)}
    values = {}
    for _, _, kind, name, _ in LANE_ROWS:
        source = figures if kind == "figure" else details
        if name not in source:
            raise lanemeas.MeasureError(f"{log}: no {name}")
        values[name] = float(source[name])
    values.update(lanetiming.folder_timing(where))
    return values


def clk_dist_run(root, corner, clkwire):
    where = folder(root, corner, clkwire) / "run.log"
    if not where.is_file():
        return {"failed": f"no log at {where}"}
    figures, _ = read_log(where)
    missing = [name for _, _, name, _ in CLK_DIST_ROWS if name not in figures]
    if missing:
        return {"failed": failure_line(where)}
    return figures


def margin_with_jitter(openings, steps, added):
    """The model's margin in UI with sampling-edge jitter added to the assumed 0.5 ps rms.

    Each slicer's decided opening is taken through the same bathtub at the wider sigma, less
    its code step, and the worse slicer gives the margin, as the lane bench does at 0.5 ps.
    """
    if set(openings) != set(SLICERS) or set(steps) != set(SLICERS):
        raise lanemeas.MeasureError("margin needs both slicers' openings and steps")
    if added < 0:
        raise lanemeas.MeasureError("negative added jitter")
    sigma = math.hypot(marginmeas.JITTER_RMS, added)
    return min(marginmeas.bathtub_width(openings[name], sigma) - steps[name] for name in SLICERS) / UI


def jitter_scan(values):
    openings = {name: values[f"model_opening_{name}_ps"] * 1e-12 for name in SLICERS}
    steps = {name: values[f"code_step_{name}_ps"] * 1e-12 for name in SLICERS}
    return [margin_with_jitter(openings, steps, added) for added in ADDED_JITTER]


def supply_run(root, corner):
    """Worst ps per mV of each die at a corner, from the supply bench."""
    where = Path(root) / corner / "command.log"
    figures, _ = read_log(where)
    found = {}
    for die in ("rx", "tx"):
        name = f"{die}_worst_ps_mv"
        if name not in figures or not math.isfinite(figures[name]) or figures[name] == 0:
            raise lanemeas.MeasureError(f"{where}: no {name}")
        found[die] = figures[name]
    return found


def noise_for_margin(values, sensitivity, floor=MARGIN_FLOOR):
    """rms supply noise on both dies, independent and equal, at which the model's margin falls to floor.

    The noise moves the sampling edge by its rms times the root sum of squares of both dies'
    worst ps per mV, added to the assumed jitter in quadrature.
    """
    openings = {name: values[f"model_opening_{name}_ps"] * 1e-12 for name in SLICERS}
    steps = {name: values[f"code_step_{name}_ps"] * 1e-12 for name in SLICERS}
    slope = math.hypot(sensitivity["rx"], sensitivity["tx"]) * 1e-12
    if margin_with_jitter(openings, steps, 0.0) < floor:
        return 0.0
    low, high = 0.0, 1e-9
    if margin_with_jitter(openings, steps, high) >= floor:
        raise lanemeas.MeasureError("margin holds beyond 1 ns of jitter")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if margin_with_jitter(openings, steps, middle) >= floor:
            low = middle
        else:
            high = middle
    return low / slope


def cell(value, digits):
    if value is None:
        return "failed"
    return f"{value:.{digits}f}"


def table(lanes, trunks, timing_rows):
    head = ["Figure", "Unit"]
    for corner in CORNERS:
        head += [f"{corner}, 1", f"{corner}, 2", f"{corner}, change"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]

    def row(label, unit, digits, get):
        cells = [label, unit]
        for corner in CORNERS:
            pair = [get(corner, clkwire) for clkwire in WIRES]
            cells += [cell(value, digits) for value in pair]
            cells.append(cell(pair[1] - pair[0], digits) if None not in pair else "")
        lines.append("| " + " | ".join(cells) + " |")

    def lane_value(name):
        return lambda corner, clkwire: lanes[corner, clkwire].get(name)

    def trunk_value(name):
        return lambda corner, clkwire: trunks[corner, clkwire].get(name)

    for label, unit, _, name, digits in LANE_ROWS:
        row(label, unit, digits, lane_value(name))
    for label, unit, name, digits in timing_rows:
        row(label, unit, digits, lane_value(name))
    for label, unit, name, digits in CLK_DIST_ROWS:
        row(label, unit, digits, trunk_value(name))
    return "\n".join(lines) + "\n"


def jitter_table(scans):
    head = ["Added jitter (ps rms)"] + [f"{corner}, {clkwire}" for corner in CORNERS for clkwire in WIRES]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for index, added in enumerate(ADDED_JITTER):
        cells = [f"{added * 1e12:.2f}"]
        for corner in CORNERS:
            for clkwire in WIRES:
                scan = scans.get((corner, clkwire))
                cells.append("failed" if scan is None else f"{scan[index]:.3f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def noise_table(lanes, supplies):
    """Noise at the margin's floor with clkwire 1, where the supply bench measured the sensitivities."""
    head = ["Corner", "Receive (ps/mV)", "Transmit (ps/mV)", f"Noise on each die at {MARGIN_FLOOR} UI (mV rms)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner in CORNERS:
        values = lanes[corner, 1]
        noise = "failed" if "failed" in values else f"{noise_for_margin(values, supplies[corner]):.2f}"
        lines.append(f"| {corner} | {supplies[corner]['rx']:.3f} | {supplies[corner]['tx']:.3f} | {noise} |")
    return "\n".join(lines) + "\n"


def plot_margin(lanes, out, caption):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=90)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        for index, (name, label) in enumerate((("model_margin_ui", "model margin at 1e-15 (UI)"),
                                               ("eye_width_ui", "transistor eye width (UI)"))):
            points = [(clkwire, lanes[corner, clkwire].get(name)) for clkwire in WIRES]
            points = [(x, y) for x, y in points if y is not None]
            if points:
                axes[index].plot(*zip(*points), marker="o", color=colour, label=corner)
            axes[index].set_ylabel(label)
    for axis in axes:
        axis.set_xlabel("clkwire")
        axis.set_xticks(WIRES)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(caption, fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_jitter(scans, supplies, out, caption):
    figure, (jitter, noise) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=90)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        slope = math.hypot(supplies[corner]["rx"], supplies[corner]["tx"])
        for clkwire, style in zip(WIRES, ("-", "--")):
            scan = scans.get((corner, clkwire))
            if scan is None:
                continue
            jitter.plot(ADDED_JITTER * 1e12, scan, style, color=colour, label=f"{corner}, clkwire {clkwire}")
            if clkwire == 1:
                noise.plot(ADDED_JITTER * 1e12 / slope, scan, style, color=colour, label=corner)
    for axis in (jitter, noise):
        axis.axhline(MARGIN_FLOOR, color="black", linewidth=0.6)
        axis.set_ylabel("model margin at 1e-15 (UI)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6)
    jitter.set_xlabel("added sampling-edge jitter (ps rms)")
    noise.set_xlabel("supply noise on each die, clkwire 1 (mV rms)")
    figure.suptitle(caption, fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    if len(sys.argv) != 7:
        print(__doc__, file=sys.stderr)
        return 2
    lane_root, clk_dist_root, supply_root, out, figures, caption = sys.argv[1:]
    supplies = {corner: supply_run(supply_root, corner) for corner in CORNERS}
    lanes = {(corner, clkwire): lane_run(lane_root, corner, clkwire) for corner in CORNERS for clkwire in WIRES}
    trunks = {(corner, clkwire): clk_dist_run(clk_dist_root, corner, clkwire) for corner in CORNERS for clkwire in WIRES}
    scans = {key: jitter_scan(values) for key, values in lanes.items() if "failed" not in values}

    text = table(lanes, trunks, TIMING_ROWS)
    failures = [f"- {corner}, clkwire {clkwire}, {kind}: {runs[corner, clkwire]['failed']}"
                for kind, runs in (("lane", lanes), ("clk_dist", trunks))
                for corner in CORNERS for clkwire in WIRES if "failed" in runs[corner, clkwire]]
    text += "\n" + jitter_table(scans)
    text += "\n" + noise_table(lanes, supplies)
    if failures:
        text += "\nFailed runs:\n\n" + "\n".join(failures) + "\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(text)

    figures = Path(figures)
    figures.mkdir(parents=True, exist_ok=True)
    plot_margin(lanes, figures / "wires_margin.png", caption)
    plot_jitter(scans, supplies, figures / "margin_jitter.png", caption)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
