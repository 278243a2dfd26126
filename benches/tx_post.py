#!/usr/bin/env python3
"""Figures of the transmitter timing bench from the waveforms that benches/tx.sp writes."""
import os
import sys

import numpy as np

SIGNALS = ["ck8", "ck4", "ck2", "serial", "clockserial", "pad", "clockpad",
           "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7"]
STOP_S = 5.4e-9
UI_PS = 62.5
FRAME_PS = 500.0


def load(path, stop=STOP_S):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(SIGNALS):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(SIGNALS)}")
    time = data[:, 0] * 1e12
    if time[-1] < stop * 1e12 * 0.999:
        raise ValueError(f"{path}: ends at {time[-1]:.1f} ps, the run was cut short")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}


def crossings(time, wave, level, direction):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        rising = above[i + 1]
        if (direction == "rise" and not rising) or (direction == "fall" and rising):
            continue
        found.append(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))
    return np.array(found)


def delays(starts, ends, limit):
    """Delay from each start to the first end within limit ps after it."""
    found = []
    for start in starts:
        later = ends[(ends > start) & (ends <= start + limit)]
        if later.size:
            found.append(later[0] - start)
    if not found:
        raise ValueError("no edge followed its clock edge")
    return np.array(found)


def duty_error(rises, falls):
    """Half the difference of mean high and low times, from alternating edges."""
    high = delays(rises, falls, 1e9)
    low = delays(falls, rises, 1e9)
    return abs(high.mean() - low.mean()) / 2


def window(offsets, passed, frame=FRAME_PS):
    """Input window (open, close) in ps after ck2 rising from probe offsets around the sampling edge.

    Every probe at or after open and every probe at or before close - frame behaved as an ideal
    sampler at ck2 rising would have.
    """
    offsets = np.asarray(offsets, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if offsets.size == 0:
        raise ValueError("no window probes")
    failed = offsets[~passed]
    low, high = (failed.min(), failed.max()) if failed.size else (0.0, 0.0)
    after = offsets[passed & (offsets > high)] if failed.size else offsets[passed & (offsets >= 0)]
    before = offsets[passed & (offsets < low)] if failed.size else offsets[passed & (offsets <= 0)]
    if after.size == 0 or before.size == 0:
        raise ValueError("the failing probes are not bracketed by passing ones")
    return after.min(), frame + before.max()


def analyse(time, signal):
    vdd = float(np.max(signal["ck8"]))
    half = vdd / 2
    after_reset = 1000.0
    ck8_rise = crossings(time, signal["ck8"], half, "rise")
    ck8_fall = crossings(time, signal["ck8"], half, "fall")
    ck8_rise, ck8_fall = ck8_rise[ck8_rise > after_reset], ck8_fall[ck8_fall > after_reset]

    mux_rise = delays(ck8_rise, crossings(time, signal["clockserial"], half, "rise"), 60)
    mux_fall = delays(ck8_fall, crossings(time, signal["clockserial"], half, "fall"), 60)

    ck4_edges = np.sort(np.concatenate([crossings(time, signal["ck4"], half, d) for d in ("rise", "fall")]))
    ck4_rise = crossings(time, signal["ck4"], half, "rise")
    ck2_edges = np.sort(np.concatenate([crossings(time, signal["ck2"], half, d) for d in ("rise", "fall")]))
    div_first = delays(ck8_rise, ck4_edges, 60)
    div_second = delays(ck4_rise[ck4_rise > after_reset], ck2_edges, 60)

    pad_high = float(np.max(signal["clockpad"]))
    clock_rise = crossings(time, signal["clockpad"], pad_high / 2, "rise")
    clock_fall = crossings(time, signal["clockpad"], pad_high / 2, "fall")
    clock_rise, clock_fall = clock_rise[clock_rise > after_reset], clock_fall[clock_fall > after_reset]

    ck2_rise = crossings(time, signal["ck2"], half, "rise")
    input_edges = [np.sort(np.concatenate([crossings(time, signal[f"d{i}"], half, d) for d in ("rise", "fall")]))
                   for i in range(8)]
    data_high = float(np.max(signal["pad"]))
    order_bits = order_errors = 0
    offsets, passed, latency = [], [], []
    for edge in ck2_rise:
        start = clock_rise[(clock_rise > edge + 330) & (clock_rise < edge + 455)]
        if start.size == 0 or start[0] + FRAME_PS > time[-1]:
            continue
        latency.append(start[0] - edge)
        for i in range(8):
            centre = start[0] + UI_PS * (i + 0.5)
            sent = np.interp(centre, time, signal["pad"]) > data_high / 2
            expected = np.interp(edge, time, signal[f"d{i}"]) > half
            near = input_edges[i][np.abs(input_edges[i] - edge) < 100]
            if near.size:
                offsets.append(near[0] - edge)
                passed.append(sent == expected)
            else:
                order_bits += 1
                order_errors += int(sent != expected)
    if order_bits == 0:
        raise ValueError("no frame checked the transmit order")
    window_open, window_close = window(offsets, passed)

    data_edges = np.sort(np.concatenate([crossings(time, signal["pad"], data_high / 2, d) for d in ("rise", "fall")]))
    clock_edges = np.sort(np.concatenate([clock_rise, clock_fall]))
    data_edges = data_edges[data_edges > after_reset]
    skew = [edge - clock_edges[np.argmin(np.abs(clock_edges - edge))] for edge in data_edges]
    return {
        "order_errors": order_errors,
        "order_bits": order_bits,
        "mux_cq_ps": max(mux_rise.mean(), mux_fall.mean()),
        "div_cq_ps": max(div_first.max(), div_second.max()),
        "duty_error_ps": duty_error(clock_rise, clock_fall),
        "window_open_ps": window_open,
        "window_close_ps": window_close,
        "latency_ps": float(np.mean(latency)),
        "data_clock_skew_ps": float(np.mean(skew)),
    }


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    time, signal = load(os.path.join(folder, "tx.txt"))
    for name, value in analyse(time, signal).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
