#!/usr/bin/env python3
"""Model chain at one corner, and as the lane bench the transistor lane on its codes.

usage: lane.py model|lane (or GAIT_LANE_BENCH=model|lane)
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas  # noqa: E402
import lanetiming  # noqa: E402
import marginmeas  # noqa: E402
import mismatch  # noqa: E402
import modelchain  # noqa: E402
import modeleye  # noqa: E402
import modelfiles  # noqa: E402
import slicer_trim  # noqa: E402
from laneanalysis import analyse_lane, clock_reference  # noqa: E402
from lanedeck import (EYE_FROM, EYE_TO, IDLE, LANE_VECTORS, PERIOD, SENT_FRAMES, STOP, UI, lane_deck,  # noqa: E402
                      transmit_timing)
from spice import (CPU_SECONDS, ROOT, WALL_SECONDS, BenchError, EchoProgress, SimulatedTime, announced,  # noqa: E402
                   environment, progress, run_ngspice, run_step)

MODES = ("model", "lane")

# the model's eye: encoder words for the long stream, and bits left out at its start
MODEL_WORDS = 100
MODEL_SKIP = 40

# each slicer's threshold on transistors at its trained trim, bracketed within the span and found in
# 0.19 mV steps; the span holds about four sigma of a slicer with 10 mV on every device
THRESHOLD_SPAN = 48e-3
THRESHOLD_STEPS = 9

# the lane deck's simulated time is printed every few nanoseconds while it runs
DECK_PROGRESS = 2e-9


def encoded_stream(env, words, name):
    out = env["folder"] / f"{name}.txt"
    result = run_step("encoder", ["bash", str(ROOT / "tb/encode_prbs7.sh"), str(out), str(words)], ROOT, 5)
    if result.returncode != 0:
        raise BenchError("encoder run failed: " + (result.stdout + result.stderr)[-400:])
    text = out.read_text().strip()
    if not re.fullmatch(r"[01]+", text) or len(text) != 40 * words:
        raise BenchError(f"encoder stream garbled: {len(text)} characters for {words} words")
    return np.array([int(c) for c in text], dtype=int)


def streams(env, mode):
    """The model's long stream and, for the lane, the stream of the transistor run."""
    with announced("encoder"):
        found = {"model": encoded_stream(env, MODEL_WORDS, "model_stream")}
        if mode == "lane":
            words = math.ceil((SENT_FRAMES - 1) * 8 / 40) + 1
            found["lane"] = np.concatenate([IDLE, encoded_stream(env, words, "encoded_prbs7")])
    return found


EYE_BENCHES = {}


def eye_bench(env):
    """The model's eye bench, built once a run."""
    folder = env["folder"] / "model_eye" / "build"
    if folder not in EYE_BENCHES:
        with announced("model eye build"):
            EYE_BENCHES[folder], _ = modeleye.build(folder, "model_eye_build")
    return EYE_BENCHES[folder]


def model_eye(env, params, bits, trained, name, neighbour_bit=0, paired=False):
    """The SystemVerilog model's decisions over the sampling sweep."""
    # the runs' CPU adds up under the step; its wall time is the sweep's, not the sum of its runs'
    binary = eye_bench(env)
    progress(f"model eye sweep {name} started, {modeleye.OFFSETS} runs on {bits.size} bits")
    records, cpu, wall = modeleye.sweep(binary, env["folder"] / "model_eye" / name, params, bits, trained,
                                        neighbour_bit, step=f"model_eye_{name}")
    progress(f"model eye sweep {name} ended, {cpu:.0f} CPU s, {wall:.0f} s wall")
    WALL_SECONDS[f"model_eye_{name}"] = wall
    return modeleye.model_decisions(records, bits, paired)


def model_figures(env, mode):
    """Fit, training and the model's margin over a long encoded stream."""
    # the encoder runs beside the fit, which is the longer of the two
    with ThreadPoolExecutor(max_workers=1) as pool:
        encoding = pool.submit(streams, env, mode)
        with announced("fit"):
            params = modelchain.run_fit(env, watch=EchoProgress())
        found = encoding.result()
    with announced("training"):
        training, up = modelchain.run_training(env, params)
        model, trained = modelchain.load(params, training, up)
        progress(f"training: link {'up' if trained['up'] else 'down'}, codes {trained['code_even']} and "
                 f"{trained['code_odd']}, trims {trained['trim_even']} and {trained['trim_odd']} (even, odd)")
    bits = found["model"]
    details = {
        "link_up": trained["up"],
        "training_status": trained["status"],
        "training_fault": trained["fault"],
        "code_even": trained["code_even"],
        "code_odd": trained["code_odd"],
        "trim_even": trained["trim_even"],
        "trim_odd": trained["trim_odd"],
        "mismatch_seed": mismatch.LANE_SEED,
    }
    for name in modelchain.SLICERS:
        details[f"residual_offset_{name}_mv"] = thresholds(model, trained)[name] * 1e3
    # main stops the lane bench on a link that is down, since the transistor lane has no codes
    if not trained["up"] and mode == "lane":
        return {}, details, model, trained, found, params

    # a link that is down is swept where its first pass centred last, and a closed eye there is its margin
    swept = trained
    if not trained["up"]:
        setting, reason = modelchain.pass_centre(trained)
        swept = dict(trained, **setting)
        details["margin_codes"] = (f"codes {setting['code_even']} and {setting['code_odd']}, trims {setting['trim_even']}"
                                   f" and {setting['trim_odd']}: {reason}")
    decisions = model_eye(env, params, bits, swept, "model", paired=not trained["up"])
    wanted = modeleye.slicer_bits(decisions, bits, MODEL_SKIP, bits.size - 8)
    openings = modeleye.model_openings(decisions, bits, wanted)
    result, worst = modeleye.margins(openings, model["delay"], swept, marginmeas.JITTER_RMS)
    figures = {"margin_ui": (result[worst]["width"] - result[worst]["step"]) / UI}
    if trained["up"]:
        figures["train_us"] = trained["train_ns"] * 1e-3
    details.update({
        "model_bits": sum(index.size for index in wanted.values()),
        "margin_slicer": worst,
        "margin_assumes": "the SystemVerilog model's own slicer decisions over the encoded PRBS7 stream,"
                          " neighbours from the fit's crosstalk tables, sampling swept over 1.5 UI in"
                          f" {modeleye.OFFSETS} steps, 0.5 ps rms Gaussian jitter on the decided opening, 1e-15",
        "model_eye_wall_s": WALL_SECONDS["model_eye_model"],
    })
    for name in modelchain.SLICERS:
        details[f"model_opening_{name}_ps"] = result[name]["opening"] * 1e12
        details[f"model_centre_{name}_ps"] = result[name]["centre"] * 1e12
        details[f"code_step_{name}_ps"] = result[name]["step"] * 1e12
    return figures, details, model, trained, found, params


def thresholds(model, trained):
    """The fit's threshold of each slicer against vb: its trip point at the trained trim plus its own offset."""
    return {name: model["trip"][name][trained[f"trim_{name}"]] + model["own_offset"][name] for name in modelchain.SLICERS}


def slicer_thresholds(env, trims):
    """Each slicer's trip point against vb at the given trims, on transistors with the lane's draws.

    The fit's offset trials (benches/slicer_trim.py) run with these trims in place of no trim.
    """
    folder = env["folder"] / "threshold"
    with announced("slicer thresholds"):
        cells = slicer_trim.lane_cells(env, folder, "benches/lane.py")
        levels = {name: slicer_trim.trim_level(trims[name]) for name in modelchain.SLICERS}
        count = [0]

        def decide(trial, shifts):
            count[0] += 1
            ones, _ = slicer_trim.run_trial(env, folder, cells, trial, shifts, f"trial_{count[0]:02d}")
            return ones

        found = slicer_trim.trip_points(decide, levels, THRESHOLD_SPAN, THRESHOLD_STEPS)
        progress("slicer thresholds: " + ", ".join(f"{name} {found[name] * 1e3:+.2f} mV" for name in modelchain.SLICERS)
                 + f" at trims {trims['even']} and {trims['odd']}, {count[0]} trials")
    return found


def lane_figures(env, model, trained, stream, params):
    """The transistor lane on the trained codes and trims, and the model against it."""
    setup = {
        "code_even": trained["code_even"],
        "code_odd": trained["code_odd"],
        "trim_even": trained["trim_even"],
        "trim_odd": trained["trim_odd"],
        "mean_pad": model["mean_pad"],
        "vb_shift": modelchain.vb_shift(model, trained),
        "data_phase": model["data_phase"],
        "tap_delay": model["tap_delay"],
    }
    deck = mismatch.lane_seeded(env, lane_deck(env, stream, setup))
    # the threshold trials run beside the deck, which sets the wall time
    with ThreadPoolExecutor(max_workers=1) as pool:
        measuring = pool.submit(slicer_thresholds, env, {name: setup[f"trim_{name}"] for name in modelchain.SLICERS})
        with announced("lane deck"):
            run_ngspice(env, "lane", deck, 110, watch=SimulatedTime("lane deck", STOP, DECK_PROGRESS))
        levels = measuring.result()
    progress("lane analysis started")
    data = lanemeas.read_wrdata(env["folder"] / "lane.txt", LANE_VECTORS)
    first_frame = transmit_timing(model["tap_delay"])["first_frame"]
    figures, details, found = analyse_lane(env, data, stream, model["aperture"], first_frame)

    # duty and skew at both far taps and the receive side's capture windows, printed as details only;
    # the lane run measures no requirement of the deserialiser's latches, so those keep their windows
    timing = lanetiming.lane_timing(data, env["vdd"], lanetiming.retime_required(params))
    details.update(lanetiming.figures(timing))
    details["deser_requirement"] = "none in the lane run, windows only"

    # sampling margin, model against transistors on the same bits, no jitter; each slicer's decisions
    # at its own clock edges, on the bits that the lane deck sends
    bits = stream[:SENT_FRAMES * 8]
    lane_decisions = modeleye.lane_decisions(data, bits, levels, model["aperture"], env["vdd"])
    measured, wanted = modeleye.lane_openings(lane_decisions, bits)
    shift, residue = modeleye.lane_neighbour_shift(data["time"], data["v(txpad)"], bits, model["data_phase"])
    binary = eye_bench(env)
    with announced("model neighbour check"):
        neighbour_bit, _ = modeleye.check_neighbours(binary, env["folder"] / "model_eye" / "neighbours", params, bits,
                                                     trained, shift)
    model_decisions = model_eye(env, params, bits, trained, "lane", neighbour_bit)
    modelled = modeleye.model_openings(model_decisions, bits, wanted)
    model_width = min(modelled[name]["opening"] for name in modelchain.SLICERS)
    lane_width = min(measured[name]["opening"] for name in modelchain.SLICERS)
    agreement, agreement_slicer, agreements = modeleye.agreement(modelled, measured)
    figures["margin_error_pct"] = agreement

    # each slicer's measured threshold at its trained trim against the data's mean at the slicer input
    signal_lane = data["v(xrx.in)"] - data["v(vb)"]
    error, worst_threshold, data_mean = lanemeas.threshold_error(data["time"], signal_lane, levels, EYE_FROM, EYE_TO)
    figures["threshold_error_mv"] = error * 1e3

    # sampling instants after the forwarded clock's crossing at the coupling output
    reference = clock_reference(data)
    lane_delays = {name: marginmeas.edge_delay(reference[name], found["clocks"][name], PERIOD) + model["aperture"]
                   for name in modelchain.SLICERS}
    model_delays = modelchain.sampling_delays(model, trained)
    error, worst, errors = marginmeas.sample_error(model_delays, lane_delays, PERIOD)
    figures["sample_error_ps"] = error * 1e12

    # launch: where the data crosses the bias after the same clock crossing, on the same bits, with the
    # model's slicer input from edge_train
    first, count = found["height"]["offset"], found["bits"]
    time, signal, start, stop = modelchain.model_eye(model, stream, first, count)
    lane_launch = (found["shape"]["centre_phase"] - UI / 2 - marginmeas.circular_mean(reference["even"], UI)) % UI
    model_centre = marginmeas.opening(time, signal, 0.0, UI, start, stop)["centre_phase"]
    model_launch = (model_centre - UI / 2 + model["launch"]["even"]) % UI
    figures["launch_error_ps"] = abs(marginmeas.wrap(model_launch - lane_launch, UI)) * 1e12

    # the neighbours' source phase beside the data pad's, both after the clock pad's crossings
    clock_pad = data["v(txpad_clk)"]
    clock_phase = marginmeas.circular_mean(
        lanemeas.crossings(data["time"], clock_pad, 0.5 * (clock_pad.max() + clock_pad.min())), UI)
    neighbour_phase = (model["data_phase"] - clock_phase) % UI
    data_pad_phase = marginmeas.launch_offset(data["time"], data["v(txpad)"], clock_pad, UI)

    details.update({
        "neighbour_after_clock_pad_ps": neighbour_phase * 1e12,
        "data_pad_after_clock_pad_ps": data_pad_phase * 1e12,
        "sampling_margin_model_ps": model_width * 1e12,
        "sampling_margin_lane_ps": lane_width * 1e12,
        "margin_error_slicer": agreement_slicer,
        # the row's figure before each slicer was held against its own, kept for one release
        "margin_error_worse_of_each_pct": modeleye.worse_of_each(modelled, measured),
        "sample_error_slicer": worst,
        "threshold_error_slicer": worst_threshold,
        "data_mean_mv": data_mean * 1e3,
        "launch_lane_ps": lane_launch * 1e12,
        "launch_model_ps": model_launch * 1e12,
        "neighbour_shift_bits": shift,
        "neighbour_residue_ps": residue * 1e12,
        "model_neighbour_bit": neighbour_bit,
        "margin_bits": sum(index.size for index in wanted.values()),
        "model_eye_lane_wall_s": WALL_SECONDS["model_eye_lane"],
    })
    fit_levels = thresholds(model, trained)
    for name in modelchain.SLICERS:
        details[f"threshold_lane_{name}_mv"] = levels[name] * 1e3
        details[f"threshold_fit_{name}_mv"] = fit_levels[name] * 1e3
        details[f"margin_error_{name}_pct"] = agreements[name]
        details[f"opening_model_{name}_ps"] = modelled[name]["opening"] * 1e12
        details[f"opening_lane_{name}_ps"] = measured[name]["opening"] * 1e12
        details[f"centre_model_{name}_ps"] = modelled[name]["centre"] * 1e12
        details[f"centre_lane_{name}_ps"] = measured[name]["centre"] * 1e12
        details[f"sample_model_{name}_ps"] = model_delays[name] * 1e12
        details[f"sample_lane_{name}_ps"] = lane_delays[name] * 1e12
        details[f"sample_error_{name}_ps"] = errors[name] * 1e12
    return figures, details


def print_cpu():
    for name, value in {**CPU_SECONDS, **modelchain.FIT_STEPS}.items():
        print(f"# cpu_seconds_{name}: {value:.0f}")


def main(argv):
    mode = argv[0] if argv else os.environ.get("GAIT_LANE_BENCH", "")
    if mode not in MODES or len(argv) > 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        env = environment()
        figures, details, model, trained, found, params = model_figures(env, mode)
        if mode == "lane" and not trained["up"]:
            raise BenchError(f"the logic did not bring the link up on the model (fault {trained['fault']:.0f}),"
                             " so there are no codes for the transistor lane")
        if mode == "lane":
            for name, value in figures.items():
                details[f"model_{name}"] = value
            figures, lane_details = lane_figures(env, model, trained, found["lane"], params)
            details.update(lane_details)
        progress("figures follow")
    except (BenchError, lanemeas.MeasureError, modelfiles.FileError, OSError, subprocess.SubprocessError) as error:
        print_cpu()
        print(f"{mode}: {error}", file=sys.stderr)
        return 1
    for name, value in details.items():
        print(f"# {name}: {value}")
    print_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    # the lane bench's fit and transistor deck set the wall time of a whole run, so the model
    # bench, which has no transistor deck, yields the cores to it
    if sys.argv[1:] == ["model"]:
        os.nice(10)
    sys.exit(main(sys.argv[1:]))
