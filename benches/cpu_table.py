#!/usr/bin/env python3
"""CPU seconds of every bench run that a signoff run left in its folder.

A deck run leaves run.log and a command bench command.log, with what each printed.

A command bench prints its own steps' child CPU as '# cpu_seconds_STEP: N', and the
parts of a step as '# cpu_seconds_STEP_PART: N', which the step's figure holds already.
A deck run is one ngspice process on one thread, whose log closes with
'Total elapsed time (seconds) = N' (rusage totalcputime, the time since the
process started); that time stands for its CPU, so it reads high when the
machine's cores are shared by more runs than it has.
"""

import re
import sys
from pathlib import Path

STEP = re.compile(r"^# cpu_seconds_(\w+): ([0-9.]+)\s*$", re.M)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.M)


class TableError(Exception):
    pass


def run_seconds(text):
    """CPU seconds of one run from its log, and how they were read."""
    steps = dict(STEP.findall(text))
    if steps:
        # a step's own parts (fit_clock under fit) are in its figure already
        whole = [name for name in steps if not any(name.startswith(other + "_") for other in steps)]
        return sum(float(steps[name]) for name in whole), "steps"
    elapsed = ELAPSED.findall(text)
    if elapsed:
        return float(elapsed[-1]), "ngspice"
    raise TableError("no CPU figure in the log")


def table(folder):
    folder = Path(folder)
    logs = sorted(list(folder.rglob("run.log")) + list(folder.rglob("command.log")))
    if not logs:
        raise TableError(f"no run.log or command.log under {folder}")
    rows = {}
    for log in logs:
        # a planted fault's own report is a signoff run, whose bench runs lie below it
        command = log.parent / (log.name + ".cmd")
        if command.exists() and re.search(r"\bsignoff run\b", command.read_text(errors="replace")):
            continue
        run = log.parent.relative_to(folder)
        try:
            seconds, source = run_seconds(log.read_text(errors="replace"))
        except TableError as error:
            raise TableError(f"{log}: {error}") from error
        rows[str(run)] = (seconds, source)
    return rows


def by_bench(rows):
    """Totals by bench, the bench being the folder above the corner's."""
    totals = {}
    for run, (seconds, _) in rows.items():
        parts = Path(run).parts
        bench = "/".join(parts[:-1]) if len(parts) > 1 else parts[0]
        totals[bench] = totals.get(bench, 0.0) + seconds
    return totals


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_table.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = table(argv[1])
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(f"{'run':56} {'CPU s':>8}  read from")
    for run, (seconds, source) in rows.items():
        print(f"{run:56} {seconds:8.0f}  {source}")
    totals = by_bench(rows)
    print()
    print(f"{'bench':40} {'CPU s':>8}")
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{bench:40} {seconds:8.0f}")
    print(f"{'all runs':40} {sum(totals.values()):8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
