#!/usr/bin/env python3
"""Slicer offset after trim, over fixed mismatch seeds, in the lane's bias environment."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mismatch import LANE_SEED, SIGMA_V, subcircuit, with_mismatch  # noqa: E402
from spice import CPU_SECONDS, BenchError, StallError, environment, run_ngspice  # noqa: E402

SEEDS = tuple(range(1, 21))
SLICERS = ("even", "odd")
WORKERS = 4

# the search of gait_offset_cal: six trials on a level from 0 to 63, 32 is no trim
LEVEL_BITS = 6
NO_TRIM = 32

# offset measured by bisection of the reference shift, within this span of zero
OFFSET_SPAN_V = 12e-3
OFFSET_STEPS = 6

# each trial starts from the settled operating point and clocks both slicers for ten cycles;
# the kickback on refgate (about 0.4 ns) moves the first decisions by some mV, so only the
# last two cycles' decisions are read
PERIOD = 125e-12
CLOCK_START = {"even": 100e-12, "odd": 162.5e-12}
CYCLES = 10
SAMPLES = 2
STOP = CLOCK_START["odd"] + CYCLES * PERIOD + 10e-12

# 3 ps about halves a trial's CPU against 1 ps and moves trip points by up to 0.16 mV at typical,
# but at fast it moved offsets by up to 1.5 mV, so fast takes 2 ps. a run that stops with a time
# step too small is repeated at 1 ps, and a corner not named here runs at 1 ps alone
CEILINGS = {"typical": (3e-12, 1e-12), "slow": (3e-12, 1e-12), "fast": (2e-12, 1e-12)}
UNNAMED_CEILINGS = (1e-12,)


def ceilings_for(corner):
    return CEILINGS.get(corner, UNNAMED_CEILINGS)


# the search

def trim_code(level):
    """Trim code (t5 sign, t4..t0 magnitude) of a search level, as gait_offset_cal maps it."""
    if not 0 <= level < 64:
        raise BenchError(f"level {level} outside 0 to 63")
    if level >= NO_TRIM:
        return level
    if level == 0:
        return 31
    return NO_TRIM - level


def trim_level(code):
    """A search level that gait_offset_cal maps to the trim code; code 0, the reset value, has none."""
    if not isinstance(code, (int, np.integer)) or not 1 <= code < 64:
        raise BenchError(f"trim code {code!r} is not one that calibration sets")
    if code >= NO_TRIM:
        return int(code)
    return NO_TRIM - int(code)


def at_end(level):
    return level == 63 or level <= 1


def search(decide):
    """Binary search of both levels at once; decide(levels) gives each slicer's ones."""
    levels = {name: 0 for name in SLICERS}
    for bit in reversed(range(LEVEL_BITS)):
        trial = {name: levels[name] | 1 << bit for name in SLICERS}
        ones = decide(trial, {name: 0.0 for name in SLICERS})
        for name in SLICERS:
            # mostly ones: the input sits above the trip point, so the bit stays
            if ones[name] > SAMPLES / 2:
                levels[name] = trial[name]
    return levels


def bisect_offset(decide, levels, span=OFFSET_SPAN_V, steps=OFFSET_STEPS):
    """Input-referred offset of each slicer at its levels, by bisection of its reference shift.

    The reference is lowered by the shift, so the slicer reads ones once the shift passes
    its offset. An offset beyond the span reads as the span's edge.
    """
    low = {name: -span for name in SLICERS}
    high = {name: span for name in SLICERS}
    for _ in range(steps):
        middle = {name: 0.5 * (low[name] + high[name]) for name in SLICERS}
        ones = decide(levels, middle)
        for name in SLICERS:
            if ones[name] > SAMPLES / 2:
                high[name] = middle[name]
            else:
                low[name] = middle[name]
    return {name: 0.5 * (low[name] + high[name]) for name in SLICERS}


def checked_ones(ones):
    """A trial's answer: each slicer's count of ones among its samples."""
    if not isinstance(ones, dict) or set(ones) != set(SLICERS):
        raise BenchError(f"trial answer garbled: {ones!r}")
    for name in SLICERS:
        value = ones[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= SAMPLES:
            raise BenchError(f"{name} slicer: {value!r} is not a count of ones out of {SAMPLES}")
    return ones


def trip_points(decide, levels, span, steps):
    """Input level against the reference at which each slicer's decisions turn to ones, at its levels.

    Both ends of the span are tried first and must read zeros below and ones above, so a trip
    point outside the span, or a slicer stuck at one decision, fails rather than read as the
    span's edge.
    """
    for shift, ones_wanted in ((-span, False), (span, True)):
        ones = checked_ones(decide(levels, {name: shift for name in SLICERS}))
        wrong = [name for name in SLICERS if (ones[name] > SAMPLES / 2) != ones_wanted]
        if wrong:
            raise BenchError(f"{' and '.join(wrong)} slicer: {'ones' if not ones_wanted else 'zeros'} at "
                             f"{shift * 1e3:+.1f} mV, so the trip point is not within {span * 1e3:.1f} mV")
    return bisect_offset(lambda trial, shifts: checked_ones(decide(trial, shifts)), levels, span, steps)


# one trial on transistors

def trial_deck(env, cells, levels, shifts, name, ceiling):
    vdd = env["vdd"]
    lines = [
        f"slicer trim trial {name}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {cells}",
        "Vsupply vdd 0 {vdd}",
        "Xbias vb vdd 0 rx_bias",
        "Rpad pad 0 {50*rscale}",
        "Xcouple pad in vb 0 rx_coupling",
    ]
    for slicer in SLICERS:
        code = trim_code(levels[slicer])
        start = CLOCK_START[slicer]
        lines += [
            f"Vshift_{slicer} vb ref_{slicer} {shifts[slicer]:.6e}",
            f"Vclock_{slicer} clock_{slicer}_source 0 pulse(0 {{vdd}} {start:.4e} 12p 12p 50.5p {PERIOD:.4e})",
            f"Rclock_{slicer} clock_{slicer}_source clock_{slicer} 50",
            *[f"Vtrim_{slicer}{bit} trim_{slicer}{bit} 0 {vdd if code >> bit & 1 else 0.0}" for bit in range(6)],
            f"X{slicer} in ref_{slicer} clock_{slicer} " + " ".join(f"trim_{slicer}{bit}" for bit in reversed(range(6)))
            + f" q_{slicer} qb_{slicer} vdd 0 slicer_{slicer}",
        ]
    # the set-reset latch has two operating points and the precharged nodes sit at the rail, so
    # both are given as guesses; gmin and source stepping fail at fast without them, and fail
    # with the latch forced by .ic in their place
    lines.append(".nodeset " + " ".join(f"v(q_{s})=0 v(qb_{s})={vdd}" for s in SLICERS)
                 + " " + " ".join(f"v(x{s}.{node})={vdd}" for s in SLICERS for node in ("xm", "xp", "p", "n"))
                 + f" v(in)={vdd / 2} v(vb)={vdd / 2}")
    lines += [f".tran 1p {STOP:.4e} 0 {ceiling:.1e}", ".control", "run"]
    for slicer in SLICERS:
        for sample in range(SAMPLES):
            # read just before the next rising edge, when the decision has settled
            at = CLOCK_START[slicer] + (CYCLES - SAMPLES + sample + 1) * PERIOD - 5e-12
            lines.append(f"meas tran {slicer}_{sample} find v(q_{slicer}) at={at:.4e}")
    lines += ["echo trial_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECISION = re.compile(r"^(even|odd)_(\d+)\s*=\s*([-+0-9.eE]+)", re.M)


def read_decisions(text, vdd):
    """Ones of each slicer from the trial's log."""
    found = {}
    for slicer, sample, value in DECISION.findall(text):
        try:
            found[(slicer, int(sample))] = float(value)
        except ValueError as error:
            raise BenchError(f"decision garbled: {value}") from error
    ones = {}
    for slicer in SLICERS:
        values = [found.get((slicer, sample)) for sample in range(SAMPLES)]
        if any(value is None for value in values):
            raise BenchError(f"{slicer} slicer: {values.count(None)} of {SAMPLES} decisions missing")
        if any(0.2 * vdd < value < 0.8 * vdd for value in values):
            raise BenchError(f"{slicer} slicer did not resolve: {values}")
        ones[slicer] = sum(value > 0.5 * vdd for value in values)
    return ones


def run_trial(env, folder, cells, levels, shifts, name):
    """Ones of each slicer in one trial, and the number of runs it took."""
    ceilings = ceilings_for(env.get("corner"))
    for runs, ceiling in enumerate(ceilings, 1):
        deck = trial_deck(env, cells, levels, shifts, name, ceiling)
        try:
            # the operating point can start from a singular matrix that gmin or source stepping resolves
            text = run_ngspice(env, name, deck, 5, "trial_done", folder=folder, step=folder.name,
                               resolved_singular=True, shunted_retry=True)
        except StallError:
            if runs == len(ceilings):
                raise
            (folder / f"{name}.log").replace(folder / f"{name}_stalled.log")
            continue
        return read_decisions(text, env["vdd"]), runs


def lane_cells(env, folder, writer):
    """Both lane slicers with the lane's draws, written into folder, which is made ready for trials."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((Path(env["folder"]) / ".spiceinit").read_text())
    netlist = Path(env["netlist"]).read_text()
    blocks = []
    for name in SLICERS:
        blocks += with_mismatch(subcircuit(netlist, "slicer"), f"slicer_{name}", LANE_SEED, f"xrx.xslicer_{name}")
    cells = folder / "mismatch.spice"
    cells.write_text(f"* mismatch of seed {LANE_SEED} on both lane slicers, written by {writer}\n"
                     + "\n".join(blocks) + "\n")
    return cells


def seed_run(env, netlist, seed):
    folder = env["folder"] / f"seed_{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((env["folder"] / ".spiceinit").read_text())
    cells = folder / "mismatch.spice"
    blocks = with_mismatch(subcircuit(netlist, "slicer"), "slicer_even", seed, "xeven")
    blocks += with_mismatch(subcircuit(netlist, "slicer"), "slicer_odd", seed, "xodd")
    cells.write_text(f"* mismatch of seed {seed}, delvtrand at {SIGMA_V * 1e3:.0f} mV sigma, "
                     "written by benches/slicer_trim.py\n" + "\n".join(blocks) + "\n")
    count = [0, 0]

    def decide(levels, shifts):
        count[0] += 1
        ones, runs = run_trial(env, folder, cells, levels, shifts, f"trial_{count[0]:02d}")
        count[1] += runs - 1
        return ones

    levels = search(decide)
    offsets = bisect_offset(decide, levels)
    shunted = len(list(folder.glob("*_no_operating_point.log")))
    return {"seed": seed, "levels": levels, "offsets": offsets, "trials": count[0], "rerun": count[1],
            "shunted": shunted}


def seeds_from(arguments):
    """The seeds named on the command line, or every seed of the loop."""
    if not arguments:
        return SEEDS
    try:
        seeds = tuple(int(argument) for argument in arguments)
    except ValueError as error:
        raise BenchError(f"seed not a number: {error}") from error
    if any(seed not in SEEDS for seed in seeds) or len(set(seeds)) != len(seeds):
        raise BenchError(f"seeds {' '.join(arguments)} are not distinct seeds of {SEEDS[0]} to {SEEDS[-1]}")
    return seeds


def main(arguments):
    try:
        seeds = seeds_from(arguments)
        env = environment()
        netlist = env["netlist"].read_text()
        if "rx_bias" not in netlist:
            raise BenchError("the netlist has no rx_bias")
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda seed: seed_run(env, netlist, seed), seeds))
    except (BenchError, OSError) as error:
        print(f"slicer_trim: {error}", file=sys.stderr)
        return 1

    for result in results:
        for slicer in SLICERS:
            level = result["levels"][slicer]
            offset = result["offsets"][slicer]
            edge = " (at the edge of the measured span)" if abs(offset) >= OFFSET_SPAN_V * (1 - 2 ** -OFFSET_STEPS) else ""
            end = ", trim at a range end" if at_end(level) else ""
            print(f"# seed {result['seed']} {slicer}: level {level}, trim code {trim_code(level)}{end}, "
                  f"offset {offset * 1e3:+.2f} mV{edge}")
    for result in results:
        for slicer in SLICERS:
            print(f"offset_mv = {abs(result['offsets'][slicer]) * 1e3:.3f}")
    trimmed = [r for r in results if not any(at_end(r["levels"][s]) for s in SLICERS)]
    print(f"samples = {len(trimmed)}")
    ceilings = ceilings_for(env["corner"])
    print(f"# trials: {sum(r['trials'] for r in results)} at a step ceiling of {ceilings[0] * 1e12:.0f} ps, "
          f"{sum(r['rerun'] for r in results)} run again at {ceilings[-1] * 1e12:.0f} ps, "
          f"{sum(r['shunted'] for r in results)} with the shunt after their operating point failed")
    print(f"# cpu_seconds_seeds: {sum(CPU_SECONDS.values()):.1f}")
    return 0


if __name__ == "__main__":
    # the lane bench's transistor deck sets the wall time of a whole run, so this bench yields the cores to it
    os.nice(10)
    sys.exit(main(sys.argv[1:]))
