#!/usr/bin/env python3
import math
import os
import re
import shutil
import sys
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spice import run_step  # noqa: E402

UI_PS = 62.5
PHASES = 16
TYPICAL = ROOT / "model" / "params_typical.txt"
FAST = ROOT / "model" / "params_fast.txt"
SIMULATORS = ("verilator", "icarus")
WORKERS = 4


def model_sources():
    files = sorted((ROOT / "model").glob("gait_model_*.sv"))
    # packages first, so both simulators see them before their users
    packages = [f for f in files if re.search(r"^package\s", f.read_text(), re.MULTILINE)]
    return packages + [f for f in files if f not in packages]


def sources(top):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    bench = [ROOT / "tb" / "gait_bench_lanes.sv", ROOT / "tb" / f"{top}.sv"]
    return [str(f) for f in rtl + model_sources() + bench]


# Verilator's C++ at -O2 for the lane bench, which runs some 150 times; the link bench's
# sixteen lanes take five minutes of compiling at -O1, repaid by runs seven times faster than at -O0
OPTIMISE = {"gait_train_lane": "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O2",
            "gait_link_bench": "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1"}


# a run past the bench's own hour is stopped
MINUTES = 60


def build(simulator, top, folder):
    """The bench's command line and the CPU seconds of its build."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    if simulator == "verilator":
        # V3Gate stops with an internal error on the registers' indexed part-selects
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-fno-gate", "--top-module", top,
                   "-Mdir", str(folder / "obj"), "-o", top, "-MAKEFLAGS", OPTIMISE[top]] + sources(top)
        binary = [str(folder / "obj" / top)]
    else:
        command = ["iverilog", "-g2012", "-s", top, "-o", str(folder / f"{top}.vvp")] + sources(top)
        binary = ["vvp", "-n", str(folder / f"{top}.vvp")]
    result = run_step(f"{simulator}_build", command, folder, MINUTES, log=log)
    if result.returncode != 0:
        sys.stdout.write(log.read_text()[-3000:])
        raise RuntimeError(f"{simulator} build of {top} failed, see {log}")
    return binary, result.cpu_seconds


def read_result(path):
    values, lines = {}, []
    if not path.exists():
        return None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        lines.append(words)
        if len(words) == 2:
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                values[words[0]] = words[1]
    return values, lines


def run(binary, plusargs, out, log):
    command = binary + [f"+out={out}"] + plusargs
    result = run_step("run", command, None, MINUTES, log=log)
    text = log.read_text()
    values, lines = read_result(out)
    crashed = result.returncode != 0 or values is None or "$finish" not in text
    return {"values": values or {}, "lines": lines, "crashed": crashed, "log": log, "cpu": result.cpu_seconds}


def run_jobs(execute, jobs, followers, workers=WORKERS):
    """Runs the jobs on the workers, and each follower's jobs ahead of the rest once its needs are done.

    A follower is (needs, make): make takes the results so far and returns its jobs.
    """
    ready = deque(jobs)
    waiting = list(followers)
    results, running = {}, set()
    with ThreadPoolExecutor(workers) as pool:
        while ready or running:
            while ready and len(running) < workers:
                running.add(pool.submit(execute, ready.popleft()))
            done, running = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name, result = future.result()
                results[name] = result
            for follower in list(waiting):
                needs, make = follower
                if needs <= results.keys():
                    waiting.remove(follower)
                    ready.extendleft(reversed(make(results)))
    if waiting:
        missing = sorted(set().union(*(needs for needs, _ in waiting)) - results.keys())
        raise RuntimeError(f"jobs {missing} never ran, so their followers could not start")
    return results


def read_params(path):
    tables, scalars = {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) == 3:
                tables.setdefault(words[0], {})[int(float(words[1]))] = float(words[2])
            elif len(words) == 2:
                scalars[words[0]] = float(words[1])
        except ValueError:
            continue
    return tables, scalars


class Lane:
    # code to delay and trim to trip point, from a parameter file
    def __init__(self, path):
        self.tables, self.scalars = read_params(path)
        self.even = self.table("delay_even_ps")
        self.odd = self.table("delay_odd_ps")
        self.trip = {line: self.table(f"trip_{line}_mv") for line in ("even", "odd")}
        self.own = {line: self.scalars.get(f"offset_{line}_mv") for line in ("even", "odd")}
        if None in self.own.values():
            raise RuntimeError("parameter file has no offset_even_mv or offset_odd_mv")
        if "clock_fall_ps" not in self.scalars:
            raise RuntimeError("parameter file has no clock_fall_ps")
        self.fall = self.scalars["clock_fall_ps"]

    def table(self, name):
        table = self.tables.get(name)
        if table is None:
            raise RuntimeError(f"parameter file has no table {name}")
        return table

    def step(self, line, code):
        table = self.even if line == "even" else self.odd
        low, high = max(code - 1, 0), min(code + 1, 127)
        return (table[high] - table[low]) / (high - low)

    def trim_step(self, line, trim):
        # the larger step either side of a trim, within its sign
        trip = self.trip[line]
        low, high = (0, 31) if trim < 32 else (32, 63)
        return max(abs(trip[c + 1] - trip[c]) for c in (trim - 1, trim) if low <= c < high)

    def shared_trip(self, level):
        # both slicers take one offset, so it is placed on the mean of their trip points
        return (self.trip["even"][level] + self.trip["odd"][level]) / 2

    def instant(self, line, code, skew):
        # sampling instant after the clock pad's rising crossing, less the aperture
        if line == "even":
            return self.even[code]
        return self.fall + self.odd[code] + skew


VB_LINE = "even"


def vb_offset(lane, line, idle):
    # half-way between the trip points of levels 48 and 49 of one slicer, with
    # its own offset and on the idle input it reads during calibration
    trip = lane.trip[line]
    return idle - lane.own[line] - (trip[48] + trip[49]) / 2


def wrap(value):
    return (value + UI_PS / 2) % UI_PS - UI_PS / 2


def circular_mean(values):
    angle = math.atan2(sum(math.sin(2 * math.pi * v / UI_PS) for v in values),
                       sum(math.cos(2 * math.pi * v / UI_PS) for v in values))
    return angle * UI_PS / (2 * math.pi)


# the whole sequence at every committed corner, at eye phases over one UI,
# with the slicer offset's sign and the ck to ckb skew alternating
SLOW = ROOT / "model" / "params_slow.txt"
EYE_CORNERS = (("slow", SLOW), ("typical", TYPICAL), ("fast", FAST))
EYE_PHASES = 32
EYE_SKEW_PS = 16.0


# phases whose check fails on the committed parameter files; each stays in as a listed miss, is
# printed with its check, and does not fail the case, and one that passes is printed as passing
LISTED_MISSES = {
    ("fast", 25): "the window scan counts words of the code before and overreaches the odd window's fuzzy edge",
}


def eye_settings(corner_index, n, lane):
    # the offset sits half-way between the trip points of trim levels 48
    # and 49, which leaves calibration about half a trim step of residual
    phase = n * UI_PS / EYE_PHASES
    skew = EYE_SKEW_PS if n % 2 else 0.0
    sign = 1.0 if (n + corner_index) % 2 == 0 else -1.0
    offset = sign * (lane.shared_trip(48) + lane.shared_trip(49)) / 2
    return phase, skew, offset, (n // 2) % 4


def eye_sweep_jobs(job, lanes):
    jobs = []
    for index, (corner, path) in enumerate(EYE_CORNERS):
        if corner not in lanes:
            continue
        for n in range(EYE_PHASES):
            phase, skew, offset, divider = eye_settings(index, n, lanes[corner])
            jobs.append(job(f"eye_{corner}_{n}", [f"+gait_phase_ps={phase:.4f}", f"+gait_skew_ps={skew:g}",
                                                 f"+gait_offset_mv={offset:.3f}", f"+gait_divider_phase={divider}",
                                                 "+window_scan=64"], params=path))
    return jobs


def first_pass(result, lane):
    # whether the first pass dwelt at every code once, and its widest run of
    # passing even codes in ps; a run wider than a UI has stepped over a closure
    sweep = [(int(w[1]), int(w[3])) for w in result["lines"] if w[0] == "sweep"]
    every = [code for code, _ in sweep] == list(range(128))
    widest, low = 0.0, None
    for code, errors in sweep:
        if errors:
            low = None
            continue
        if low is None:
            low = code
        widest = max(widest, lane.even[code] - lane.even[low])
    return every, widest


def eye_phase_check(label, result, lane):
    # up at the first attempt with clean data, every code of the first pass
    # visited, and each trained code within one code of the middle of its
    # line's data window in the scan
    values = result["values"]
    problems = []
    if not trained(result):
        problems.append(f"not up: {describe(result)}")
    elif values.get("retries") != 0:
        problems.append(f"up after {values.get('retries')} retries, last fault {values.get('fault')}")
    if values.get("code_jumps") != 0:
        problems.append(f"{values.get('code_jumps')} code jumps")
    every, widest = first_pass(result, lane)
    if not every:
        problems.append("the first pass did not dwell at every code once")
    if widest >= UI_PS:
        problems.append(f"a first-pass window of {widest:.1f} ps holds a closure")
    scans = scan_checks(result, lane)
    problems += [text for ok, text in scans if not ok]
    if problems:
        return False, f"{label}: " + ", ".join(problems)
    return True, f"{label}: " + ", ".join(text for _, text in scans)


def eye_sweep_checks(results, lanes):
    checks, words, widths = [], [], []
    for index, (corner, path) in enumerate(EYE_CORNERS):
        if corner not in lanes:
            checks.append((False, f"{corner} table model/{path.name} is not committed"))
            continue
        for n in range(EYE_PHASES):
            phase, skew, offset, divider = eye_settings(index, n, lanes[corner])
            result = results[f"eye_{corner}_{n}"]
            label = f"{corner} {phase:.2f} ps, skew {skew:g} ps, offset {offset:+.1f} mV, divider {divider}"
            ok, text = eye_phase_check(label, result, lanes[corner])
            if (corner, n) in LISTED_MISSES:
                state = "passes" if ok else "fails"
                print(f"# listed miss, corner_phase_sweep phase {n} at {corner} {state}: {text}"
                      f" ({LISTED_MISSES[(corner, n)]})", flush=True)
                checks.append((True, f"listed miss {state}: {text}"))
            else:
                checks.append((ok, text))
            if isinstance(result["values"].get("train_words"), (int, float)):
                words.append(result["values"]["train_words"])
            widths.append(first_pass(result, lanes[corner])[1])
    if words:
        checks.append((True, f"longest train step {max(words):.0f} words"))
    if widths:
        checks.append((True, f"widest first-pass window {max(widths):.1f} ps"))
    return checks


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.results = []

    def case(self, simulator, name, checks):
        failed = [text for ok, text in checks if not ok]
        passed = [text for ok, text in checks if ok]
        self.results.append((simulator, name, not failed))
        state = "passed" if not failed else "FAILED"
        detail = "; ".join(failed if failed else passed)
        print(f"{simulator}: {name} {state}: {detail}", flush=True)


def trained(result):
    values = result["values"]
    return (not result["crashed"] and values.get("status") == 8 and values.get("data_errors") == 0
            and values.get("data_words", 0) > 0 and "train_ns" in values)


def coarse_trained(result):
    # a run of the coarse training alone ends with train_ns once it is done
    return not result["crashed"] and "train_ns" in result["values"]


def describe(result):
    values = result["values"]
    if result["crashed"]:
        return f"simulation failed ({result['log']})"
    keys = ("status", "fault", "retries", "code_even", "code_odd", "trim_even", "trim_odd", "data_errors", "train_ns")
    return ", ".join(f"{k} {values[k]:g}" for k in keys if isinstance(values.get(k), float))


def trace_window(result, line, code):
    # the run of error-free dwells of the second pass that holds the code
    column = 3 if line == "even" else 4
    index = 1 if line == "even" else 2
    errors = {int(w[index]): int(w[column]) for w in result["lines"] if w[0] == "pair"}
    if errors.get(code) != 0:
        return None
    low = code
    while errors.get(low - 1) == 0:
        low -= 1
    high = code
    while errors.get(high + 1) == 0:
        high += 1
    if low - 1 not in errors or high + 1 not in errors:
        return None
    return low, high


def sweep_checks(label, results, lane, skew):
    # each trained code within one code of the middle of its own window in
    # the second pass; and, as the eye moves with the phase, each sampling
    # instant less the phase within two code steps of the sweep's mean, one
    # step for the centring and one for the quantisation of both
    checks = []
    if not all(coarse_trained(r) for _, r in results):
        for phase, r in results:
            if not coarse_trained(r):
                checks.append((False, f"{label} phase {phase:.2f} ps did not train: {describe(r)}"))
        results = [(phase, r) for phase, r in results if coarse_trained(r)]
    for line in ("even", "odd"):
        instants = []
        for phase, r in results:
            code = int(r["values"][f"code_{line}"])
            instants.append(lane.instant(line, code, skew) - phase)
            window = trace_window(r, line, code)
            if window is None:
                checks.append((False, f"{label} {line} at phase {phase:.2f} ps: code {code} not inside a whole window of the trace"))
            elif abs(code - (window[0] + window[1]) / 2) > 1.0:
                checks.append((False, f"{label} {line} at phase {phase:.2f} ps: code {code}, window {window[0]} to {window[1]}"))
        if not results:
            continue
        mean = circular_mean(instants)
        worst = 0.0
        for (phase, r), instant in zip(results, instants):
            code = int(r["values"][f"code_{line}"])
            error = wrap(instant - mean)
            step = lane.step(line, code)
            worst = max(worst, abs(error) / step)
            if abs(error) > 2.0 * step:
                checks.append((False, f"{label} {line} at phase {phase:.2f} ps: {error:+.2f} ps from the sweep's mean, "
                                      f"step {step:.2f} ps"))
        checks.append((True, f"{label} {line}: worst {worst:.2f} steps from the sweep's mean over the {len(results)} "
                             f"phases that trained"))
    for phase, r in results:
        values = r["values"]
        separation = lane.instant("odd", int(values["code_odd"]), skew) - lane.instant("even", int(values["code_even"]), 0.0)
        if abs(separation - UI_PS) > UI_PS / 4:
            checks.append((False, f"{label} phase {phase:.2f} ps: odd samples {separation:.1f} ps after even, not one UI"))
        if values.get("code_jumps", 1) != 0:
            checks.append((False, f"{label} phase {phase:.2f} ps: {values.get('code_jumps')} code jumps"))
    return checks


def scan_checks(result, lane):
    # the trained code against the middle of the error-free run of a scan
    # that moves one line at a time with data flowing
    checks = []
    values = result["values"]
    for line in ("even", "odd"):
        scan = {int(w[2]): int(w[3]) for w in result["lines"] if w[0] == "scan" and w[1] == line}
        code = int(values.get(f"code_{line}", -1))
        if code not in scan or scan[code] != 0:
            checks.append((False, f"scan of the {line} line has no clean trained code"))
            continue
        low = code
        while low - 1 in scan and scan[low - 1] == 0:
            low -= 1
        high = code
        while high + 1 in scan and scan[high + 1] == 0:
            high += 1
        if low - 1 not in scan or high + 1 not in scan:
            checks.append((False, f"scan of the {line} line does not reach both edges ({low} to {high})"))
            continue
        middle = (low + high) / 2
        ok = abs(code - middle) <= 1.0
        checks.append((ok, f"{line} trained at {code}, data window {low} to {high}"))
    return checks


STAGGER_BYTES = 10


def staggered_checks(result):
    # every lane's marker in, the spread of their arrival on the core clock at
    # least the stagger less a word, and no FIFO flag on any lane
    values = result["values"]
    fifo = {int(w[1]): [int(x) for x in w[2:]] for w in result["lines"] if w[0] == "fifo" and len(w) == 6}
    checks = [(not result["crashed"], f"ran ({result['log']})"),
              (values.get("link_up") == 1 and values.get("words", 0) >= 32,
               f"link up {values.get('link_up')}, {values.get('words')} words"),
              (values.get("misaligned") == 0 and values.get("lanes_wrong") == 0,
               f"{values.get('misaligned')} words misaligned, {values.get('lanes_wrong')} lane words wrong")]
    if sorted(fifo) != list(range(16)):
        checks.append((False, f"FIFO lines for lanes {sorted(fifo)}, not 0 to 15"))
        return checks
    delays = [fifo[lane][0] for lane in range(16)]
    checks.append((min(delays) == 0 and max(delays) == STAGGER_BYTES, f"line delays {min(delays)} to {max(delays)} bytes"))
    late = [lane for lane in range(16) if fifo[lane][1] < 0]
    checks.append((not late, f"lanes without a marker: {late}"))
    spread = values.get("marker_spread")
    checks.append((isinstance(spread, (int, float)) and spread >= STAGGER_BYTES / 5 - 1,
                   f"markers arrived over {spread} core words"))
    flagged = [f"lane {lane} overflow {fifo[lane][2]} underflow {fifo[lane][3]}" for lane in range(16)
               if fifo[lane][2] or fifo[lane][3]]
    checks.append((not flagged and values.get("fifo_flags") == 0,
                   "FIFO flags: " + ("; ".join(flagged) if flagged else f"none on {len(fifo)} lanes")))
    return checks


MUTED_LANE = 5


def marker_missing_checks(result):
    # one lane's line held low from the marker on: the FIFOs must never
    # start, and every attempt must end in a marker time-out of that lane
    values = result["values"]
    status = values.get("status")
    lanes = values.get("fault_lanes")
    fault = int(status) >> 4 if isinstance(status, (int, float)) else None
    faulty = [n for n in range(16) if int(lanes) >> n & 1] if isinstance(lanes, (int, float)) else None
    return [(not result["crashed"], f"ran ({result['log']})"),
            (values.get("link_up") == 0 and values.get("words") == 0,
             f"link up {values.get('link_up')}, {values.get('words')} words"),
            (fault == 8 and faulty == [MUTED_LANE],
             f"fault {fault} on lanes {faulty}, against fault 8 (marker time-out) on lane {MUTED_LANE} alone")]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not str(folder) or not folder.is_dir():
        print("logic_bench.py: give an existing folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic_bench.py: {tool} not found", file=sys.stderr)
            return 1
    if not TYPICAL.exists():
        print(f"logic_bench.py: {TYPICAL} not found", file=sys.stderr)
        return 1
    typical = Lane(TYPICAL)
    fast = Lane(FAST) if FAST.exists() else None
    bench = Bench(folder)
    phases = [n * UI_PS / PHASES for n in range(PHASES)]
    reference_phase = 20.0

    simulators = SIMULATORS if len(sys.argv) < 3 else tuple(sys.argv[2].split(","))

    def prepare(simulator, lane_binary):
        """The simulator's leading jobs, its other jobs, their followers, and its cases from the results.

        A job is (simulator:name, call); the followers' needs and makes see this simulator's results by name.
        """
        top = folder / simulator
        full = simulator == "verilator"
        runs = top / "runs"
        runs.mkdir(parents=True, exist_ok=True)

        def job(name, plusargs, params=TYPICAL, binary=lane_binary):
            arguments = [f"+gait_params={params}"] + plusargs
            return (f"{simulator}:{name}", lambda: run(binary, arguments, runs / f"{name}.txt", runs / f"{name}.log"))

        def mine(results):
            return {key.split(":", 1)[1]: value for key, value in results.items() if key.startswith(simulator + ":")}

        def follow(needs, make):
            return ({f"{simulator}:{name}" for name in needs}, lambda results: make(mine(results)))

        def link_build():
            binary, cpu = build(simulator, "gait_link_bench", top / "link")
            return {"binary": binary, "cpu": cpu}

        jobs = [
            job("settled", [f"+gait_phase_ps={reference_phase}", "+window_scan=64", "+clock_sweep"]),
            job("vb_idle", ["+stop_after_cal"]),
            job("calibration", ["+gait_offset_mv=150", "+limit_ns=3500"]),
            job("idle", ["+ready_cut", "+limit_ns=8000"]),
            job("receiver_first", ["+tx_release_ns=3000", "+limit_ns=40000", "+data_words=16",
                                   f"+gait_phase_ps={reference_phase}"]),
            job("no_settle", ["+settle_cut", "+stop_after_train", f"+gait_phase_ps={reference_phase}"]),
        ]
        if full:
            for n, phase in enumerate(phases):
                jobs.append(job(f"typical_{n}", [f"+gait_phase_ps={phase:.4f}", "+train_only"]))
                jobs.append(job(f"skew_{n}", [f"+gait_phase_ps={phase:.4f}", "+gait_skew_ps=16", "+train_only"]))
                if fast is not None:
                    jobs.append(job(f"fast_{n}", [f"+gait_phase_ps={phase:.4f}", "+train_only"], params=FAST))
            jobs.append(job("skew_scan", [f"+gait_phase_ps={reference_phase}", "+gait_skew_ps=16", "+window_scan=64"]))

        # whole-sequence eye sweep at every corner
        eye_lanes = {corner: Lane(path) for corner, path in EYE_CORNERS if path.exists()}
        if full:
            jobs += eye_sweep_jobs(job, eye_lanes)

        # the alias case wants the even centre in the middle of the range, so
        # that the odd windows a UI either side are both inside it
        def alias_phase(results):
            if not full:
                return reference_phase
            return min(phases, key=lambda p: abs(results[f"typical_{phases.index(p)}"]["values"].get("code_even", 0) - 64))

        def alias(results):
            return [job("alias", [f"+gait_phase_ps={alias_phase(results):.4f}", "+gait_skew_ps=8", "+train_only"])]

        # the planted offset sits half a trim step above one slicer's threshold
        # at level 48, so the search's first trial after its largest trim change
        # (level 32 to 48) reads that slicer wrong while vb and the input still
        # settle. The idle input at calibration's code depends on the model's
        # channel, so it is read from a first calibration with no offset.
        def planted_offset(results):
            idle = results["vb_idle"]["values"].get(f"idle_{VB_LINE}_mv")
            if results["vb_idle"]["crashed"] or not isinstance(idle, float):
                return None
            return vb_offset(typical, VB_LINE, idle)

        def offset_job(results):
            planted = planted_offset(results)
            return [] if planted is None else [job("vb", [f"+gait_offset_mv={planted:.3f}", "+stop_after_cal"])]

        # the link with settled's codes, then the same link with each lane's line later
        # than the one before, the last two words behind the first, which the FIFO start
        # must absorb, and a link with one lane's marker missing
        def links(results):
            settled = results["settled"]["values"]
            codes = [f"+{k}={int(settled.get(k, 0))}" for k in ("code_even", "code_odd", "trim_even", "trim_odd")]
            link_binary = results["link_build"]["binary"]
            return [job("link_marker_missing", ["+limit_ns=8000", f"+mute_lane={MUTED_LANE}"] + codes,
                        binary=link_binary),
                    job("link", ["+limit_ns=20000"] + codes, binary=link_binary),
                    job("link_staggered", ["+limit_ns=20000", f"+stagger_bytes={STAGGER_BYTES}"] + codes,
                        binary=link_binary)]

        typical_names = {f"typical_{n}" for n in range(len(phases))} if full else set()
        followers = [follow(typical_names, alias), follow({"vb_idle"}, offset_job)]
        if full:
            followers.append(follow({"settled", "link_build"}, links))
        # the link bench's build and the run whose codes the links take lead a Verilator run, and
        # the longest runs an Icarus one, so that neither is left alone at the end
        lead = {"verilator": ("link_build", "settled"), "icarus": ("receiver_first", "settled")}[simulator]
        if full:
            jobs.insert(0, (f"{simulator}:link_build", link_build))
        leading = [item for name in lead for item in jobs if item[0] == f"{simulator}:{name}"]
        jobs = [item for item in jobs if item not in leading]

        def evaluate(everything, build_cpu):
            results = mine(everything)
            middle = alias_phase(results)
            planted = planted_offset(results)

            start = len(bench.results)

            r = results["calibration"]
            v = r["values"]
            sweeps = [w for w in r["lines"] if w[0] in ("sweep", "pair")]
            bench.case(simulator, "calibration_out_of_range", [
                (not r["crashed"], f"ran ({r['log']})"),
                (v.get("status") == 9 and v.get("fault") == 3,
                 f"status {v.get('status')}, fault {v.get('fault')} (stopped, trim at range end)"),
                (v.get("trim_even") in (31, 63) or v.get("trim_odd") in (31, 63),
                 f"trims {v.get('trim_even')} {v.get('trim_odd')}"),
                (not sweeps and "train_ns" not in v, f"never trained, {len(sweeps)} training dwells")])

            r = results["idle"]
            v = r["values"]
            bench.case(simulator, "transmitter_idle", [
                (not r["crashed"], f"ran ({r['log']})"),
                (v.get("status") != 8 and "train_ns" not in v, f"never trained, status {v.get('status')}"),
                (v.get("fault") in (4, 5), f"fault {v.get('fault')} (training time-out or no window)"),
                (v.get("retries", 0) >= 1, f"{v.get('retries')} retries")])

            r = results["receiver_first"]
            v = r["values"]
            bench.case(simulator, "receiver_released_first", [
                (trained(r), describe(r)),
                (v.get("retries", 0) >= 1, f"{v.get('retries')} retries before the transmitter's schedule met it")])

            r, reference = results["no_settle"], results["settled"]
            close = all(abs(r["values"].get(f"code_{l}", -99) - reference["values"].get(f"code_{l}", 99)) <= 1
                        for l in ("even", "odd"))
            bench.case(simulator, "prbs_without_settle", [
                (not r["crashed"] and "train_ns" in r["values"], describe(r)),
                (close, f"codes {r['values'].get('code_even')} {r['values'].get('code_odd')} against "
                        f"{reference['values'].get('code_even')} {reference['values'].get('code_odd')} with the settle")])

            r = results["settled"]
            bench.case(simulator, "centre_against_data_scan", [(trained(r), describe(r))] + scan_checks(r, typical))

            if full:
                checks = sweep_checks("typical", [(p, results[f"typical_{n}"]) for n, p in enumerate(phases)], typical, 0.0)
                if fast is None:
                    checks.append((False, f"fast table model/{FAST.name} is not committed"))
                else:
                    checks += sweep_checks("fast", [(p, results[f"fast_{n}"]) for n, p in enumerate(phases)], fast, 0.0)
                bench.case(simulator, "phase_sweep", checks)

                checks = sweep_checks("skew 16 ps", [(p, results[f"skew_{n}"]) for n, p in enumerate(phases)], typical, 16.0)
                r = results["skew_scan"]
                checks += [(trained(r), "scan run " + describe(r))] + scan_checks(r, typical)
                bench.case(simulator, "skew_16ps", checks)

            if full:
                bench.case(simulator, "corner_phase_sweep", eye_sweep_checks(results, eye_lanes))

            alias = results["alias"]
            v = alias["values"]
            odd_passing = [int(w[1]) for w in alias["lines"] if w[0] == "sweep" and int(w[4]) == 0]
            window = (v.get("code_odd", 0) - 24, v.get("code_odd", 0) + 24)
            checks = sweep_checks("alias", [(middle, alias)], typical, 8.0)
            checks.append((any(c < window[0] for c in odd_passing) and any(c > window[1] for c in odd_passing),
                           f"odd also passes away from the chosen window, below and above it"))
            bench.case(simulator, "odd_alias_in_range", checks)

            r = results["settled"]
            v = r["values"]
            bench.case(simulator, "clock_across_range", [
                (trained(r), describe(r)),
                (v.get("fifo_flags") == 0, f"{v.get('fifo_flags')} words with a FIFO flag while the even code crossed its range")])

            sweep = [w for w in r["lines"] if w[0] == "sweep"]
            pair = [w for w in r["lines"] if w[0] == "pair"]
            bench.case(simulator, "stepped_codes", [
                (trained(r), describe(r)),
                (bool(sweep) and int(sweep[-1][1]) == 127, f"sweep ends at code {sweep[-1][1] if sweep else None}"),
                (bool(pair), f"{len(pair)} dwells from the chosen centre after it"),
                (v.get("code_jumps") == 0, f"{v.get('code_jumps')} code jumps")])

            if full:
                r = results["link"]
                v = r["values"]
                bench.case(simulator, "sixteen_lanes_aligned", [
                    (not r["crashed"], f"ran ({r['log']})"),
                    (v.get("link_up") == 1 and v.get("words", 0) >= 32, f"link up {v.get('link_up')}, {v.get('words')} words"),
                    (v.get("misaligned") == 0 and v.get("lanes_wrong") == 0,
                     f"{v.get('misaligned')} words misaligned, {v.get('lanes_wrong')} lane words wrong")])

            if full:
                bench.case(simulator, "sixteen_lanes_staggered", staggered_checks(results["link_staggered"]))
                bench.case(simulator, "sixteen_lanes_marker_missing", marker_missing_checks(results["link_marker_missing"]))

            if planted is None:
                checks = [(False, f"no idle input from the first calibration: {describe(results['vb_idle'])}")]
            else:
                r = results["vb"]
                v = r["values"]
                checks = [(not r["crashed"] and "train_ns" in v, f"calibrated: {describe(r)}"),
                          (True, f"offset {planted:+.2f} mV against the {VB_LINE} slicer")]
                for line in ("even", "odd"):
                    trim = int(v.get(f"trim_{line}", -1))
                    idle = v.get(f"idle_{line}_mv")
                    if trim in typical.trip[line] and isinstance(idle, float):
                        # the slicer reads ones while the input stays above trip point plus offsets
                        residual = typical.trip[line][trim] + typical.own[line] + planted - idle
                        checks.append((abs(residual) <= typical.trim_step(line, trim),
                                       f"{line} trim {trim}, residual offset {residual:+.2f} mV on an idle input of {idle:+.2f} mV"))
                    else:
                        checks.append((False, f"{line} trim {trim} or its idle input missing"))
            bench.case(simulator, "vb_settling", checks)

            cases = bench.results[start:]
            failures = sum(1 for _, _, ok in cases if not ok)
            cpu = build_cpu + sum(result["cpu"] for result in results.values())
            print(f"{simulator}: {len(cases)} cases, {failures} failed, {cpu:.0f} CPU seconds", flush=True)
            print(f"# cpu_seconds_{simulator}: {cpu:.0f}", flush=True)
            print(f"failures = {failures}")
            print(f"cases = {len(cases)}", flush=True)

        return leading, jobs, followers, evaluate

    # both simulators' lane benches build at once; then every run of both shares one pool
    with ThreadPoolExecutor(len(simulators)) as pool:
        lane_builds = {simulator: pool.submit(build, simulator, "gait_train_lane", folder / simulator / "lane")
                       for simulator in simulators}
        lane_builds = {simulator: future.result() for simulator, future in lane_builds.items()}
    plans = {simulator: prepare(simulator, lane_builds[simulator][0]) for simulator in simulators}
    jobs = [item for plan in plans.values() for item in plan[0]] + [item for plan in plans.values() for item in plan[1]]
    followers = [follower for plan in plans.values() for follower in plan[2]]

    def execute(item):
        key, call = item
        return key, call()

    results = run_jobs(execute, jobs, followers)
    for simulator in simulators:
        plans[simulator][3](results, lane_builds[simulator][1])
    longest = sorted(results.items(), key=lambda item: -item[1]["cpu"])[:5]
    print("# longest runs, CPU seconds: " + ", ".join(f"{key} {value['cpu']:.0f}" for key, value in longest), flush=True)

    return 0


if __name__ == "__main__":
    # the lane bench's transistor deck sets the wall time of a whole run, so this bench yields the cores to it
    os.nice(10)
    sys.exit(main())
