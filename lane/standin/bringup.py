#!/usr/bin/env python3
"""Lane bring-up: run the lane bench with some cells as behavioural stand-ins.

usage: bringup.py TAG [CELL ...]   the cells named run as transistors, the rest as stand-ins
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["tx_mux2", "tx_div2", "tx_driver", "rx_coupling", "rx_bias", "clk_amp", "delay_line", "slicer",
         "rx_retime", "rx_div", "deser4"]
PASSIVE = ["rx_coupling", "rx_bias"]


def standins(keep):
    text = (ROOT / "lane/standin/behavioural.sp").read_text()
    blocks = re.split(r"(?m)^(?=\.subckt )", text)
    out = []
    for block in blocks:
        match = re.match(r"\.subckt (\S+)", block)
        if match and match.group(1) in CELLS and match.group(1) not in keep:
            continue
        out.append(block)
    return "".join(out)


def main():
    if len(sys.argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    tag, transistors = sys.argv[1], sys.argv[2:]
    unknown = [cell for cell in transistors if cell not in CELLS]
    if unknown:
        print(f"unknown cells: {unknown}", file=sys.stderr)
        return 2
    transistors = sorted(set(transistors) | set(PASSIVE))
    behavioural = [cell for cell in CELLS if cell not in transistors]
    folder = ROOT / "build/bringup" / tag
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / "header.spice").write_text(
        f"* typical\n.include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
        ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param clkwire=1\n"
    )
    netlist = standins(behavioural)
    for cell in transistors:
        netlist += "\n" + (ROOT / "cells" / f"{cell}.sp").read_text()
    (folder / "cells.spice").write_text(netlist)
    env = dict(os.environ)
    env.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": "0.7",
        "SIGNOFF_CSCALE": "1.0",
        "SIGNOFF_RSCALE": "1.0",
        "SIGNOFF_CLKWIRE": "1",
        "SIGNOFF_CORNER": "typical",
    })
    print(f"bring-up {tag}: transistors {transistors}, stand-ins {behavioural}", flush=True)
    return subprocess.run([sys.executable, str(ROOT / "benches/lane.py")], env=env).returncode


if __name__ == "__main__":
    sys.exit(main())
