#!/usr/bin/env python3
"""Training trace of a model run: errors against code for both lines, chosen codes marked.

usage: plot_training.py TRAINING_TXT OUT.png "caption naming the run"
"""

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelfiles  # noqa: E402

# columns of a sweep row
CODE_EVEN, CODE_ODD, ERRORS_EVEN, ERRORS_ODD = range(4)


def trace(path):
    values, rows = modelfiles.read_training(path)
    sweep = rows["sweep"]
    if sweep.ndim != 2 or sweep.shape[0] < 2 or sweep.shape[1] < 4:
        raise modelfiles.FileError(f"{path}: no sweep rows of codes and errors")
    chosen = {name: modelfiles.integer(values, f"code_{name}", 0, 127) for name in ("even", "odd")}
    return sweep, chosen


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    path, out, caption = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    try:
        sweep, chosen = trace(path)
    except modelfiles.FileError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=90)
    for name, code, errors, colour in (("even", CODE_EVEN, ERRORS_EVEN, "tab:blue"),
                                       ("odd", CODE_ODD, ERRORS_ODD, "tab:orange")):
        axes.step(sweep[:, code], sweep[:, errors], where="mid", color=colour, linewidth=0.9, label=f"{name} line")
        axes.axvline(chosen[name], color=colour, linestyle="--", linewidth=0.9,
                     label=f"{name} code {chosen[name]}")
    axes.set_xlim(0, 127)
    axes.set_xlabel("delay code")
    axes.set_ylabel("errors in the dwell")
    axes.set_title("\n".join(textwrap.wrap(caption, 80)), fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
