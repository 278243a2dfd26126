#!/usr/bin/env python3
"""Lane bench: the RTL encoder's PRBS7 stream through the transistor lane at one corner."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas as lm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
PERIOD = 2 * UI
FRAME = 8 * UI
BIT_RATE = 1 / UI
LANES = 16

# transmit timing: the dividers settle in reset at the operating point and run from the
# first ck8 edge, so the tree sends the idle frame almost at once; ck2 first rises 14 ps
# after that edge starts, and the inputs change at the late edge of their window
CLOCK_START = 50e-12
RESET_END = 0.0
FIRST_FRAME = CLOCK_START + 14e-12
INPUT_DELAY = 0.44e-9

# the inputs carry the stream to the end of the run, so no repeated word reaches the eye
# during reset the inputs hold one idle frame (the encoder's D.21.5), so the line stays balanced
IDLE = np.array([1, 0, 1, 0, 1, 0, 1, 0])
FRAMES = 58
TAIL = 2e-9
SENT_FRAMES = FRAMES + int(TAIL / FRAME) + 2
COMPARE_FROM = 4.5e-9
EYE_FROM = 4.0e-9

# code sweep: every code held for six clock periods in one transient
# the line's longest delay from the pad is 505 ps at slow, and the edge read for a code
# must enter the line after the code has changed
SWEEP_HOLD = 6
SWEEP_START = 2.0e-9


CPU_SECONDS = {}


class BenchError(Exception):
    pass


# corner and files

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CSCALE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.exists():
        raise BenchError(f"no device model at {osdi}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "folder": folder,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "cscale": float(os.environ["SIGNOFF_CSCALE"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
    }


def includes(env, levels):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / path}" for path in levels]
    return "\n".join(lines)


def run_ngspice(env, name, deck, minutes, marker="done"):
    path = env["folder"] / f"{name}.sp"
    log = env["folder"] / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=env["folder"], capture_output=True, text=True, timeout=minutes * 60
        )
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    CPU_SECONDS[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
    # an aborted ASAP7 run can still exit 0
    for pattern in ("Error", "aborted", "Timestep too small", "singular matrix"):
        if re.search(pattern, text):
            raise BenchError(f"{name}: ngspice says '{pattern}', see {log}")
    if marker not in text:
        raise BenchError(f"{name}: no end of analysis in {log}")
    return text


SWEEP_VECTORS = ["v(txpad_clk)", "v(rxpad_clk)", "v(xclkrx.in)", "v(vb)", "v(cke)", "v(cko)"]
LANE_VECTORS = (["v(xrx.in)", "v(vb)", "v(rxpad)", "v(xrx.cke)", "v(xrx.cko)", "v(ck2r)", "v(ck2t)"]
                + [f"v(e{k})" for k in range(4)] + [f"v(o{k})" for k in range(4)]
                + ["i(vtx)", "i(vtxc)", "i(vrx)", "i(vdl)", "i(vrxc)"])


def transient(stop, out, vectors):
    """Transient from the given levels, writing the vectors to out."""
    return [
        # a 1 ps ceiling on the step: with 2 ps the fast corner stalled in the channel ladder
        ".option method=gear reltol=1e-3",
        f".tran 1p {stop:.4e} 0 1p uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {out} " + " ".join(vectors),
        "echo done",
        ".endc",
        ".end",
    ]


def pwl(times_values):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in times_values)


def bit_pwl(bits, start, width, edge, high, low=0.0):
    """PWL of a bit sequence, each bit held width, changing at start + k*width."""
    points = [(0.0, high if bits[0] else low)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        value = high if bit else low
        if value != level:
            at = start + index * width
            points += [(at, level), (at + edge, value)]
            level = value
    return pwl(points)


def prbs(order, taps, seed, count):
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return np.array(bits, dtype=int)


# encoded stream from the RTL encoder

def encoded_stream(env, bits):
    words = math.ceil(bits / 40) + 1
    out = env["folder"] / "encoded_prbs7.txt"
    result = subprocess.run(
        ["bash", str(ROOT / "tb/encode_prbs7.sh"), str(out), str(words)], cwd=ROOT, capture_output=True, text=True
    )
    if result.returncode != 0:
        raise BenchError("encoder run failed: " + (result.stdout + result.stderr)[-400:])
    text = out.read_text().strip()
    if not re.fullmatch(r"[01]+", text) or len(text) != 40 * words:
        raise BenchError(f"encoder stream garbled: {len(text)} characters for {words} words")
    return np.array([int(c) for c in text], dtype=int)


# slicer aperture

def aperture(env):
    deck = (ROOT / "benches/aperture.sp").read_text()
    deck = re.sub(r"(?im)^\s*\.include.*$", "", deck)
    title, rest = deck.split("\n", 1)
    text = run_ngspice(env, "aperture", f"{title}\n{includes(env, [])}\n{rest}", 10, marker="aperture_ps")
    found = re.findall(r"^\s*aperture_ps\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise BenchError("aperture deck printed no aperture_ps")
    return float(found[-1]) * 1e-12


# clock path sweep

def code_sources(prefix, codes_or_value, vdd, start, hold, resistance="1k"):
    lines = []
    for bit in range(7):
        node = f"{prefix}{bit}"
        if isinstance(codes_or_value, int):
            level = vdd if (codes_or_value >> bit) & 1 else 0.0
            lines.append(f"V{node} {node}_src 0 {level:.4g}")
        else:
            points = [(0.0, 0.0)]
            for index, code in enumerate(codes_or_value):
                level = vdd if (code >> bit) & 1 else 0.0
                if level != points[-1][1]:
                    at = start + index * hold
                    points += [(at, points[-1][1]), (at + 10e-12, level)]
            lines.append(f"V{node} {node}_src 0 pwl({pwl(points)})")
        lines.append(f"R{node} {node}_src {node} {resistance}")
    return lines


def code_ports(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(6, -1, -1))


def trim_ports(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(5, -1, -1))


def clock_sources(vdd):
    return [
        f"Vck8 ck8_src 0 pulse(0 {vdd} {CLOCK_START:.4e} 10p 10p {UI - 10e-12:.4e} {PERIOD:.4e})",
        f"Vck8b ck8b_src 0 pulse({vdd} 0 {CLOCK_START:.4e} 10p 10p {UI - 10e-12:.4e} {PERIOD:.4e})",
    ]


def sweep(env):
    vdd = env["vdd"]
    hold = SWEEP_HOLD * PERIOD
    codes = list(range(128))
    stop = SWEEP_START + len(codes) * hold
    lines = [
        "gait clock path code sweep",
        includes(env, ["lane/tx_clock.sp", "lane/clock_rx.sp", "channel/channel.sp"]),
        "Vtxc vdd_txc 0 {vdd}",
        "Vrxc vdd_rxc 0 {vdd}",
        "Vdl vdd_dl 0 {vdd}",
        *clock_sources(vdd),
        "Rck8c ck8_src ck8c 50",
        "Rck8bc ck8b_src ck8bc 50",
        "Xtxc ck8c ck8bc txpad_clk vdd_txc 0 tx_clock",
        "Rna1 agg_a_clk 0 50",
        "Rnb1 agg_b_clk 0 50",
        "Xchc agg_a_clk txpad_clk agg_b_clk far_a_clk rxpad_clk far_b_clk 0 channel3",
        "Rfa far_a_clk 0 50",
        "Rfb far_b_clk 0 50",
        "Xbias vb vdd_rxc 0 rx_bias",
        "Xclkrx rxpad_clk vb ck ckb vdd_rxc 0 clock_rx",
        # the stepped codes are driven hard, so every code has settled before its edge is read
        *code_sources("ce", codes, vdd, SWEEP_START, hold, "100"),
        *code_sources("co", codes, vdd, SWEEP_START, hold, "100"),
        f"Xline_even ck {code_ports('ce')} cke vdd_dl 0 delay_line",
        f"Xline_odd ckb {code_ports('co')} cko vdd_dl 0 delay_line",
        *[f"Vt{bit} tz{bit} 0 0" for bit in range(6)],
        f"Xload_even vb vb cke {trim_ports('tz')} le leb vdd_dl 0 slicer",
        f"Xload_odd vb vb cko {trim_ports('tz')} lo lob vdd_dl 0 slicer",
        # the latches have no unique operating point, so the run starts from these levels
        # coupling capacitor near its mean charge: half the pad's high level, about a quarter of vdd
        ".ic v(vb)={vdd/2} v(xclkrx.in)={vdd/2} v(rxpad_clk)={0.235*vdd}",
        *transient(stop, "sweep.txt", SWEEP_VECTORS),
    ]
    run_ngspice(env, "sweep", "\n".join(lines) + "\n", 60)
    data = lm.read_wrdata(env["folder"] / "sweep.txt", SWEEP_VECTORS)
    return analyse_sweep(data, vdd, codes, hold)


def analyse_sweep(data, vdd, codes, hold):
    time = data["time"]
    keep = time > SWEEP_START
    bias = float(np.mean(data["v(vb)"][keep]))
    reference_rise = lm.crossings(time, data["v(xclkrx.in)"] - data["v(vb)"], 0.0, "rise")
    reference_fall = lm.crossings(time, data["v(xclkrx.in)"] - data["v(vb)"], 0.0, "fall")
    even_rise = lm.crossings(time, data["v(cke)"], vdd / 2, "rise")
    odd_rise = lm.crossings(time, data["v(cko)"], vdd / 2, "rise")
    delays = {}
    for name, edges, reference in (("even", even_rise, reference_rise), ("odd", odd_rise, reference_fall)):
        table = []
        for index in range(len(codes)):
            # the last edge of each code, half a period or more after the change
            begin = SWEEP_START + index * hold + PERIOD / 2
            last = edges[(edges > begin) & (edges <= SWEEP_START + (index + 1) * hold)]
            if last.size == 0 or last.size > SWEEP_HOLD:
                raise BenchError(f"sweep: {name} line gave {last.size} edges while code {index} settled")
            last = last[-1:]
            before = reference[reference < last[0]]
            if before.size == 0:
                raise BenchError("sweep: no reference edge before a line edge")
            table.append((last[0] - before[-1]) % PERIOD)
        delays[name] = np.unwrap(np.array(table) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    pad = data["v(rxpad_clk)"][keep]
    mean_pad = float(np.trapezoid(pad, time[keep]) / (time[keep][-1] - time[keep][0]))
    level = 0.5 * (pad.max() + pad.min())
    tx_edges = lm.crossings(time, data["v(txpad_clk)"], 0.5 * (data["v(txpad_clk)"].max() + data["v(txpad_clk)"].min()))
    tx_phase = float(np.angle(np.mean(np.exp(2j * np.pi * tx_edges / UI))) % (2 * np.pi) * UI / (2 * np.pi))
    return {"even": delays["even"], "odd": delays["odd"], "mean_pad": mean_pad, "bias": bias,
            "pad_level": level, "tx_phase": tx_phase}


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def choose_codes(table, aperture_delay):
    """Codes that put each sampling instant at its eye centre, nearest the middle of the range.

    The eye centre sits half a UI after the forwarded clock's crossing at the
    coupling output; the odd line is taken within half a UI of the even one so
    the odd slicer takes the bit one UI after the even slicer's.
    """
    codes = np.arange(table["even"].size)
    even_error = np.abs(wrap(table["even"] + aperture_delay - UI / 2, UI))
    padded = np.concatenate([[np.inf], even_error, [np.inf]])
    best = (padded[1:-1] <= padded[:-2]) & (padded[1:-1] <= padded[2:]) & (even_error < UI / 4)
    candidates = codes[best]
    if candidates.size == 0:
        raise BenchError("no even code reaches the eye centre")
    even = int(candidates[np.argmin(np.abs(candidates - 64))])
    near = np.abs(wrap(table["odd"] - table["even"][even], PERIOD)) < UI / 2
    if not near.any():
        raise BenchError("no odd code within half a UI of the even line")
    odd_error = np.where(near, np.abs(wrap(table["odd"] + aperture_delay - UI / 2, UI)), np.inf)
    odd = int(np.argmin(odd_error))
    return even, odd


# the lane

def lane_deck(env, stream, codes, table):
    vdd = env["vdd"]
    stop = FIRST_FRAME + FRAMES * FRAME + TAIL
    lines = [
        "gait lane",
        includes(env, ["lane/tx_lane.sp", "lane/tx_clock.sp", "lane/rx_lane.sp", "lane/clock_rx.sp",
                       "channel/channel.sp"]),
        "Vtx vdd_tx 0 {vdd}",
        "Vtxc vdd_txc 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "Vdl vdd_dl 0 {vdd}",
        "Vrxc vdd_rxc 0 {vdd}",
        *clock_sources(vdd),
        "Rck8 ck8_src ck8 50",
        "Rck8b ck8b_src ck8b 50",
        "Rck8c ck8_src ck8c 50",
        "Rck8bc ck8b_src ck8bc 50",
        f"Vrst rst_src 0 pwl({pwl(sorted(set([(0.0, vdd), (RESET_END, vdd), (RESET_END + 20e-12, 0.0)])))})",
        "Rrst rst_src rst 1k",
        "Rrst_rx rst_src rst_rx 1k",
    ]
    for slot in range(8):
        bits = stream[slot::8][:SENT_FRAMES]
        start = FIRST_FRAME + INPUT_DELAY - FRAME
        lines.append(f"Vd{slot} d{slot}_src 0 pwl({bit_pwl(bits, start, FRAME, 20e-12, vdd)})")
        lines.append(f"Rd{slot} d{slot}_src d{slot} 200")
    lines += [
        "Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rst txpad ck2t ck2tb vdd_tx 0 tx_lane",
        "Xtxc ck8c ck8bc txpad_clk vdd_txc 0 tx_clock",
    ]
    # neighbours: their own patterns, edges in phase with the victim's at the pad
    count = int((stop - FIRST_FRAME) / UI) + 8
    edge_start = FIRST_FRAME + table["tx_phase"] - 7.5e-12
    for index, (name, seed) in enumerate((("agg_a", 0x5A), ("agg_b", 0x1C3), ("agg_c", 0x0F1), ("agg_d", 0x133))):
        bits = prbs(9, (9, 5), seed, count)
        lines.append(f"V{name} {name}_src 0 pwl({bit_pwl(bits, edge_start, UI, 15e-12, vdd)})")
        lines.append(f"R{name} {name}_src {name} 50")
    lines += [
        "Xchd agg_a txpad agg_b far_a rxpad far_b 0 channel3",
        "Xchc agg_c txpad_clk agg_d far_c rxpad_clk far_d 0 channel3",
        *[f"Rfar_{side} far_{side} 0 50" for side in "abcd"],
        "Xbias vb vdd_rxc 0 rx_bias",
        "Xclkrx rxpad_clk vb ck ckb vdd_rxc 0 clock_rx",
        *code_sources("ce", codes[0], vdd, 0, 0),
        *code_sources("co", codes[1], vdd, 0, 0),
        *[f"Vte{bit} te{bit} 0 0" for bit in range(6)],
        *[f"Vto{bit} to{bit} 0 0" for bit in range(6)],
        f"Xrx rxpad ck ckb vb {code_ports('ce')} {code_ports('co')} {trim_ports('te')} {trim_ports('to')} rst_rx"
        " e0 e1 e2 e3 o0 o1 o2 o3 ck2r ck2rb vdd_rx vdd_dl 0 rx_lane",
        *[f"Cload_{name} {name} 0 {{1f*cscale}}" for name in ["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3", "ck2r", "ck2rb"]],
        # the latches have no unique operating point, so the run starts from these levels
        # coupling capacitors at their mean charge
        f".ic v(vb)={{vdd/2}} v(xrx.in)={{vdd/2}} v(xclkrx.in)={{vdd/2}} v(rxpad)={table['mean_pad']:.5f}"
        f" v(rxpad_clk)={table['mean_pad']:.5f}",
        *transient(stop, "lane.txt", LANE_VECTORS),
    ]
    return "\n".join(lines) + "\n", stop


def received_streams(data, vdd):
    """Deserialiser outputs taken half a 2 GHz cycle after each rising edge of ck2."""
    time = data["time"]
    edges = lm.crossings(time, data["v(ck2r)"], vdd / 2, "rise")
    edges = edges[edges > COMPARE_FROM]
    instants = edges[:-1] + FRAME / 2
    if instants.size < 8:
        raise BenchError(f"only {instants.size} receive cycles after {COMPARE_FROM * 1e9:.1f} ns")
    even = np.stack([lm.sample(time, data[f"v(e{k})"], instants) > vdd / 2 for k in range(4)], axis=1).reshape(-1)
    odd = np.stack([lm.sample(time, data[f"v(o{k})"], instants) > vdd / 2 for k in range(4)], axis=1).reshape(-1)
    return even.astype(int), odd.astype(int)


def analyse_lane(env, data, stream, codes, aperture_delay, stop):
    vdd = env["vdd"]
    time = data["time"]
    figures = {}

    even, odd = received_streams(data, vdd)
    result = lm.compare_streams(even, odd, stream, stream.size - 2 * even.size)
    figures["bit_errors"] = result["errors"]
    figures["bits_compared"] = result["compared"]

    signal = data["v(xrx.in)"] - data["v(vb)"]
    end = stop - 0.5e-9
    shape = lm.eye(time, signal, UI, EYE_FROM, end)
    height = lm.eye_height(time, signal, UI, shape["centre_phase"], EYE_FROM, end, stream, stream.size // 2)
    figures["eye_height_mv"] = height["height"] * 1e3
    figures["eye_width_ui"] = shape["width_ui"]

    errors = []
    for name in ("cke", "cko"):
        edges = lm.crossings(time, data[f"v(xrx.{name})"], vdd / 2, "rise")
        edges = edges[(edges > EYE_FROM) & (edges < end)]
        errors.append(lm.centre_error(edges, aperture_delay, shape["centre_phase"], UI))
    figures["centre_error_ps"] = max(abs(e) for e in errors) * 1e12

    series = 200e-15 * env["cscale"]
    divider = series / (series + slicer_input_capacitance(env))
    figures["wander_mv"] = abs(lm.wander(time, data["v(rxpad)"], data["v(xrx.in)"], divider, EYE_FROM, end)) * 1e3

    share = 1 / LANES
    supplies = [
        (vdd, data["i(vtx)"], 1.0),
        (vdd, data["i(vrx)"], 1.0),
        (vdd, data["i(vdl)"], 1.0),
        (vdd, data["i(vtxc)"], share),
        (vdd, data["i(vrxc)"], share),
    ]
    figures["energy_pj_per_bit"] = lm.energy_per_bit(time, supplies, EYE_FROM, end, BIT_RATE) * 1e12
    launch = input_launch(data, vdd)
    details = {
        "input_change_after_ck2_ps": launch * 1e12,
        "code_even": codes[0],
        "code_odd": codes[1],
        "aperture_ps": aperture_delay * 1e12,
        "centre_error_even_ps": errors[0] * 1e12,
        "centre_error_odd_ps": errors[1] * 1e12,
        "alignment_offset": result["offset"],
        "slicer_order": result["order"],
    }
    return figures, details


def input_launch(data, vdd):
    """Where the serialiser's input changes fall after the transmit ck2 edge."""
    edges = lm.crossings(data["time"], data["v(ck2t)"], vdd / 2, "rise")
    if edges.size < 4:
        raise BenchError("transmit ck2 does not run")
    changes = FIRST_FRAME + INPUT_DELAY + np.arange(1, FRAMES) * FRAME + 10e-12
    before = np.searchsorted(edges, changes) - 1
    if np.any(before < 0):
        raise BenchError("an input changed before the first ck2 edge")
    lag = changes - edges[before]
    if lag.max() - lag.min() > 5e-12:
        raise BenchError("transmit ck2 drifts against the input sources")
    if abs(lag.mean() - INPUT_DELAY) > 20e-12:
        raise BenchError(f"inputs changed {lag.mean() * 1e12:.1f} ps after ck2, not at {INPUT_DELAY * 1e12:.0f} ps")
    return float(lag.mean())


def slicer_input_capacitance(env):
    # two slicer inputs and the wire, from the slicer bench
    return (2 * 1.0e-15 + 0.15e-15) * env["cscale"]


def main():
    try:
        env = environment()
        stream = np.concatenate([IDLE, encoded_stream(env, (SENT_FRAMES - 1) * 8)])
        aperture_delay = aperture(env)
        table = sweep(env)
        codes = choose_codes(table, aperture_delay)
        deck, stop = lane_deck(env, stream, codes, table)
        run_ngspice(env, "lane", deck, 50)
        data = lm.read_wrdata(env["folder"] / "lane.txt", LANE_VECTORS)
        figures, details = analyse_lane(env, data, stream, codes, aperture_delay, stop)
    except (BenchError, lm.MeasureError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in details.items():
        print(f"# {name}: {value}")
    for name, value in CPU_SECONDS.items():
        print(f"# cpu_seconds_{name}: {value:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
