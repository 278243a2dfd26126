"""Waveform measurements of the lane bench."""

import numpy as np


class MeasureError(Exception):
    pass


# waveform file

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not header or rows.size == 0:
        raise MeasureError(f"{path}: no data")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    wanted = {}
    for name in ["time"] + list(names):
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no column {name}")
        wanted[name] = columns[key]
    time = wanted["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return wanted


# crossings and sampling

def crossings(time, value, level, edge="both"):
    """Times where value crosses level, by linear interpolation; edge is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    if time.size < 2 or time.size != above.size:
        raise MeasureError("crossings need two or more matching points")
    index = np.nonzero((above[:-1] < 0) != (above[1:] < 0))[0]
    rising = above[index + 1] > above[index]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge}")
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    return np.interp(instants, time, value)


# bits

def align(received, sent, max_offset):
    """Offset into sent that best matches received; returns (offset, errors)."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size == 0:
        raise MeasureError("no received bits")
    best = None
    for offset in range(0, max_offset + 1):
        if offset + received.size > sent.size:
            break
        errors = int(np.count_nonzero(received != sent[offset:offset + received.size]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise MeasureError("sent stream shorter than the received one")
    return best


def interleave(even, odd):
    """Full-rate stream from two half-rate streams, even first."""
    even = np.asarray(even, dtype=int)
    odd = np.asarray(odd, dtype=int)
    if even.shape != odd.shape:
        raise MeasureError("even and odd streams differ in length")
    stream = np.empty(2 * even.size, dtype=int)
    stream[0::2] = even
    stream[1::2] = odd
    return stream


def compare_streams(even, odd, sent, max_offset):
    """Best alignment of the received half-rate streams against the sent stream.

    The receive order of the two slicers is tried both ways, because which slicer
    takes the earlier bit follows from the codes, not from the names.
    """
    candidates = []
    for order, stream in (("even_first", interleave(even, odd)), ("odd_first", interleave(odd, even))):
        offset, errors = align(stream, sent, max_offset)
        candidates.append((errors, offset, order, stream.size))
    errors, offset, order, compared = min(candidates)
    return {"errors": errors, "offset": offset, "order": order, "compared": compared}


# eye at the slicer input

def _wrap(phase, period):
    return (phase + period / 2) % period - period / 2


def eye(time, signal, ui, start, stop):
    """Crossing spread of signal about zero, folded on ui, between start and stop.

    Returns the eye width in UI, the centre phase in seconds (modulo ui) and the
    number of crossings used.
    """
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError("eye window holds too few points")
    times = crossings(time[keep], signal[keep], 0.0)
    if times.size < 8:
        raise MeasureError("eye window holds too few crossings")
    angle = 2 * np.pi * (times % ui) / ui
    mean_phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * ui / (2 * np.pi)
    spread = _wrap(times - mean_phase, ui)
    width = ui - (spread.max() - spread.min())
    centre = (mean_phase + (spread.max() + spread.min()) / 2 + ui / 2) % ui
    return {"width_ui": width / ui, "centre_phase": centre, "crossings": int(times.size)}


def eye_height(time, signal, ui, centre_phase, start, stop, sent, max_offset):
    """Eye height that the slicer sees at the centre phase, against sent bits.

    Twice the smaller of the two margins about the reference (zero), the lowest one
    above it and the highest zero below it, so an eye that sits off the reference
    counts only its nearer half.
    """
    first = start + ((centre_phase - start) % ui)
    instants = np.arange(first, stop, ui)
    if instants.size < 8:
        raise MeasureError("too few bit centres in the window")
    values = sample(time, signal, instants)
    sliced = (values > 0).astype(int)
    offset, errors = align(sliced, sent, max_offset)
    bits = np.asarray(sent[offset:offset + sliced.size], dtype=int)
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("eye height needs both ones and zeros")
    height = 2 * min(ones.min(), -zeros.max())
    return {"height": float(height), "offset": offset, "errors": errors}


def centre_error(clock_crossings, aperture, centre_phase, ui):
    """Mean signed distance of the sampling instants from the eye centre, in seconds."""
    clock_crossings = np.asarray(clock_crossings, dtype=float)
    if clock_crossings.size == 0:
        raise MeasureError("no clock edges")
    offsets = _wrap(clock_crossings + aperture - centre_phase, ui)
    angle = 2 * np.pi * offsets / ui
    return float(np.angle(np.mean(np.exp(1j * angle))) * ui / (2 * np.pi))


# baseline wander

def wander(time, pad, out, divider, start, stop):
    """Shift of the slicer input's baseline from the coupling capacitor's mean charge.

    The capacitor voltage v(pad) - v(out) less its mean over the window, scaled by
    the capacitive divider into the slicer input and negated, so a long run of ones,
    which charges the capacitor, pulls the baseline down. Returns the signed peak.
    """
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError("wander window holds too few points")
    t = time[keep]
    charge = pad[keep] - out[keep]
    span = t[-1] - t[0]
    mean = np.trapezoid(charge, t) / span
    shift = -divider * (charge - mean)
    return float(shift[np.argmax(np.abs(shift))])


# slicer thresholds against the data

def threshold_error(time, signal, thresholds, start, stop):
    """Largest distance of a slicer threshold from the signal's time mean over the window.

    thresholds maps each slicer to its threshold on the signal's own scale. Returns the
    distance, the slicer that has it, and the mean.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or not np.all(np.isfinite(signal)):
        raise MeasureError("signal garbled")
    if not thresholds:
        raise MeasureError("no thresholds")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError("threshold window holds too few points")
    t = time[keep]
    mean = float(np.trapezoid(signal[keep], t) / (t[-1] - t[0]))
    worst = max(thresholds, key=lambda name: abs(thresholds[name] - mean))
    return abs(thresholds[worst] - mean), worst, mean


# energy

def energy_per_bit(time, supplies, start, stop, bit_rate):
    """Mean supply power over the window divided by the bit rate.

    supplies is a list of (volts, current into the source's positive node, share),
    so a source that delivers power has a negative current.
    """
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError("energy window holds too few points")
    t = time[keep]
    power = np.zeros_like(t)
    for volts, current, share in supplies:
        power += -volts * np.asarray(current)[keep] * share
    mean_power = np.trapezoid(power, t) / (t[-1] - t[0])
    return float(mean_power / bit_rate)
