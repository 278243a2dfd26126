"""Figures of a transistor lane run."""

import numpy as np

import lanemeas
from lanedeck import BIT_RATE, COMPARE_FROM, EYE_FROM, EYE_TO, FRAME, FRAMES, INPUT_DELAY, LANES, UI
from spice import BenchError


def received_streams(data, vdd):
    """Deserialiser outputs taken half a 2 GHz cycle after each rising edge of ck2."""
    time = data["time"]
    edges = lanemeas.crossings(time, data["v(ck2r)"], vdd / 2, "rise")
    edges = edges[edges > COMPARE_FROM]
    instants = edges[:-1] + FRAME / 2
    if instants.size < 8:
        raise BenchError(f"only {instants.size} receive cycles after {COMPARE_FROM * 1e9:.1f} ns")
    even = np.stack([lanemeas.sample(time, data[f"v(e{k})"], instants) > vdd / 2 for k in range(4)], axis=1).reshape(-1)
    odd = np.stack([lanemeas.sample(time, data[f"v(o{k})"], instants) > vdd / 2 for k in range(4)], axis=1).reshape(-1)
    return even.astype(int), odd.astype(int)


def input_launch(data, vdd, first_frame):
    """Where the serialiser's input changes fall after the transmit ck2 edge."""
    edges = lanemeas.crossings(data["time"], data["v(ck2t)"], vdd / 2, "rise")
    if edges.size < 4:
        raise BenchError("transmit ck2 does not run")
    changes = first_frame + INPUT_DELAY + np.arange(1, FRAMES) * FRAME + 10e-12
    before = np.searchsorted(edges, changes) - 1
    if np.any(before < 0):
        raise BenchError("an input changed before the first ck2 edge")
    lag = changes - edges[before]
    if lag.max() - lag.min() > 5e-12:
        raise BenchError("transmit ck2 drifts against the input sources")
    if abs(lag.mean() - INPUT_DELAY) > 20e-12:
        raise BenchError(f"inputs changed {lag.mean() * 1e12:.1f} ps after ck2, not at {INPUT_DELAY * 1e12:.0f} ps")
    return float(lag.mean())


def slicer_input_capacitance(cscale):
    # two slicer inputs and the wire, from the slicer bench
    return (2 * 1.0e-15 + 0.15e-15) * cscale


def slicer_clock_edges(data, vdd):
    """Rising crossings of both slicer clocks inside the eye window."""
    edges = {}
    for name, vector in (("even", "v(xrx.cke)"), ("odd", "v(xrx.cko)")):
        found = lanemeas.crossings(data["time"], data[vector], vdd / 2, "rise")
        edges[name] = found[(found > EYE_FROM) & (found < EYE_TO)]
        if edges[name].size < 4:
            raise BenchError(f"the {name} slicer clock does not run")
    return edges


def clock_reference(data):
    """Crossings of the forwarded clock through its bias at the coupling output: rising for even, falling for odd."""
    signal = data["v(xclkrx.in)"] - data["v(vbc)"]
    found = {}
    for name, edge in (("even", "rise"), ("odd", "fall")):
        crossings = lanemeas.crossings(data["time"], signal, 0.0, edge)
        found[name] = crossings[(crossings > EYE_FROM - 2 * UI) & (crossings < EYE_TO)]
        if found[name].size < 4:
            raise BenchError("the forwarded clock does not cross its bias at the coupling output")
    return found


def analyse_lane(env, data, stream, aperture, first_frame):
    vdd = env["vdd"]
    time = data["time"]
    figures = {}

    # bits
    even, odd = received_streams(data, vdd)
    result = lanemeas.compare_streams(even, odd, stream, stream.size - 2 * even.size)
    figures["bit_errors"] = result["errors"]
    figures["bits_compared"] = result["compared"]

    # eye at the slicer input
    signal = data["v(xrx.in)"] - data["v(vb)"]
    shape = lanemeas.eye(time, signal, UI, EYE_FROM, EYE_TO)
    height = lanemeas.eye_height(time, signal, UI, shape["centre_phase"], EYE_FROM, EYE_TO, stream, stream.size // 2)
    figures["eye_height_mv"] = height["height"] * 1e3
    figures["eye_width_ui"] = shape["width_ui"]
    first = EYE_FROM + ((shape["centre_phase"] - EYE_FROM) % UI)
    bits = np.arange(first, EYE_TO, UI).size

    # centring from the effective sampling instant
    clocks = slicer_clock_edges(data, vdd)
    errors = {name: lanemeas.centre_error(edges, aperture, shape["centre_phase"], UI) for name, edges in clocks.items()}
    figures["centre_error_ps"] = max(abs(e) for e in errors.values()) * 1e12

    # wander and energy
    series = 200e-15 * env["cscale"]
    divider = series / (series + slicer_input_capacitance(env["cscale"]))
    wander = lanemeas.wander(time, data["v(rxpad)"], data["v(xrx.in)"], divider, EYE_FROM, EYE_TO)
    figures["wander_mv"] = abs(wander) * 1e3
    # a sixteenth of the clock lane and of both dies' trunks, each die's two sides alike
    share = 1 / LANES
    parts = {
        "transmit": [(vdd, data["i(vtx)"], 1.0)],
        "receive": [(vdd, data["i(vrx)"], 1.0)],
        "delay_lines": [(vdd, data["i(vdl)"], 1.0)],
        "clock": [(vdd, data["i(vtxc)"], share), (vdd, data["i(vrxc)"], share),
                  (vdd, data["i(vtrunk_tx)"], 2 * share), (vdd, data["i(vtrunk_rx)"], 2 * share)],
    }
    energy = {name: lanemeas.energy_per_bit(time, supplies, EYE_FROM, EYE_TO, BIT_RATE) for name, supplies in parts.items()}
    figures["energy_pj_per_bit"] = sum(energy.values()) * 1e12

    details = {
        "input_change_after_ck2_ps": input_launch(data, vdd, first_frame) * 1e12,
        "aperture_ps": aperture * 1e12,
        "centre_error_even_ps": errors["even"] * 1e12,
        "centre_error_odd_ps": errors["odd"] * 1e12,
        "alignment_offset": result["offset"],
        "slicer_order": result["order"],
        "eye_first_bit": height["offset"],
    }
    for name, value in energy.items():
        details[f"energy_{name}_pj_per_bit"] = value * 1e12
    return figures, details, {"shape": shape, "height": height, "clocks": clocks, "bits": bits}
