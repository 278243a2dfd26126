#!/usr/bin/env python3
"""Delay steps across the carries of bits 4 to 6 over fixed mismatch seeds.

Each seed runs the carry bench's deck (benches/delay_carry.sp) with every device of
clk_amp and of both delay lines given its own threshold shift, and the holds are read
as delay_carry_post reads them.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import delay_carry_post  # noqa: E402
import delay_post  # noqa: E402
from mismatch import SIGMA_V, subcircuit, with_mismatch  # noqa: E402
from spice import CPU_SECONDS, BenchError, environment, run_ngspice  # noqa: E402

SEEDS = tuple(range(1, 11))
WORKERS = 4
DECK = Path(__file__).resolve().parent / "delay_carry.sp"
MARKER = "carry_done"

# each drawn block gets its own name, so the two lines and the amplifier draw apart
INSTANCES = {"Xamp": ("clk_amp", "clk_amp_drawn"),
             "Xeven": ("delay_line", "delay_line_even"),
             "Xodd": ("delay_line", "delay_line_odd")}


def seed_deck(deck, header, cells):
    """The carry deck on the corner's header and the drawn cells, with an end marker."""
    lines = deck.splitlines()
    out = [lines[0], f".include {header}", f".include {cells}"]
    found = set()
    marked = False
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            continue
        if words and words[0] in INSTANCES:
            cell, drawn = INSTANCES[words[0]]
            if words[-1] != cell:
                raise BenchError(f"{words[0]} of the carry deck is not a {cell}")
            line = " ".join(words[:-1] + [drawn])
            found.add(words[0])
        elif words and words[0].lower() == ".endc":
            out.append(f"echo {MARKER}")
            marked = True
        out.append(line)
    missing = sorted(set(INSTANCES) - found)
    if missing:
        raise BenchError(f"the carry deck has no {', '.join(missing)}")
    if not marked:
        raise BenchError("the carry deck has no .endc")
    return "\n".join(out) + "\n"


def drawn_cells(netlist, seed):
    blocks = []
    for instance, (cell, drawn) in INSTANCES.items():
        blocks += with_mismatch(subcircuit(netlist, cell), drawn, seed, instance.lower())
    return (f"* mismatch of seed {seed}, delvtrand at {SIGMA_V * 1e3:.0f} mV sigma, "
            "written by benches/delay_mismatch.py\n" + "\n".join(blocks) + "\n")


def seed_run(env, netlist, deck, seed):
    folder = env["folder"] / f"seed_{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((env["folder"] / ".spiceinit").read_text())
    cells = folder / "mismatch.spice"
    cells.write_text(drawn_cells(netlist, seed))
    run_ngspice(env, "carry", seed_deck(deck, env["header"], cells), 20, MARKER, folder=folder, step=folder.name)
    try:
        figures = delay_carry_post.analyse(folder / "delay_waves.txt", env["vdd"], folder / "delay_timing.txt")
    except delay_post.WaveformError as error:
        raise BenchError(f"seed {seed}: {error}") from error
    return seed, figures


def main():
    try:
        env = environment()
        netlist = env["netlist"].read_text()
        deck = DECK.read_text()
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda seed: seed_run(env, netlist, deck, seed), SEEDS))
    except (BenchError, OSError) as error:
        print(f"delay_mismatch: {error}", file=sys.stderr)
        return 1

    for seed, figures in results:
        print(f"# seed {seed}: {figures['carry_reversals']} reversals, carry steps "
              f"{figures['carry_step_min_ps']:.3f} to {figures['carry_step_max_ps']:.3f} ps")
    for _, figures in results:
        print(f"carry_reversals = {figures['carry_reversals']}")
    print(f"carry_step_min_ps = {min(figures['carry_step_min_ps'] for _, figures in results):.4g}")
    print(f"seeds = {len(results)}")
    print(f"# cpu_seconds_seeds: {sum(CPU_SECONDS.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
