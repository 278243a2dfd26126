#!/usr/bin/env python3
"""Writes channel/channel.sp and benches/channel.sp under the given root.

The line follows the RLGC model of "System research and integration of a
quad-channel 3.125 Gb/s CMOS transceiver" (section 2.1, Table 1), with the
series resistance Rdc + Rs*sqrt(f) and the shunt conductance
omega*Cg*tan(delta). The skin term carries an equal internal reactance,
Rs*sqrt(f)*(1+j), because a resistance that rises as sqrt(f) alone is not
causal and no R-L network can follow it.
"""

import sys
from pathlib import Path

import numpy as np

LENGTH = 8e-3
SECTIONS = 16
LINES = ("a", "v", "b")

# per metre, 50 ohm and 50 ps over 8 mm
INDUCTANCE = 312.5e-9
CAPACITANCE = 125e-12

# microstrip-like coupling. The victim screens the outer pair's electric
# field, so a and b couple only magnetically.
INDUCTIVE_COUPLING = {("a", "v"): 0.12, ("v", "b"): 0.12, ("a", "b"): 0.03}
CAPACITIVE_COUPLING = {("a", "v"): 0.08, ("v", "b"): 0.08}

# losses, chosen for 3.5 dB at 8 GHz between 50 ohm ports
RDC = 350.0
RS = 0.0423
TAN_DELTA = 0.02

PAD = 150e-15
PORT = 50.0

SKIN_CORNERS = (3e7, 3e8, 3e9, 3e10)
DIELECTRIC_CORNERS = (1.5e9, 2.5e10)
FIT_BAND = (3e7, 4e10)
CAPACITANCE_REFERENCE = 8e9

NEAR_PORTS = ("a_near", "v_near", "b_near")
FAR_PORTS = ("a_far", "v_far", "b_far")


def coupling_matrices(inductive=None, capacitive=None):
    inductive = INDUCTIVE_COUPLING if inductive is None else inductive
    capacitive = CAPACITIVE_COUPLING if capacitive is None else capacitive
    inductance = np.eye(3) * INDUCTANCE
    maxwell = np.eye(3) * CAPACITANCE
    for (first, second), factor in inductive.items():
        i, j = LINES.index(first), LINES.index(second)
        inductance[i, j] = inductance[j, i] = factor * INDUCTANCE
    for (first, second), factor in capacitive.items():
        i, j = LINES.index(first), LINES.index(second)
        maxwell[i, j] = maxwell[j, i] = -factor * CAPACITANCE
    return inductance, maxwell


def ground_capacitance(maxwell):
    return maxwell.sum(axis=1)


def line_response(frequencies, rdc=RDC, rs=RS, tan_delta=TAN_DELTA, pad=PAD,
                  length=LENGTH, inductive=None, capacitive=None):
    """Analytic victim S21 and far-end crosstalk of the continuous line.

    Returns (s21, fext_a, fext_b) against the frequencies, with every one of
    the six ends loaded by the pad capacitance and a 50 ohm port.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    inductance, maxwell = coupling_matrices(inductive, capacitive)
    ground = ground_capacitance(maxwell)
    results = np.zeros((frequencies.size, 3), dtype=complex)
    for index, frequency in enumerate(frequencies):
        omega = 2 * np.pi * frequency
        series = (rdc + rs * np.sqrt(frequency) * (1 + 1j)) * np.eye(3) \
            + 1j * omega * inductance

        # coupling capacitance taken as lossless, its field being mostly in air
        shunt = omega * tan_delta * np.diag(ground) + 1j * omega * maxwell
        system = np.zeros((6, 6), dtype=complex)
        system[:3, 3:] = -series * length
        system[3:, :3] = -shunt * length
        values, vectors = np.linalg.eig(system)
        chain = vectors @ np.diag(np.exp(values)) @ np.linalg.inv(vectors)
        a, b = chain[:3, :3], chain[:3, 3:]
        c, d = chain[3:, :3], chain[3:, 3:]
        b_inverse = np.linalg.inv(b)
        admittance = np.block([[-b_inverse @ a, b_inverse],
                               [-(c - d @ b_inverse @ a), -d @ b_inverse]])
        admittance += np.eye(6) * (1 / PORT + 1j * omega * pad)
        current = np.zeros(6, dtype=complex)
        current[1] = 1 / PORT
        voltage = np.linalg.solve(admittance, current)
        results[index] = 2 * voltage[4], 2 * voltage[3], 2 * voltage[5]
    return results[:, 0], results[:, 1], results[:, 2]


def pulse_response(step, count, start, width, edge, cutoff=2e11, **line):
    """Far-end voltage of the victim for one trapezoidal pulse from a 1 V source.

    The pulse rises at start over edge and is width wide at half amplitude.
    The spectrum above the cutoff is dropped, where the pulse holds almost
    nothing and the continuous line is no longer worth evaluating.
    """
    if count < 16 or step <= 0 or width <= 0 or edge <= 0:
        raise ValueError("pulse needs a positive step, width and edge")
    frequencies = np.arange(count // 2 + 1) / (count * step)
    centre = start + edge / 2 + width / 2
    spectrum = width * np.sinc(frequencies * width) * np.sinc(frequencies * edge) \
        * np.exp(-2j * np.pi * frequencies * centre)
    kept = frequencies <= cutoff
    evaluated = np.where(frequencies[kept] > 0, frequencies[kept], 1e3)
    transfer = np.zeros(frequencies.size, dtype=complex)
    transfer[kept] = line_response(evaluated, **line)[0] / 2
    times = np.arange(count) * step
    return times, np.fft.irfft(spectrum * transfer, n=count) / step


def fit_skin():
    """R-L branch values (ohm, henry per metre) for Rs*sqrt(f)*(1+j)."""
    frequencies = np.geomspace(*FIT_BAND, 300)
    omega = 2 * np.pi * frequencies
    total = np.abs(RDC + RS * np.sqrt(frequencies) * (1 + 1j)
                   + 1j * omega * INDUCTANCE)
    ratio = frequencies[:, None] / np.array(SKIN_CORNERS)[None, :]
    branch = 1j * ratio / (1 + 1j * ratio)
    target = RS * np.sqrt(frequencies) * (1 + 1j)
    matrix = np.vstack([branch.real, branch.imag]) / np.concatenate([total, total])[:, None]
    vector = np.concatenate([target.real, target.imag]) / np.concatenate([total, total])
    resistance, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    if np.any(resistance <= 0):
        raise ValueError("skin fit gave a branch of non-positive resistance")
    inductance = resistance / (2 * np.pi * np.array(SKIN_CORNERS))
    return resistance, inductance


def fit_dielectric(ground):
    """Series R-C branch values and the remaining capacitor, per metre.

    The branches follow omega*ground*tan(delta). The main capacitor is
    reduced so that the total capacitance is exact at 8 GHz.
    """
    frequencies = np.geomspace(*FIT_BAND, 300)
    omega = 2 * np.pi * frequencies
    tau = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS))
    real = omega[:, None] ** 2 * tau[None, :] / (1 + (omega[:, None] * tau[None, :]) ** 2)
    target = omega * ground * TAN_DELTA
    scale = omega * ground
    capacitance, *_ = np.linalg.lstsq(real / scale[:, None], target / scale, rcond=None)
    if np.any(capacitance <= 0):
        raise ValueError("dielectric fit gave a branch of non-positive capacitance")
    resistance = tau / capacitance
    reference = 2 * np.pi * CAPACITANCE_REFERENCE
    main = ground - np.sum(capacitance / (1 + (reference * tau) ** 2))
    return resistance, capacitance, main


def number(value):
    return f"{value:.5g}"


def node(line, index):
    if index == 0:
        return f"{line}_near"
    if index == SECTIONS:
        return f"{line}_far"
    return f"{line}_{index}"


def ladder():
    step = LENGTH / SECTIONS
    _, maxwell = coupling_matrices()
    ground = ground_capacitance(maxwell)
    skin_resistance, skin_inductance = fit_skin()
    skins = len(SKIN_CORNERS)
    dielectrics = len(DIELECTRIC_CORNERS)

    lines = [
        "* generated by channel/gen_channel.py, do not edit",
        "* package channel, three coupled 8 mm lines, victim v in the middle",
        f"* per metre: L {INDUCTANCE * 1e9:g} nH, C {CAPACITANCE * 1e12:g} pF, "
        f"Rdc {RDC:g} ohm, Rs {RS:g} ohm/sqrt(Hz), tan delta {TAN_DELTA:g}",
        "* coupling Lm/L 0.12 and Cm/C 0.08 between adjacent lines, "
        "Lm/L 0.03 and no capacitance between a and b",
        "",
        ".subckt channel3 a_near v_near b_near a_far v_far b_far gnd",
    ]

    # each section carries one skin branch in turn, scaled by the number of
    # branches, so every 2 mm holds the whole fit at a quarter of the elements
    for section in range(1, SECTIONS + 1):
        lines.append("")
        lines.append(f"* section {section}")
        branch = (section - 1) % skins
        for line in LINES:
            start, end = node(line, section - 1), node(line, section)
            lines.append(f"Rdc_{line}_{section} {start} {line}_{section}_r {number(RDC * step)}")
            lines.append(f"Lext_{line}_{section} {line}_{section}_r {line}_{section}_l "
                         f"{number(INDUCTANCE * step)}")
            lines.append(f"Rskin_{line}_{section} {line}_{section}_l {end} "
                         f"{number(skin_resistance[branch] * step * skins)}")
            lines.append(f"Lskin_{line}_{section} {line}_{section}_l {end} "
                         f"{number(skin_inductance[branch] * step * skins)}")
        for (first, second), factor in INDUCTIVE_COUPLING.items():
            lines.append(f"K_{first}{second}_{section} Lext_{first}_{section} "
                         f"Lext_{second}_{section} {factor:g}")

    # half shunt arms at both ends. The dielectric branches alternate
    # between nodes, each pair of nodes holding the whole fit.
    lines.append("")
    lines.append("* shunt arms")
    weights = [0.5 if index in (0, SECTIONS) else 1.0 for index in range(SECTIONS + 1)]
    totals = [sum(weights[index] for index in range(SECTIONS + 1) if index % dielectrics == k)
              for k in range(dielectrics)]
    for line_index, line in enumerate(LINES):
        resistance, capacitance, main = fit_dielectric(ground[line_index])
        for index in range(SECTIONS + 1):
            point = node(line, index)
            share = weights[index] * step
            branch = index % dielectrics
            spread = LENGTH / totals[branch]
            lines.append(f"Cg_{line}_{index} {point} gnd {number(main * share)}")
            lines.append(f"Rdiel_{line}_{index} {point} {line}_{index}_d "
                         f"{number(resistance[branch] / (weights[index] * spread))}")
            lines.append(f"Cdiel_{line}_{index} {line}_{index}_d gnd "
                         f"{number(capacitance[branch] * weights[index] * spread)}")
    for (first, second), factor in CAPACITIVE_COUPLING.items():
        for index in range(SECTIONS + 1):
            share = weights[index] * step
            lines.append(f"Cm_{first}{second}_{index} {node(first, index)} {node(second, index)} "
                         f"{number(factor * CAPACITANCE * share)}")

    lines.append("")
    lines.append("* pad and esd, on the die")
    for port in NEAR_PORTS + FAR_PORTS:
        lines.append(f"Cpad_{port} {port} gnd {{150f*cscale}}")
    lines.append("")
    lines.append(".ends channel3")
    return lines


def bench(subcircuit):
    lines = [
        "channel loss at 8 GHz between 50 ohm ports",
        "* generated by channel/gen_channel.py, do not edit",
        "",
        ".param cscale=1",
        "",
    ]
    lines += [entry for entry in subcircuit if not entry.startswith("* generated")]
    lines += [
        "",
        "Xchannel a_near victim_near b_near a_far victim_far b_far 0 channel3",
        "Vsource source 0 dc 0 ac 2",
        "Rsource source victim_near 50",
        "Rload victim_far 0 50",
        "",
        "* neighbours terminated at both ends",
        "Ra_near a_near 0 50",
        "Ra_far a_far 0 50",
        "Rb_near b_near 0 50",
        "Rb_far b_far 0 50",
        "",
        "* the source is 2 V so that the far end reads S21",
        ".ac lin 41 6g 10g",
        ".save v(victim_far)",
        ".meas ac victim_s21 find vm(victim_far) at=8g",
        ".meas ac loss_db param='-20*log10(victim_s21)'",
        "",
        ".end",
    ]
    return lines


def main(arguments):
    root = Path(arguments[0]) if arguments else Path(__file__).resolve().parent.parent
    if not root.is_dir():
        raise SystemExit(f"no such folder: {root}")
    subcircuit = ladder()
    (root / "channel").mkdir(exist_ok=True)
    (root / "benches").mkdir(exist_ok=True)
    (root / "channel" / "channel.sp").write_text("\n".join(subcircuit) + "\n")
    (root / "benches" / "channel.sp").write_text("\n".join(bench(subcircuit)) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
