"""Transistor lane deck at one corner, with the codes and trims that training found."""

import numpy as np

from spice import BenchError, bit_pwl, bus_ports, bus_sources, includes, prbs, pwl, transient

UI = 62.5e-12
PERIOD = 2 * UI
FRAME = 8 * UI
BIT_RATE = 1 / UI
LANES = 16

# transmit timing: the dividers are held in reset while the trunk comes up from zero, and
# run from the first ck8 edge at the far tap, so the tree sends the idle frame almost at once;
# ck2 first rises 14 ps after that edge, and the inputs change at the late edge of their window
CLOCK_START = 50e-12
CK2_AFTER_TAP = 14e-12
INPUT_DELAY = 0.44e-9

# the inputs carry the stream to the end of the run, so no repeated word reaches the eye
# during reset the inputs hold one idle frame (the encoder's D.21.5), so the line stays balanced
IDLE = np.array([1, 0, 1, 0, 1, 0, 1, 0])
FRAMES = 58
TAIL = 2e-9
SENT_FRAMES = FRAMES + int(TAIL / FRAME) + 2
# the transmit trunk's far tap lags the source by 130 to 320 ps, so the run carries 0.4 ns more
STOP = CLOCK_START + 0.4e-9 + FRAMES * FRAME + TAIL
SEGMENTS = 8
COMPARE_FROM = 4.5e-9
EYE_FROM = 4.0e-9
EYE_TO = STOP - 0.5e-9

# the far taps' other phases and the receive side's capture nodes, for duty and skew at the last
# taps and for the timing windows of the retime flops and the deserialisers in the lane
TIMING_VECTORS = (["v(xrx.dec_even)", "v(xrx.dec_odd)", "v(xrx.xretime.oddclock)", "v(xrx.ckr)",
                   "v(xrx.xretime.qfirst)", "v(xrx.ret_even)", "v(xrx.ret_odd)", "v(xrx.ck4)", "v(xrx.ck4b)"]
                  + [f"v(xrx.xdeser_{side}.{node})" for side in ("even", "odd")
                     for node in ("sample", "word", "riseslave", "fallslave", "fallalign")])

LANE_VECTORS = (["v(xrx.in)", "v(vb)", "v(vbc)", "v(xclkrx.in)", "v(rxpad)", "v(rxpad_clk)", "v(txpad)", "v(txpad_clk)",
                 "v(xrx.cke)", "v(xrx.cko)", "v(ck2r)", "v(ck2t)", "v(tx_tap)"]
                + [f"v(e{k})" for k in range(4)] + [f"v(o{k})" for k in range(4)]
                + ["i(vtx)", "i(vtxc)", "i(vrx)", "i(vdl)", "i(vrxc)", "i(vtrunk_rx)", "i(vtrunk_tx)"]
                + ["v(tx_tapb)", "v(rx_tap)", "v(rx_tapb)"] + TIMING_VECTORS)

NEIGHBOURS = (("agg_a", 0x5A), ("agg_b", 0x1C3), ("agg_c", 0x0F1), ("agg_d", 0x133))


def clock_sources(vdd, marker=None):
    """The 8 GHz pair from CLOCK_START; a marker, on a period of the source, cancels the one pulse that starts there."""
    if marker is None:
        return [
            f"Vck8 ck8_src 0 pulse(0 {vdd} {CLOCK_START:.4e} 10p 10p {UI - 10e-12:.4e} {PERIOD:.4e})",
            f"Vck8b ck8b_src 0 pulse({vdd} 0 {CLOCK_START:.4e} 10p 10p {UI - 10e-12:.4e} {PERIOD:.4e})",
        ]
    periods = (marker - CLOCK_START) / PERIOD
    if periods < 0 or abs(periods - round(periods)) > 1e-6:
        raise BenchError(f"clock marker at {marker:.4e} s is not on a period of the source")
    return [
        f"Vck8 ck8_pulses 0 pulse(0 {vdd} {CLOCK_START:.4e} 10p 10p {UI - 10e-12:.4e} {PERIOD:.4e})",
        f"Vck8b ck8b_pulses 0 pulse({vdd} 0 {CLOCK_START:.4e} 10p 10p {UI - 10e-12:.4e} {PERIOD:.4e})",
        f"Vck8_marker ck8_src ck8_pulses pulse(0 {-vdd} {marker:.6e} 10p 10p {UI - 10e-12:.4e} 1)",
        f"Vck8b_marker ck8b_src ck8b_pulses pulse(0 {vdd} {marker:.6e} 10p 10p {UI - 10e-12:.4e} 1)",
    ]


def tap_nodes(side, tap, tapb):
    """The trunk side's tap ports, the far tap on the given nodes and the rest on their own."""
    nodes = [f"{side}_t{k} {side}_tb{k}" for k in range(1, SEGMENTS)]
    return " ".join(nodes + [f"{tap} {tapb}"])


def receive_trunk(tap, tapb):
    """clk_amp's ck and ckb through one side of the receive trunk to its far tap.

    The other side's first segment loads clk_amp, and every other tap carries a lane's first
    line stages, as in the link.
    """
    return [
        "Cw_ck ck 0 {0.15f*cscale*clkwire}",
        "Cw_ckb ckb 0 {0.15f*cscale*clkwire}",
        f"Xtrunk_rx ck ckb {tap_nodes('rx', tap, tapb)} vdd_trunk_rx 0 clock_trunk_side",
        "Xtrunk_rx_other ck ckb rx_other rx_otherb rx_other_t rx_other_tb vdd_load 0 clk_dist",
        *[f"Xtap_rx{k} rx_t{k} rx_tb{k} vdd_load rx_tap_load" for k in range(1, SEGMENTS)],
    ]


def transmit_centre(vdd, marker=None):
    """The transmit die's 8 GHz source, standing for its PLL, into the centre of its trunk.

    It drives through 50 ohm with 10 ps edges, and the centre carries the first segment of
    the other side; the clock lane's tx_clock hangs on tck and tckb beside it. A marker
    removes one pulse (clock_sources).
    """
    return [
        *clock_sources(vdd, marker),
        "Rck8 ck8_src tck 50",
        "Rck8b ck8b_src tckb 50",
        "Cw_tck tck 0 {0.15f*cscale*clkwire}",
        "Cw_tckb tckb 0 {0.15f*cscale*clkwire}",
        "Xtrunk_tx_other tck tckb tx_other tx_otherb tx_other_t tx_other_tb vdd_load 0 clk_dist",
    ]


def transmit_trunk(tap, tapb):
    """One side of the transmit trunk from its centre to the far tap, every other tap loaded."""
    return [
        f"Xtrunk_tx tck tckb {tap_nodes('tx', tap, tapb)} vdd_trunk_tx 0 clock_trunk_side",
        *[f"Xtap_tx{k} tx_t{k} tx_tb{k} vdd_load tx_tap_load" for k in range(1, SEGMENTS)],
    ]


def transmit_timing(tap_delay):
    """Reset release, first frame and input start for a far tap tap_delay after the source's first edge.

    The trunk starts from zero and its start-up ripple reaches the far tap, so the dividers stay
    in reset until half a period before the source's first edge gets there.
    """
    if not 0 < tap_delay < 1e-9:
        raise BenchError(f"transmit tap delay of {tap_delay * 1e12:.1f} ps")
    first_edge = CLOCK_START + tap_delay
    first_frame = first_edge + CK2_AFTER_TAP
    return {"reset_end": first_edge - PERIOD / 2, "first_frame": first_frame,
            "input_start": first_frame + INPUT_DELAY - FRAME}


def neighbour_channels():
    """The data and clock lines between their neighbours, every far end in 50 ohm."""
    return [
        "Xchd agg_a txpad agg_b far_a rxpad far_b 0 channel3",
        "Xchc agg_c txpad_clk agg_d far_c rxpad_clk far_d 0 channel3",
        *[f"Rfar_{side} far_{side} 0 50" for side in "abcd"],
    ]


def lane_deck(env, stream, setup):
    """The whole lane: setup holds code_even, code_odd, trim_even, trim_odd, mean_pad, vb_shift, data_phase, tap_delay."""
    vdd = env["vdd"]
    for key in ("code_even", "code_odd", "trim_even", "trim_odd", "mean_pad", "vb_shift", "data_phase", "tap_delay"):
        if key not in setup:
            raise BenchError(f"lane deck: no {key}")
    if not 0.0 < setup["mean_pad"] < vdd:
        raise BenchError(f"lane deck: mean pad level {setup['mean_pad']} V is outside the supply")
    if len(stream) < SENT_FRAMES * 8:
        raise BenchError(f"lane deck: {len(stream)} bits for {SENT_FRAMES} frames")

    timing = transmit_timing(setup["tap_delay"])

    # supplies and reset
    lines = [
        "gait lane",
        includes(env, ["lane/tx_lane.sp", "lane/tx_clock.sp", "lane/rx_lane.sp", "lane/clock_rx.sp",
                       "lane/clock_trunk.sp", "channel/channel.sp", "benches/trunk_taps.sp"]),
        "Vtx vdd_tx 0 {vdd}",
        "Vtxc vdd_txc 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "Vdl vdd_dl 0 {vdd}",
        "Vrxc vdd_rxc 0 {vdd}",
        "Vtrunk_rx vdd_trunk_rx 0 {vdd}",
        "Vtrunk_tx vdd_trunk_tx 0 {vdd}",
        "Vload vdd_load 0 {vdd}",
        f"Vrst rst_src 0 pwl({pwl([(0.0, vdd), (timing['reset_end'], vdd), (timing['reset_end'] + 20e-12, 0.0)])})",
        "Rrst rst_src rst 1k",
        "Rrst_rx rst_src rst_rx 1k",
    ]

    # transmit clock: the clock lane at the trunk's centre, the lane under test at its far tap
    lines += [
        *transmit_centre(vdd),
        *transmit_trunk("tx_tap", "tx_tapb"),
        "Xtxc tck tckb txpad_clk vdd_txc 0 tx_clock",
    ]

    # serialiser inputs at the late edge of their window
    for slot in range(8):
        bits = stream[slot::8][:SENT_FRAMES]
        lines.append(f"Vd{slot} d{slot}_src 0 pwl({bit_pwl(bits, timing['input_start'], FRAME, 20e-12, vdd)})")
        lines.append(f"Rd{slot} d{slot}_src d{slot} 200")
    lines.append("Xtx d0 d1 d2 d3 d4 d5 d6 d7 tx_tap tx_tapb rst txpad ck2t ck2tb vdd_tx 0 tx_lane")

    # neighbours: their own patterns, edges in phase with the victim's at the data pad
    count = int(STOP / UI) + 8
    edge_start = setup["data_phase"] % UI + UI - 7.5e-12
    for name, seed in NEIGHBOURS:
        bits = prbs(9, (9, 5), seed, count)
        lines.append(f"V{name} {name}_src 0 pwl({bit_pwl(bits, edge_start, UI, 15e-12, vdd)})")
        lines.append(f"R{name} {name}_src {name} 50")
    lines += neighbour_channels()

    # receivers, each with its own bias divider, the lane under test at the receive trunk's far tap
    lines += [
        "Xbias_clock vbc vdd_rxc 0 rx_bias",
        "Xclkrx rxpad_clk vbc ck ckb vdd_rxc 0 clock_rx",
        *receive_trunk("rx_tap", "rx_tapb"),
        "Xbias_data vb vdd_rx 0 rx_bias",
        *bus_sources("ce", setup["code_even"], 7, vdd),
        *bus_sources("co", setup["code_odd"], 7, vdd),
        *bus_sources("te", setup["trim_even"], 6, vdd),
        *bus_sources("to", setup["trim_odd"], 6, vdd),
        f"Xrx rxpad rx_tap rx_tapb vb {bus_ports('ce', 7)} {bus_ports('co', 7)} {bus_ports('te', 6)} {bus_ports('to', 6)} rst_rx"
        " e0 e1 e2 e3 o0 o1 o2 o3 ck2r ck2rb vdd_rx vdd_dl 0 rx_lane",
        *[f"Cload_{name} {name} 0 {{1f*cscale}}" for name in ["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3", "ck2r", "ck2rb"]],
        # the latches have no unique operating point, so the run starts from these levels
        # coupling capacitors at their mean charge, and the data bias where the trims' currents settle it,
        # because vb takes about 40 ns to follow a trim
        f".ic v(vb)={{vdd/2{setup['vb_shift']:+.6f}}} v(vbc)={{vdd/2}} v(xrx.in)={{vdd/2{setup['vb_shift']:+.6f}}}"
        " v(xclkrx.in)={vdd/2}"
        f" v(rxpad)={setup['mean_pad']:.5f} v(rxpad_clk)={setup['mean_pad']:.5f}",
        *transient(STOP, "lane.txt", LANE_VECTORS),
    ]
    return "\n".join(lines) + "\n"
