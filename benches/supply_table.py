#!/usr/bin/env python3
"""Tables of the supply bench's figures from its logs, one corner a log.

usage: supply_table.py FOLDER CORNER ... (FOLDER holds CORNER/command.log for each corner)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import supplymeas  # noqa: E402
from lanemeas import MeasureError  # noqa: E402
from supply import CODES, LINES  # noqa: E402

BLOCKS = (("path", "pad to slicer clock"), ("amp", "clk_amp"), ("trunk", "trunk"), ("line", "delay line"))
PAIRS = (("rise", "rise"), ("rise", "fall"), ("fall", "fall"), ("fall", "rise"))


def need(figures, name, corner):
    if name not in figures:
        raise MeasureError(f"{corner}: no figure {name}")
    return figures[name]


def receive_table(found):
    header = ["Corner", "Code"] + [f"{words}, {line}" for line in LINES for _, words in BLOCKS]
    rows = []
    for corner, figures in found.items():
        for code in CODES:
            rows.append([corner, str(code)] + [f"{need(figures, f'rx_{block}_{line}_{code}_ps_mv', corner):.3f}"
                                               for line in LINES for block, _ in BLOCKS])
    return header, rows


def transmit_table(found):
    header = ["Corner", "Centre edge", "Data pad edge", "Trunk to far tap", "Lane, tap to txpad",
              "Clock lane to txpad_clk", "Data pad against clock pad"]
    rows = []
    for corner, figures in found.items():
        for launch, edge in PAIRS:
            key = f"{launch}_{edge}"
            rows.append([corner, launch, edge] + [f"{need(figures, f'tx_{block}_{key}_ps_mv', corner):.3f}"
                                                  for block in ("trunk", "lane", "clock", "skew")])
    return header, rows


def noise_table(found):
    header = ["Corner", "Receive, worst (ps/mV)", "Transmit, worst (ps/mV)", "Receive die alone (mV rms)",
              "Transmit die alone (mV rms)", "Both dies (mV rms)"]
    rows = []
    for corner, figures in found.items():
        rows.append([corner] + [f"{need(figures, name, corner):.3f}" for name in
                                ("rx_worst_ps_mv", "tx_worst_ps_mv", "rx_noise_mv", "tx_noise_mv", "both_noise_mv")])
    return header, rows


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        found = {}
        for corner in argv[1:]:
            log = folder / corner / "command.log"
            try:
                text = log.read_text()
            except OSError as error:
                raise MeasureError(f"{corner}: {error}") from error
            found[corner] = supplymeas.read_figures(text)
        parts = [("Receive die, sampling edge, ps per mV", receive_table(found)),
                 ("Transmit die, ps per mV", transmit_table(found)),
                 ("Supply noise for 0.5 ps rms of clock-to-data jitter", noise_table(found))]
    except MeasureError as error:
        print(f"supply_table: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(f"{title}\n\n{markdown(*table)}" for title, table in parts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
