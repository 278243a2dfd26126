#!/usr/bin/env python3
"""Draws doc/figures/channel_loss.png from an ngspice .ac of channel/channel.sp."""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))

import gen_channel  # noqa: E402

TERMINATIONS = """\
Rsource source victim_near 50
Rload victim_far 0 50
Ra_near a_near 0 50
Ra_far a_far 0 50
Rb_near b_near 0 50
Rb_far b_far 0 50
"""


def run_ngspice(deck, folder):
    """Runs a deck in its own folder and returns the log, failing on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    # ngspice drops a malformed line with only a warning
    refused = [line for line in log.lower().splitlines() if "error" in line or "ignored" in line]
    if result.returncode != 0 or refused:
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def read_wrdata(path, columns):
    """Reads a wrdata file of real vectors into (x, [y, ...]) and rejects a short one."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {2 * columns} columns, found {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def ladder_ac(frequencies, folder, channel=ROOT / "channel" / "channel.sp"):
    """Victim S21 and crosstalk into a_far and b_far from an ngspice .ac of the ladder.

    The frequencies must be evenly spaced, as ngspice sweeps them.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    channel = Path(channel)
    if not channel.is_file():
        raise FileNotFoundError(channel)
    deck = f"""channel ac sweep
.param cscale=1
.include {channel}
Xchannel a_near victim_near b_near a_far victim_far b_far 0 channel3
Vsource source 0 dc 0 ac 2
{TERMINATIONS}
.control
ac lin {len(frequencies)} {frequencies[0]:.6g} {frequencies[-1]:.6g}
wrdata ac.txt vr(victim_far) vi(victim_far) vr(a_far) vi(a_far) vr(b_far) vi(b_far)
.endc
.end
"""
    run_ngspice(deck, folder)
    swept, values = read_wrdata(Path(folder) / "ac.txt", 6)
    if swept.size != frequencies.size or not np.allclose(swept, frequencies, rtol=1e-6):
        raise ValueError("ac sweep does not match the requested frequencies")
    victim = values[0] + 1j * values[1]
    fext_a = values[2] + 1j * values[3]
    fext_b = values[4] + 1j * values[5]
    return victim, fext_a, fext_b


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = np.linspace(0.1e9, 20e9, 200)
    with tempfile.TemporaryDirectory() as folder:
        victim, fext_a, _ = ladder_ac(frequencies, folder)
    analytic, analytic_fext, _ = gen_channel.line_response(frequencies)

    def decibel(values):
        return 20 * np.log10(np.abs(values))

    gigahertz = frequencies / 1e9
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axis.plot(gigahertz, decibel(victim), color="tab:blue", label="victim S21, ladder")
    axis.plot(gigahertz, decibel(analytic), color="tab:blue", linestyle="--",
              label="victim S21, analytic line")
    axis.plot(gigahertz, decibel(fext_a), color="tab:red", label="FEXT a_far, ladder")
    axis.plot(gigahertz, decibel(analytic_fext), color="tab:red", linestyle="--",
              label="FEXT a_far, analytic line")
    loss = -decibel(victim[np.argmin(np.abs(frequencies - 8e9))])
    axis.axvline(8, color="grey", linewidth=0.6)
    axis.annotate(f"{loss:.2f} dB at 8 GHz", (8, -loss), xytext=(9, 0), fontsize=7,
                  arrowprops=dict(arrowstyle="-", linewidth=0.5))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_xlim(0, 20)
    axis.set_ylim(-70, 2)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("channel3, ngspice .ac of channel/channel.sp, typical (cscale = 1)",
                   fontsize=8)
    figure.tight_layout()
    output = ROOT / "doc" / "figures" / "channel_loss.png"
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"loss_db = {loss:.3f}")


if __name__ == "__main__":
    main()
