#!/usr/bin/env python3
"""Fit of the lane model from ngspice block simulations at one corner."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lanemeas  # noqa: E402
import mismatch  # noqa: E402
import slicer_trim  # noqa: E402
from lanedeck import (CLOCK_START, NEIGHBOURS, SEGMENTS, clock_sources, neighbour_channels, receive_trunk,  # noqa: E402
                      transmit_centre, transmit_trunk)
from spice import CPU_SECONDS, WALL_SECONDS, BenchError, announced, bit_pwl, includes, pwl, run_ngspice  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI

# clock path: code 0, every single bit, both sides of every carry and four codes that mix the top
# bits
# bit 3 carries an interaction too: with the lane's mismatch the odd line's code 15 lay 1.17 ps above
# the sum of bits 0 to 3 at slow, so code 15 is its knot and code 11 checks it
MEASURED_CODES = (0, 1, 2, 3, 4, 7, 8, 11, 15, 16, 31, 32, 47, 48, 63, 64, 95, 112, 127)
ADDITIVE_BITS = 3
KNOTS = {3: (7,), 4: (15,), 5: (15, 16, 31), 6: (31, 48, 63)}
CHECK_CODES = (3, 7, 11)
# three runs of the whole clock path side by side, each stepping its own part of the codes,
# about 50 to 56 periods each
CLOCK_PARTS = {
    "clock_low": (0, 1, 2, 3, 4, 7, 8, 11),
    "clock_middle": (15, 16, 31, 32, 47, 48, 63),
    "clock_high": (64, 95, 112, 127),
}
# the line's longest delay from its input is about four periods at slow, and the last two
# edges of a hold must both have entered it after the code changed
HOLD_PERIODS = 7
# codes 63, 95, 112 and 127 load the most nodes, and at slow through the trunk with the lane's
# mismatch their delay still moved by 0.5 ps a period at the end of seven periods
LONG_CODES = (63, 95, 112, 127)
LONG_PERIODS = 14
# each part holds its first code from time zero; with 2.7 pF on the receive pad at slow the
# clock path's own start took until 2.7 ns to settle
CODE_START = 2.5e-9
SETTLED = 0.3e-12
CODE_BITS = 7
TABLE_TOLERANCE = 1.0e-12
# whole periods: the lines' start-up swallows and adds edges, so the clock path cannot be counted
# from its first crossing; one source pulse is removed after the last hold instead, and the first
# edge that each line misses is found. The last hold's code reaches the slicer clock within about
# six periods at slow, so eleven periods after the marker hold the missing edge
MARKER_PERIODS = 11
MARKER_AFTER = 2
MARKER_TOLERANCE = 0.1 * PERIOD

# edge run: ones from line bit 12 in runs of 15 and 16 bits, so rising and falling transitions
# both fall on even and odd bits
EDGE_FIRST = 12
EDGE_RUNS = (15, 16, 15)
EDGE_KINDS = (("rise", "even"), ("fall", "odd"), ("rise", "odd"), ("fall", "even"))
# the far tap of the transmit trunk starts the stream up to 0.32 ns later
EDGE_STOP = 5.6e-9
EDGE_BEFORE = UI
EDGE_AFTER = 11 * UI
EDGE_STEP = 1e-12

# crosstalk run: each neighbour rises and falls alone, the tables read from 1 UI before to 11 UI
# after each source's mid-ramp
XTALK_FIRST = 16 * UI
XTALK_HOLD = 16
XTALK_BEFORE = UI
XTALK_AFTER = 11 * UI
XTALK_STEP = 1e-12
XTALK_RAMP = 15e-12
XTALK_LEVEL = (-3 * UI, -UI)
XTALK_SETTLED = 0.5e-3

# slicer figures from benches/slicer.sp, input levels of its cycles
SMALL_INPUT = 17e-3
LARGE_INPUT = 250e-3

TRIM_CODES = 64
VB_STEP_AT = 1e-9
VB_STOP = 400e-9

class FitError(Exception):
    pass


# corner and files

def environment(source=None):
    source = os.environ if source is None else source
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CSCALE",
             "SIGNOFF_RSCALE", "SIGNOFF_CLKWIRE"]
    missing = [name for name in names if not source.get(name)]
    if missing:
        raise FitError("not set: " + " ".join(missing))
    folder = Path(source["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(source.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.exists():
        raise FitError(f"no device model at {osdi}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    try:
        env = {
            "header": Path(source["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(source["SIGNOFF_NETLIST"]).resolve(),
            "folder": folder,
            "vdd": float(source["SIGNOFF_VDD"]),
            "cscale": float(source["SIGNOFF_CSCALE"]),
            "rscale": float(source["SIGNOFF_RSCALE"]),
            "clkwire": float(source["SIGNOFF_CLKWIRE"]),
            "corner": source.get("SIGNOFF_CORNER", "unnamed"),
        }
    except ValueError as error:
        raise FitError(f"corner figure not a number: {error}") from error
    for name in ("header", "netlist"):
        if not env[name].is_file():
            raise FitError(f"no {name} at {env[name]}")
    return env


def printed(text, name):
    """Last value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not found:
        raise FitError(f"no {name} in the log")
    try:
        return float(found[-1])
    except ValueError as error:
        raise FitError(f"{name} garbled: {found[-1]}") from error


def bench_deck(env, bench, extra=()):
    """A project deck with its own includes replaced by the corner's, extra lines put before .endc."""
    deck = (ROOT / "benches" / bench).read_text()
    deck = re.sub(r"(?im)^\s*\.include.*$", "", deck)
    title, rest = deck.split("\n", 1)
    if extra:
        if ".endc" not in rest:
            raise FitError(f"{bench} has no control block")
        rest = rest.replace(".endc", "\n".join(extra) + "\n.endc", 1)
    return f"{title}\n{includes(env)}\n{rest}"


def transient(step, stop, out, vectors, ceiling="1p"):
    limit = f" 0 {ceiling}" if ceiling else ""
    return [
        ".option method=gear reltol=1e-3",
        f".tran {step} {stop:.4e}{limit} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {out} " + " ".join(vectors),
        "echo fit_done",
        ".endc",
        ".end",
    ]


# each run's minutes only guard against a hung ngspice, and allow for the model bench, which
# runs at nice 10 beside the lane bench and may wait for cores
def run_seeded(env, name, deck, minutes, marker, aliases=None, shunted_retry=False):
    """An ngspice run with the lane's mismatch drawn on every device, aliases naming the lane's instances."""
    return run_ngspice(env, name, mismatch.lane_seeded(env, deck, aliases), minutes, marker,
                       shunted_retry=shunted_retry)


def code_ports(prefix, bits=CODE_BITS):
    return " ".join(f"{prefix}{bit}" for bit in range(bits - 1, -1, -1))


def quiet_slicer(name, node, vdd_node, clock="cklow"):
    return f"X{name} {node} vb {clock} tz5 tz4 tz3 tz2 tz1 tz0 {name}_q {name}_qb {vdd_node} 0 slicer"


def slicer_clock_load(name, clock, vdd_node):
    """The gates that a slicer hangs on its clock: the tail device and the four precharge devices.

    A whole slicer with its input at the reference meets a metastable decision on every edge,
    which costs the clock-path run most of its time and does not change the clock's load.
    """
    return [
        f"N{name}_tail 0 {clock} 0 0 nmos_lvt nfin=14 m=1",
        f"N{name}_precharge {vdd_node} {clock} {vdd_node} {vdd_node} pmos_lvt nfin=2 m=3",
    ]


# slicer: aperture, clock to q

def aperture(env):
    text = run_seeded(env, "aperture", bench_deck(env, "aperture.sp"), 20, "aperture_ps", {"xslicer": "xrx.xslicer_even"})
    value = printed(text, "aperture_ps")
    if not 0 < value < 30:
        raise FitError(f"aperture of {value} ps is not a sampling instant")
    return {"aperture_ps": value}


def slicer_timing(env):
    text = run_seeded(env, "slicer", bench_deck(env, "slicer.sp"), 20, "cq_min_ps", {"xslicer": "xrx.xslicer_even"})
    resolve = printed(text, "resolve_ps")
    if resolve >= 1000:
        raise FitError("slicer bench: the slicer did not resolve")
    large = printed(text, "cq_min_ps")
    small = printed(text, "cq_17mv_ps")
    if not 0 < large <= small:
        raise FitError(f"slicer clock to q {large} ps at 250 mV, {small} ps at 17 mV")
    return {"slicer_cq_large_ps": large, "slicer_cq_small_ps": small,
            "slicer_cq_large_mv": LARGE_INPUT * 1e3, "slicer_cq_small_mv": SMALL_INPUT * 1e3}


# retiming

RETIME_VECTORS = ["v(cko)", "v(oddclock)", "v(sweep)", "v(qfirst)", "v(qo)", "v(ckr)"]
RETIME_CYCLES = 28
RETIME_SWEEP = (-20e-12, 2e-12)
RETIME_FIRST = 300e-12


def retime(env):
    """Replica delay, flip-flop clock to q and the capture boundary of the odd flip-flop.

    do steps once a cycle, from 20 ps before to 34 ps after ckr's typical crossing, 2 ps later each
    cycle, which spans the replica delay of every corner;
    de toggles in the middle of every cycle so the first even flip-flop shows its clock to q.
    """
    vdd = env["vdd"]
    even_start = 100e-12
    ckr_guess = even_start + 6e-12 + 17e-12
    points, level = [(0.0, 0.0)], 0.0
    for cycle in range(RETIME_CYCLES):
        at = ckr_guess + (cycle + 2) * PERIOD + RETIME_SWEEP[0] + cycle * RETIME_SWEEP[1]
        level = vdd - level
        points += [(at - 5e-12, vdd - level), (at + 5e-12, level)]
    toggles = [(k % 2) for k in range(RETIME_CYCLES + 4)]
    stop = ckr_guess + (RETIME_CYCLES + 3) * PERIOD
    lines = [
        "gait model fit retiming",
        includes(env),
        "Vsupply vdd 0 {vdd}",
        f"Veven even_src 0 pulse(0 {vdd} {even_start:.4e} 12p 12p 50.5p 125p)",
        f"Vodd odd_src 0 pulse(0 {vdd} {even_start + UI:.4e} 12p 12p 50.5p 125p)",
        "Reven even_src cke 50",
        "Rodd odd_src cko 50",
        f"Vde de_src 0 pwl({bit_pwl(toggles, even_start, PERIOD, 10e-12, vdd)})",
        "Rde de_src de 1k",
        f"Vsweep sweep_src 0 pwl({pwl(points)})",
        "Rsweep sweep_src sweep 1k",
        "Xretime de sweep cke cko qe qo ckr vdd 0 rx_retime",
        "Cload_qe qe 0 {1f*cscale}",
        "Cload_qo qo 0 {1f*cscale}",
        "Cload_ckr ckr 0 {2f*cscale}",
        ".ic v(xretime.evenfirstmaster)=0 v(xretime.evensecondmaster)=0 v(xretime.oddmaster)=0",
        ".ic v(xretime.evenfirstslave)=0.7 v(xretime.evensecondslave)=0.7 v(xretime.oddslave)=0.7",
        *transient("0.5p", stop, "fit_retime.txt", ["v(cko)", "v(xretime.oddclock)", "v(sweep)",
                                                     "v(xretime.qfirst)", "v(qo)", "v(ckr)"], ceiling=None),
    ]
    run_seeded(env, "retime", "\n".join(lines) + "\n", 20, "fit_done", {"xretime": "xrx.xretime"})
    data = lanemeas.read_wrdata(env["folder"] / "fit_retime.txt", ["v(cko)", "v(xretime.oddclock)", "v(sweep)",
                                                                   "v(xretime.qfirst)", "v(qo)", "v(ckr)"])
    data = {"time": data["time"], "v(cko)": data["v(cko)"], "v(oddclock)": data["v(xretime.oddclock)"],
            "v(sweep)": data["v(sweep)"], "v(qfirst)": data["v(xretime.qfirst)"], "v(qo)": data["v(qo)"],
            "v(ckr)": data["v(ckr)"]}
    return retime_figures(data, vdd)


def retime_figures(data, vdd):
    time = data["time"]
    half = vdd / 2
    figures = {
        "replica_delay_ps": 1e12 * edge_delay(time, data["v(cko)"], data["v(oddclock)"], half),
        "flop_cq_ps": 1e12 * edge_delay(time, data["v(oddclock)"], data["v(qfirst)"], half, "rise", "both"),
    }
    clocks = lanemeas.crossings(time, data["v(ckr)"], half, "rise")
    changes = lanemeas.crossings(time, data["v(sweep)"], half)
    boundaries = []
    for rising in (True, False):
        taken, missed = [], []
        for change in changes:
            near = clocks[np.abs(clocks - change) < UI]
            before = lanemeas.sample(time, data["v(sweep)"], [change - 10e-12])[0] > half
            if near.size != 1 or before == rising:
                continue
            captured = lanemeas.sample(time, data["v(qo)"], [near[0] + 50e-12])[0] > half
            (taken if captured == rising else missed).append(change - near[0])
        if not taken or not missed or max(taken) > min(missed):
            raise FitError("retime run: no clean capture boundary for one direction of the data")
        boundaries.append(0.5 * (max(taken) + min(missed)))
    # the window spans the boundaries of rising and falling data
    figures["flop_setup_ps"] = -1e12 * min(boundaries)
    figures["flop_hold_ps"] = 1e12 * max(boundaries)
    return figures


def edge_delay(time, start, end, level, start_edge="rise", end_edge="rise", limit=PERIOD / 2):
    """Median delay from each start crossing to the next end crossing within limit."""
    first = lanemeas.crossings(time, start, level, start_edge)
    second = lanemeas.crossings(time, end, level, end_edge)
    delays = []
    for at in first:
        later = second[(second > at) & (second < at + limit)]
        if later.size:
            delays.append(later[0] - at)
    if len(delays) < 3:
        raise FitError("too few edges to measure a delay")
    return float(np.median(delays))


# receive divider and deserialiser

DIVIDER_VECTORS = ["v(ckr)", "v(ck2)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"]


def divider(env):
    vdd = env["vdd"]
    stop = 2.6e-9
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0] * 2
    lines = [
        "gait model fit receive divider and deserialiser",
        includes(env),
        "Vsupply vdd 0 {vdd}",
        f"Vck ck_src 0 pulse(0 {vdd} 100p 12p 12p 50.5p 125p)",
        "Rck ck_src ckr 50",
        f"Vrst rst_src 0 pwl(0 {vdd} 300p {vdd} 320p 0)",
        "Rrst rst_src rst 1k",
        # data changes 30 ps after each rising edge of ckr, as retimed decisions do
        f"Vd d_src 0 pwl({bit_pwl(bits, 100e-12 + 6e-12 + 30e-12, PERIOD, 10e-12, vdd)})",
        "Rd d_src d 1k",
        "Xdivide ckr rst ck4 ck4b ck2 ck2b vdd 0 rx_div",
        "Xdeser_even d ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd 0 deser4",
        *[f"Cload_{name} {name} 0 {{1f*cscale}}" for name in ["q0", "q1", "q2", "q3"]],
        ".ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0",
        *transient("2p", stop, "fit_divider.txt", DIVIDER_VECTORS, ceiling=None),
    ]
    run_seeded(env, "divider", "\n".join(lines) + "\n", 20, "fit_done",
               {"xdivide": "xrx.xdivide", "xdeser_even": "xrx.xdeser_even"})
    data = lanemeas.read_wrdata(env["folder"] / "fit_divider.txt", DIVIDER_VECTORS)
    return divider_figures(data, vdd)


def divider_figures(data, vdd):
    """Falling ckr to rising ck2, and rising ck2 to the next change of any deserialiser output."""
    keep = data["time"] > 0.8e-9
    time = data["time"][keep]
    half = vdd / 2
    # the outputs change together, so every output that changes gives the deserialiser's delay
    word = lanemeas.crossings(time, data["v(ck2)"][keep], half, "rise")
    delays = []
    for output in ("v(q0)", "v(q1)", "v(q2)", "v(q3)"):
        changes = lanemeas.crossings(time, data[output][keep], half)
        for at in word:
            later = changes[(changes > at) & (changes < at + 4 * UI)]
            if later.size:
                delays.append(later[0] - at)
    if len(delays) < 3:
        raise FitError("divider run: too few output changes after ck2")
    return {
        "divider_delay_ps": 1e12 * edge_delay(time, data["v(ckr)"][keep], data["v(ck2)"][keep], half, "fall", "rise", UI),
        "deser_delay_ps": 1e12 * float(np.median(delays)),
    }


# trim: trip point of every code, and vb's settling

SLICERS = ("even", "odd")

def trim_bits(value):
    """Trim code (t5..t0) of a signed sweep value; 32 stands for t5 high with zero magnitude."""
    if value == 32:
        return 32
    if value > 0:
        return 32 + value
    return -value


def trim(env):
    """Reference-gate shift of both slicers at every trim code, one operating point each, the clock held low.

    Both slicers keep their instance names from the lane's netlist, so a mismatch draw keyed on the
    name meets the same transistors here as in the lane.
    """
    sweep = list(range(-31, 33))
    lines = [
        "gait model fit slicer trim",
        includes(env),
        "Vsupply vdd 0 {vdd}",
        "Vbias vb 0 {0.5*vdd}",
        "Vclock ck 0 0",
        *[f"Vt{bit} t{bit}_src 0 0" for bit in range(6)],
        *[f"Rt{bit} t{bit}_src t{bit} 1k" for bit in range(6)],
    ]
    for name in SLICERS:
        lines += [
            f"Rreference_{name} vb ref_{name} 1k",
            f"Xslicer_{name} vb ref_{name} ck t5 t4 t3 t2 t1 t0 q_{name} qb_{name} vdd 0 slicer",
            # the set-reset latch has two operating points, so weak resistors pick one
            f"Rhold_q_{name} q_{name} 0 100k",
            f"Rhold_qb_{name} qb_{name} vdd 100k",
        ]
    lines.append(".control")
    for value in sweep:
        code = trim_bits(value)
        lines += [f"alter vt{bit} dc = {env['vdd'] if code >> bit & 1 else 0}" for bit in range(6)]
        lines += ["op", f"echo trim_code {value}"]
        lines += [f"print {trim_shift(name)}" for name in SLICERS]
    lines += ["echo fit_done", ".endc", ".end"]
    # at -20 C an operating point of this sweep can fail, and the run is repeated with the shunt
    text = run_seeded(env, "trim", "\n".join(lines) + "\n", 15, "fit_done",
                      {f"xslicer_{name}": f"xrx.xslicer_{name}" for name in SLICERS}, shunted_retry=True)
    sweep, shifts = trim_printed(text, sweep)
    return {f"trip_{name}_mv": trip_table(sweep, shifts[name]) for name in SLICERS}


def trim_shift(name):
    return f"v(xslicer_{name}.refgate)-v(ref_{name})"


def trim_printed(text, sweep):
    """Each slicer's shift that each operating point printed after its code, in sweep order."""
    blocks = re.split(r"^trim_code ", text, flags=re.M)[1:]
    codes, shifts = [], {name: [] for name in SLICERS}
    for block in blocks:
        code = block.split("\n", 1)[0].strip()
        try:
            codes.append(int(code))
        except ValueError as error:
            raise FitError(f"trim run: garbled code {code!r}") from error
        for name in SLICERS:
            found = re.findall(rf"^\s*{re.escape(trim_shift(name))}\s*=\s*(\S+)\s*$", block, re.M)
            if len(found) != 1:
                raise FitError(f"trim run: code {code} printed {len(found)} shifts of the {name} slicer")
            try:
                shifts[name].append(float(found[0]))
            except ValueError as error:
                raise FitError(f"trim run: garbled shift {found[0]!r}") from error
    if codes != sweep:
        raise FitError(f"trim run printed {len(codes)} operating points, not {len(sweep)}")
    return np.array(sweep), {name: np.array(values) for name, values in shifts.items()}


def trip_table(sweep, shift):
    """Trip point in mV of every trim code, from the shift in volts at each signed sweep value."""
    sweep = np.rint(np.asarray(sweep)).astype(int)
    if sorted(sweep.tolist()) != list(range(-31, 33)) or len(shift) != len(sweep):
        raise FitError("trim sweep does not hold every code once")
    shift = np.asarray(shift) * 1e3
    table = np.full(TRIM_CODES, np.nan)
    for value, millivolts in zip(sweep, shift):
        table[trim_bits(int(value))] = millivolts
    check_trip_table(table)
    return table


def check_trip_table(table):
    if np.any(~np.isfinite(table)):
        raise FitError("trim table has gaps")
    signed = np.concatenate([table[31:0:-1], table[32:64]])
    if np.any(np.diff(signed) <= 0):
        raise FitError("trim trip point does not rise with the signed code")


# each slicer's input-referred offset with no trim, the lane's draws on its devices; the span
# holds about four sigma of a slicer with 10 mV on every device, in 0.19 mV steps
OFFSET_SPAN = 48e-3
OFFSET_STEPS = 9


def slicer_offsets(env):
    """Input-referred offset of each seeded slicer at no trim, found as the slicer_trim bench finds it.

    The trip table already holds the trim's own shift at the no-trim code, so it is taken out.
    """
    folder = Path(env["folder"]) / "offset"
    cells = slicer_trim.lane_cells(env, folder, "model/fit.py")
    count = [0]

    def decide(levels, shifts):
        count[0] += 1
        ones, _ = slicer_trim.run_trial(env, folder, cells, levels, shifts, f"trial_{count[0]:02d}")
        return ones

    found = slicer_trim.bisect_offset(decide, {name: slicer_trim.NO_TRIM for name in SLICERS}, OFFSET_SPAN, OFFSET_STEPS)
    for name, offset in found.items():
        if abs(offset) >= OFFSET_SPAN * (1 - 2 ** -OFFSET_STEPS):
            raise FitError(f"{name} slicer's offset lies beyond {OFFSET_SPAN * 1e3:.0f} mV")
    return {f"offset_input_{name}_mv": found[name] * 1e3 for name in SLICERS}


def own_offsets(values):
    """Each slicer's offset less its trip table's shift at the no-trim code."""
    return {f"offset_{name}_mv": values[f"offset_input_{name}_mv"] - values[f"trip_{name}_mv"][slicer_trim.NO_TRIM]
            for name in SLICERS}


VB_VECTORS = ["v(vb)", "v(in)"]
VB_ALIASES = {"xbias": "xbias_data", "xcouple": "xrx.xcouple", "xeven": "xrx.xslicer_even", "xodd": "xrx.xslicer_odd"}


def bias_settling(env, full_scale_shift_mv):
    vdd = env["vdd"]
    lines = [
        "gait model fit vb settling after a trim change",
        includes(env),
        "Vsupply vdd 0 {vdd}",
        "Vclock cklow 0 0",
        "Xbias vb vdd 0 rx_bias",
        "Xcouple pad in vb 0 rx_coupling",
        *[f"Vtz{bit} tz{bit} 0 0" for bit in range(6)],
        *[f"Vtrim{bit} tf{bit}_src 0 pwl(0 0 {VB_STEP_AT:.4e} 0 {VB_STEP_AT + 10e-12:.4e} {vdd})"
          for bit in range(6)],
        *[f"Rtrim{bit} tf{bit}_src tf{bit} 1k" for bit in range(6)],
        "Xeven in vb cklow tf5 tf4 tf3 tf2 tf1 tf0 eq eqb vdd 0 slicer",
        "Xodd in vb cklow tz5 tz4 tz3 tz2 tz1 tz0 oq oqb vdd 0 slicer",
        ".nodeset v(eq)=0 v(eqb)={vdd} v(oq)=0 v(oqb)={vdd}",
        *transient("0.1n", VB_STOP, "fit_vb.txt", VB_VECTORS, ceiling="0.5n"),
    ]
    # start from the operating point: the bias network must begin settled
    lines = [line.replace(" uic", "") for line in lines]
    # with the lane's mismatch the latches' operating point can start singular, which gmin stepping resolves
    run_ngspice(env, "vb", mismatch.lane_seeded(env, "\n".join(lines) + "\n", VB_ALIASES), 20, "fit_done",
                resolved_singular=True)
    data = lanemeas.read_wrdata(env["folder"] / "fit_vb.txt", VB_VECTORS)
    return settling(data, full_scale_shift_mv)


def settling(data, full_scale_shift_mv):
    """Step of vb after a full-scale trim, its time constant, and the input's lag behind it.

    For a first-order step of size A the area between the final value and the response
    is A tau; the input follows vb through a second first-order section, so the area
    between vb and the input is A times that section's time constant.
    """
    time = data["time"]
    vb = data["v(vb)"]
    inp = data["v(in)"]
    before = time < VB_STEP_AT
    after = time >= VB_STEP_AT
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 10:
        raise FitError("vb run too short")
    start = float(np.mean(vb[before]))
    final = float(vb[-1])
    step = final - start
    if abs(step) < 1e-4:
        raise FitError("vb did not move after the trim step")
    t = time[after]
    tau_vb = np.trapezoid(final - vb[after], t) / step
    tau_input = np.trapezoid(vb[after] - inp[after], t) / step
    if not (0 < tau_input < tau_vb < (t[-1] - t[0]) / 6):
        raise FitError(f"vb settling not first order: {tau_vb:.3e} s, input {tau_input:.3e} s")
    return {"vb_step_mv": step * 1e3, "vb_per_trip": step * 1e3 / full_scale_shift_mv,
            "vb_tau_ns": tau_vb * 1e9, "input_tau_ns": tau_input * 1e9}


# clock path: pad to slicer clock for the measured codes of both lines

CLOCK_VECTORS = ["v(txpad_clk)", "v(rxpad_clk)", "v(xclkrx.in)", "v(vb)", "v(cke)", "v(cko)"]


def code_holds(codes):
    """Each code with the start and end of its hold, one after the other from CODE_START."""
    holds = []
    begin = CODE_START
    for code in codes:
        end = begin + (LONG_PERIODS if code in LONG_CODES else HOLD_PERIODS) * PERIOD
        holds.append((code, begin, end))
        begin = end
    return holds


def code_sources(prefix, holds, vdd, bits=CODE_BITS, resistance="100", edge=10e-12):
    lines = []
    for bit in range(bits):
        node = f"{prefix}{bit}"
        points = [(0.0, vdd if holds[0][0] >> bit & 1 else 0.0)]
        for code, begin, _ in holds:
            level = vdd if (code >> bit) & 1 else 0.0
            if level != points[-1][1]:
                points += [(begin, points[-1][1]), (begin + edge, level)]
        lines.append(f"V{node} {node}_src 0 pwl({pwl(points)})")
        lines.append(f"R{node} {node}_src {node} {resistance}")
    return lines


def clock_path_body(centre, holds, level, transmit_load="vdd_load"):
    """The clock lane from the transmit trunk's centre into clk_amp, the receive trunk to its far tap
    and both lines there with their slicers' clock gates, the codes held as in holds at level.

    centre is the source with the trunk's centre (lanedeck.transmit_centre), and transmit_load the
    rail of the transmit die's first tap load.
    """
    return [
        # the clock lane at the transmit trunk's centre, which carries both sides' first segments
        *centre,
        "Xtrunk_tx_first tck tckb tx_k1 tx_kb1 tx_t1 tx_tb1 vdd_trunk_tx 0 clk_dist",
        f"Xtap_tx_first tx_t1 tx_tb1 {transmit_load} tx_tap_load",
        "Xtxc tck tckb txpad_clk vdd_txc 0 tx_clock",
        "Rna1 agg_a_clk 0 50",
        "Rnb1 agg_b_clk 0 50",
        "Xchc agg_a_clk txpad_clk agg_b_clk far_a_clk rxpad_clk far_b_clk 0 channel3",
        "Rfa far_a_clk 0 50",
        "Rfb far_b_clk 0 50",

        # the lines at the receive trunk's far tap
        "Xbias vb vdd_rxc 0 rx_bias",
        "Xclkrx rxpad_clk vb ck ckb vdd_rxc 0 clock_rx",
        *receive_trunk("rx_tap", "rx_tapb"),
        *code_sources("ce", holds, level),
        *code_sources("co", holds, level),
        f"Xline_even rx_tap {code_ports('ce')} cke vdd_dl 0 delay_line",
        f"Xline_odd rx_tapb {code_ports('co')} cko vdd_dl 0 delay_line",
        *slicer_clock_load("load_even", "cke", "vdd_dl"),
        *slicer_clock_load("load_odd", "cko", "vdd_dl"),
    ]


CLOCK_ALIASES = {"xline_even": "xrx.xline_even", "xline_odd": "xrx.xline_odd", "xbias": "xbias_clock",
                 "xtrunk_tx_first": "xtrunk_tx.xsegment1", "xtap_tx_first": "xtap_tx1"}


def clock_path(env, name):
    """One part of the codes, CLOCK_PARTS[name], through the whole clock path: its waveforms and holds."""
    vdd = env["vdd"]
    holds = code_holds(CLOCK_PARTS[name])
    marker = clock_marker(holds[-1][2])
    lines = [
        "gait model fit clock path",
        includes(env, ["lane/tx_clock.sp", "lane/clock_rx.sp", "lane/clock_trunk.sp", "channel/channel.sp",
                       "benches/trunk_taps.sp"]),
        "Vtxc vdd_txc 0 {vdd}",
        "Vrxc vdd_rxc 0 {vdd}",
        "Vdl vdd_dl 0 {vdd}",
        "Vtrunk_rx vdd_trunk_rx 0 {vdd}",
        "Vtrunk_tx vdd_trunk_tx 0 {vdd}",
        "Vload vdd_load 0 {vdd}",

        *clock_path_body(transmit_centre(vdd, marker), holds, vdd),
        # the latches have no unique operating point, so the run starts from these levels
        f".ic v(vb)={{vdd/2}} v(xclkrx.in)={{vdd/2}} v(rxpad_clk)={0.235 * vdd:.5f}",
        *transient("1p", marker + MARKER_PERIODS * PERIOD, f"fit_{name}.txt", CLOCK_VECTORS),
    ]
    run_seeded(env, name, "\n".join(lines) + "\n", 60, "fit_done", CLOCK_ALIASES)
    return lanemeas.read_wrdata(env["folder"] / f"fit_{name}.txt", CLOCK_VECTORS), holds


def clock_marker(end):
    """The first pulse of the source at or after the last hold's end, which the clock-path run removes."""
    return CLOCK_START + np.ceil((end - CLOCK_START) / PERIOD - 1e-9) * PERIOD


def until(data, end):
    """The waveforms up to the last hold's end, before the marker."""
    keep = data["time"] <= end
    return {name: values[keep] for name, values in data.items()}


def clock_references(data):
    time = data["time"]
    reference = data["v(xclkrx.in)"] - data["v(vb)"]
    return lanemeas.crossings(time, reference, 0.0, "rise"), lanemeas.crossings(time, reference, 0.0, "fall")


def read_codes(data, vdd, holds):
    """Each held code's last slicer-clock edge after its reference crossing, modulo the period, for both lines."""
    time = data["time"]
    rise, fall = clock_references(data)
    even = lanemeas.crossings(time, data["v(cke)"], vdd / 2, "rise")
    odd = lanemeas.crossings(time, data["v(cko)"], vdd / 2, "rise")
    # a line whose pulse closes stops toggling, so the last periods of every hold must each carry an edge
    needed = HOLD_PERIODS - 1
    read = {"even": {}, "odd": {}}
    for name, edges, references in (("even", even, rise), ("odd", odd, fall)):
        for code, _, end in holds:
            last = edges[(edges > end - (HOLD_PERIODS - 0.5) * PERIOD) & (edges <= end)]
            if last.size < needed:
                raise FitError(f"clock path: too few {name} edges while code {code} settled ({last.size} of {needed})")
            delays = []
            for edge in last[-2:]:
                before = references[references < edge]
                if before.size == 0:
                    raise FitError("clock path: no reference edge before a line edge")
                delays.append(edge - before[-1])
            # many bits change at once between the measured codes, so the last two edges must agree
            if abs(wrap(delays[1] - delays[0], PERIOD)) > SETTLED:
                raise FitError(f"clock path: {name} line not settled at code {code}")
            read[name][code] = delays[1]
    return read


def merge_parts(reads):
    """Every part's raw delays of each line as one list in code order, from code 0."""
    if len(reads) != len(CLOCK_PARTS):
        raise FitError(f"clock path has {len(reads)} parts of {len(CLOCK_PARTS)}")
    merged = {}
    for name in ("even", "odd"):
        found = {}
        for read in reads:
            for code, value in read.get(name, {}).items():
                if code in found:
                    raise FitError(f"clock path: code {code} of the {name} line read twice")
                if code not in MEASURED_CODES:
                    raise FitError(f"clock path: code {code} of the {name} line is not a measured code")
                # the reference crossing before an edge lies less than one of its periods back
                if not (np.isfinite(value) and 0 <= value < 1.1 * PERIOD):
                    raise FitError(f"clock path: {name} delay at code {code} is not within a period")
                found[code] = value
        missing = sorted(set(MEASURED_CODES) - set(found))
        if missing:
            raise FitError(f"clock path: no {name} delay for codes {missing}")
        codes = sorted(found)
        merged[name] = (codes, [found[code] for code in codes])
    return merged


def marker_gap(references, after):
    """The last reference crossing before the gap that the marker's missing pulse leaves after a given time."""
    later = references[references > after]
    spacing = np.diff(later)
    wide = np.nonzero(spacing > 1.5 * PERIOD)[0]
    if wide.size == 0:
        raise FitError("clock path: no gap in the reference after the marker")
    first = wide[0]
    around = np.concatenate([spacing[:first], spacing[first + 1:first + 1 + MARKER_AFTER]])
    if (not spacing[first] < 2.5 * PERIOD or spacing.size < first + 1 + MARKER_AFTER
            or np.any((around < 0.5 * PERIOD) | (around > 1.5 * PERIOD))):
        raise FitError(f"clock path: a reference gap of {spacing[first] * 1e12:.1f} ps at the marker without "
                       f"{MARKER_AFTER} whole periods after it")
    return later[first]


def periods_beyond(before, edges, delay):
    """Whole periods M by which a line's edges lag their crossings beyond delay, before being the last crossing
    before the marker's gap.

    The edge at before + delay + k periods is there for every k up to M, since its crossing precedes the
    gap, and missing at M + 1, whose crossing is the missing one. The edges after that are left out,
    because the line takes several periods to recover from the missing pulse.
    """
    offsets = (edges[edges > before] - before - delay) / PERIOD
    nearest = np.round(offsets)
    filled = set(nearest[np.abs(offsets - nearest) * PERIOD < MARKER_TOLERANCE].astype(int))
    first = int(np.ceil(-delay / PERIOD - 1e-9))
    if first not in filled:
        raise FitError(f"clock path: no line edge {delay * 1e12:.1f} ps after the crossing before the marker, "
                       "modulo the period")
    periods = first
    while periods + 1 in filled:
        periods += 1
    if periods < 0 or periods > MARKER_PERIODS - 3:
        raise FitError(f"clock path: the marker's gap lies {periods} whole periods beyond the table")
    return periods


def whole_periods(parts, vdd, measured):
    """Each line's whole periods beyond its table, the same from every part's marker after its last code."""
    found = {"even": set(), "odd": set()}
    for data, holds in parts:
        code, _, end = holds[-1]
        time = data["time"]
        rise, fall = clock_references(data)
        lines = {"even": (lanemeas.crossings(time, data["v(cke)"], vdd / 2, "rise"), rise),
                 "odd": (lanemeas.crossings(time, data["v(cko)"], vdd / 2, "rise"), fall)}
        for name, (edges, references) in lines.items():
            # the crossing before the missing one may precede the hold's end by up to a period
            before = marker_gap(references, end - 2 * PERIOD)
            found[name].add(periods_beyond(before, edges, measured[name][code]))
    figures = {}
    for name, periods in found.items():
        if len(periods) != 1:
            raise FitError(f"clock path: the parts give the {name} line {sorted(periods)} whole periods")
        figures[f"delay_periods_{name}"] = float(periods.pop())
    return figures


def analyse_clock(parts, vdd):
    """Figures of the clock-path runs, each a part's waveforms and holds."""
    marked = parts
    parts = [(until(data, holds[-1][2]), holds) for data, holds in parts]
    measured = {}
    for name, (codes, raw) in merge_parts([read_codes(data, vdd, holds) for data, holds in parts]).items():
        measured[name] = unwrap_codes(codes, raw)
    steady, high, periods, pads, durations, biases, phases, levels = [], [], [], [], [], [], [], []
    slopes = {"rise": [], "fall": []}
    for data, _ in parts:
        time = data["time"]
        keep = time > CODE_START
        rise, fall = clock_references(data)
        for edge in slopes:
            slopes[edge].append(crossing_slopes(time, data["v(xclkrx.in)"] - data["v(vb)"], edge, CODE_START))
        rises = rise[rise > CODE_START]
        falls = [fall[(fall > at) & (fall < at + PERIOD)] for at in rises]
        steady.append(rises)
        high += [f[0] - at for f, at in zip(falls, rises) if f.size]
        periods.append(np.diff(rises))
        pad = data["v(rxpad_clk)"][keep]
        durations.append(time[keep][-1] - time[keep][0])
        pads.append(np.trapezoid(pad, time[keep]))
        levels += [pad.max(), pad.min()]
        biases.append(data["v(vb)"][keep])
        phases.append(pad_phase(time, data["v(txpad_clk)"]))
    if len(high) < 8:
        raise FitError("clock path: too few reference periods")
    figures = {
        "reference_phase": circular_mean(np.concatenate(steady), PERIOD),
        "clock_fall_ps": 1e12 * float(np.median(high)),
        "clock_period_ps": 1e12 * float(np.median(np.concatenate(periods))),
        "mean_pad_v": float(sum(pads) / sum(durations)),
        "pad_level_v": 0.5 * float(max(levels) + min(levels)),
        "vb_v": float(np.mean(np.concatenate(biases))),
        "tx_phase_ps": 1e12 * circular_mean(phases, UI),
        "clock_slope_rise_mv_ps": 1e-9 * float(np.mean(np.concatenate(slopes["rise"]))),
        "clock_slope_fall_mv_ps": 1e-9 * float(np.mean(np.concatenate(slopes["fall"]))),
    }
    if not figures["clock_slope_rise_mv_ps"] > 0 > figures["clock_slope_fall_mv_ps"]:
        raise FitError("clock path: the reference's slopes do not rise and fall at its crossings")
    for name in ("even", "odd"):
        table, residual = build_table(measured[name])
        figures[f"delay_{name}_ps"] = table * 1e12
        figures[f"table_residual_{name}_ps"] = residual * 1e12
        figures[f"measured_{name}_ps"] = {code: value * 1e12 for code, value in measured[name].items()}
    figures.update(whole_periods(marked, vdd, measured))
    return figures


def unwrap_codes(codes, raw):
    """Delays of the measured codes, read modulo the clock period, unwrapped in code order.

    Each measured code lies a little below to most of a period above the code measured just
    before it; the line as a whole spans more than a period, so the codes are unwrapped one
    after the other from code 0's delay.
    """
    if len(codes) != len(raw) or not codes or codes[0] != 0:
        raise FitError("clock path needs code 0 first and one delay a code")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise FitError("clock path codes must rise")
    slack = 0.1 * PERIOD
    previous = raw[0] % PERIOD
    delays = {}
    for code, value in zip(codes, raw):
        previous = previous + (value - previous + slack) % PERIOD - slack
        delays[code] = previous
    return delays


def build_table(measured, tolerance=TABLE_TOLERANCE):
    """Delay of every code from bit weights, with the top bits' interaction with the bits below.

    The low bits add their own weights, checked on the codes below their carries. A top bit k adds
    its weight plus an interaction that grows with the code r of the bits below it: zero at r = 0,
    read at the measured codes 2^k + r, straight between them. The table must rise with the code
    and keep its steps within the specification's step limit.
    """
    needed = [0] + [1 << bit for bit in range(CODE_BITS)] + list(CHECK_CODES)
    needed += [(1 << bit) + knot for bit, knots in KNOTS.items() for knot in knots]
    missing = sorted(set(code for code in needed if code not in measured))
    if missing:
        raise FitError(f"no measured delay for codes {missing}")
    base = measured[0]
    table = np.array([base])
    for bit in range(CODE_BITS):
        top = 1 << bit
        lower = np.arange(top)
        extra = np.zeros(top)
        if bit in KNOTS:
            knots = np.array((0,) + KNOTS[bit])
            values = [0.0] + [measured[top + knot] - measured[top] - (table[knot] - base) for knot in KNOTS[bit]]
            extra = np.interp(lower, knots, values)
        elif bit >= ADDITIVE_BITS:
            raise FitError(f"bit {bit} has no interaction knots")
        table = np.concatenate([table, table[lower] + measured[top] - base + extra])
    residual = max(abs(table[code] - measured[code]) for code in CHECK_CODES)
    if residual > tolerance:
        raise FitError(f"bit weights miss a measured code by {residual * 1e12:.2f} ps")
    steps = np.diff(table)
    if steps.min() <= 0 or steps.max() > 3e-12:
        raise FitError(f"table steps from {steps.min() * 1e12:.2f} to {steps.max() * 1e12:.2f} ps")
    return table, residual


# edge responses of driver, channel and coupling, and their launches from the clock pad

EDGE_VECTORS = ["v(in)", "v(vb)", "v(txpad)"]
EDGE_ALIASES = {"xdivide": "xtx.xdivide4", "xmux8": "xtx.xmux8", "xdriver": "xtx.xdriver", "xbias": "xbias_data",
                "xcouple": "xrx.xcouple", "xload_even": "xrx.xslicer_even", "xload_odd": "xrx.xslicer_odd"}


def edge_bits(count):
    """Line bits low until EDGE_FIRST, then runs of EDGE_RUNS bits, high and low in turn, then low."""
    stream = np.zeros(count, dtype=int)
    at, level = EDGE_FIRST, 1
    for run in EDGE_RUNS:
        stream[at:at + run] = level
        at, level = at + run, 1 - level
    return stream


# transmit trunk: from the source's first edge to the far tap, read hop by hop

TRUNK_VECTORS = ["v(tck)"] + [f"v(xtrunk_tx.k{segment})" for segment in range(1, SEGMENTS)] + ["v(tx_tap)"]
TRUNK_STOP = 1.5e-9


def transmit_lines(vdd):
    """Supplies, the transmit trunk with the lane under test's tap on tx_tap, and the clock lane at the centre.

    The clock lane's pad goes into 50 ohm, which stands for the clock line's input.
    """
    return [
        "Vtx vdd_tx 0 {vdd}",
        "Vtxc vdd_txc 0 {vdd}",
        "Vtrunk_tx vdd_trunk_tx 0 {vdd}",
        "Vload vdd_load 0 {vdd}",
        *transmit_centre(vdd),
        *transmit_trunk("tx_tap", "tx_tapb"),
        "Xtxc tck tckb txpad_clk vdd_txc 0 tx_clock",
        "Rpad_clk txpad_clk 0 50",
    ]


def trunk_delay(env):
    """Delay from the transmit source's first edge to the first rising edge that it makes at the far tap."""
    vdd = env["vdd"]
    lines = [
        "gait model fit transmit trunk",
        includes(env, ["lane/tx_clock.sp", "lane/clock_trunk.sp", "benches/trunk_taps.sp"]),
        *transmit_lines(vdd),
        "Xtap_load tx_tap tx_tapb vdd_load tx_tap_load",
        *transient("1p", TRUNK_STOP, "fit_trunk.txt", TRUNK_VECTORS),
    ]
    run_seeded(env, "trunk", "\n".join(lines) + "\n", 20, "fit_done", {"xtap_load": "xtap_tx8"})
    data = lanemeas.read_wrdata(env["folder"] / "fit_trunk.txt", TRUNK_VECTORS)
    return {"tx_tap_delay_ps": 1e12 * hop_delay(data["time"], [data[vector] for vector in TRUNK_VECTORS], vdd / 2)}


def hop_delay(time, nodes, level):
    """Source edge to the last node's rising crossing, each hop folded into one period.

    The first node is the trunk's centre, driven from the source through 50 ohm, so its first
    rising crossing after the source's first edge has no start-up to hide it. Each hop is read
    on a centre edge four periods before the run's end, where the trunk has settled and the
    edge still reaches the last node inside the run.
    """
    centre = lanemeas.crossings(time, nodes[0], level, "rise")
    centre = centre[centre > CLOCK_START]
    if centre.size < 4:
        raise FitError("transmit trunk: the centre does not run")
    total = centre[0] - CLOCK_START
    if not 0 < total < PERIOD / 2:
        raise FitError(f"transmit trunk: the centre crosses {total * 1e12:.1f} ps after the source's edge")
    early = centre[centre < time[-1] - 4 * PERIOD]
    if early.size < 2:
        raise FitError("transmit trunk: the run is too short to read the hops")
    previous = early[-1]
    for node in nodes[1:]:
        edges = lanemeas.crossings(time, node, level, "rise")
        later = edges[edges > previous]
        if later.size == 0:
            raise FitError("transmit trunk: a segment does not follow the centre")
        hop = later[0] - previous
        if hop >= PERIOD:
            raise FitError(f"transmit trunk: a hop of {hop * 1e12:.1f} ps is longer than the period")
        total += hop
        previous = later[0]
    return total


def edge_run(env):
    """The last multiplexer and the driver of the transmit lane into the channel and coupling network.

    The multiplexer takes its clock from the far tap of the transmit trunk, as the lane under test
    does, and the clock lane hangs on the trunk's centre. The serialiser's earlier stages only
    present bits to the last multiplexer, which samples both inputs on the rising clock edge, so
    their sources change half a UI after each edge at the tap. The first divider stays on the tap
    as its load. The edges are read once the coupling's time constant is known.
    """
    vdd = env["vdd"]
    found = trunk_delay(env)
    edges = int(EDGE_STOP / PERIOD) + 2
    stream = edge_bits(2 * edges)
    first_edge = CLOCK_START + found["tx_tap_delay_ps"] * 1e-12
    lines = [
        "gait model fit edge responses",
        includes(env, ["lane/tx_clock.sp", "lane/clock_trunk.sp", "channel/channel.sp", "benches/trunk_taps.sp"]),
        *transmit_lines(vdd),
        "Vrx vdd_rx 0 {vdd}",
        f"Vrst rst_src 0 pwl(0 {vdd} 0 {vdd} 20p 0)",
        "Rrst rst_src rst 1k",
        f"Veven even_src 0 pwl({bit_pwl(stream[0::2], first_edge - PERIOD + UI / 2, PERIOD, 15e-12, vdd)})",
        f"Vodd odd_src 0 pwl({bit_pwl(stream[1::2], first_edge - PERIOD + UI / 2, PERIOD, 15e-12, vdd)})",
        "Reven even_src even 200",
        "Rodd odd_src odd 200",
        "Xdivide tx_tap tx_tapb rst ck4 ck4b vdd_tx 0 tx_div2",
        "Xmux8 even odd tx_tap tx_tapb serial vdd_tx 0 tx_mux2",
        "Xdriver serial txpad vdd_tx 0 tx_driver",
        # neighbours quiet, each held at its low level through 50 ohm
        *[f"Rquiet_{side} agg_{side} 0 50" for side in "ab"],
        "Xchd agg_a txpad agg_b far_a rxpad far_b 0 channel3",
        *[f"Rfar_{side} far_{side} 0 50" for side in "ab"],
        "Xbias vb vdd_rx 0 rx_bias",
        "Xcouple rxpad in vb 0 rx_coupling",
        # slicers load the input with their clocks held low, so no kickback enters the edges
        "Vcklow cklow 0 0",
        *[f"Vtz{bit} tz{bit} 0 0" for bit in range(6)],
        quiet_slicer("load_even", "in", "vdd_rx"),
        quiet_slicer("load_odd", "in", "vdd_rx"),
        # the coupling capacitor at the mean charge of a balanced stream, the line low
        f".ic v(vb)={{vdd/2}} v(in)={{vdd/2}} v(rxpad)={0.25 * vdd:.5f}",
        *transient("1p", EDGE_STOP, "fit_edges.txt", EDGE_VECTORS),
    ]
    run_seeded(env, "edges", "\n".join(lines) + "\n", 40, "fit_done", EDGE_ALIASES)
    found["edge_data"] = lanemeas.read_wrdata(env["folder"] / "fit_edges.txt", EDGE_VECTORS)
    return found


def undrooped(time, signal, tau):
    """The slicer input with the coupling's first-order high-pass taken out, on a grid of EDGE_STEP / 4.

    For y = HP(x), x = y + (1 / tau) times the integral of y from the start, where the coupling
    capacitor sits at its mean charge.
    """
    grid = np.arange(time[0], time[-1], EDGE_STEP / 4)
    values = np.interp(grid, time, signal)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))])
    return grid, values + area / tau


def analyse_edges(data, tau):
    """Rising and falling edge responses on one plateau, and the launch instants of each kind.

    Each transition's step is read from the undrooped input between the stretch before it and
    the end of its table. Both tables are tilted to end on the mean of their plateaus, because a
    time constant that is slightly off tilts the undrooped input linearly while the line holds a level.
    """
    if not tau > 0:
        raise FitError(f"coupling time constant {tau} s")
    time, line = undrooped(data["time"], data["v(in)"] - data["v(vb)"], tau)
    settled = time > 0.5e-9
    middle = 0.5 * (line[settled].max() + line[settled].min())
    crossings = lanemeas.crossings(time[settled], line[settled], middle)
    if crossings.size != len(EDGE_KINDS):
        raise FitError(f"edge run: {crossings.size} transitions, not {len(EDGE_KINDS)}")
    gaps = np.diff(crossings) / UI
    # a slow serialiser can launch one kind of transition most of a UI late, so runs are told
    # apart within two UI
    if np.any(np.abs(gaps - np.array(EDGE_RUNS)) > 2):
        raise FitError(f"edge run: transitions {np.round(gaps, 2)} UI apart, not {EDGE_RUNS}")
    axis = np.arange(-EDGE_BEFORE, EDGE_AFTER + EDGE_STEP / 2, EDGE_STEP)
    shapes = {"rise": [], "fall": []}
    launches = {}
    drifts = []

    def mean_over(begin, end):
        window = (time > begin) & (time < end)
        if np.count_nonzero(window) < 5:
            raise FitError("edge run: no stretch to read a level")
        return float(np.mean(line[window]))

    for at, (direction, parity) in zip(crossings, EDGE_KINDS):
        sign = 1.0 if direction == "rise" else -1.0
        before = mean_over(at - 4 * UI, at - 1.5 * UI)
        after = mean_over(at + EDGE_AFTER - UI, at + EDGE_AFTER)
        height = sign * (after - before)
        if height <= 0:
            raise FitError(f"edge run: the {direction} transition into an {parity} bit does not step that way")
        near = (time > at - UI) & (time < at + UI)
        rising = lanemeas.crossings(time[near], sign * (line[near] - before), height / 2, "rise")
        if rising.size != 1:
            raise FitError(f"edge run: the {direction} transition into an {parity} bit crosses half height {rising.size} times")
        launch = rising[0]
        if launch + axis[-1] > time[-1]:
            raise FitError("edge run: too short for the last transition's table")
        shapes[direction].append(sign * (np.interp(launch + axis, time, line) - before))
        launches[(direction, parity)] = launch
        # the undrooped level between the table's end and the next transition's baseline
        drifts.append(sign * (mean_over(at + 13 * UI, at + 14.5 * UI) - after))
    # each shape's level over the last UI of its table
    last_ui = int(UI / EDGE_STEP)
    ends = {direction: [float(shape[-last_ui:].mean()) for shape in found] for direction, found in shapes.items()}
    plateaus = {direction: float(np.mean(levels)) for direction, levels in ends.items()}
    plateau = 0.5 * (plateaus["rise"] + plateaus["fall"])
    tilt = (axis - axis[0]) / (axis[-1] - axis[0])
    tables, parity_difference = {}, 0.0
    for direction, found in shapes.items():
        corrected = [shape + (plateau - end) * tilt for shape, end in zip(found, ends[direction])]
        parity_difference = max(parity_difference, float(np.max(np.abs(corrected[0] - corrected[1]))))
        table = np.mean(corrected, axis=0)
        table[-1] = plateau
        tables[direction] = table
    return {
        "edge_rise_mv": tables["rise"] * 1e3,
        "edge_fall_mv": tables["fall"] * 1e3,
        "edge_start_ps": -EDGE_BEFORE * 1e12,
        "edge_step_ps": EDGE_STEP * 1e12,
        "edge_plateau_mv": plateau * 1e3,
        "edge_plateau_difference_mv": (plateaus["rise"] - plateaus["fall"]) * 1e3,
        "edge_parity_difference_mv": parity_difference * 1e3,
        "edge_settle_drift_mv": max(drifts, key=abs) * 1e3,
        "launches": launches,
        "data_phase_ps": 1e12 * pad_phase(data["time"], data["v(txpad)"]),
        "pad_to_slicer_ps": 1e12 * pad_to_slicer(data["time"], data["v(txpad)"], launches),
    }


def pad_phase(time, pad):
    """Phase of a pad's crossings of its mid level, modulo the UI."""
    edges = lanemeas.crossings(time, pad, 0.5 * (pad.max() + pad.min()))
    if edges.size < 4:
        raise FitError("too few pad crossings for a phase")
    return circular_mean(edges, UI)


def edge_boundaries():
    """Line bit at which each kind of transition of the edge run starts."""
    bits = edge_bits(EDGE_FIRST + sum(EDGE_RUNS) + 1)
    changes = np.nonzero(np.diff(bits))[0] + 1
    kinds = [("rise" if bits[index] else "fall", "even" if index % 2 == 0 else "odd") for index in changes]
    if kinds != list(EDGE_KINDS):
        raise FitError(f"edge run: the pattern gives transitions {kinds}, not {list(EDGE_KINDS)}")
    return {kind: int(index) for kind, index in zip(EDGE_KINDS, changes)}


def launch_offsets(launches, reference_phase):
    """Launch of each kind of transition after the clock reference's rising crossing.

    launches maps (direction, parity) to the absolute instant of its transition in the edge run.
    Each is taken back by the whole periods before its pair in the pattern, so every kind keeps its
    own delay from its bit boundary however far it lies from the other kind of its parity. The even
    launch is the mean of the even kinds, placed in the period after the reference, and the odd launch
    and each kind move with it by the same whole periods.
    """
    boundaries = edge_boundaries()
    if sorted(launches) != sorted(boundaries):
        raise FitError(f"launches of {sorted(launches)}, not of every kind")
    try:
        reference = float(reference_phase)
        placed = {kind: float(launches[kind]) - reference - (bit - bit % 2) * UI for kind, bit in boundaries.items()}
    except (TypeError, ValueError) as error:
        raise FitError(f"launches: {error}") from error
    if not np.all(np.isfinite(list(placed.values()))):
        raise FitError("launches: an instant is not finite")
    even = 0.5 * (placed[("rise", "even")] + placed[("fall", "even")])
    odd = 0.5 * (placed[("rise", "odd")] + placed[("fall", "odd")])

    # the edge run tells the runs apart within 2 UI, so kinds further apart than that from their
    # boundaries belong to other bits
    aligned = {kind: value - (UI if kind[1] == "odd" else 0.0) for kind, value in placed.items()}
    spread = max(aligned.values()) - min(aligned.values())
    if spread >= 2 * UI:
        raise FitError(f"launches {spread * 1e12:.1f} ps apart from their bit boundaries, more than 2 UI")
    shift = PERIOD * float(np.floor(even / PERIOD))
    figures = {"launch_even_ps": (even - shift) * 1e12, "launch_odd_ps": (odd - shift) * 1e12}
    for direction, parity in boundaries:
        figures[f"launch_{direction}_{parity}_ps"] = (placed[(direction, parity)] - shift) * 1e12
    return figures


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def circular_mean(values, period):
    return float(np.angle(np.mean(np.exp(2j * np.pi * np.asarray(values) / period))) % (2 * np.pi)
                 * period / (2 * np.pi))


# crosstalk of the four neighbours

XTALK_VECTORS = ["v(in)", "v(vb)", "v(xclkrx.in)", "v(vbc)"]
XTALK_VICTIMS = {"agg_a": ("v(in)", "v(vb)"), "agg_b": ("v(in)", "v(vb)"),
                 "agg_c": ("v(xclkrx.in)", "v(vbc)"), "agg_d": ("v(xclkrx.in)", "v(vbc)")}
XTALK_ALIASES = {"xdriver": "xtx.xdriver", "xbias": "xbias_data", "xcouple": "xrx.xcouple",
                 "xload_even": "xrx.xslicer_even", "xload_odd": "xrx.xslicer_odd"}


def xtalk_schedule():
    """Each neighbour's rise and fall, as (name, rise, fall) mid-ramp instants, one neighbour after the other."""
    schedule = []
    for index, (name, _) in enumerate(NEIGHBOURS):
        rise = XTALK_FIRST + 2 * index * XTALK_HOLD * UI
        schedule.append((name, rise, rise + XTALK_HOLD * UI))
    return schedule


def crosstalk(env):
    """Step responses of the four neighbours at the data slicer input and the clock receiver input.

    Both transmitters hold their pads low through their own drivers, and the run starts from the
    operating point, so each coupling capacitor holds the charge of that level and both inputs sit
    at their own bias.
    """
    vdd = env["vdd"]
    schedule = xtalk_schedule()
    # a stop on the sources' picosecond grid left a last step of 1e-24 s, which ngspice takes as a stall
    stop = schedule[-1][2] + XTALK_AFTER + UI + 0.3e-12
    count = int(stop / UI) + 2
    lines = [
        "gait model fit crosstalk",
        includes(env, ["lane/tx_clock.sp", "lane/clock_rx.sp", "channel/channel.sp"]),
        "Vtx vdd_tx 0 {vdd}",
        "Vtxc vdd_txc 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "Vrxc vdd_rxc 0 {vdd}",

        # transmitters, the clock held in its low half with the mux's d1 latch low
        "Vserial serial 0 0",
        "Xdriver serial txpad vdd_tx 0 tx_driver",
        "Vck8 tck 0 0",
        "Vck8b tckb 0 {vdd}",
        "Xtxc tck tckb txpad_clk vdd_txc 0 tx_clock",
    ]

    # neighbours, each high for XTALK_HOLD bits
    for name, rise, fall in schedule:
        bits = np.zeros(count, dtype=int)
        bits[round(rise / UI):round(fall / UI)] = 1
        lines.append(f"V{name} {name}_src 0 pwl({bit_pwl(bits, -XTALK_RAMP / 2, UI, XTALK_RAMP, vdd)})")
        lines.append(f"R{name} {name}_src {name} 50")
    lines += neighbour_channels()

    # receivers
    lines += [
        "Xbias vb vdd_rx 0 rx_bias",
        "Xcouple rxpad in vb 0 rx_coupling",
        "Vcklow cklow 0 0",
        *[f"Vtz{bit} tz{bit} 0 0" for bit in range(6)],
        quiet_slicer("load_even", "in", "vdd_rx"),
        quiet_slicer("load_odd", "in", "vdd_rx"),
        "Xbias_clock vbc vdd_rxc 0 rx_bias",
        "Xclkrx rxpad_clk vbc ck ckb vdd_rxc 0 clock_rx",
        # the latches have two operating points each
        ".nodeset v(xtxc.xmux8.slavem)=0 v(load_even_q)=0 v(load_even_qb)={vdd} v(load_odd_q)=0 v(load_odd_qb)={vdd}",
    ]
    # at fast the supplies' currents did not converge within the default 1 pA once the circuit was
    # static, and the step collapsed; 100 pA moved no table entry by more than 1 uV at typical
    lines.append(".option abstol=1e-10")
    # start from the operating point, the settled state of the static pads; a start from zero stalled at 0.4 ns
    lines += [line.replace(" uic", "") for line in transient("1p", stop, "fit_crosstalk.txt", XTALK_VECTORS)]
    # at slow the operating point started singular on a quiet slicer's latch, which gmin stepping resolved;
    # at -20 C it failed, and the run is repeated with the shunt
    run_ngspice(env, "crosstalk", mismatch.lane_seeded(env, "\n".join(lines) + "\n", XTALK_ALIASES), 20, "fit_done",
                resolved_singular=True, shunted_retry=True)
    data = lanemeas.read_wrdata(env["folder"] / "fit_crosstalk.txt", XTALK_VECTORS)
    return analyse_crosstalk(data, schedule)


def window_mean(time, signal, begin, end):
    grid = np.arange(begin, end, XTALK_STEP / 4)
    if grid.size < 5 or begin < time[0] or end > time[-1]:
        raise FitError("crosstalk run: no stretch to read a level")
    return float(np.mean(np.interp(grid, time, signal)))


def analyse_crosstalk(data, schedule):
    """Each neighbour's table, half its rise less its fall, and the largest sum of the two as a check.

    Each step is read less its victim's level over XTALK_LEVEL before it, and must have settled
    within XTALK_SETTLED over the last UI of its table.
    """
    missing = [name for name in ["time"] + XTALK_VECTORS if name not in data]
    if missing:
        raise FitError(f"crosstalk run: no {' '.join(missing)}")
    if sorted(name for name, _, _ in schedule) != sorted(XTALK_VICTIMS):
        raise FitError("crosstalk run: the schedule does not step every neighbour once")
    time = data["time"]
    axis = np.arange(-XTALK_BEFORE, XTALK_AFTER + XTALK_STEP / 2, XTALK_STEP)
    last_ui = axis >= XTALK_AFTER - UI
    figures = {"xtalk_start_ps": -XTALK_BEFORE * 1e12, "xtalk_step_ps": XTALK_STEP * 1e12}
    for name, rise, fall in schedule:
        positive, negative = XTALK_VICTIMS[name]
        victim = data[positive] - data[negative]
        steps = {}
        for direction, at in (("rise", rise), ("fall", fall)):
            if at + XTALK_AFTER > time[-1]:
                raise FitError(f"crosstalk run: too short for the {direction} of {name}")
            level = window_mean(time, victim, at + XTALK_LEVEL[0], at + XTALK_LEVEL[1])
            response = np.interp(at + axis, time, victim) - level
            tail = float(np.mean(response[last_ui]))
            if abs(tail) > XTALK_SETTLED:
                raise FitError(f"crosstalk run: the {direction} of {name} has not settled "
                               f"({tail * 1e3:.2f} mV at the table's end)")
            steps[direction] = response
        side = name.removeprefix("agg_")
        figures[f"xtalk_{side}_mv"] = 0.5 * (steps["rise"] - steps["fall"]) * 1e3
        figures[f"xtalk_{side}_asymmetry_mv"] = float(np.max(np.abs(steps["rise"] + steps["fall"]))) * 1e3
    return figures


def neighbour_seeds():
    return {f"neighbour_seed_{name.removeprefix('agg_')}": float(seed) for name, seed in NEIGHBOURS}


def crossing_slopes(time, signal, edge, after, span=1e-12):
    """Slope of signal at each of its zero crossings of one direction after a given time, by central difference."""
    found = lanemeas.crossings(time, signal, 0.0, edge)
    found = found[(found > after + span) & (found < time[-1] - span)]
    if found.size < 4:
        raise FitError(f"too few {edge} crossings to read a slope")
    return (np.interp(found + span, time, signal) - np.interp(found - span, time, signal)) / (2 * span)


def neighbour_phase(data_phase, reference_phase, launch_even, pad_to_slicer):
    """The neighbours' mid-ramp after the model's clock crossing and one period, nearest the even data's pad edge.

    The neighbours change at the data pad's phase, modulo the UI, in the lane deck's time base, and
    the model's clock crossing is the clock-path run's reference phase in the same time base.
    """
    offset = (data_phase - reference_phase) % UI
    return offset + UI * np.floor((launch_even - pad_to_slicer - offset) / UI + 0.5)


def pad_to_slicer(time, pad, launches):
    """Mean delay of the even transitions from the pad's crossing of its mid level to their launch at the slicer input."""
    middle = 0.5 * (pad.max() + pad.min())
    edges = {direction: lanemeas.crossings(time, pad, middle, direction) for direction in ("rise", "fall")}
    delays = []
    for direction in ("rise", "fall"):
        if (direction, "even") not in launches:
            raise FitError(f"no launch of a {direction} into an even bit")
        launch = launches[(direction, "even")]
        before = edges[direction][edges[direction] < launch]
        if before.size == 0 or launch - before[-1] > 4 * UI:
            raise FitError(f"no pad {direction} within 4 UI before its launch")
        delays.append(launch - before[-1])
    return float(np.mean(delays))


# parameter file

SCALARS = [
    "clock_period_ps", "clock_fall_ps", "launch_even_ps", "launch_odd_ps", "launch_rise_even_ps", "launch_fall_even_ps",
    "launch_rise_odd_ps", "launch_fall_odd_ps", "edge_start_ps", "edge_step_ps", "edge_plateau_mv",
    "aperture_ps", "slicer_cq_large_ps", "slicer_cq_small_ps", "slicer_cq_large_mv", "slicer_cq_small_mv",
    "replica_delay_ps", "flop_setup_ps", "flop_hold_ps", "flop_cq_ps", "divider_delay_ps", "deser_delay_ps",
    "coupling_tau_ns", "vb_per_trip", "vb_tau_ns", "input_tau_ns", "offset_even_mv", "offset_odd_mv",
    "delay_periods_even", "delay_periods_odd",
]
TABLES = ["edge_rise_mv", "edge_fall_mv", "delay_even_ps", "delay_odd_ps", "trip_even_mv", "trip_odd_mv"]
FIGURES = ["vb_v", "mean_pad_v", "pad_level_v", "tx_phase_ps", "data_phase_ps", "tx_tap_delay_ps", "vb_step_mv",
           "edge_plateau_difference_mv", "edge_parity_difference_mv", "edge_settle_drift_mv", "table_residual_even_ps", "table_residual_odd_ps",
           "offset_input_even_mv", "offset_input_odd_mv"]

# crosstalk and the neighbours' phase
SIDES = [name.removeprefix("agg_") for name, _ in NEIGHBOURS]
CROSSTALK_SCALARS = (["xtalk_start_ps", "xtalk_step_ps", "clock_slope_rise_mv_ps", "clock_slope_fall_mv_ps", "neighbour_phase_ps"]
                     + [f"neighbour_seed_{side}" for side in SIDES])
CROSSTALK_TABLES = [f"xtalk_{side}_mv" for side in SIDES]
CROSSTALK_FIGURES = [f"xtalk_{side}_asymmetry_mv" for side in SIDES] + ["pad_to_slicer_ps"]
SCALARS += CROSSTALK_SCALARS
TABLES += CROSSTALK_TABLES
FIGURES += CROSSTALK_FIGURES


def write_params(path, corner, values, origin):
    lines = [f"# generated by model/fit.py at corner {corner}, {origin}"]
    for name in SCALARS + FIGURES:
        if name not in values:
            raise FitError(f"fit has no {name}")
        lines.append(f"{name} {values[name]:.6g}")
    for name in TABLES:
        if name not in values:
            raise FitError(f"fit has no table {name}")
        table = np.asarray(values[name], dtype=float)
        if table.size == 0 or np.any(~np.isfinite(table)):
            raise FitError(f"table {name} empty or not finite")
        lines.append(f"{name}_count {table.size}")
        lines += [f"{name} {index} {value:.6g}" for index, value in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Scalars as floats and tables as arrays, from a parameter file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"{path}: {error}") from error
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated by model/fit.py at corner"):
        raise FitError(f"{path}: not a parameter file of model/fit.py")
    scalars, entries = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) == 2:
                scalars[fields[0]] = float(fields[1])
            elif len(fields) == 3:
                entries.setdefault(fields[0], {})[int(fields[1])] = float(fields[2])
            else:
                raise ValueError("wrong number of fields")
        except ValueError as error:
            raise FitError(f"{path}:{number}: {error}: {line!r}") from error
    for name in SCALARS + FIGURES:
        if name not in scalars:
            raise FitError(f"{path}: no {name}")
    params = dict(scalars)
    for name in TABLES:
        count = int(scalars.get(f"{name}_count", -1))
        found = entries.get(name, {})
        if count <= 0 or sorted(found) != list(range(count)):
            raise FitError(f"{path}: table {name} incomplete")
        params[name] = np.array([found[index] for index in range(count)])
    return params


def lane_figures(params):
    """The figures the lane deck takes from a fit, in seconds and volts."""
    return {
        "aperture": params["aperture_ps"] * 1e-12,
        "even": params["delay_even_ps"] * 1e-12,
        "odd": params["delay_odd_ps"] * 1e-12,
        "launch_even": params["launch_even_ps"] * 1e-12,
        "launch_odd": params["launch_odd_ps"] * 1e-12,
        "clock_fall": params["clock_fall_ps"] * 1e-12,
        "mean_pad": params["mean_pad_v"],
        "pad_level": params["pad_level_v"],
        "bias": params["vb_v"],
        "tx_phase": params["tx_phase_ps"] * 1e-12,
        "data_phase": params["data_phase_ps"] * 1e-12,
        "tap_delay": params["tx_tap_delay_ps"] * 1e-12,
    }


# the fit

def step_run(step, env, *args, name=None):
    with announced(f"fit {name or step.__name__}"):
        return step(env, *args)


def fit(env, jobs=4, origin="with the SIGNOFF_ environment of the run"):
    """Runs every block simulation at the corner and writes params_CORNER.txt into the run folder."""
    # the clock path's parts take longest, so they start first and the other runs share the fourth worker
    order = [edge_run, aperture, retime, slicer_timing, divider, trim, slicer_offsets, crosstalk]
    values = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = [pool.submit(step_run, clock_path, env, name, name=name) for name in CLOCK_PARTS]
        futures = [pool.submit(step_run, step, env) for step in order]
        for future in futures:
            values.update(future.result())
        values.update(analyse_clock([part.result() for part in parts], env["vdd"]))
    values.update(own_offsets(values))
    # the vb run steps the even slicer's trim
    values.update(step_run(bias_settling, env, values["trip_even_mv"][63] - values["trip_even_mv"][0]))
    # the input's lag behind vb and the signal's high-pass share one pole, 40 kohm on the coupling
    # capacitor and the slicer inputs
    values["coupling_tau_ns"] = values["input_tau_ns"]
    values.update(analyse_edges(values.pop("edge_data"), values["coupling_tau_ns"] * 1e-9))
    values.update(launch_offsets(values.pop("launches"), values["reference_phase"]))
    values["neighbour_phase_ps"] = 1e12 * neighbour_phase(values["data_phase_ps"] * 1e-12, values["reference_phase"],
                                                          values["launch_even_ps"] * 1e-12, values["pad_to_slicer_ps"] * 1e-12)
    values.update(neighbour_seeds())
    return write_params(env["folder"] / f"params_{env['corner']}.txt", env["corner"], values, origin)


def main(argv):
    origin = argv[1] if len(argv) > 1 else "with the SIGNOFF_ environment of the run"
    try:
        env = environment()
        path = fit(env, origin=origin)
        params = read_params(path)
    except (FitError, BenchError, lanemeas.MeasureError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print(f"# parameters: {path}")
    for name, value in CPU_SECONDS.items():
        print(f"# cpu_seconds_{name}: {value:.1f}")
    print(f"# cpu_seconds_total: {sum(CPU_SECONDS.values()):.1f}")
    for name, value in WALL_SECONDS.items():
        print(f"# wall_seconds_{name}: {value:.1f}")
    for name in SCALARS + FIGURES:
        print(f"{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
