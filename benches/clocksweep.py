"""Clock-path code sweep of the first lane, kept to check the lane deck until training supplies its codes."""

import numpy as np

import lanemeas as lm
from lanedeck import PERIOD, UI, clock_sources
from spice import BenchError, bus_ports, includes, pwl, run_ngspice, transient

SWEEP_HOLD = 3
SWEEP_START = 2.0e-9
SWEEP_VECTORS = ["v(txpad_clk)", "v(rxpad_clk)", "v(xclkrx.in)", "v(vbc)", "v(cke)", "v(cko)"]


def stepped_sources(prefix, codes, vdd, start, hold):
    lines = []
    for bit in range(7):
        node = f"{prefix}{bit}"
        points = [(0.0, 0.0)]
        for index, code in enumerate(codes):
            level = vdd if (code >> bit) & 1 else 0.0
            if level != points[-1][1]:
                at = start + index * hold
                points += [(at, points[-1][1]), (at + 10e-12, level)]
        lines.append(f"V{node} {node}_src 0 pwl({pwl(points)})")
        lines.append(f"R{node} {node}_src {node} 100")
    return lines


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
        "Xbias vbc vdd_rxc 0 rx_bias",
        "Xclkrx rxpad_clk vbc ck ckb vdd_rxc 0 clock_rx",
        "Cw_ck ck 0 {0.15f*cscale*clkwire}",
        "Cw_ckb ckb 0 {0.15f*cscale*clkwire}",
        *stepped_sources("ce", codes, vdd, SWEEP_START, hold),
        *stepped_sources("co", codes, vdd, SWEEP_START, hold),
        f"Xline_even ck {bus_ports('ce', 7)} cke vdd_dl 0 delay_line",
        f"Xline_odd ckb {bus_ports('co', 7)} cko vdd_dl 0 delay_line",
        *[f"Vt{bit} tz{bit} 0 0" for bit in range(6)],
        f"Xload_even vbc vbc cke {bus_ports('tz', 6)} le leb vdd_dl 0 slicer",
        f"Xload_odd vbc vbc cko {bus_ports('tz', 6)} lo lob vdd_dl 0 slicer",
        ".ic v(vbc)={vdd/2} v(xclkrx.in)={vdd/2} v(rxpad_clk)={0.235*vdd}",
        *transient(stop, "sweep.txt", SWEEP_VECTORS),
    ]
    run_ngspice(env, "sweep", "\n".join(lines) + "\n", 30)
    data = lm.read_wrdata(env["folder"] / "sweep.txt", SWEEP_VECTORS)
    return analyse_sweep(data, vdd, codes, hold)


def analyse_sweep(data, vdd, codes, hold):
    time = data["time"]
    keep = time > SWEEP_START
    reference_rise = lm.crossings(time, data["v(xclkrx.in)"] - data["v(vbc)"], 0.0, "rise")
    reference_fall = lm.crossings(time, data["v(xclkrx.in)"] - data["v(vbc)"], 0.0, "fall")
    even_rise = lm.crossings(time, data["v(cke)"], vdd / 2, "rise")
    odd_rise = lm.crossings(time, data["v(cko)"], vdd / 2, "rise")
    delays = {}
    for name, edges, reference in (("even", even_rise, reference_rise), ("odd", odd_rise, reference_fall)):
        table = []
        for index in range(len(codes)):
            begin = SWEEP_START + index * hold + PERIOD / 2
            last = edges[(edges > begin) & (edges <= SWEEP_START + (index + 1) * hold)]
            if last.size == 0 or last.size > SWEEP_HOLD:
                raise BenchError(f"sweep: {name} line gave {last.size} edges while code {index} settled")
            before = reference[reference < last[-1]]
            if before.size == 0:
                raise BenchError("sweep: no reference edge before a line edge")
            table.append((last[-1] - before[-1]) % PERIOD)
        delays[name] = np.unwrap(np.array(table) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    pad = data["v(rxpad_clk)"][keep]
    mean_pad = float(np.trapezoid(pad, time[keep]) / (time[keep][-1] - time[keep][0]))
    tx = data["v(txpad_clk)"]
    tx_edges = lm.crossings(time, tx, 0.5 * (tx.max() + tx.min()))
    tx_phase = float(np.angle(np.mean(np.exp(2j * np.pi * tx_edges / UI))) % (2 * np.pi) * UI / (2 * np.pi))
    return {"even": delays["even"], "odd": delays["odd"], "mean_pad": mean_pad, "tx_phase": tx_phase}


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def choose_codes(table, aperture_delay):
    """Codes that put each sampling instant half a UI after the forwarded clock's crossing."""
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
    return even, int(np.argmin(odd_error))
