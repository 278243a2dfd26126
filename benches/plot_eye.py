#!/usr/bin/env python3
"""Eye at the slicer input from a lane run's waveforms.

usage: plot_eye.py RUN_FOLDER OUT.png "caption naming the run"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanedeck  # noqa: E402
import lanemeas  # noqa: E402


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder, out, caption = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    data = lanemeas.read_wrdata(folder / "lane.txt", ["v(xrx.in)", "v(vb)", "v(xrx.cke)", "v(xrx.cko)"])
    time = data["time"]
    signal = (data["v(xrx.in)"] - data["v(vb)"]) * 1e3
    end = time[-1] - 0.5e-9
    shape = lanemeas.eye(time, signal, lanedeck.UI, lanedeck.EYE_FROM, end)

    # two UI wide, centred on the eye
    origin = shape["centre_phase"] - lanedeck.UI
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    first = lanedeck.EYE_FROM + ((origin - lanedeck.EYE_FROM) % lanedeck.UI)
    starts = np.arange(first, end - 2 * lanedeck.UI, lanedeck.UI)
    for start in starts:
        keep = (time >= start) & (time <= start + 2 * lanedeck.UI)
        axes.plot((time[keep] - start) * 1e12, signal[keep], color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.axvline(lanedeck.UI * 1e12, color="tab:red", linewidth=0.8, linestyle="--", label="eye centre")
    axes.set_xlim(0, 2 * lanedeck.UI * 1e12)
    axes.set_xlabel("time, ps")
    axes.set_ylabel("slicer input less vb, mV")
    axes.set_title(caption, fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
