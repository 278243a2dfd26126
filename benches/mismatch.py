"""Per-device threshold mismatch for the command benches, drawn from a seed and an instance path."""

import hashlib

import numpy as np

from spice import BenchError

SIGMA_V = 10e-3


def draw(seed, path, sigma=SIGMA_V):
    """Threshold shift of one device, fixed by the seed and its instance path."""
    digest = hashlib.sha256(f"{seed}:{path.lower()}".encode()).digest()
    return float(np.random.default_rng(int.from_bytes(digest[:8], "little")).normal(0.0, sigma))


def subcircuit(netlist, name):
    """Lines of one .subckt block of the netlist, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            found = index
            break
    if found is None:
        raise BenchError(f"no subcircuit {name} in the netlist")
    for end in range(found + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return lines[found:end + 1]
    raise BenchError(f"subcircuit {name} has no .ends")


def with_mismatch(block, name, seed, instance, sigma=SIGMA_V):
    """The block renamed, each device given its own delvtrand for this seed and instance."""
    out = []
    devices = 0
    for line in block:
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            out.append(line)
        elif words[0].lower() == ".subckt":
            out.append(" ".join([words[0], name] + words[2:]))
        elif words[0][0] in "Nn":
            if "delvtrand" in line.lower():
                raise BenchError(f"{words[0]} already carries a delvtrand")
            shift = draw(seed, f"{instance}.{words[0]}", sigma)
            out.append(f"{line} delvtrand={shift:.6e}")
            devices += 1
        else:
            out.append(line)
    if devices == 0:
        raise BenchError(f"{name}: no device to draw for")
    return out
