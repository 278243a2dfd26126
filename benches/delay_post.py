#!/usr/bin/env python3
"""Delay per code of both delay lines from the delay bench waveforms.

Each code is read on the last rising output edge of its hold. The delay runs
from the line input (the trunk tap tk or tkb) crossing vdd/2 on its rising edge
to the line output crossing vdd/2 on its rising edge. Pad delays add clk_amp and
the trunk segment, from the pad crossing 0 V (rising for the even line, falling
for the odd line). The duty cycle is that of the output cycle which ends on the
measured edge.

The pad clock misses one pulse during the settling time. The gap that this
leaves at the pad, at the line input and at its output places the pad to input
delay and the code 0 delay in their clock periods, so both are read in full
even beyond one period. The gap also moves the bias of the lines' duty restore,
so the first code is held no sooner than 3.5 ns after it. Power
is the mean over the last two clock periods of each hold, both lines together,
at the code where it is largest.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lanemeas import MeasureError, crossings  # noqa: E402

COLUMNS = ("pad", "tk", "tkb", "even", "odd", "i_amp", "i_even", "i_odd")
TIMING_KEYS = ("settle_ps", "hold_ps", "period_ps", "codes", "marker_ps")
REPORTED_CODES = (0, 32, 64, 96, 127)

# held 1 ns after the marker, code 0 read about 1 ps off at slow with doubled wires, because the
# lines' duty restore (100 kohm, about 0.8 ns at slow) was still recovering from the gap
RESTORE_RECOVERY = 3.5e-9


class WaveformError(Exception):
    pass


def read_timing(path):
    """Settle, hold, period and marker in seconds and the code count, as the deck wrote them."""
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
        "marker": values["marker_ps"] * 1e-12,
    }
    if timing["codes"] < 2 or timing["period"] <= 0 or timing["hold"] < 2 * timing["period"]:
        raise WaveformError(f"{path}: implausible timing {values}")
    if not timing["period"] < timing["marker"] < timing["settle"] - timing["period"]:
        raise WaveformError(f"{path}: the marker must fall inside the settling time, {values}")
    if timing["settle"] - timing["marker"] < RESTORE_RECOVERY:
        raise WaveformError(f"{path}: the first code is held {(timing['settle'] - timing['marker']) * 1e9:.2f} ns"
                            f" after the marker, inside the duty restore's recovery of {RESTORE_RECOVERY * 1e9:.1f} ns")
    return timing


def load(path, timing, columns=COLUMNS):
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise WaveformError(f"unreadable waveform file {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * len(columns) or data.shape[0] < 1000:
        raise WaveformError(f"{path}: expected {2 * len(columns)} columns of samples, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not increasing")
    end = timing["settle"] + timing["codes"] * timing["hold"]
    if time[-1] < end - timing["period"] / 10:
        raise WaveformError(f"{path}: run ends at {time[-1] * 1e9:.3f} ns, before the last hold ends at {end * 1e9:.3f} ns")
    waves = {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}
    return time, waves


def window(timing, code):
    start = timing["settle"] + code * timing["hold"]
    return start, start + timing["hold"]


def gap_end(edges, after, period):
    """First edge that ends a gap of more than one and a half periods after the given time."""
    later = edges[edges > after]
    gaps = np.nonzero(np.diff(later) > 1.5 * period)[0]
    if len(gaps) == 0:
        return None
    return later[gaps[0] + 1]


def marker_edges(launches, arrivals, timing, ends=("line input", "line output")):
    """The edges that end the missing pulse's gap at both ends."""
    period, marker = timing["period"], timing["marker"]
    launch = gap_end(launches, marker - period, period)
    if launch is None or launch > marker + 2.5 * period:
        raise WaveformError(f"no marker gap at the {ends[0]}")
    arrival = gap_end(arrivals, launch - 2 * period, period)
    if arrival is None or arrival > timing["settle"]:
        raise WaveformError(f"no marker gap at the {ends[1]} before the first code")
    return launch, arrival


def marker_delay(launches, arrivals, timing, ends=("line input", "line output")):
    """Delay from the missing pulse, which both ends show as a gap."""
    launch, arrival = marker_edges(launches, arrivals, timing, ends)
    return arrival - launch


def tracked_delay(launches, arrivals, timing):
    """The line's delay at the first code, carried edge by edge from the marker.

    The first edge after the gap can run faster than the steady line, so each later edge is
    matched to the launch nearest the delay of the edge before it, within a quarter period.
    """
    period = timing["period"]
    launch, arrival = marker_edges(launches, arrivals, timing)
    delay = arrival - launch
    for later in arrivals[(arrivals > arrival) & (arrivals <= timing["settle"])]:
        candidates = later - launches[launches < later]
        nearest = candidates[int(np.argmin(np.abs(candidates - delay)))]
        if abs(nearest - delay) > period / 4:
            raise WaveformError(f"before the first code: delay jumps from {delay * 1e12:.1f} to {nearest * 1e12:.1f} ps"
                                f" at {later * 1e9:.3f} ns, an edge was lost")
        delay = nearest
    return delay


def line_delays(time, source, output, vdd, timing):
    """Delay and duty for every code, tracked from the marker so that delays past one period stay unambiguous."""
    period = timing["period"]
    launches = crossings(time, source, vdd / 2, "rise")
    arrivals = crossings(time, output, vdd / 2, "rise")
    falls = crossings(time, output, vdd / 2, "fall")
    delays, launch_times, duties = [], [], []
    previous = tracked_delay(launches, arrivals, timing)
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
        index = int(np.argmin(np.abs(candidates - previous)))
        delay, launch = candidates[index], earlier[index]
        if abs(delay - previous) > period / 4:
            raise WaveformError(f"code {code}: delay jumps from {previous * 1e12:.1f} to {delay * 1e12:.1f} ps, an edge was lost")
        # an edge that entered the line before the code changed would mix two codes
        if launch < start:
            raise WaveformError(f"code {code}: the measured edge entered the line {(start - launch) * 1e12:.1f} ps"
                                " before the code changed, the hold is too short")

        fall = falls[(falls > cycle_start) & (falls < arrival)]
        if len(fall) != 1:
            raise WaveformError(f"code {code}: {len(fall)} falling output edges in the cycle before the measured edge")
        duties.append((fall[0] - cycle_start) / (arrival - cycle_start))
        delays.append(delay)
        launch_times.append(launch)
        previous = delay
    return np.array(delays), np.array(launch_times), np.array(duties)


def pad_delay(time, pad, source, launch_times, delays, edge, vdd, timing):
    """Pad to output delay of each code, through the pad edge that the marker ties to each line launch."""
    period = timing["period"]
    edges = crossings(time, pad, 0.0, edge)
    reference = marker_delay(edges, crossings(time, source, vdd / 2, "rise"), timing, ("pad", "line input"))
    result = []
    for launch, delay in zip(launch_times, delays):
        earlier = edges[edges <= launch]
        if len(earlier) == 0:
            raise WaveformError("no pad edge ahead of a line launch")
        lead = launch - earlier[int(np.argmin(np.abs(launch - earlier - reference)))]
        if abs(lead - reference) > period / 4:
            raise WaveformError(f"pad to line input moves from {reference * 1e12:.1f} to {lead * 1e12:.1f} ps")
        result.append(lead + delay)
    return np.array(result)


def code_power(time, current, vdd, timing, code):
    """Supply power over the last two clock periods of the code's hold."""
    _, end = window(timing, code)
    mask = (time >= end - 2 * timing["period"]) & (time <= end)
    if np.count_nonzero(mask) < 10:
        raise WaveformError(f"code {code}: too few samples for its power")
    return -np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0]) * vdd


def analyse(path, vdd, timing_path=None):
    timing_path = timing_path or os.path.join(os.path.dirname(os.path.abspath(path)), "delay_timing.txt")
    timing = read_timing(timing_path)
    time, waves = load(path, timing)
    result = {}
    table = {}
    last = timing["codes"] - 1
    for line, source, pad_edge in (("even", "tk", "rise"), ("odd", "tkb", "fall")):
        try:
            delays, launches, duties = line_delays(time, waves[source], waves[line], vdd, timing)
        except WaveformError as error:
            raise WaveformError(f"{line} line, {error}") from error
        steps = np.diff(delays)
        try:
            pads = pad_delay(time, waves["pad"], waves[source], launches, delays, pad_edge, vdd, timing)
        except WaveformError as error:
            raise WaveformError(f"{line} line, {error}") from error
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
    both = np.array([code_power(time, waves["i_even"] + waves["i_odd"], vdd, timing, code) for code in range(last + 1)])
    table["power"] = both
    result["power_mw"] = both.max() * 1e3
    result["power_code"] = int(np.argmax(both))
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
        handle.write("code,even_ps,odd_ps,pad_even_ps,pad_odd_ps,duty_even_pct,duty_odd_pct,power_mw\n")
        for code in range(len(table["even"])):
            handle.write(f"{code},{table['even'][code] * 1e12:.3f},{table['odd'][code] * 1e12:.3f},"
                         f"{table['pad_even'][code] * 1e12:.3f},{table['pad_odd'][code] * 1e12:.3f},"
                         f"{table['duty_even'][code] * 100:.2f},{table['duty_odd'][code] * 100:.2f},"
                         f"{table['power'][code] * 1e3:.4f}\n")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, MeasureError, KeyError, ValueError, OSError) as error:
        print(f"delay_post: {error}", file=sys.stderr)
        sys.exit(1)
