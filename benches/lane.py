#!/usr/bin/env python3
"""Lane chain at one corner: codes for the transistor lane, then the lane itself.

usage: lane.py [lane]
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clocksweep  # noqa: E402
import lanemeas as lm  # noqa: E402
from laneanalysis import analyse_lane  # noqa: E402
from lanedeck import IDLE, LANE_VECTORS, SENT_FRAMES, lane_deck  # noqa: E402
from spice import CPU_SECONDS, ROOT, BenchError, environment, includes, run_ngspice, run_step  # noqa: E402


# encoded stream from the RTL encoder

def encoded_stream(env, bits, name="encoded_prbs7"):
    words = math.ceil(bits / 40) + 1
    out = env["folder"] / f"{name}.txt"
    result = run_step("encoder", ["bash", str(ROOT / "tb/encode_prbs7.sh"), str(out), str(words)], ROOT, 5)
    if result.returncode != 0:
        raise BenchError("encoder run failed: " + (result.stdout + result.stderr)[-400:])
    text = out.read_text().strip()
    if not re.fullmatch(r"[01]+", text) or len(text) != 40 * words:
        raise BenchError(f"encoder stream garbled: {len(text)} characters for {words} words")
    return np.array([int(c) for c in text], dtype=int)


# slicer aperture

def aperture(env):
    deck = (ROOT / "benches/aperture.sp").read_text()
    deck = re.sub(r"(?im)^\s*\.include.*$", "", deck)
    title, rest = deck.split("\n", 1)
    text = run_ngspice(env, "aperture", f"{title}\n{includes(env, [])}\n{rest}", 10, marker="aperture_ps")
    found = re.findall(r"^\s*aperture_ps\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise BenchError("aperture deck printed no aperture_ps")
    return float(found[-1]) * 1e-12


def main(argv):
    try:
        env = environment()
        stream = np.concatenate([IDLE, encoded_stream(env, (SENT_FRAMES - 1) * 8)])
        aperture_delay = aperture(env)
        table = clocksweep.sweep(env)
        even, odd = clocksweep.choose_codes(table, aperture_delay)
        setup = {"code_even": even, "code_odd": odd, "trim_even": 0, "trim_odd": 0,
                 "mean_pad": table["mean_pad"], "tx_phase": table["tx_phase"]}
        run_ngspice(env, "lane", lane_deck(env, stream, setup), 50)
        data = lm.read_wrdata(env["folder"] / "lane.txt", LANE_VECTORS)
        figures, details, _ = analyse_lane(env, data, stream, aperture_delay)
        details.update({"code_even": even, "code_odd": odd})
    except (BenchError, lm.MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in details.items():
        print(f"# {name}: {value}")
    for name, value in CPU_SECONDS.items():
        print(f"# cpu_seconds_{name}: {value:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
