#!/usr/bin/env python3
import math
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UI_PS = 62.5
PHASES = 16
TYPICAL = ROOT / "model" / "params_typical.txt"
FAST = ROOT / "model" / "params_fast.txt"
SIMULATORS = ("verilator", "icarus")
WORKERS = 2


def model_sources():
    files = sorted((ROOT / "model").glob("gait_model_*.sv"))
    # packages first, so both simulators see them before their users
    packages = [f for f in files if f.read_text().lstrip().startswith(("package", "`timescale 1ps/1fs\npackage"))]
    return packages + [f for f in files if f not in packages]


def sources(top):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    return [str(f) for f in rtl + model_sources()] + [str(ROOT / "tb" / f"{top}.sv")]


def build(simulator, top, folder):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    if simulator == "verilator":
        # V3Gate stops with an internal error on the registers' indexed part-selects
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-fno-gate", "--top-module", top,
                   "-Mdir", str(folder / "obj"), "-o", top,
                   "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1"] + sources(top)
        binary = [str(folder / "obj" / top)]
    else:
        command = ["iverilog", "-g2012", "-s", top, "-o", str(folder / f"{top}.vvp")] + sources(top)
        binary = ["vvp", "-n", str(folder / f"{top}.vvp")]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        sys.stdout.write(log.read_text()[-3000:])
        raise RuntimeError(f"{simulator} build of {top} failed, see {log}")
    return binary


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
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    values, lines = read_result(out)
    crashed = result.returncode != 0 or values is None or "$finish" not in text and "finish" not in text
    return {"values": values or {}, "lines": lines, "crashed": crashed, "log": log}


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
        self.even = self.table("delay_even")
        self.odd = self.table("delay_odd")
        self.trip = self.table("slicer_trip_mv")

    def table(self, name):
        table = self.tables.get(name)
        if table is None:
            raise RuntimeError(f"parameter file has no table {name}")
        return table

    def step(self, line, code):
        table = self.even if line == "even" else self.odd
        low, high = max(code - 1, 0), min(code + 1, 127)
        return (table[high] - table[low]) / (high - low)

    def largest_step(self):
        return max(max(abs(t[c + 1] - t[c]) for c in range(127)) for t in (self.even, self.odd))


def wrap(value):
    return (value + UI_PS / 2) % UI_PS - UI_PS / 2


def circular_mean(values):
    angle = math.atan2(sum(math.sin(2 * math.pi * v / UI_PS) for v in values),
                       sum(math.cos(2 * math.pi * v / UI_PS) for v in values))
    return angle * UI_PS / (2 * math.pi)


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


def describe(result):
    values = result["values"]
    if result["crashed"]:
        return f"simulation failed ({result['log']})"
    keys = ("status", "fault", "retries", "code_even", "code_odd", "trim_even", "trim_odd", "data_errors", "train_ns")
    return ", ".join(f"{k} {values[k]:g}" if isinstance(values.get(k), float) else f"{k} {values.get(k)}" for k in keys)


def sweep_checks(label, results, lane, skew):
    # the eye moves with the phase, so the trained sampling instant less the
    # phase must stay put: each within one code step of their mean
    checks = []
    if not all(trained(r) for _, r in results):
        for phase, r in results:
            if not trained(r):
                checks.append((False, f"{label} phase {phase:.2f} ps did not train: {describe(r)}"))
        return checks
    for line in ("even", "odd"):
        instants = []
        for phase, r in results:
            code = int(r["values"][f"code_{line}"])
            delay = (lane.even if line == "even" else lane.odd)[code]
            instants.append(delay + (skew + UI_PS if line == "odd" else 0.0) - phase)
        mean = circular_mean(instants)
        worst = 0.0
        for (phase, r), instant in zip(results, instants):
            code = int(r["values"][f"code_{line}"])
            error = wrap(instant - mean)
            step = lane.step(line, code)
            worst = max(worst, abs(error) / step)
            if abs(error) > step:
                checks.append((False, f"{label} {line} at phase {phase:.2f} ps: {error:+.2f} ps from the sweep's centre, "
                                      f"step {step:.2f} ps"))
        checks.append((True, f"{label} {line}: worst {worst:.2f} steps from the centre over {len(results)} phases"))
    for phase, r in results:
        values = r["values"]
        separation = UI_PS + lane.odd[int(values["code_odd"])] + skew - lane.even[int(values["code_even"])]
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
    ok_all = True

    for simulator in SIMULATORS:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        top = folder / simulator
        lane_binary = build(simulator, "gait_train_lane", top / "lane")
        link_binary = build(simulator, "gait_link_bench", top / "link")
        runs = top / "runs"
        runs.mkdir(parents=True, exist_ok=True)

        def job(name, plusargs, params=TYPICAL, binary=lane_binary):
            return (name, binary, [f"+gait_params={params}"] + plusargs)

        phases = [n * UI_PS / PHASES - UI_PS / 2 for n in range(PHASES)]
        jobs = [
            job("calibration", ["+gait_offset_mv=150", "+limit_ns=12000"]),
            job("idle", ["+ready_cut", "+limit_ns=30000"]),
            job("receiver_first", ["+tx_release_ns=12000", "+limit_ns=60000"]),
            job("no_settle", ["+settle_cut", "+gait_phase_ps=0"]),
            job("settled", ["+gait_phase_ps=0", "+window_scan=40"]),
            job("clock_sweep", ["+clock_sweep", "+gait_phase_ps=0"]),
            job("vb", ["+gait_offset_mv=-40", "+stop_after_train"]),
            job("link", ["+limit_ns=40000"], binary=link_binary),
        ]
        for n, phase in enumerate(phases):
            jobs.append(job(f"typical_{n}", [f"+gait_phase_ps={phase:.4f}"]))
            jobs.append(job(f"skew_{n}", [f"+gait_phase_ps={phase:.4f}", "+gait_skew_ps=16"]))
            if fast is not None:
                jobs.append(job(f"fast_{n}", [f"+gait_phase_ps={phase:.4f}"], params=FAST))

        def execute(item):
            name, binary, plusargs = item
            return name, run(binary, plusargs, runs / f"{name}.txt", runs / f"{name}.log")

        with ThreadPoolExecutor(WORKERS) as pool:
            results = dict(pool.map(execute, jobs))

        # both odd windows inside the range: 8 ps of skew where the even
        # centre sits in the middle of the range
        middle = min(range(PHASES), key=lambda n: abs(results[f"typical_{n}"]["values"].get("code_even", 0) - 64))
        alias = execute(job("alias", [f"+gait_phase_ps={phases[middle]:.4f}", "+gait_skew_ps=8"]))[1]

        start = len(bench.results)

        r = results["calibration"]
        v = r["values"]
        sweeps = [w for w in r["lines"] if w[0] in ("sweep", "pair")]
        bench.case(simulator, "calibration_out_of_range", [
            (not r["crashed"], f"ran ({r['log']})"),
            (v.get("status") == 9 and v.get("fault") == 3, f"status {v.get('status')}, fault {v.get('fault')} (stopped, trim at range end)"),
            (not sweeps, f"{len(sweeps)} training dwells"),
            ("train_ns" not in v, "never trained")])

        r = results["idle"]
        v = r["values"]
        bench.case(simulator, "transmitter_idle", [
            (not r["crashed"], f"ran ({r['log']})"),
            (v.get("status") != 8 and "train_ns" not in v, f"never trained, status {v.get('status')}"),
            (v.get("fault") in (4, 5), f"fault {v.get('fault')} (training time-out or no window)"),
            (v.get("retries", 0) >= 2, f"{v.get('retries')} retries")])

        r = results["receiver_first"]
        v = r["values"]
        bench.case(simulator, "receiver_released_first", [
            (trained(r), describe(r)),
            (v.get("retries", 0) >= 1, f"{v.get('retries')} retries before the transmitter started")])

        r, reference = results["no_settle"], results["settled"]
        close = all(abs(r["values"].get(f"code_{l}", -99) - reference["values"].get(f"code_{l}", 99)) <= 1
                    for l in ("even", "odd"))
        bench.case(simulator, "prbs_without_settle", [
            (trained(r), describe(r)),
            (close, f"codes {r['values'].get('code_even')} {r['values'].get('code_odd')} against "
                    f"{reference['values'].get('code_even')} {reference['values'].get('code_odd')} with the settle")])

        typical_runs = [(phase, results[f"typical_{n}"]) for n, phase in enumerate(phases)]
        checks = sweep_checks("typical", typical_runs, typical, 0.0)
        checks += [(trained(reference), "phase 0 " + describe(reference))] + scan_checks(reference, typical)
        if fast is None:
            checks.append((False, f"fast table {FAST.name} is not committed"))
        else:
            checks += sweep_checks("fast", [(p, results[f"fast_{n}"]) for n, p in enumerate(phases)], fast, 0.0)
        bench.case(simulator, "phase_sweep", checks)

        bench.case(simulator, "skew_16ps", sweep_checks("skew 16 ps", [(p, results[f"skew_{n}"]) for n, p in enumerate(phases)],
                                                         typical, 16.0))

        v = alias["values"]
        odd_runs = [int(w[1]) for w in alias["lines"] if w[0] == "sweep" and int(w[4]) == 0]
        window = (v.get("code_odd", 0) - 20, v.get("code_odd", 0) + 20)
        checks = sweep_checks("alias", [(phases[middle], alias)], typical, 8.0)
        checks.append((any(c < window[0] for c in odd_runs) and any(c > window[1] for c in odd_runs),
                       f"odd passes a UI below and above the chosen window (dwells {odd_runs})"))
        bench.case(simulator, "odd_alias_in_range", checks)

        r = results["clock_sweep"]
        v = r["values"]
        bench.case(simulator, "clock_across_range", [
            (trained(r), describe(r)),
            (v.get("fifo_flags") == 0, f"{v.get('fifo_flags')} words with a FIFO flag while the even code crossed 0 to 127")])

        r = results["settled"]
        sweep = [w for w in r["lines"] if w[0] == "sweep"]
        pair = [w for w in r["lines"] if w[0] == "pair"]
        bench.case(simulator, "stepped_codes", [
            (trained(r), describe(r)),
            (bool(sweep) and int(sweep[-1][1]) == 127, f"sweep ends at code {sweep[-1][1] if sweep else None}"),
            (bool(pair), f"{len(pair)} dwells from the chosen centre"),
            (r["values"].get("code_jumps") == 0, f"{r['values'].get('code_jumps')} code jumps")])

        r = results["link"]
        v = r["values"]
        bench.case(simulator, "sixteen_lanes_aligned", [
            (not r["crashed"], f"ran ({r['log']})"),
            (v.get("link_up") == 1 and v.get("words", 0) >= 32, f"link up {v.get('link_up')}, {v.get('words')} words"),
            (v.get("misaligned") == 0 and v.get("lanes_wrong") == 0,
             f"{v.get('misaligned')} words misaligned, {v.get('lanes_wrong')} lane words wrong")])

        r = results["vb"]
        v = r["values"]
        checks = [(not r["crashed"] and "train_ns" in v, describe(r))]
        for line in ("even", "odd"):
            trim = int(v.get(f"trim_{line}", -1))
            if trim in typical.trip:
                residual = typical.trip[trim] - 40.0
                checks.append((abs(residual) <= typical.largest_trim_step(),
                               f"{line} trim {trim}, residual offset {residual:+.2f} mV"))
            else:
                checks.append((False, f"{line} trim {trim} not in the trip table"))
        bench.case(simulator, "vb_settling", checks)

        cases = bench.results[start:]
        failures = sum(1 for _, _, ok in cases if not ok)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
        print(f"{simulator}: {len(cases)} cases, {failures} failed, {cpu:.0f} CPU seconds", flush=True)
        print(f"failures = {failures}")
        print(f"cases = {len(cases)}")
        ok_all = ok_all and failures == 0

    return 0


if __name__ == "__main__":
    sys.exit(main())
