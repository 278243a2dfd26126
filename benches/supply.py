#!/usr/bin/env python3
"""Supply sensitivity of the clock path on both dies at one corner, in ps per mV."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import lanemeas  # noqa: E402
import marginmeas  # noqa: E402
import supplymeas  # noqa: E402
from fit import clock_path_body  # noqa: E402
from lanedeck import PERIOD, SEGMENTS, transmit_centre, transmit_trunk  # noqa: E402
from spice import (CPU_SECONDS, WALL_SECONDS, BenchError, SimulatedTime, announced, environment,  # noqa: E402
                   includes, progress, run_ngspice, transient)

# each die's supplies all move together by this fraction either way
STEP = 0.01
CODES = (0, 64, 127)
LINES = ("even", "odd")

# receive die: the codes held in turn from time zero; the first hold covers the start of the clock
# path and of the lines' duty restore, and every later one the restore's recovery after a code change
# (about 3.5 ns at slow)
FIRST_HOLD = 6e-9
HOLD = 5e-9
# launches are read over the 8 periods that end 1 ns before a hold's end, so every edge has left
# the line before the code changes; pad to slicer clock takes about 0.75 ns at slow, code 127
READ_PERIODS = 8
READ_BEFORE_END = 1e-9
RECEIVE_STOP = FIRST_HOLD + (len(CODES) - 1) * HOLD

# transmit die: the lane's last multiplexer takes static inputs, even high and odd low and then the
# other way, so the data pad toggles as the clock pad does and both launch edges are read for
# either data edge
TRANSMIT_READ = ((1.2e-9, 2.2e-9), (3.2e-9, 4.2e-9))
TRANSMIT_SWAP = 2.7e-9
TRANSMIT_STOP = 4.7e-9
TRANSMIT_END = (TRANSMIT_SWAP, TRANSMIT_STOP)
PATTERNS = ("even_high", "odd_high")

# every fourth stage of a line has the polarity of its input
LINE_NODES = [f"n{stage}" for stage in range(4, 29, 4)]


def held(codes):
    holds = []
    begin = 0.0
    for index, code in enumerate(codes):
        end = begin + (FIRST_HOLD if index == 0 else HOLD)
        holds.append((code, begin, end))
        begin = end
    return holds


# receive die: pad to slicer clock

def receive_vectors():
    vectors = ["v(rxpad_clk)", "v(ck)", "v(ckb)", "v(rx_tap)", "v(rx_tapb)", "v(cke)", "v(cko)"]
    vectors += [f"v(xtrunk_rx.{phase}{segment})" for phase in ("k", "kb") for segment in range(1, SEGMENTS)]
    vectors += [f"v(xline_{line}.{node})" for line in LINES for node in LINE_NODES]
    return vectors


def receive_deck(env, supply, name):
    """The clock lane from the transmit die at the corner's supply into the receive die at supply.

    The transmit side is the fit's clock-path run's: the source at the trunk's centre with both
    sides' first segments and the clock lane, through the clock line to rxpad_clk. The receive
    side is clk_amp, one trunk side to its far tap with every other tap loaded, and both lines
    with their slicers' clock gates, every receive supply at supply.
    """
    vdd = env["vdd"]
    holds = held(CODES)
    # the transmit die's tap loads have a supply of their own, apart from the receive taps'
    centre = [line.replace("vdd_load", "vdd_load_tx") for line in transmit_centre(vdd)]
    lines = [
        "gait supply sensitivity receive die",
        includes(env, ["lane/tx_clock.sp", "lane/clock_rx.sp", "lane/clock_trunk.sp", "channel/channel.sp",
                       "benches/trunk_taps.sp"]),
        f"Vtxc vdd_txc 0 {vdd:.6g}",
        f"Vtrunk_tx vdd_trunk_tx 0 {vdd:.6g}",
        f"Vload_tx vdd_load_tx 0 {vdd:.6g}",
        f"Vrxc vdd_rxc 0 {supply:.6g}",
        f"Vdl vdd_dl 0 {supply:.6g}",
        f"Vtrunk_rx vdd_trunk_rx 0 {supply:.6g}",
        f"Vload vdd_load 0 {supply:.6g}",
        *clock_path_body(centre, holds, supply, transmit_load="vdd_load_tx"),
        # the latches have no unique operating point, so the run starts from these levels
        f".ic v(vb)={supply / 2:.6g} v(xclkrx.in)={supply / 2:.6g} v(rxpad_clk)={0.235 * vdd:.5f}",
        *transient(RECEIVE_STOP, f"{name}.txt", receive_vectors()),
    ]
    return "\n".join(lines) + "\n", holds


def receive_chain(data, line, sampling, supply, pad_level):
    """Nodes from the pad to a line's output for its rising (sampling) or falling output edge.

    The even line sits on ck's side of the trunk and the odd line on ckb's, so the even line's
    rising output follows the pad's rising edge and the odd line's its falling edge. Returns the
    chain and the blocks' first and last nodes in it.
    """
    side = "" if line == "even" else "b"
    output = "rise" if sampling else "fall"
    pad = output if line == "even" else ("fall" if sampling else "rise")
    chain = [(data["v(rxpad_clk)"], pad_level, pad), (data[f"v(ck{side})"], supply / 2, output)]
    chain += [(data[f"v(xtrunk_rx.k{side}{segment})"], supply / 2, output) for segment in range(1, SEGMENTS)]
    chain.append((data[f"v(rx_tap{side})"], supply / 2, output))
    tap = len(chain) - 1
    chain += [(data[f"v(xline_{line}.{node})"], supply / 2, output) for node in LINE_NODES]
    chain.append((data[f"v(ck{'e' if line == 'even' else 'o'})"], supply / 2, output))
    blocks = {"path": (0, len(chain) - 1), "amp": (0, 1), "trunk": (1, tap), "line": (tap, len(chain) - 1)}
    return chain, blocks


def read_receive(data, holds, supply):
    """Each block's delay for every code, line and output edge, and the lines' high levels."""
    time = data["time"]
    found, highs = {}, []
    for code, _, end in holds:
        start = end - READ_BEFORE_END - READ_PERIODS * PERIOD
        stop = end - READ_BEFORE_END
        pad_level = supplymeas.middle_level(time, data["v(rxpad_clk)"], start, stop)
        for line in LINES:
            highs.append(supplymeas.high_level(time, data[f"v(ck{'e' if line == 'even' else 'o'})"], start, end))
            for sampling in (True, False):
                chain, blocks = receive_chain(data, line, sampling, supply, pad_level)
                for block, value in supplymeas.held_delays(time, chain, blocks, start, stop, end).items():
                    found[f"{block}_{line}_{code}_{'sample' if sampling else 'other'}"] = value
    return found, min(highs)


# transmit die: data pad against clock pad

def transmit_vectors():
    vectors = ["v(tck)", "v(tx_tap)", "v(txpad)", "v(txpad_clk)"]
    return vectors + [f"v(xtrunk_tx.k{segment})" for segment in range(1, SEGMENTS)]


def transmit_deck(env, supply, name):
    """The transmit trunk from its centre to the far tap, the lane's last multiplexer and driver
    there, and the clock lane at the centre, every transmit supply and the source at supply.

    The source stands for the PLL, which sits on the same die. Both pads go into 50 ohm, which
    stands for the line's input.
    """
    swap = TRANSMIT_SWAP
    lines = [
        "gait supply sensitivity transmit die",
        includes(env, ["lane/tx_clock.sp", "lane/clock_trunk.sp", "benches/trunk_taps.sp"]),
        f"Vtx vdd_tx 0 {supply:.6g}",
        f"Vtxc vdd_txc 0 {supply:.6g}",
        f"Vtrunk_tx vdd_trunk_tx 0 {supply:.6g}",
        f"Vload vdd_load 0 {supply:.6g}",
        *transmit_centre(supply),
        *transmit_trunk("tx_tap", "tx_tapb"),
        "Xtxc tck tckb txpad_clk vdd_txc 0 tx_clock",
        "Rpad_clk txpad_clk 0 50",
        f"Vrst rst_src 0 pwl(0 {supply:.6g} 20p 0)",
        "Rrst rst_src rst 1k",
        f"Veven even_src 0 pwl(0 {supply:.6g} {swap:.4e} {supply:.6g} {swap + 15e-12:.4e} 0)",
        f"Vodd odd_src 0 pwl(0 0 {swap:.4e} 0 {swap + 15e-12:.4e} {supply:.6g})",
        "Reven even_src even 200",
        "Rodd odd_src odd 200",
        "Xdivide tx_tap tx_tapb rst ck4 ck4b vdd_tx 0 tx_div2",
        "Xmux8 even odd tx_tap tx_tapb serial vdd_tx 0 tx_mux2",
        "Xdriver serial txpad vdd_tx 0 tx_driver",
        "Rpad txpad 0 50",
        *transient(TRANSMIT_STOP, f"{name}.txt", transmit_vectors()),
    ]
    return "\n".join(lines) + "\n"


def transmit_chains(data, launch, pattern, supply, pad_levels):
    """The data chain (centre, trunk, far tap, data pad) and the clock lane's (centre, clock pad) for
    the centre's rising or falling edge.

    The multiplexer sends its even input while the tap is high, so with the even input high the data
    pad follows the tap's edge and with the odd input high it takes the other edge.
    """
    data_edge = launch if pattern == "even_high" else ("fall" if launch == "rise" else "rise")
    data_chain = [(data["v(tck)"], supply / 2, launch)]
    data_chain += [(data[f"v(xtrunk_tx.k{segment})"], supply / 2, launch) for segment in range(1, SEGMENTS)]
    data_chain.append((data["v(tx_tap)"], supply / 2, launch))
    data_chain.append((data["v(txpad)"], pad_levels["data"], data_edge))
    tap = len(data_chain) - 2
    clock_chain = [(data["v(tck)"], supply / 2, launch), (data["v(txpad_clk)"], pad_levels["clock"], launch)]
    return (data_chain, {"trunk": (0, tap), "lane": (tap, tap + 1), "data": (0, tap + 1)}), \
        (clock_chain, {"clock": (0, 1)}), data_edge


def read_transmit(data):
    """Each block's delay for both centre edges and both patterns, and the far tap's high level."""
    time = data["time"]
    supply = data["supply"]
    found, highs = {}, []
    for pattern, (start, stop), end in zip(PATTERNS, TRANSMIT_READ, TRANSMIT_END):
        window_end = min(end, stop + 2 * PERIOD + 0.4e-9)
        pad_levels = {"data": supplymeas.middle_level(time, data["v(txpad)"], start, window_end),
                      "clock": supplymeas.middle_level(time, data["v(txpad_clk)"], start, window_end)}
        highs.append(supplymeas.high_level(time, data["v(tx_tap)"], start, window_end))
        for launch in ("rise", "fall"):
            (data_chain, data_blocks), (clock_chain, clock_blocks), data_edge = \
                transmit_chains(data, launch, pattern, supply, pad_levels)
            key = f"{launch}_{data_edge}"
            measured = supplymeas.held_delays(time, data_chain, data_blocks, start, stop, end)
            clock = supplymeas.held_delays(time, clock_chain, clock_blocks, start, stop, end)
            found[f"trunk_{key}"] = measured["trunk"]
            found[f"lane_{key}"] = measured["lane"]
            found[f"clock_{key}"] = clock["clock"]
            found[f"skew_{key}"] = measured["data"] - clock["clock"]
    return found, min(highs)


# runs

def run_die(env, die, supply, tag):
    name = f"supply_{die}_{tag}"
    with announced(f"{die} die at {supply * 1e3:.1f} mV"):
        if die == "receive":
            deck, holds = receive_deck(env, supply, name)
            stop = RECEIVE_STOP
        else:
            deck, holds = transmit_deck(env, supply, name), None
            stop = TRANSMIT_STOP
        run_ngspice(env, name, deck, 60, watch=SimulatedTime(name, stop, 2e-9), shunted_retry=True)
        vectors = receive_vectors() if die == "receive" else transmit_vectors()
        data = lanemeas.read_wrdata(env["folder"] / f"{name}.txt", vectors)
        if die == "receive":
            return read_receive(data, holds, supply)
        data["supply"] = supply
        return read_transmit(data)


def sensitivities(runs, supplies):
    """ps per mV of each figure from the low and high runs, once their levels show the right order."""
    (low, low_high), (high, high_high) = runs
    supplymeas.check_supply_order(supplies, (low_high, high_high))
    return supplymeas.per_mv(low, high, supplies)


def figures_of(receive, transmit, receive_delays, transmit_delays):
    """The printed figures and the details, from each die's sensitivities and its low run's delays."""
    figures, details = {}, {}
    for line in LINES:
        for code in CODES:
            for block in ("path", "amp", "trunk", "line"):
                figures[f"rx_{block}_{line}_{code}_ps_mv"] = receive[f"{block}_{line}_{code}_sample"]
                details[f"rx_{block}_{line}_{code}_falling_ps_mv"] = receive[f"{block}_{line}_{code}_other"]
                details[f"rx_{block}_{line}_{code}_delay_ps"] = 1e12 * receive_delays[f"{block}_{line}_{code}_sample"]
    for key in sorted(name[len("skew_"):] for name in transmit if name.startswith("skew_")):
        figures[f"tx_skew_{key}_ps_mv"] = transmit[f"skew_{key}"]
        for block in ("trunk", "lane", "clock"):
            figures[f"tx_{block}_{key}_ps_mv"] = transmit[f"{block}_{key}"]
            details[f"tx_{block}_{key}_delay_ps"] = 1e12 * transmit_delays[f"{block}_{key}"]
        details[f"tx_skew_{key}_delay_ps"] = 1e12 * transmit_delays[f"skew_{key}"]

    rx_name, rx_worst = supplymeas.worst({key: value for key, value in figures.items() if key.startswith("rx_path_")})
    tx_name, tx_worst = supplymeas.worst({key: value for key, value in figures.items() if key.startswith("tx_skew_")})
    noise = supplymeas.allowed_noise(rx_worst, tx_worst, marginmeas.JITTER_RMS * 1e12)
    details["rx_worst"] = rx_name
    details["tx_worst"] = tx_name
    figures["rx_worst_ps_mv"] = rx_worst
    figures["tx_worst_ps_mv"] = tx_worst
    figures["rx_noise_mv"] = noise["receive"]
    figures["tx_noise_mv"] = noise["transmit"]
    figures["both_noise_mv"] = noise["both"]
    for code in CODES:
        _, at_code = supplymeas.worst({line: figures[f"rx_path_{line}_{code}_ps_mv"] for line in LINES})
        details[f"both_noise_code_{code}_mv"] = supplymeas.allowed_noise(at_code, tx_worst, marginmeas.JITTER_RMS * 1e12)["both"]
    return figures, details


def main():
    try:
        env = environment()
        supplies = (env["vdd"] * (1 - STEP), env["vdd"] * (1 + STEP))
        jobs = [(die, supply, tag) for die in ("receive", "transmit") for supply, tag in zip(supplies, ("low", "high"))]
        # at most three ngspice runs at once on a shared machine, the two long receive runs first
        with ThreadPoolExecutor(max_workers=3) as pool:
            futures = {job: pool.submit(run_die, env, *job) for job in jobs}
            results = {job: future.result() for job, future in futures.items()}
        receive_runs = [results[("receive", supply, tag)] for supply, tag in zip(supplies, ("low", "high"))]
        transmit_runs = [results[("transmit", supply, tag)] for supply, tag in zip(supplies, ("low", "high"))]
        receive = sensitivities(receive_runs, supplies)
        transmit = sensitivities(transmit_runs, supplies)
        figures, details = figures_of(receive, transmit, receive_runs[0][0], transmit_runs[0][0])
        details["supplies_mv"] = f"{supplies[0] * 1e3:.2f} and {supplies[1] * 1e3:.2f}"
        details["receive_drift_ps"] = " ".join(f"{1e12 * run[0][key]:.3f}" for run in receive_runs
                                               for key in sorted(run[0]) if key.startswith("drift"))
        progress("figures follow")
    except (BenchError, lanemeas.MeasureError, OSError, subprocess.SubprocessError) as error:
        print_cpu()
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in details.items():
        print(f"# {name}: {value:.5g}" if isinstance(value, float) else f"# {name}: {value}")
    print_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def print_cpu():
    for name, value in CPU_SECONDS.items():
        print(f"# cpu_seconds_{name}: {value:.0f}")
        print(f"# wall_seconds_{name}: {WALL_SECONDS[name]:.0f}")


if __name__ == "__main__":
    sys.exit(main())
