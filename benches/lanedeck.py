"""Transistor lane deck at one corner, with the codes and trims that training found."""

import numpy as np

from spice import BenchError, bit_pwl, bus_ports, bus_sources, includes, prbs, pwl, transient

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
STOP = FIRST_FRAME + FRAMES * FRAME + TAIL
COMPARE_FROM = 4.5e-9
EYE_FROM = 4.0e-9
EYE_TO = STOP - 0.5e-9

LANE_VECTORS = (["v(xrx.in)", "v(vb)", "v(vbc)", "v(xclkrx.in)", "v(rxpad)", "v(rxpad_clk)", "v(txpad)", "v(txpad_clk)",
                 "v(xrx.cke)", "v(xrx.cko)", "v(ck2r)", "v(ck2t)"]
                + [f"v(e{k})" for k in range(4)] + [f"v(o{k})" for k in range(4)]
                + ["i(vtx)", "i(vtxc)", "i(vrx)", "i(vdl)", "i(vrxc)"])

NEIGHBOURS = (("agg_a", 0x5A), ("agg_b", 0x1C3), ("agg_c", 0x0F1), ("agg_d", 0x133))


def clock_sources(vdd):
    return [
        f"Vck8 ck8_src 0 pulse(0 {vdd} {CLOCK_START:.4e} 10p 10p {UI - 10e-12:.4e} {PERIOD:.4e})",
        f"Vck8b ck8b_src 0 pulse({vdd} 0 {CLOCK_START:.4e} 10p 10p {UI - 10e-12:.4e} {PERIOD:.4e})",
    ]


def lane_deck(env, stream, setup):
    """The whole lane: setup holds code_even, code_odd, trim_even, trim_odd, mean_pad, tx_phase."""
    vdd = env["vdd"]
    for key in ("code_even", "code_odd", "trim_even", "trim_odd", "mean_pad", "tx_phase"):
        if key not in setup:
            raise BenchError(f"lane deck: no {key}")
    if not 0.0 < setup["mean_pad"] < vdd:
        raise BenchError(f"lane deck: mean pad level {setup['mean_pad']} V is outside the supply")
    if len(stream) < SENT_FRAMES * 8:
        raise BenchError(f"lane deck: {len(stream)} bits for {SENT_FRAMES} frames")

    # supplies, transmit clock and reset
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

    # serialiser inputs at the late edge of their window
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
    count = int((STOP - FIRST_FRAME) / UI) + 8
    edge_start = FIRST_FRAME + setup["tx_phase"] - 7.5e-12
    for name, seed in NEIGHBOURS:
        bits = prbs(9, (9, 5), seed, count)
        lines.append(f"V{name} {name}_src 0 pwl({bit_pwl(bits, edge_start, UI, 15e-12, vdd)})")
        lines.append(f"R{name} {name}_src {name} 50")
    lines += [
        "Xchd agg_a txpad agg_b far_a rxpad far_b 0 channel3",
        "Xchc agg_c txpad_clk agg_d far_c rxpad_clk far_d 0 channel3",
        *[f"Rfar_{side} far_{side} 0 50" for side in "abcd"],
    ]

    # receivers, each with its own bias divider
    lines += [
        "Xbias_clock vbc vdd_rxc 0 rx_bias",
        "Xclkrx rxpad_clk vbc ck ckb vdd_rxc 0 clock_rx",
        # the forwarded clock reaches the lane's delay lines over clock wiring, so its load follows clkwire
        "Cw_ck ck 0 {0.15f*cscale*clkwire}",
        "Cw_ckb ckb 0 {0.15f*cscale*clkwire}",
        "Xbias_data vb vdd_rx 0 rx_bias",
        *bus_sources("ce", setup["code_even"], 7, vdd),
        *bus_sources("co", setup["code_odd"], 7, vdd),
        *bus_sources("te", setup["trim_even"], 6, vdd),
        *bus_sources("to", setup["trim_odd"], 6, vdd),
        f"Xrx rxpad ck ckb vb {bus_ports('ce', 7)} {bus_ports('co', 7)} {bus_ports('te', 6)} {bus_ports('to', 6)} rst_rx"
        " e0 e1 e2 e3 o0 o1 o2 o3 ck2r ck2rb vdd_rx vdd_dl 0 rx_lane",
        *[f"Cload_{name} {name} 0 {{1f*cscale}}" for name in ["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3", "ck2r", "ck2rb"]],
        # the latches have no unique operating point, so the run starts from these levels
        # coupling capacitors at their mean charge
        f".ic v(vb)={{vdd/2}} v(vbc)={{vdd/2}} v(xrx.in)={{vdd/2}} v(xclkrx.in)={{vdd/2}}"
        f" v(rxpad)={setup['mean_pad']:.5f} v(rxpad_clk)={setup['mean_pad']:.5f}",
        *transient(STOP, "lane.txt", LANE_VECTORS),
    ]
    return "\n".join(lines) + "\n"
