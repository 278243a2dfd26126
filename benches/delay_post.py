#!/usr/bin/env python3
"""Delay per code of both delay lines from the delay bench waveforms.

Each code is read on the last rising output edge of its hold. The delay runs
from the line input (ck or ckb) crossing vdd/2 on its rising edge to the line
output crossing vdd/2 on its rising edge. Pad delays add the clock receiver,
from the pad crossing 0 V (rising for the even line, falling for the odd line).
The duty cycle is that of the output cycle which ends on the measured edge.
"""

import argparse
import os
import sys

import numpy as np

COLUMNS = ("pad", "ck", "ckb", "even", "odd", "i_amp", "i_even", "i_odd")
TIMING_KEYS = ("settle_ps", "hold_ps", "period_ps", "codes")
REPORTED_CODES = (0, 32, 64, 96, 127)


class WaveformError(Exception):
    pass


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_timing(path):
    """Settle, hold and period in seconds and the code count, as the deck wrote them."""
    if not os.path.isfile(path):
        raise WaveformError(f"no timing file {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, separator, number = line.partition("=")
            if not separator:
                raise WaveformError(f"{path}: unparsed line {line.strip()!r}")
            try:
                values[name.strip()] = float(number)
            except ValueError as error:
                raise WaveformError(f"{path}: unparsed line {line.strip()!r}") from error
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    timing = {
        "settle": values["settle_ps"] * 1e-12,
        "hold": values["hold_ps"] * 1e-12,
        "period": values["period_ps"] * 1e-12,
        "codes": int(values["codes"]),
    }
    if timing["codes"] < 2 or timing["hold"] < timing["period"] or timing["period"] <= 0:
        raise WaveformError(f"{path}: implausible timing {values}")
    return timing


def load(path, timing):
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise WaveformError(f"unreadable waveform file {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 1000:
        raise WaveformError(f"{path}: expected {2 * len(COLUMNS)} columns of samples, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not increasing")
    end = timing["settle"] + timing["codes"] * timing["hold"]
    if time[-1] < end - timing["period"] / 10:
        raise WaveformError(f"{path}: run ends at {time[-1] * 1e9:.3f} ns, before the last hold ends at {end * 1e9:.3f} ns")
    waves = {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}
    return time, waves


def window(timing, code):
    start = timing["settle"] + code * timing["hold"]
    return start, start + timing["hold"]


def line_delays(time, source, output, vdd, timing):
    """Delay and duty for every code, tracked from code 0 so that delays past one period stay unambiguous."""
    period = timing["period"]
    launches = crossings(time, source, vdd / 2, True)
    arrivals = crossings(time, output, vdd / 2, True)
    falls = crossings(time, output, vdd / 2, False)
    delays, launch_times, duties = [], [], []
    previous = None
    for code in range(timing["codes"]):
        start, end = window(timing, code)
        inside = np.nonzero((arrivals > start) & (arrivals <= end))[0]
        if len(inside) == 0 or inside[-1] == 0:
            raise WaveformError(f"code {code}: no rising output edge inside its hold")
        arrival, cycle_start = arrivals[inside[-1]], arrivals[inside[-1] - 1]
        if not 0.5 * period < arrival - cycle_start < 1.5 * period:
            raise WaveformError(f"code {code}: output cycle of {(arrival - cycle_start) * 1e12:.1f} ps, an edge was lost")
        earlier = launches[launches < arrival]
        if len(earlier) == 0:
            raise WaveformError(f"code {code}: no line input edge ahead of the output edge")
        candidates = arrival - earlier
        if previous is None:
            # code 0 is read modulo one clock period: the start-up of the amplifier swallows edges,
            # so counting edges from the start cannot tell which period the delay lies in
            delay, launch = candidates[-1], earlier[-1]
        else:
            index = int(np.argmin(np.abs(candidates - previous)))
            delay, launch = candidates[index], earlier[index]
            if abs(delay - previous) > period / 4:
                raise WaveformError(f"code {code}: delay jumps from {previous * 1e12:.1f} to {delay * 1e12:.1f} ps, an edge was lost")

        fall = falls[(falls > cycle_start) & (falls < arrival)]
        if len(fall) != 1:
            raise WaveformError(f"code {code}: {len(fall)} falling output edges in the cycle before the measured edge")
        duties.append((fall[0] - cycle_start) / (arrival - cycle_start))
        delays.append(delay)
        launch_times.append(launch)
        previous = delay
    return np.array(delays), np.array(launch_times), np.array(duties)


def pad_delay(time, pad, launch_times, delays, rising, limit):
    """Pad crossing 0 V that precedes each line launch, within one period."""
    edges = crossings(time, pad, 0.0, rising)
    result = []
    for launch, delay in zip(launch_times, delays):
        earlier = edges[(edges <= launch) & (edges > launch - limit)]
        if len(earlier) == 0:
            raise WaveformError("no pad edge ahead of a line launch")
        result.append(launch - earlier[-1] + delay)
    return np.array(result)


def code_power(time, current, vdd, timing, code):
    start, end = window(timing, code)
    mask = (time >= start) & (time <= end)
    return -np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0]) * vdd


def analyse(path, vdd, timing_path=None):
    timing_path = timing_path or os.path.join(os.path.dirname(os.path.abspath(path)), "delay_timing.txt")
    timing = read_timing(timing_path)
    time, waves = load(path, timing)
    result = {}
    table = {}
    last = timing["codes"] - 1
    for line, source, pad_rising in (("even", "ck", True), ("odd", "ckb", False)):
        try:
            delays, launches, duties = line_delays(time, waves[source], waves[line], vdd, timing)
        except WaveformError as error:
            raise WaveformError(f"{line} line, {error}") from error
        steps = np.diff(delays)
        pads = pad_delay(time, waves["pad"], launches, delays, pad_rising, timing["period"])
        table[line] = delays
        table[f"pad_{line}"] = pads
        table[f"duty_{line}"] = duties
        result[f"range_{line}_ps"] = (delays[-1] - delays[0]) * 1e12
        result[f"step_{line}_ps"] = steps.max() * 1e12
        result[f"step_min_{line}_ps"] = steps.min() * 1e12
        result[f"reversals_{line}"] = int(np.sum(steps <= 0))
        result[f"insertion_{line}_ps"] = delays[0] * 1e12
        for code in REPORTED_CODES:
            if code <= last:
                result[f"pad_delay_{line}_code{code}_ps"] = pads[code] * 1e12
        result[f"duty_min_{line}_pct"] = duties.min() * 100
        result[f"duty_max_{line}_pct"] = duties.max() * 100
        for code in sorted({0, min(64, last), last}):
            result[f"power_{line}_code{code}_mw"] = code_power(time, waves[f"i_{line}"], vdd, timing, code) * 1e3
    result["power_amp_mw"] = code_power(time, waves["i_amp"], vdd, timing, 0) * 1e3
    result["range_ps"] = min(result["range_even_ps"], result["range_odd_ps"])
    result["step_ps"] = max(result["step_even_ps"], result["step_odd_ps"])
    result["reversals"] = result["reversals_even"] + result["reversals_odd"]
    result["insertion_ps"] = max(result["insertion_even_ps"], result["insertion_odd_ps"])
    result["duty_min_pct"] = min(result["duty_min_even_pct"], result["duty_min_odd_pct"])
    result["duty_max_pct"] = max(result["duty_max_even_pct"], result["duty_max_odd_pct"])
    return result, table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waves", nargs="?", help="wrdata file of the delay bench")
    parser.add_argument("--timing", help="timing file of the delay bench, default beside the waveforms")
    parser.add_argument("--vdd", type=float, help="supply in volts, default $SIGNOFF_VDD")
    parser.add_argument("--table", help="csv of delay per code, default beside the waveforms")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.waves or os.path.join(folder, "delay_waves.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    result, table = analyse(path, vdd, args.timing)
    table_path = args.table or os.path.join(os.path.dirname(os.path.abspath(path)), "delay_table.csv")
    with open(table_path, "w") as handle:
        handle.write("code,even_ps,odd_ps,pad_even_ps,pad_odd_ps,duty_even_pct,duty_odd_pct\n")
        for code in range(len(table["even"])):
            handle.write(f"{code},{table['even'][code] * 1e12:.3f},{table['odd'][code] * 1e12:.3f},"
                         f"{table['pad_even'][code] * 1e12:.3f},{table['pad_odd'][code] * 1e12:.3f},"
                         f"{table['duty_even'][code] * 100:.2f},{table['duty_odd'][code] * 100:.2f}\n")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, KeyError, ValueError, OSError) as error:
        print(f"delay_post: {error}", file=sys.stderr)
        sys.exit(1)
