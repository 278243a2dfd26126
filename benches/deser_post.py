#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas  # noqa: E402

UNIT_INTERVAL = 125e-12
SETTLE = 1.5e-9
WORD = 4
RUNS = {"nominal": (30e-12, 30e-12), "ends": (10e-12, 70e-12)}
STOP = {"nominal": 6.7e-9, "ends": 6.7e-9, "margin": 9.1e-9}
MARGIN_START = 12
MARGIN_STEP = 1e-12
LATE_BASE = 70e-12
EARLY_BASE = 10e-12
OUTPUTS = [f"v(q{stream}{index})" for stream in "eo" for index in range(WORD)]
COLUMNS = ["time", "v(vdd)", "i(vsupply)", "v(ckr)", "v(ck4)", "v(ck4b)", "v(ck2)", "v(ck2b)",
           "v(even)", "v(odd)"] + OUTPUTS + [
           f"v(x{name}.{node})" for name in ("even", "odd")
           for node in ("sample", "word", "riseslave", "fallalign")]


def load(path, stop=None):
    path = Path(path)
    with path.open() as handle:
        names = handle.readline().split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if stop is not None and data[-1, 0] < stop - 1e-12:
        raise ValueError(f"{path}: run ends at {data[-1, 0]:.3e} s, cut short")
    return {name: data[:, names.index(name)] for name in COLUMNS}


def crossings(time, value, level, rising):
    return lanemeas.crossings(time, value, level, "rise" if rising else "fall")


def level_of(wave):
    return 0.5 * float(np.median(wave["v(vdd)"]))


def bits(wave, node, offsets):
    """bit launched on each ckr rising edge, read in the middle of its interval"""
    half = level_of(wave)
    edges = crossings(wave["time"], wave["v(ckr)"], half, True)
    result = []
    for k, edge in enumerate(edges):
        offset = offsets(k)
        at = edge + offset + UNIT_INTERVAL / 2
        if at >= wave["time"][-1]:
            break
        result.append((int(np.interp(at, wave["time"], wave[node]) > half), edge + offset, edge))
    return result


def words(wave):
    """each word is read on a ck2 falling edge and holds the bits of ckr edges j-4 .. j-1,
    where j is the last ckr rising edge before the ckr falling edge that raised ck2"""
    half = level_of(wave)
    time = wave["time"]
    rises = crossings(time, wave["v(ckr)"], half, True)
    falls = crossings(time, wave["v(ckr)"], half, False)
    word_rises = crossings(time, wave["v(ck2)"], half, True)
    word_falls = crossings(time, wave["v(ck2)"], half, False)
    result = []
    for read in word_falls[word_falls > SETTLE]:
        before = word_rises[word_rises < read]
        if before.size == 0:
            continue
        trigger = falls[falls < before[-1]]
        if trigger.size == 0:
            continue
        j = int(np.sum(rises < trigger[-1])) - 1
        values = {name: int(np.interp(read, time, wave[name]) > half) for name in OUTPUTS}
        result.append((j, values))
    return result


def compare(wave, offsets_even, offsets_odd):
    """per stream, a dict of bit index to True when the word carried it right"""
    checked = {}
    for stream, node, offsets in (("e", "v(even)", offsets_even), ("o", "v(odd)", offsets_odd)):
        sent = bits(wave, node, offsets)
        seen = {}
        for j, values in words(wave):
            for index in range(WORD):
                k = j - WORD + index
                if 0 <= k < len(sent):
                    seen[k] = values[f"v(q{stream}{index})"] == sent[k][0]
        if not seen:
            raise ValueError(f"no word of stream {stream} could be checked")
        checked[stream] = (seen, sent)
    return checked


def sweep_offset(base, sign):
    return lambda k: base + sign * MARGIN_STEP * max(0, k - MARGIN_START)


def first_failure(seen):
    swept = sorted(k for k in seen if k >= MARGIN_START)
    if not swept or swept[0] != MARGIN_START:
        raise ValueError("margin run has no checked bit where the sweep starts")
    for k in swept:
        if not seen[k]:
            return k
    return None


def stage_margins(wave, name):
    """setup and hold of the second rank, data from the first rank against both word edges"""
    half = level_of(wave)
    time = wave["time"]
    clock = wave[f"v(x{name}.word)"]
    edges = np.sort(np.concatenate([crossings(time, clock, half, True),
                                    crossings(time, clock, half, False)]))
    edges = edges[edges > SETTLE]
    data = np.sort(np.concatenate([
        crossings(time, wave[f"v(x{name}.{node})"], half, rising)
        for node in ("riseslave", "fallalign") for rising in (True, False)]))
    setup, hold = [], []
    for edge in edges:
        earlier = data[data <= edge]
        later = data[data > edge]
        if earlier.size:
            setup.append(edge - earlier[-1])
        if later.size:
            hold.append(later[0] - edge)
    if not setup or not hold:
        raise ValueError(f"no data edge near the word clock of {name}")
    return min(setup), min(hold)


def sample_edges(wave, name):
    half = level_of(wave)
    time = wave["time"]
    node = wave[f"v(x{name}.sample)"]
    return np.sort(np.concatenate([crossings(time, node, half, True),
                                   crossings(time, node, half, False)]))


def capture_edge(edges, launch):
    """the first-rank latches take a bit on the first sampling edge after the ckr falling edge that follows its launch"""
    later = edges[edges > launch + UNIT_INTERVAL / 2]
    if later.size == 0:
        raise ValueError("no sampling edge after a swept bit")
    return later[0]


def divider_delay(wave):
    half = level_of(wave)
    time = wave["time"]
    falls = crossings(time, wave["v(ckr)"], half, False)
    worst = None
    for node in ("v(ck4)", "v(ck4b)", "v(ck2)", "v(ck2b)"):
        for rising in (True, False):
            for edge in crossings(time, wave[node], half, rising):
                if edge < SETTLE:
                    continue
                delay = edge - falls[falls < edge][-1]
                worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise ValueError("divider outputs never switch")
    return worst


def power(wave):
    time = wave["time"]
    periods = int((time[-1] - SETTLE) / (WORD * UNIT_INTERVAL))
    if periods < 1:
        raise ValueError("run too short for power")
    stop = SETTLE + periods * WORD * UNIT_INTERVAL
    grid = np.linspace(SETTLE, stop, 20001)
    drawn = -np.interp(grid, time, wave["i(vsupply)"]) * np.interp(grid, time, wave["v(vdd)"])
    return float(np.trapezoid(drawn, grid) / (stop - SETTLE))


def analyse(folder):
    """setup slack of the first rank is the largest extra delay of d beyond the 70 ps case, and hold slack
    the largest advance beyond the 10 ps case, that still give the right bits (1 ps steps); that is the margin
    at the worst first-rank latch less the setup or hold it needs, which is printed against its sampling
    clock. The second rank is its measured margin less the same requirement."""
    folder = Path(folder)
    figures = {}
    errors = compared = 0
    stage2_setup, stage2_hold = [], []
    for run, (even_offset, odd_offset) in RUNS.items():
        wave = load(folder / f"deser_{run}.data", STOP[run])
        checked = compare(wave, lambda k, o=even_offset: o, lambda k, o=odd_offset: o)
        for seen, _ in checked.values():
            errors += sum(1 for ok in seen.values() if not ok)
            compared += len(seen)
        for name in ("even", "odd"):
            setup, hold = stage_margins(wave, name)
            stage2_setup.append(setup)
            stage2_hold.append(hold)
        if run == "nominal":
            figures["div_cq_ps"] = divider_delay(wave) * 1e12
            figures["deser_power_uw"] = power(wave) * 1e6

    wave = load(folder / "deser_margin.data", STOP["margin"])
    late = sweep_offset(LATE_BASE, 1)
    early = sweep_offset(EARLY_BASE, -1)
    checked = compare(wave, late, early)
    seen, sent = checked["e"]
    fail = first_failure(seen)
    if fail is None:
        last = max(k for k in seen if k >= MARGIN_START)
        print(f"note: no setup failure within the sweep, slack is at least the swept {(late(last) - LATE_BASE) * 1e12:.0f} ps")
    else:
        last = fail - 1
    setup_slack = late(last) - LATE_BASE if fail != MARGIN_START else -MARGIN_STEP
    edges = sample_edges(wave, "even")
    leading = sent[last][1]
    setup_required = capture_edge(edges, sent[last][2]) - leading

    seen, sent = checked["o"]
    fail = first_failure(seen)
    if fail is None:
        fail = max(k for k in seen if k >= MARGIN_START)
        print(f"note: no hold failure within the sweep, slack is at least the swept {(EARLY_BASE - early(fail)) * 1e12:.0f} ps")
    hold_slack = EARLY_BASE - early(fail) if fail != MARGIN_START else -MARGIN_STEP
    edges = sample_edges(wave, "odd")
    hold_required = sent[fail][1] - capture_edge(edges, sent[fail - 1][2])

    figures["deser_errors"] = errors
    figures["deser_bits"] = compared
    figures["setup_slack_ps"] = min(setup_slack, min(stage2_setup) - setup_required) * 1e12
    figures["hold_slack_ps"] = min(hold_slack, min(stage2_hold) - hold_required) * 1e12
    figures["setup_required_ps"] = setup_required * 1e12
    figures["hold_required_ps"] = hold_required * 1e12
    figures["second_rank_margin_ps"] = min(min(stage2_setup), min(stage2_hold)) * 1e12
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = analyse(folder)
    except (OSError, ValueError, IndexError) as problem:
        print(f"deser_post: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
