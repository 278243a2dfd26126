"""Supply sensitivity of the clock path's delays, from runs at two supplies."""

import math
import re

import numpy as np

import lanemeas
from lanemeas import MeasureError

# a hop longer than this is taken for a lost edge or a wrong polarity
LONGEST_HOP = 100e-12
# edges read a hold, and the drift allowed between the first and the second half of them
FEWEST_EDGES = 6
LARGEST_DRIFT = 0.1e-12


# edges followed through a chain of nodes

def follow(time, chain, launches):
    """Arrival of each launch at every node of the chain.

    chain is a list of (signal, level, edge); the first node's crossings are the launches, and
    each later node's arrival is its first crossing of that edge after the node before. Returns
    an array of one row a launch and one column a node.
    """
    if len(chain) < 2:
        raise MeasureError("a chain needs two nodes or more")
    crossings = [lanemeas.crossings(time, signal, level, edge) for signal, level, edge in chain]
    arrivals = np.empty((len(launches), len(chain)))
    for row, launch in enumerate(launches):
        arrivals[row, 0] = launch
        previous = launch
        for column, found in enumerate(crossings[1:], start=1):
            later = found[found > previous]
            if later.size == 0:
                raise MeasureError(f"node {column} of the chain has no edge after {previous * 1e9:.4f} ns")
            if later[0] - previous > LONGEST_HOP:
                raise MeasureError(f"a hop of {(later[0] - previous) * 1e12:.1f} ps to node {column} of the chain")
            arrivals[row, column] = previous = later[0]
    return arrivals


def launches_between(time, signal, level, edge, start, stop):
    found = lanemeas.crossings(time, signal, level, edge)
    return found[(found >= start) & (found < stop)]


def held_delays(time, chain, blocks, start, stop, end):
    """Mean delay of each block over the launches in [start, stop), all arriving before end.

    blocks maps a name to the indices of its first and last node in the chain. The figures
    are the blocks' delays in s, with the whole chain's drift between the first and second
    half of the launches.
    """
    signal, level, edge = chain[0]
    launches = launches_between(time, signal, level, edge, start, stop)
    if launches.size < FEWEST_EDGES:
        raise MeasureError(f"{launches.size} launches between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           f"{FEWEST_EDGES} needed")
    arrivals = follow(time, chain, launches)
    if arrivals[:, -1].max() > end:
        raise MeasureError(f"the chain ends {(arrivals[:, -1].max() - end) * 1e12:.1f} ps after its hold")
    figures = {}
    for name, (first, last) in blocks.items():
        if not 0 <= first < last < len(chain):
            raise MeasureError(f"block {name} runs from node {first} to {last} of a chain of {len(chain)}")
        figures[name] = float(np.mean(arrivals[:, last] - arrivals[:, first]))
    whole = arrivals[:, -1] - arrivals[:, 0]
    half = whole.size // 2
    figures["drift"] = float(np.mean(whole[half:]) - np.mean(whole[:half]))
    if abs(figures["drift"]) > LARGEST_DRIFT:
        raise MeasureError(f"the chain's delay drifts by {figures['drift'] * 1e12:.3f} ps over the launches read")
    return figures


def middle_level(time, signal, start, stop):
    """Halfway between a signal's extremes in [start, stop), for a pad that swings about no set level."""
    keep = (time >= start) & (time < stop)
    if not np.any(keep):
        raise MeasureError("no samples in the window")
    values = signal[keep]
    if not np.all(np.isfinite(values)):
        raise MeasureError("signal holds a value that is not a number")
    return 0.5 * float(values.max() + values.min())


def high_level(time, signal, start, stop):
    keep = (time >= start) & (time < stop)
    if not np.any(keep):
        raise MeasureError("no samples in the window")
    return float(np.max(signal[keep]))


# sensitivity and noise

def check_supply_order(supplies, highs):
    """The runs' supplies rise, and a full-swing output's high level rises with them.

    supplies and highs are (low run, high run); an output's level that does not follow the
    supply by at least half its step shows the runs or their supplies swapped.
    """
    low, high = supplies
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise MeasureError(f"supplies {low} and {high} V are not a rising pair")
    moved = highs[1] - highs[0]
    if not moved > 0.5 * (high - low):
        raise MeasureError(f"an output's high level moves {moved * 1e3:.2f} mV for {(high - low) * 1e3:.2f} mV "
                           "of supply, so the runs do not follow their supplies")


def per_mv(low_run, high_run, supplies):
    """ps per mV of supply for each figure of two runs, the first at the lower supply.

    A delay that shortens as the supply rises gives a negative figure.
    """
    low, high = supplies
    if not 0 < low < high:
        raise MeasureError(f"supplies {low} and {high} V are not a rising pair")
    if set(low_run) != set(high_run):
        raise MeasureError("the two runs measure different figures")
    step_mv = (high - low) * 1e3
    found = {}
    for name in low_run:
        if name.startswith("drift"):
            continue
        value = (high_run[name] - low_run[name]) * 1e12 / step_mv
        if not math.isfinite(value):
            raise MeasureError(f"{name}: sensitivity not a number")
        found[name] = value
    return found


def worst(figures):
    """The name and value of the figure largest in size."""
    if not figures:
        raise MeasureError("no figure to take the worst of")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, figures[name]


def allowed_noise(receive, transmit, jitter):
    """rms supply noise in mV on each die alone, and on both with equal independent noise.

    receive and transmit are ps per mV, jitter the rms clock-to-data jitter allowed, in ps.
    The noise is taken as slow against the path's delay, so the delay moves by the
    sensitivity times the supply's deviation.
    """
    if not (jitter > 0 and math.isfinite(receive) and math.isfinite(transmit)):
        raise MeasureError("the jitter and both sensitivities must be numbers, the jitter positive")
    if receive == 0 or transmit == 0:
        raise MeasureError("a die with no sensitivity allows any noise")
    return {"receive": jitter / abs(receive), "transmit": jitter / abs(transmit),
            "both": jitter / math.hypot(receive, transmit)}


# figures printed by the bench, read back for the table

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """The bench's 'name = value' lines; a line that has the form and no number fails."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, value = found.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{name}: {value!r} is not a number") from error
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{name}: {value!r} is not a number")
    return figures
