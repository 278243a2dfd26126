"""Decided openings of the SystemVerilog model's slicers and of the transistor lane's, over a sweep of sampling offsets."""

import math
import re
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import lanemeas
import marginmeas
from lanedeck import EYE_FROM, EYE_TO, PERIOD, UI
from spice import ROOT, BenchError, prbs, run_step

TOP = "gait_model_eye"
SLICERS = ("even", "odd")
OFFSETS = 192
SWEEP = 0.75 * UI
WORKERS = 4
PATTERN = 511
CROSSTALK = ("a", "b", "c", "d")


def offsets():
    """Sampling offsets from -0.75 UI to +0.75 UI, 192 of them, so the step is under 0.5 ps."""
    return np.linspace(-SWEEP, SWEEP, OFFSETS)


def model_sources():
    files = sorted((ROOT / "model").glob("gait_model_*.sv"))
    packages = [f for f in files if re.search(r"^package\s", f.read_text(), re.MULTILINE)]
    return [str(f) for f in packages + [f for f in files if f not in packages]]


def build(folder, step="model_eye_build"):
    """The eye bench's binary in folder, and the CPU seconds of the build."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", TOP, "-Mdir", str(folder / "obj"),
               "-o", TOP, "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
               *model_sources(), str(ROOT / "tb" / f"{TOP}.sv")]
    log = folder / "build.log"
    result = run_step(step, command, folder, 10, log=log)
    binary = folder / "obj" / TOP
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"verilator build of {TOP} failed, see {log}")
    return binary, result.cpu_seconds


def write_stream(path, bits):
    """The stream as 0 and 1 text, padded with zeros to whole words of eight."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 16 or not np.isin(bits, (0, 1)).all():
        raise lanemeas.MeasureError("the stream must hold 16 or more bits of 0 and 1")
    padded = np.concatenate([bits, np.zeros(-bits.size % 8, dtype=int)])
    path.write_text("".join(str(int(b)) for b in padded) + "\n")


RECORD = {
    "e": re.compile(r"e (\d+) (-?\d+\.\d+) (-?\d+\.\d+)$"),
    "o": re.compile(r"o (\d+) (-?\d+\.\d+) (-?\d+\.\d+)$"),
    "l": re.compile(r"l (\d+) ([01]) ([01]) (-?\d+\.\d+)$"),
    "grid": re.compile(r"grid (-?\d+\.\d+)$"),
}


def read_records(path):
    """The bench's records in seconds and volts.

    even and odd hold each decision's sampling instant and margin, in decision order; launches
    holds launch number, even bit, odd bit and clock edge; grid is the first neighbour transition.
    """
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise lanemeas.MeasureError(f"{path}: {error}") from error
    if not lines or lines[-1] != "end":
        raise lanemeas.MeasureError(f"{path}: no end line")
    found = {"e": [], "o": [], "l": [], "grid": []}
    for number, line in enumerate(lines[:-1], 1):
        kind = line.split(" ", 1)[0]
        match = RECORD[kind].match(line) if kind in RECORD else None
        if match is None:
            raise lanemeas.MeasureError(f"{path}: line {number} unreadable: {line[:60]!r}")
        found[kind].append([float(value) for value in match.groups()])
    if len(found["grid"]) != 1:
        raise lanemeas.MeasureError(f"{path}: {len(found['grid'])} grid lines")
    result = {"grid": found["grid"][0][0] * 1e-12}
    for kind, name in (("e", "even"), ("o", "odd")):
        rows = np.array(found[kind]).reshape(-1, 3)
        if rows.shape[0] < 8 or not np.array_equal(rows[:, 0], np.arange(rows.shape[0])):
            raise lanemeas.MeasureError(f"{path}: the {name} decisions do not run from 0 without a gap")
        result[name] = {"instant": rows[:, 1] * 1e-12, "margin": rows[:, 2] * 1e-3}
    rows = np.array(found["l"]).reshape(-1, 4)
    if rows.shape[0] < 8 or np.any(np.diff(rows[:, 0]) != 1):
        raise lanemeas.MeasureError(f"{path}: the launches do not run without a gap")
    result["launches"] = {"number": rows[:, 0].astype(int), "bits": rows[:, 1:3].astype(int), "edge": rows[:, 3] * 1e-12}
    return result


def plusargs(params, trained, neighbour_bit):
    return [f"+gait_params={params}", "+gait_bias_settled=1", f"+gait_neighbour_bit={neighbour_bit}",
            *[f"+{name}={int(trained[name])}" for name in ("code_even", "code_odd", "trim_even", "trim_odd")]]


def run_one(binary, folder, params, stream, trained, offset, neighbour_bit=0, name=None, step="model_eye_run"):
    """One bench run at a sampling offset in seconds; the records and the CPU seconds."""
    name = name or f"offset_{offset * 1e12:+08.3f}"
    out = folder / f"{name}.txt"
    if out.exists():
        out.unlink()
    command = [str(binary), f"+stream={stream}", f"+out={out}", f"+gait_sample_ps={offset * 1e12:.4f}",
               *plusargs(params, trained, neighbour_bit)]
    result = run_step(step, command, folder, 5, log=folder / f"{name}.log")
    if result.returncode != 0:
        raise BenchError(f"{TOP} at {offset * 1e12:+.3f} ps exited {result.returncode}, see {folder / name}.log")
    records = read_records(out)
    return records, result.cpu_seconds


def sweep(binary, folder, params, bits, trained, neighbour_bit=0, workers=WORKERS, step="model_eye_sweep"):
    """Records at every offset, one run each on up to workers processes, with the CPU and wall seconds.

    Only the record at the middle offset is kept on disk, because the sweep's files add up to tens of MB.
    """
    folder.mkdir(parents=True, exist_ok=True)
    stream = folder / "stream.txt"
    write_stream(stream, bits)
    grid = offsets()
    keep = int(np.argmin(np.abs(grid)))
    start = clock.monotonic()

    def one(index):
        records, cpu = run_one(binary, folder, params, stream, trained, grid[index], neighbour_bit, f"offset_{index:03d}",
                               step)
        if index != keep:
            (folder / f"offset_{index:03d}.txt").unlink()
            (folder / f"offset_{index:03d}.log").unlink()
        return records, cpu

    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(one, range(grid.size)))
    wall = clock.monotonic() - start
    return [records for records, _ in done], sum(cpu for _, cpu in done), wall


# alignment

def launch_origin(launches, bits):
    """The launch that sends bit 0 of the stream as its even bit, found from the whole stream.

    Launch q sends bits 2 (q - q0) and 2 (q - q0) + 1; every launch that sends a bit of the
    stream must agree, and exactly one q0 may.
    """
    bits = np.asarray(bits)
    numbers, sent = launches["number"], launches["bits"]
    pairs = bits.size // 2
    found = []
    for first in range(sent.shape[0] - pairs + 1):
        if np.array_equal(sent[first:first + pairs].reshape(-1), bits[:2 * pairs]):
            found.append(int(numbers[first]))
    if len(found) != 1:
        raise lanemeas.MeasureError(f"the stream's bits are sent from {len(found)} launches, not from one")
    return found[0]


def find_shift(decided, bits, grid, share=0.8, allowed=0.05, apart=0.25):
    """Bit of the stream that each decision reads: decision n reads bit 2 n + shift.

    decided[offset, n] is decision n at each offset of grid. The shift is the one that decides
    the offsets within an eighth of a UI of zero best, among shifts that put at least share of
    the decisions on the stream; it must err on at most allowed of them, and every other shift
    on at least apart, or there is no shift.
    """
    bits = np.asarray(bits, dtype=int)
    middle = np.abs(grid) <= UI / 8
    if not middle.any():
        raise lanemeas.MeasureError("no offset near zero")
    rows = np.asarray(decided)[middle].astype(int)
    count = rows.shape[1]
    expected = min(count, bits.size // 2)
    # screened on the offset nearest zero, then the likeliest shifts on every offset near it
    nearest = rows[np.argmin(np.abs(grid[middle]))]
    screened = {}
    for shift in range(-2 * count, bits.size):
        index = 2 * np.arange(count) + shift
        valid = (index >= 0) & (index < bits.size)
        if np.count_nonzero(valid) >= share * expected:
            screened[shift] = np.count_nonzero(nearest[valid] != bits[index[valid]]) / np.count_nonzero(valid)
    rates = {}
    for shift in sorted(screened, key=screened.get)[:8]:
        index = 2 * np.arange(count) + shift
        valid = (index >= 0) & (index < bits.size)
        errors = np.count_nonzero(rows[:, valid] != bits[index[valid]])
        rates[shift] = errors / (rows.shape[0] * np.count_nonzero(valid))
    if len(rates) < 2:
        raise lanemeas.MeasureError("too few decisions on the stream to find the shift")
    order = sorted(rates, key=rates.get)
    best, second = order[0], order[1]
    if rates[best] > allowed or rates[second] < apart:
        raise lanemeas.MeasureError(f"no clear shift: best {best} errs on {rates[best]:.1%},"
                                    f" next {second} on {rates[second]:.1%}")
    return best


def right_decisions(decided, bits, shift, wanted):
    """Whether each wanted bit is decided right at each offset; a wanted bit that no decision reads fails."""
    decided = np.asarray(decided)
    bits = np.asarray(bits, dtype=int)
    wanted = np.asarray(wanted, dtype=int)
    if wanted.size == 0:
        raise lanemeas.MeasureError("no bits wanted")
    if np.any((wanted - shift) % 2):
        raise lanemeas.MeasureError("a wanted bit is of the other slicer's parity")
    column = (wanted - shift) // 2
    if column.min() < 0 or column.max() >= decided.shape[1] or wanted.max() >= bits.size:
        raise lanemeas.MeasureError(f"bits {wanted.min()} to {wanted.max()} are not all decided")
    return decided[:, column] == (bits[wanted] == 1)[np.newaxis, :]


def decided_opening(grid, right):
    """Longest run of offsets at which every bit is decided right: its width and centre offset.

    The width is the number of offsets in the run times the step. A run that reaches either end
    of the sweep has no measured width, so it fails.
    """
    grid = np.asarray(grid, dtype=float)
    right = np.asarray(right, dtype=bool)
    if grid.ndim != 1 or grid.size < 3 or right.ndim != 2 or right.shape[0] != grid.size or right.shape[1] == 0:
        raise lanemeas.MeasureError("one row of decisions an offset needed")
    step = np.diff(grid)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise lanemeas.MeasureError("offsets not evenly spaced")
    good = right.all(axis=1)
    best, begin, run = 0, 0, 0
    for index, value in enumerate(good):
        run = run + 1 if value else 0
        if run > best:
            best, begin = run, index - run + 1
    if best == 0:
        return {"opening": 0.0, "centre": math.nan, "offsets": 0}
    if begin == 0 or begin + best == grid.size:
        raise lanemeas.MeasureError("the decided opening reaches the end of the sweep")
    return {"opening": float(best * step.mean()), "centre": float((grid[begin] + grid[begin + best - 1]) / 2),
            "offsets": best}


def worst_slicer(result):
    """The slicer with the least width less code step."""
    if set(result) != set(SLICERS):
        raise lanemeas.MeasureError(f"slicers {sorted(result)}")
    return min(SLICERS, key=lambda name: result[name]["width"] - result[name]["step"])


# the model against the transistors

def checked_openings(openings, side):
    """Each slicer's decided opening in seconds, present and a number not below zero."""
    if not isinstance(openings, dict) or set(openings) != set(SLICERS):
        raise lanemeas.MeasureError(f"{side} openings: slicers {sorted(openings) if isinstance(openings, dict) else openings!r}")
    found = {}
    for name in SLICERS:
        value = openings[name].get("opening") if isinstance(openings[name], dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) \
                or value < 0:
            raise lanemeas.MeasureError(f"{side} opening of the {name} slicer garbled: {value!r}")
        found[name] = float(value)
    return found


def agreement(modelled, measured):
    """Each slicer's model opening against its own transistor opening, in percent of the latter.

    Returns the larger error, its slicer and both errors. A transistor slicer with no opening
    leaves nothing to compare against, so it fails.
    """
    model = checked_openings(modelled, "model")
    lane = checked_openings(measured, "transistor")
    errors = {}
    for name in SLICERS:
        if lane[name] <= 0:
            raise lanemeas.MeasureError(f"the {name} slicer has no decided opening on transistors")
        errors[name] = 100 * abs(model[name] - lane[name]) / lane[name]
    worst = max(SLICERS, key=lambda name: errors[name])
    return errors[worst], worst, errors


def worse_of_each(modelled, measured):
    """The narrower model opening against the narrower transistor opening, whichever slicers they are, in percent."""
    model = min(checked_openings(modelled, "model").values())
    lane = min(checked_openings(measured, "transistor").values())
    if lane <= 0:
        raise lanemeas.MeasureError("a slicer has no decided opening on transistors")
    return 100 * abs(model - lane) / lane


# the model's side

def model_decisions(records, bits, paired=False):
    """Each slicer's decisions at every offset with their shift, and the launch of bit 0.

    With paired, a slicer whose own decisions give no clear shift takes it from the other slicer's
    (paired_shift), as a link that did not train needs for a closed eye.
    """
    grid = offsets()
    if len(records) != grid.size:
        raise lanemeas.MeasureError(f"{len(records)} records for {grid.size} offsets")
    origin = launch_origin(records[0]["launches"], bits)
    for run in records[1:]:
        if launch_origin(run["launches"], bits) != origin:
            raise lanemeas.MeasureError("the stream's launches differ between offsets")
    found = {"origin": origin}
    unclear = {}
    for name in SLICERS:
        counts = {run[name]["margin"].size for run in records}
        count = min(counts)
        if max(counts) - count > 1:
            raise lanemeas.MeasureError(f"the {name} slicer's decision counts differ between offsets: {sorted(counts)}")
        margin = np.stack([run[name]["margin"][:count] for run in records])
        instant = np.stack([run[name]["instant"][:count] for run in records])
        decided = margin > 0
        found[name] = {"decided": decided, "margin": margin, "instant": instant}
        try:
            found[name]["shift"] = find_shift(decided, bits, grid)
        except lanemeas.MeasureError as error:
            if not paired:
                raise
            unclear[name] = error
    if len(unclear) == len(SLICERS):
        raise lanemeas.MeasureError(f"neither slicer's decisions give a shift: {unclear['even']}; {unclear['odd']}")
    for name in unclear:
        other = found[next(slicer for slicer in SLICERS if slicer != name)]
        found[name]["shift"] = paired_shift(found[name], other, bits)
    return found


def paired_shift(own, other, bits, clear=2 / 3):
    """Shift of a slicer from the other slicer's, for a slicer that errs on too many bits for find_shift.

    Its decisions read the bits that lie its sampling instants' lag behind the other's, in UI, after
    the other's. Of the shifts of the other parity within two bits of that, the one whose best
    offset errs least must err on less than clear times as many bits as every other.
    """
    bits = np.asarray(bits, dtype=int)
    count = min(own["decided"].shape[1], other["decided"].shape[1])
    middle = own["instant"].shape[0] // 2
    lag = float(np.median(own["instant"][middle, :count] - other["instant"][middle, :count])) / UI
    target = other["shift"] + lag
    rates = {}
    for shift in range(math.floor(target) - 2, math.ceil(target) + 3):
        if (shift - other["shift"]) % 2 == 0:
            continue
        index = 2 * np.arange(own["decided"].shape[1]) + shift
        valid = (index >= 0) & (index < bits.size)
        if np.count_nonzero(valid) < 8:
            continue
        wrong = own["decided"][:, valid] != (bits[index[valid]] == 1)[np.newaxis, :]
        rates[shift] = float(wrong.mean(axis=1).min())
    order = sorted(rates, key=rates.get)
    if len(order) < 2 or not rates[order[0]] < clear * rates[order[1]]:
        raise lanemeas.MeasureError(f"no clear shift from the other slicer's: errors at the best offset {rates}")
    return order[0]


def model_openings(found, bits, wanted):
    """Each slicer's decided opening over the wanted bits, wanted[slicer] being stream indices."""
    grid = offsets()
    result = {}
    for name in SLICERS:
        right = right_decisions(found[name]["decided"], bits, found[name]["shift"], wanted[name])
        result[name] = decided_opening(grid, right)
    return result


def slicer_bits(found, bits, first, stop):
    """The stream's bits from first to stop that each slicer decides."""
    wanted = {}
    for name in SLICERS:
        shift, count = found[name]["shift"], found[name]["decided"].shape[1]
        index = 2 * np.arange(count) + shift
        wanted[name] = index[(index >= first) & (index < min(stop, len(bits)))]
    return wanted


def margins(openings, delay_tables, trained, sigma):
    """Bathtub width of each decided opening at sigma, its code step, and the worse slicer."""
    result = {}
    for name in SLICERS:
        opening = openings[name]["opening"]
        result[name] = {"opening": opening, "centre": openings[name]["centre"],
                        "width": marginmeas.bathtub_width(opening, sigma),
                        "step": marginmeas.code_step(delay_tables[name], trained[f"code_{name}"])}
    return result, worst_slicer(result)


# the transistors' side

CLOCKS = {"even": "v(xrx.cke)", "odd": "v(xrx.cko)"}


def lane_decisions(data, bits, thresholds, aperture, vdd, grid=None):
    """Each slicer's decisions on the transistor waveform, at every offset, with their shift.

    The input v(xrx.in) - v(vb) is taken at each rising crossing of the slicer's own clock at
    vdd/2 plus the aperture plus the offset, and compared with that slicer's threshold. Only
    crossings whose whole sweep lies inside the eye window count, and they must come one a
    clock period.
    """
    grid = offsets() if grid is None else np.asarray(grid, dtype=float)
    time = np.asarray(data["time"], dtype=float)
    signal = np.asarray(data["v(xrx.in)"], dtype=float) - np.asarray(data["v(vb)"], dtype=float)
    if not np.all(np.isfinite(signal)):
        raise lanemeas.MeasureError("slicer input holds a value that is not a number")
    found = {}
    for name in SLICERS:
        edges = lanemeas.crossings(time, data[CLOCKS[name]], vdd / 2, "rise")
        edges = edges[(edges + aperture + grid[0] >= EYE_FROM) & (edges + aperture + grid[-1] <= EYE_TO)]
        if edges.size < 8:
            raise lanemeas.MeasureError(f"the {name} slicer clock has {edges.size} edges in the eye window")
        gaps = np.diff(edges)
        if np.any(np.abs(gaps - PERIOD) > PERIOD / 8):
            raise lanemeas.MeasureError(f"the {name} slicer clock misses or adds an edge")
        instants = edges[np.newaxis, :] + aperture + grid[:, np.newaxis]
        values = np.interp(instants, time, signal)
        decided = values > thresholds[name]
        found[name] = {"decided": decided, "edges": edges, "values": values,
                       "shift": find_shift(decided, bits, grid)}
    return found


def lane_openings(found, bits):
    """Each slicer's decided opening over every bit it reads in the eye window, with those bits."""
    grid = offsets()
    result, wanted = {}, {}
    for name in SLICERS:
        shift, count = found[name]["shift"], found[name]["decided"].shape[1]
        index = 2 * np.arange(count) + shift
        if index.min() < 0 or index.max() >= len(bits):
            raise lanemeas.MeasureError(f"the {name} slicer reads past the stream's ends")
        wanted[name] = index
        result[name] = decided_opening(grid, right_decisions(found[name]["decided"], bits, shift, index))
    return result, wanted


# neighbours

def pad_bits(time, pad, bits):
    """The data pad's crossing time of each transition into stream bit i: phase + i UI.

    Crossings of the pad's mid swing inside the eye window are placed on a UI grid and matched
    against the stream's transitions, direction and all; exactly one placement may fit.
    """
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if np.ptp(pad) <= 0:
        raise lanemeas.MeasureError("the data pad does not switch")
    level = 0.5 * (pad.max() + pad.min())
    keep = (time >= EYE_FROM) & (time <= EYE_TO)
    rising = lanemeas.crossings(time[keep], pad[keep], level, "rise")
    falling = lanemeas.crossings(time[keep], pad[keep], level, "fall")
    times = np.concatenate([rising, falling])
    up = np.concatenate([np.ones(rising.size, int), np.zeros(falling.size, int)])
    if times.size < 16:
        raise lanemeas.MeasureError("too few data pad crossings")
    order = np.argsort(times)
    times, up = times[order], up[order]
    phase = marginmeas.circular_mean(times, UI)
    slots = np.round((times - phase) / UI).astype(int)
    if np.any(np.abs(times - phase - slots * UI) > UI / 4) or np.any(np.diff(slots) <= 0):
        raise lanemeas.MeasureError("data pad crossings off the UI grid")
    changes = np.nonzero(np.diff(bits))[0] + 1
    fits = []
    for move in range(changes[0] - slots[0] - 2 * bits.size, bits.size):
        index = slots + move
        if index.min() < 1 or index.max() >= bits.size:
            continue
        if not np.array_equal(bits[index], up):
            continue
        inside = changes[(changes >= index.min()) & (changes <= index.max())]
        if np.array_equal(inside, index):
            fits.append(move)
    if len(fits) != 1:
        raise lanemeas.MeasureError(f"the data pad's crossings fit the stream in {len(fits)} places")
    return phase - fits[0] * UI


def lane_neighbour_shift(time, pad, bits, data_phase):
    """D such that lane-deck neighbour bit i + D lines up with stream bit i at the data pad, and the residue.

    Neighbour bit j's source is mid-ramp at data_phase mod UI + UI + j UI; the lined-up bit is
    the one nearest the pad's crossing into bit i.
    """
    origin = pad_bits(time, pad, bits)
    first = data_phase % UI + UI
    shift = int(np.round((origin - first) / UI))
    return shift, origin - first - shift * UI


def neighbour_bit(shift, origin):
    """+gait_neighbour_bit for a model run whose stream bit 0 is the even bit of launch origin."""
    return (shift - 2 * origin) % PATTERN


def neighbour_pattern(seed):
    return prbs(9, (9, 5), seed, PATTERN)


def crosstalk_params(source, dest, pulse=None):
    """A copy of a parameter file with every crosstalk table zero, or one table a pulse.

    pulse is (neighbour, height in mV, from in ps, to in ps): that neighbour's table holds the
    height over the ages from to to and zero elsewhere, so a decision sees only the one
    neighbour transition whose age falls inside.
    """
    lines = source.read_text().splitlines()
    start = step = None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == "xtalk_start_ps":
            start = float(words[1])
        if len(words) == 2 and words[0] == "xtalk_step_ps":
            step = float(words[1])
    if start is None or step is None:
        raise lanemeas.MeasureError(f"{source}: no crosstalk tables")
    out, tables = [], 0
    for line in lines:
        words = line.split()
        match = re.fullmatch(r"xtalk_([abcd])_mv", words[0]) if len(words) == 3 else None
        if match:
            tables += 1
            age = start + int(words[1]) * step
            value = 0.0
            if pulse and match.group(1) == pulse[0] and pulse[2] <= age <= pulse[3]:
                value = pulse[1]
            line = f"{words[0]} {words[1]} {value:.4f}"
        out.append(line)
    if tables == 0:
        raise lanemeas.MeasureError(f"{source}: no crosstalk tables")
    dest.write_text("\n".join(out) + "\n")
    return dest


def seeds(params):
    values = {}
    for line in params.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith("neighbour_seed_"):
            values[words[0][len("neighbour_seed_"):]] = int(float(words[1]))
    if sorted(values) != list(CROSSTALK):
        raise lanemeas.MeasureError(f"{params}: neighbour seeds {sorted(values)}")
    return values


def check_neighbours(binary, folder, params, bits, trained, shift, height=50.0):
    """Checks from the model's own decisions that neighbour a's bit i + shift lines up with stream bit i.

    One run with every table zero and one with neighbour a's table a pulse one UI wide about
    the age at which the decisions meet the lined-up transition. Each decision's margin must
    move by the height times that transition's sign, within 1 mV, where a neighbour bit on
    either side would not. Returns the +gait_neighbour_bit used and the largest miss in volts.
    """
    folder.mkdir(parents=True, exist_ok=True)
    stream = folder / "stream.txt"
    write_stream(stream, bits)
    quiet = crosstalk_params(params, folder / "params_quiet.txt")
    base, _ = run_one(binary, folder, quiet, stream, trained, 0.0, 0, "quiet")
    origin = launch_origin(base["launches"], bits)
    chosen = neighbour_bit(shift, origin)
    read = {}
    for name in SLICERS:
        decided = base[name]["margin"][np.newaxis, :] > 0
        index = 2 * np.arange(decided.shape[1]) + find_shift(decided, bits, np.array([0.0]))
        read[name] = (index >= 0) & (index < len(bits)), index

    # the model's neighbour transition k sits at grid + k UI and lines up with launch k // 2
    ages = np.concatenate([base[name]["instant"][valid] - base["grid"] - (index[valid] + 2 * origin) * UI
                           for name, (valid, index) in read.items()])
    if np.ptp(ages) > UI / 2:
        raise lanemeas.MeasureError(f"the decisions meet their lined-up neighbour transition over {np.ptp(ages) * 1e12:.1f} ps")
    middle = float(np.median(ages))
    pulse = ("a", height, (middle - UI / 2) * 1e12, (middle + UI / 2) * 1e12)
    loud = crosstalk_params(params, folder / "params_neighbour_a.txt", pulse)
    moved, _ = run_one(binary, folder, loud, stream, trained, 0.0, chosen, "neighbour_a")

    pattern = neighbour_pattern(seeds(params)["a"])
    moves = np.concatenate([moved[name]["margin"][:valid.size][valid] - base[name]["margin"][valid]
                            for name, (valid, _) in read.items()])
    index = np.concatenate([index[valid] for valid, index in read.values()])
    misses = {}
    for trial in (shift - 1, shift, shift + 1):
        sign = pattern[(index + trial) % PATTERN] - pattern[(index + trial - 1) % PATTERN]
        misses[trial] = float(np.max(np.abs(moves - height * 1e-3 * sign)))
    if misses[shift] > 1e-3 or min(misses[shift - 1], misses[shift + 1]) < 10e-3:
        raise lanemeas.MeasureError("the model's neighbour does not line up: misses of "
                                    + ", ".join(f"{k}: {v * 1e3:.2f} mV" for k, v in misses.items()))
    return chosen, misses[shift]
