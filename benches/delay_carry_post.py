#!/usr/bin/env python3
"""Delay steps across the carries of the upper code bits, from the carry bench waveforms.

The deck holds the codes below and above each carry of bits 4 to 6 in turn, and
every hold is read as the delay bench reads a code (delay_post.line_delays).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import delay_post  # noqa: E402

CODES = (15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112)
COLUMNS = ("pad", "ck", "ckb", "even", "odd", "i_amp", "i_even", "i_odd")


def carry_figures(delays):
    """Reversals over the held sequence and the delay steps at the carries, for each line's delays."""
    steps_at_carries = []
    reversals = 0
    for line, values in delays.items():
        values = np.asarray(values, dtype=float)
        if values.size != len(CODES):
            raise delay_post.WaveformError(f"{line} line: {values.size} holds, the deck holds {len(CODES)}")
        reversals += int(np.sum(np.diff(values) <= 0))
        steps_at_carries += list(values[1::2] - values[0::2])
    steps = np.array(steps_at_carries)
    return {
        "carry_reversals": reversals,
        "carry_step_min_ps": float(steps.min()) * 1e12,
        "carry_step_max_ps": float(steps.max()) * 1e12,
    }


def analyse(path, vdd, timing_path):
    timing = delay_post.read_timing(timing_path)
    if timing["codes"] != len(CODES):
        raise delay_post.WaveformError(f"{timing_path}: {timing['codes']} holds, the carry codes are {len(CODES)}")
    time, waves = delay_post.load(path, timing, COLUMNS)
    delays = {}
    for line, source in (("even", "ck"), ("odd", "ckb")):
        try:
            delays[line], _, _ = delay_post.line_delays(time, waves[source], waves[line], vdd, timing)
        except delay_post.WaveformError as error:
            raise delay_post.WaveformError(f"{line} line, {error}") from error
    return carry_figures(delays)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = analyse(os.path.join(folder, "delay_waves.txt"), vdd, os.path.join(folder, "delay_timing.txt"))
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
