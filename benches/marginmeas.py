import math

import numpy as np

import lanemeas

JITTER_RMS = 0.5e-12
TARGET_BER = 1e-15


def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def tail_inverse(probability):
    """x with gaussian_tail(x) equal to probability, by bisection."""
    if not 0 < probability < 0.5:
        raise lanemeas.MeasureError(f"tail probability {probability} outside (0, 0.5)")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if gaussian_tail(middle) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# eye opening at a threshold

def opening(time, signal, threshold, ui, start, stop):
    """Horizontal eye opening where the signal crosses threshold, with its centre phase.

    The crossings are folded on ui; the opening is ui less the spread of the
    crossing zone, which is what a slicer with that threshold and no jitter passes.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size:
        raise lanemeas.MeasureError("time and signal differ in length")
    if not np.all(np.isfinite(signal)):
        raise lanemeas.MeasureError("signal holds a value that is not a number")
    shape = lanemeas.eye(time, signal - threshold, ui, start, stop)
    return {"opening": shape["width_ui"] * ui, "centre_phase": shape["centre_phase"], "crossings": shape["crossings"]}


def decided_opening(time, signal, threshold, ui, start, stop, bits, points_per_ui=128):
    """Opening at threshold where every bit is decided right, with its centre phase.

    bits[k] is the bit whose unit interval is [start + k ui, start + (k + 1) ui), so the
    window of opening() is cut into len(bits) intervals. The crossing spread of opening()
    stands where the bits agree with it: a bit that never reaches the threshold, such as a
    zero between two ones that spread over it, leaves no crossing, and the spread then
    reads an open eye where a slicer makes errors. Every bit is therefore sampled at
    points_per_ui phases a UI, from half a UI before its interval to half a UI after, and
    the longest run of phases at which every bit is decided right is the decided opening.
    The crossing spread is kept where the run is within two phase steps of it, and the
    run, with its middle as the centre, where it is shorter; a run of no phase is zero.
    """
    found = opening(time, signal, threshold, ui, start, stop)
    bits = np.asarray(bits)
    count = int(round((stop - start) / ui))
    if bits.ndim != 1 or bits.size != count or not np.isin(bits, (0, 1)).all():
        raise lanemeas.MeasureError(f"{bits.size} bits of 0 and 1 needed for the {count} intervals of the window")
    time = np.asarray(time, dtype=float)
    if start - ui / 2 < time[0] or stop + ui / 2 > time[-1]:
        raise lanemeas.MeasureError("the signal does not reach half a UI beyond the window")
    step = ui / points_per_ui
    phases = -ui / 2 + step * np.arange(2 * points_per_ui)
    ones = bits == 1
    instants = start + np.arange(count) * ui
    right = np.array([np.array_equal(np.interp(instants + phase, time, signal) > threshold, ones)
                      for phase in phases])
    best, begin, run = 0, 0, 0
    for index, good in enumerate(right):
        run = run + 1 if good else 0
        if run > best:
            best, begin = run, index - run + 1
    decided = best * step
    if decided >= found["opening"] - 2 * step:
        return {**found, "decided": decided}
    centre = (start + phases[begin] + decided / 2 - step / 2) % ui if best else found["centre_phase"]
    return {"opening": decided, "centre_phase": centre, "crossings": found["crossings"], "decided": decided}


def bathtub_width(eye_opening, sigma, ber=TARGET_BER):
    """Width of the bathtub at ber for a deterministic opening and Gaussian sampling jitter.

    Every transition is taken at the worst crossing of its side of the eye, so the
    two edges of the opening each carry the whole Gaussian tail; the width is the
    span of sampling instants where the two tails add to at most ber.
    """
    if eye_opening <= 0:
        return 0.0
    if sigma < 0:
        raise lanemeas.MeasureError("negative jitter")
    if sigma == 0:
        return float(eye_opening)

    def rate(offset):
        return gaussian_tail(offset / sigma) + gaussian_tail((eye_opening - offset) / sigma)

    if rate(eye_opening / 2) > ber:
        return 0.0
    low, high = 0.0, eye_opening / 2
    for _ in range(200):
        middle = 0.5 * (low + high)
        if rate(middle) > ber:
            low = middle
        else:
            high = middle
    return float(eye_opening - 2 * high)


def code_step(table, code):
    """Larger of the two steps of a delay table beside code."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 2:
        raise lanemeas.MeasureError("delay table needs two or more codes")
    if not 0 <= code < table.size:
        raise lanemeas.MeasureError(f"code {code} outside the table of {table.size}")
    steps = []
    if code > 0:
        steps.append(abs(table[code] - table[code - 1]))
    if code < table.size - 1:
        steps.append(abs(table[code + 1] - table[code]))
    return float(max(steps))


def horizontal_margin(eye_opening, step, sigma=JITTER_RMS, ber=TARGET_BER):
    return bathtub_width(eye_opening, sigma, ber) - step


# the model's slicer input

KINDS = tuple((direction, parity) for direction in ("rise", "fall") for parity in ("even", "odd"))


def edge_droop(edge, step, tau):
    """The edge's response through the coupling's first-order high-pass, inside its table.

    The low-pass part is integrated sample by sample from zero before the edge; beyond the table
    the edge holds its last value, so its response decays from the last sample with tau.
    """
    weight = math.exp(-step / tau)
    low = np.zeros(edge.size)
    for index in range(1, edge.size):
        low[index] = weight * low[index - 1] + (1 - weight) * 0.5 * (edge[index - 1] + edge[index])
    return edge - low


def edge_train(bits, edges, edge_step, ui, launches, start=0.0, tau=None, points_per_ui=64):
    """Slicer input less its bias from a rising and a falling edge response and a bit stream.

    edges maps "rise" and "fall" to responses from 0 to one plateau, the first sample at start after
    the transition's launch. A transition into bit k, of parity k % 2, is launched at k ui plus
    launches[(direction, parity)]. Before the first bit the line has held bits[0] with the coupling
    capacitor at its mean charge, so it starts half a plateau from the bias. With tau each response
    is high-passed and the line droops back to the bias; without it the line holds its level.
    Returns the time grid (the first bit's boundary at zero) and the signal.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise lanemeas.MeasureError("bits must be a stream of 0 and 1")
    if sorted(edges) != ["fall", "rise"] or sorted(launches) != sorted(KINDS):
        raise lanemeas.MeasureError("a rising and a falling edge, and a launch for each kind, are needed")
    tables = {}
    for direction, edge in edges.items():
        edge = np.asarray(edge, dtype=float)
        if edge.ndim != 1 or edge.size < 2 or not np.all(np.isfinite(edge)):
            raise lanemeas.MeasureError(f"{direction} edge response garbled")
        tables[direction] = edge
    if edge_step <= 0 or ui <= 0 or (tau is not None and tau <= 0):
        raise lanemeas.MeasureError("edge step, ui and tau must be positive")
    plateau = 0.5 * (tables["rise"][-1] + tables["fall"][-1])
    responses = {direction: edge_droop(edge, edge_step, tau) if tau else edge for direction, edge in tables.items()}
    span = start + (np.arange(tables["rise"].size) * edge_step)
    end = span[-1]

    step = ui / points_per_ui
    time = np.arange(bits.size * points_per_ui) * step
    signal = np.full(time.size, plateau * (bits[0] - 0.5))
    if tau:
        signal *= np.exp(-time / tau)

    # edges inside their tables
    changes = np.nonzero(np.diff(bits))[0] + 1
    folds, heights = [], []
    for index in changes:
        direction = "rise" if bits[index] else "fall"
        sign = 1.0 if bits[index] else -1.0
        launch = index * ui + launches[(direction, "even" if index % 2 == 0 else "odd")]
        first = max(0, int(math.ceil((launch + start) / step)))
        last = min(time.size, int(math.ceil((launch + end) / step)))
        if last > first:
            signal[first:last] += sign * np.interp(time[first:last] - launch, span, responses[direction])
        folds.append(launch + end)
        heights.append(sign * responses[direction][-1])

    # edges past their tables, folded into one decaying state
    if folds:
        order = np.argsort(folds)
        folds, heights = np.asarray(folds)[order], np.asarray(heights)[order]
        state = np.empty(folds.size)
        level = 0.0
        for index in range(folds.size):
            if index and tau:
                level *= math.exp(-(folds[index] - folds[index - 1]) / tau)
            level += heights[index]
            state[index] = level
        latest = np.searchsorted(folds, time, side="right") - 1
        past = latest >= 0
        decay = np.exp(-(time[past] - folds[latest[past]]) / tau) if tau else 1.0
        signal[past] += state[latest[past]] * decay
    return time, signal


# sampling instants and launch

def wrap(value, period):
    return (value + period / 2) % period - period / 2


def circular_mean(values, period):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise lanemeas.MeasureError("no edges to average")
    return float(np.angle(np.mean(np.exp(2j * np.pi * values / period))) % (2 * np.pi) * period / (2 * np.pi))


def edge_delay(reference, edges, period):
    """Mean delay from reference crossings to edges, modulo period, in [0, period)."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size == 0 or edges.size == 0:
        raise lanemeas.MeasureError("no edges")
    if np.ptp(wrap(reference - reference[0], period)) > period / 4:
        raise lanemeas.MeasureError("reference crossings do not keep one phase")
    return (circular_mean(edges, period) - circular_mean(reference, period)) % period


def sample_error(model, measured, period):
    """Worst distance between the model's and the measured sampling delays, over the slicers.

    model and measured map each slicer to its delay from the clock pad's crossing
    to the sampling instant; they are compared modulo period.
    """
    if set(model) != set(measured) or not model:
        raise lanemeas.MeasureError(f"slicers differ: {sorted(model)} against {sorted(measured)}")
    errors = {name: float(wrap(model[name] - measured[name], period)) for name in model}
    worst = max(errors, key=lambda name: abs(errors[name]))
    return abs(errors[worst]), worst, errors


def launch_offset(time, data_pad, clock_pad, ui):
    """Phase of the data pad's transitions after the clock pad's crossings, modulo ui.

    Each pad is taken at the middle of its own swing, where the forwarded clock's
    edges line up with data transitions.
    """
    delays = []
    for values in (data_pad, clock_pad):
        values = np.asarray(values, dtype=float)
        if np.ptp(values) <= 0:
            raise lanemeas.MeasureError("a pad does not switch")
        delays.append(lanemeas.crossings(time, values, 0.5 * (values.max() + values.min())))
    data_edges, clock_edges = delays
    if data_edges.size < 4 or clock_edges.size < 4:
        raise lanemeas.MeasureError("too few pad crossings")
    return (circular_mean(data_edges, ui) - circular_mean(clock_edges, ui)) % ui
