import os
import re
import signal
import subprocess
import sys
import tempfile
import threading
import time as clock
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

CPU_SECONDS = {}
WALL_SECONDS = {}
STEP_LOCK = threading.Lock()
THREAD = threading.local()
PRINT_LOCK = threading.Lock()

# progress lines count from the start of the outermost bench, which a child such as the fit inherits
START = float(os.environ.setdefault("GAIT_PROGRESS_START", f"{clock.time():.3f}"))
PROGRESS = re.compile(r"^# at \d\d:\d\d:\d\d UTC, \+\d+ s: ")
WATCH_SECONDS = 2.0


class BenchError(Exception):
    pass


# corner and files

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CSCALE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.exists():
        raise BenchError(f"no device model at {osdi}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        cscale = float(os.environ["SIGNOFF_CSCALE"])
        clkwire = float(os.environ.get("SIGNOFF_CLKWIRE", "1"))
    except ValueError as error:
        raise BenchError(f"corner figure not a number: {error}") from error
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "folder": folder,
        "vdd": vdd,
        "cscale": cscale,
        "clkwire": clkwire,
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
    }


def includes(env, levels=()):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / path}" for path in levels]
    return "\n".join(lines)


# progress, printed at once, since the bench's output is otherwise read only at its end

def progress(text):
    now = clock.time()
    emit(f"# at {clock.strftime('%H:%M:%S', clock.gmtime(now))} UTC, +{now - START:.0f} s: {text}")


def emit(line):
    # steps on several threads print, and print() writes the line and its end apart
    with PRINT_LOCK:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def thread_cpu():
    """CPU seconds of the child processes that this thread has run so far."""
    return getattr(THREAD, "cpu", 0.0)


@contextmanager
def announced(name):
    """Progress lines at the step's start and end, the end with the CPU of the runs it made on this thread."""
    before = thread_cpu()
    progress(f"{name} started")
    try:
        yield
    except BaseException as error:
        progress(f"{name} stopped after {thread_cpu() - before:.1f} CPU s: {error}")
        raise
    progress(f"{name} ended, {thread_cpu() - before:.1f} CPU s")


class EchoProgress:
    """Passes on the progress lines of a child's output, and nothing else."""

    def __init__(self):
        self.rest = ""

    def __call__(self, text):
        lines = (self.rest + text).split("\n")
        self.rest = lines.pop()
        for line in lines:
            if PROGRESS.match(line):
                emit(line)


class SimulatedTime:
    """Progress of an ngspice transient from the reference values that it prints while it runs."""

    VALUE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")

    def __init__(self, name, stop, every):
        self.name, self.stop, self.every = name, stop, every
        self.next = every

    def __call__(self, text):
        values = []
        for found in self.VALUE.findall(text):
            try:
                values.append(float(found))
            except ValueError:
                continue
        if values and values[-1] >= self.next:
            progress(f"{self.name} at {values[-1] * 1e9:.1f} ns of {self.stop * 1e9:.2f} ns simulated")
            self.next = (values[-1] // self.every + 1) * self.every


def watched(out, watch, done):
    """Hands watch the text that the child appends to out, every few seconds until done is set."""
    position = 0
    while True:
        finished = done.wait(WATCH_SECONDS)
        while True:
            chunk = os.pread(out.fileno(), 1 << 16, position)
            if not chunk:
                break
            position += len(chunk)
            watch(chunk.decode(errors="replace"))
        if finished:
            return


# child processes, each step's cpu time kept under its own name

def run_step(name, command, cwd, minutes, env=None, log=None, watch=None):
    """Runs command and adds its CPU time, with that of every process it waited for, to the step.

    With log, stdout and stderr go to that file together and the result's are empty. The result's
    cpu_seconds holds this call's own CPU time. watch, if given, is handed the child's output as it
    comes, every few seconds, and the rest once it has ended.
    """
    start = clock.monotonic()
    with (open(log, "w+") if log is not None else tempfile.TemporaryFile("w+")) as out, \
            tempfile.TemporaryFile("w+") as err:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out,
                                       stderr=subprocess.STDOUT if log is not None else err, text=True)
        except OSError as error:
            raise BenchError(f"{name}: {error}") from error
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        done = threading.Event()
        watcher = threading.Thread(target=watched, args=(out, watch, done), daemon=True) if watch else None
        if watcher:
            watcher.start()
        try:
            # wait4 gives this process's own usage while other steps may run beside it
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
            done.set()
            if watcher:
                watcher.join()
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout, stderr = "", ""
        if log is None:
            out.seek(0)
            err.seek(0)
            stdout, stderr = out.read(), err.read()
    cpu = usage.ru_utime + usage.ru_stime
    THREAD.cpu = thread_cpu() + cpu
    # steps of one name may run on several threads
    with STEP_LOCK:
        CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + cpu
        WALL_SECONDS[name] = WALL_SECONDS.get(name, 0.0) + clock.monotonic() - start
    if process.returncode == -signal.SIGKILL:
        where = f", see {log}" if log is not None else ""
        raise BenchError(f"{name}: ran past {minutes} minutes{where}")
    result = subprocess.CompletedProcess(command, process.returncode, stdout, stderr)
    result.cpu_seconds = cpu
    return result


class StallError(BenchError):
    pass


class NoOperatingPointError(StallError):
    pass


# at -20 C the slicer decks' operating point can fail through gmin stepping, source stepping and
# ngspice's transient start alike, while 100 pS from every node to ground lets it converge; the
# shunt moved the fit's trim tables by up to 0.012 mV, so it is taken only for a run whose operating point failed
OPERATING_POINT_SHUNT = ".option rshunt=1e10"


def check_ngspice(name, result, log, marker, resolved_singular=False):
    """The log's text, once the run has ended cleanly with its marker."""
    text = result.stdout + result.stderr
    if "operating point could not be simulated" in text:
        raise NoOperatingPointError(f"{name}: ngspice found no operating point, see {log}")
    if "Timestep too small" in text:
        raise StallError(f"{name}: ngspice says 'Timestep too small', see {log}")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
    # an aborted ASAP7 run can still exit 0
    for pattern in ("Error", "aborted"):
        if re.search(pattern, text):
            raise BenchError(f"{name}: ngspice says '{pattern}', see {log}")
    # a latch can start from a singular matrix that gmin or source stepping then resolves, which
    # resolved_singular accepts; a singular matrix left unresolved always fails
    for found in re.finditer("singular matrix", text):
        later = text[found.end():]
        if resolved_singular and re.search(r"(?i)stepping completed", later):
            continue
        # every stepping failed and ngspice's own transient start stood in for them
        if "Transient op finished successfully" in later:
            raise NoOperatingPointError(f"{name}: ngspice found no operating point by stepping, see {log}")
        raise BenchError(f"{name}: ngspice says 'singular matrix', see {log}")
    if marker not in text:
        raise BenchError(f"{name}: no end of analysis in {log}")
    return text


def run_ngspice(env, name, deck, minutes, marker="done", folder=None, step=None, resolved_singular=False, watch=None,
                shunted_retry=False):
    """Runs deck as name.sp in folder, the run folder unless given, with its CPU time kept under step or name.

    With shunted_retry, a run whose operating point fails is run again with the shunt, its first log
    kept as name_no_operating_point.log.
    """
    folder = env["folder"] if folder is None else folder
    step = name if step is None else step
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    options = {"watch": watch} if watch is not None else {}
    result = run_step(step, ["ngspice", "-b", path.name], folder, minutes, **options)
    log.write_text(result.stdout + result.stderr)
    try:
        return check_ngspice(step, result, log, marker, resolved_singular)
    except NoOperatingPointError:
        if not shunted_retry:
            raise
    log.replace(folder / f"{name}_no_operating_point.log")
    return run_ngspice(env, name, with_shunt(deck), minutes, marker, folder, step, resolved_singular, watch)


def with_shunt(deck):
    """The deck with the shunt put before its first analysis or control block."""
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"(?i)\s*\.(tran|op|dc|control)\b", line):
            return "\n".join(lines[:index] + [OPERATING_POINT_SHUNT] + lines[index:]) + "\n"
    raise BenchError("the deck has no analysis to put the shunt before")


def transient(stop, out, vectors):
    """Transient from the given levels, writing the vectors to out."""
    return [
        # only the written vectors are kept, so a long run does not hold every node in memory
        ".save " + " ".join(vectors),
        # a 1 ps ceiling on the step: with 2 ps the fast corner stalled in the channel ladder
        ".option method=gear reltol=1e-3",
        f".tran 1p {stop:.4e} 0 1p uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {out} " + " ".join(vectors),
        "echo done",
        ".endc",
        ".end",
    ]


# sources

def pwl(times_values):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in times_values)


def bit_pwl(bits, start, width, edge, high, low=0.0):
    """PWL of a bit sequence, each bit held width, changing at start + k*width."""
    points = [(0.0, high if bits[0] else low)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        value = high if bit else low
        if value != level:
            at = start + index * width
            points += [(at, level), (at + edge, value)]
            level = value
    return pwl(points)


def prbs(order, taps, seed, count):
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return np.array(bits, dtype=int)


def bus_sources(prefix, value, width, vdd, resistance="1k"):
    """Static sources for a binary bus, bit width-1 first in the port list, each through its resistance."""
    if not isinstance(value, (int, np.integer)) or not 0 <= value < (1 << width):
        raise BenchError(f"{prefix}: {value!r} is not a {width}-bit code")
    lines = []
    for bit in range(width):
        node = f"{prefix}{bit}"
        level = vdd if (int(value) >> bit) & 1 else 0.0
        lines.append(f"V{node} {node}_src 0 {level:.4g}")
        lines.append(f"R{node} {node}_src {node} {resistance}")
    return lines


def bus_ports(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width - 1, -1, -1))
