"""Per-device threshold mismatch for the command benches, drawn from a seed and an instance path."""

import hashlib
from pathlib import Path

import numpy as np

from spice import BenchError

SIGMA_V = 10e-3

# the lane deck's seed, and that of the fit's runs of the same devices
LANE_SEED = "lane1"


def draw(seed, path, sigma=SIGMA_V):
    """Threshold shift of one device, fixed by the seed and its instance path."""
    digest = hashlib.sha256(f"{seed}:{path.lower()}".encode()).digest()
    return float(np.random.default_rng(int.from_bytes(digest[:8], "little")).normal(0.0, sigma))


def subcircuit(netlist, name):
    """Lines of one .subckt block of the netlist, with continuation lines joined."""
    lines = joined(netlist)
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


# whole decks

def joined(text):
    """Netlist lines with continuation lines joined onto the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt block of the text by its lower-case name, continuation lines joined."""
    found = {}
    current = None
    for line in joined(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {current[0]} has no .ends")
            current = (words[1].lower(), [line])
        elif current is not None:
            current[1].append(line)
            if key == ".ends":
                found[current[0]] = current[1]
                current = None
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return found


def instance_cell(words):
    """The subcircuit that an X line names: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise BenchError(f"{words[0]} names no subcircuit")
    return names[-1].lower()


def seeded(lines, cells, seed, path, copies, sigma):
    """Lines with every device drawn at path and every instance pointed at a drawn copy of its cell."""
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
        elif words[0][0] in "Nn":
            if "delvtrand" in line.lower():
                raise BenchError(f"{words[0]} already carries a delvtrand")
            out.append(f"{line} delvtrand={draw(seed, path + words[0], sigma):.6e}")
        elif words[0][0] in "Xx":
            cell = instance_cell(words)
            if cell not in cells:
                raise BenchError(f"{words[0]}: no subcircuit {cell}")
            inner = f"{path}{words[0].lower()}"
            name = f"{cell}__{inner.replace('.', '_')}"
            if name in copies:
                raise BenchError(f"two instances draw as {inner}")
            copies[name] = None
            body = seeded(cells[cell][1:-1], cells, seed, inner + ".", copies, sigma)
            copies[name] = [" ".join([".subckt", name] + cells[cell][0].split()[2:]), *body, f".ends {name}"]
            position = max(index for index, word in enumerate(words) if word.lower() == cell)
            out.append(" ".join(words[:position] + [name] + words[position + 1:]))
        else:
            out.append(line)
    return out


def seeded_deck(deck, netlists, seed, aliases=None, sigma=SIGMA_V):
    """The deck with every device of every instance carrying its own draw for the seed.

    Each instance gets its own copy of its cell, so the draws follow the instance path
    (xrx.xline_even.Nstage1p, say). An alias draws a top-level instance as if it sat at
    another path, so a block run can take the very draws of the same devices in the lane deck.
    """
    aliases = {key.lower(): value.lower() for key, value in (aliases or {}).items()}
    cells = {}
    for text in netlists:
        cells.update(subcircuits(text))
    cells.update(subcircuits(deck))
    lines = joined(deck)
    copies = {}
    out = [lines[0]]
    devices = 0
    inside = False
    for line in lines[1:]:
        words = line.split()
        key = words[0].lower() if words else ""
        inside = inside or key in (".subckt", ".control")
        if inside or not words or words[0][0] not in "NnXx":
            out.append(line)
            inside = inside and key not in (".ends", ".endc")
            continue
        name = words[0].lower()
        path = aliases.get(name, name)
        prefix, _, leaf = path.rpartition(".")
        drawn = seeded([" ".join([words[0][0] + leaf[1:]] + words[1:])], cells, seed, prefix + "." if prefix else "",
                       copies, sigma)[0].split()
        out.append(" ".join([words[0]] + drawn[1:]))
        devices += 1
    if devices == 0:
        raise BenchError("the deck has no device or instance to draw for")
    definitions = [line for name in copies for line in copies[name]]
    return "\n".join([out[0], f"* mismatch of seed {seed}, delvtrand at {sigma * 1e3:.0f} mV sigma on every device",
                      *definitions, *out[1:]]) + "\n"


def included_netlists(deck, env):
    """Text of every file that the deck includes, other than the corner's header of device models."""
    texts = []
    for line in joined(deck):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1])
            if path.resolve() == Path(env["header"]).resolve():
                continue
            if not path.is_file():
                raise BenchError(f"no included file {path}")
            texts.append(path.read_text())
    return texts


def lane_seeded(env, deck, aliases=None):
    """The deck with the lane's mismatch seed drawn on every device."""
    return seeded_deck(deck, included_netlists(deck, env), LANE_SEED, aliases)
