import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import lanedeck  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

UI = fit.UI
PERIOD = fit.PERIOD


# parsers

def test_printed_takes_the_last_value():
    text = "aperture_ps = 3.1\nnoise\naperture_ps = 3.54\naperture_rising_ps = 9\n"
    assert fit.printed(text, "aperture_ps") == 3.54


def test_printed_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(fit.FitError):
        fit.printed("aperture_rising_ps = 3.4\n", "aperture_ps")
    with pytest.raises(fit.FitError):
        fit.printed("aperture_ps = 3.4.5\n", "aperture_ps")


def fake_ngspice(monkeypatch, text):
    def run_step(name, command, cwd, minutes):
        return subprocess.CompletedProcess(command, 0, text, "")

    monkeypatch.setattr(spice, "run_step", run_step)


def test_the_fit_takes_no_singular_matrix_even_one_that_stepping_resolved(tmp_path, monkeypatch):
    env = {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp", "folder": tmp_path}
    env["header"].write_text("* no models\n")
    env["netlist"].write_text((ROOT / "cells/slicer.sp").read_text())
    fake_ngspice(monkeypatch, "aperture_ps = 3.54\n")
    assert fit.aperture(env) == {"aperture_ps": 3.54}
    fake_ngspice(monkeypatch, "Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n"
                              "aperture_ps = 3.54\n")
    with pytest.raises(spice.BenchError):
        fit.aperture(env)
    fake_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small\naperture_ps = 3.54\n")
    with pytest.raises(spice.BenchError):
        fit.aperture(env)


def test_environment_needs_every_figure_of_the_corner(tmp_path):
    full = {"SIGNOFF_HEADER": str(tmp_path / "h.sp"), "SIGNOFF_NETLIST": str(tmp_path / "n.sp"),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "0.7", "SIGNOFF_CSCALE": "1",
            "SIGNOFF_RSCALE": "1", "SIGNOFF_CLKWIRE": "2", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    for name in ("h.sp", "n.sp"):
        (tmp_path / name).write_text("* empty\n")
    if not (Path(full["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi").exists():
        pytest.skip("no device model on this machine")
    assert fit.environment(full)["clkwire"] == 2.0
    for name in ("SIGNOFF_RSCALE", "SIGNOFF_NETLIST"):
        partial = dict(full)
        del partial[name]
        with pytest.raises(fit.FitError):
            fit.environment(partial)
    with pytest.raises(fit.FitError):
        fit.environment(dict(full, SIGNOFF_VDD="0.7V"))


# delay table

def weights_table(base, weights, interaction=0.0):
    """Bit weights, and for bit 5 an interaction in proportion to the code of the bits below it."""
    codes = np.arange(128)
    table = base + sum(((codes >> bit) & 1) * weight for bit, weight in enumerate(weights))
    return table + interaction * ((codes >> 5) & 1) * (codes & 31) / 31


def measured_codes(table):
    return {code: table[code] for code in fit.MEASURED_CODES}


def test_table_is_built_from_bit_weights_and_top_bit_interactions():
    weights = [0.6e-12 * 2 ** bit for bit in range(7)]
    exact = weights_table(130e-12, weights, interaction=-2.2e-12)
    table, residual = fit.build_table(measured_codes(exact))
    assert table == pytest.approx(exact, abs=1e-16)
    assert residual < 1e-16
    assert table[63] - table[32] == pytest.approx(0.6e-12 * 31 - 2.2e-12)
    assert table[48] - table[47] == pytest.approx(0.6e-12 - 2.2e-12 / 31)


def test_table_fails_when_a_carry_code_disagrees_with_the_bit_weights():
    weights = [0.6e-12 * 2 ** bit for bit in range(7)]
    measured = measured_codes(weights_table(130e-12, weights))
    measured[7] += 2e-12
    with pytest.raises(fit.FitError):
        fit.build_table(measured)


def test_table_takes_bit_3_with_its_interaction_and_checks_it_on_code_11():
    weights = [0.6e-12 * 2 ** bit + 1.5e-12 * 2 ** (bit - 4) * (bit >= 4) for bit in range(7)]
    exact = weights_table(130e-12, weights)
    # code 15 lies 1.2 ps above the sum of its bits, in proportion to the bits below bit 3
    exact = exact + 1.2e-12 * ((np.arange(128) >> 3) & 1) * (np.arange(128) & 7) / 7
    table, residual = fit.build_table(measured_codes(exact))
    assert table[15] == pytest.approx(exact[15], abs=1e-16)
    assert table[11] == pytest.approx(exact[11], abs=1e-16)
    assert residual < 1e-16
    bent = measured_codes(exact)
    bent[11] += 1.5e-12
    with pytest.raises(fit.FitError):
        fit.build_table(bent)


def test_table_fails_when_it_would_not_rise_with_the_code():
    weights = [0.6e-12 * 2 ** bit for bit in range(7)]
    measured = measured_codes(weights_table(130e-12, weights))
    measured[95] -= 25e-12
    with pytest.raises(fit.FitError):
        fit.build_table(measured)


def test_table_fails_without_a_single_bit_or_knot_code():
    for absent in (16, 47):
        measured = {code: 1e-12 * code for code in fit.MEASURED_CODES if code != absent}
        with pytest.raises(fit.FitError):
            fit.build_table(measured)


def test_unwrap_places_codes_above_code_zero_across_the_period():
    raw = [120e-12, 121e-12, 3e-12, 119e-12]
    placed = fit.unwrap_codes([0, 1, 64, 127], raw)
    assert placed[0] == pytest.approx(120e-12)
    assert placed[64] == pytest.approx(128e-12)
    # slightly below code 0 stays below rather than a period above
    assert placed[127] == pytest.approx(119e-12)


def test_unwrap_follows_a_line_longer_than_a_period():
    true = [100e-12, 140e-12, 180e-12, 220e-12, 255e-12]
    raw = [value % fit.PERIOD for value in true]
    placed = fit.unwrap_codes([0, 32, 64, 96, 127], raw)
    assert [placed[code] for code in (0, 32, 64, 96, 127)] == pytest.approx(true)


def test_unwrap_fails_on_codes_out_of_order():
    with pytest.raises(fit.FitError):
        fit.unwrap_codes([0, 64, 32], [1e-12, 2e-12, 3e-12])


def split_reads(true):
    """Each part's raw delays of a line whose true delays are given for every measured code."""
    return [{name: {code: true[code] % PERIOD for code in codes} for name in ("even", "odd")}
            for codes in fit.CLOCK_PARTS.values()]


def line_delays(base, step):
    return {code: base + step * code for code in fit.MEASURED_CODES}


def test_parts_cover_every_measured_code_once():
    codes = [code for part in fit.CLOCK_PARTS.values() for code in part]
    assert sorted(codes) == list(fit.MEASURED_CODES)
    for part in fit.CLOCK_PARTS.values():
        holds = fit.code_holds(part)
        assert [code for code, _, _ in holds] == list(part)
        assert holds[0][1] == fit.CODE_START
        assert all(earlier[2] == later[1] for earlier, later in zip(holds, holds[1:]))


def test_merged_parts_unwrap_from_code_zero_across_every_part():
    true = line_delays(100e-12, 1.3e-12)
    merged = fit.merge_parts(split_reads(true))
    for name in ("even", "odd"):
        codes, raw = merged[name]
        assert codes == list(fit.MEASURED_CODES)
        placed = fit.unwrap_codes(codes, raw)
        assert [placed[code] for code in codes] == pytest.approx([true[code] for code in codes])


def test_merged_parts_give_the_table_of_a_single_run():
    weights = [0.6e-12 * 2 ** bit for bit in range(7)]
    exact = weights_table(100e-12, weights, interaction=-2.2e-12)
    codes, raw = fit.merge_parts(split_reads(exact))["even"]
    table, _ = fit.build_table(fit.unwrap_codes(codes, raw))
    assert table == pytest.approx(exact, abs=1e-16)


def test_merge_fails_on_a_missing_part():
    reads = split_reads(line_delays(100e-12, 1.3e-12))
    with pytest.raises(fit.FitError, match="parts"):
        fit.merge_parts(reads[:2])
    reads[1] = {"even": {}, "odd": {}}
    with pytest.raises(fit.FitError, match="no even delay"):
        fit.merge_parts(reads)


def test_merge_fails_on_a_garbled_part():
    true = line_delays(100e-12, 1.3e-12)
    cases = [
        lambda reads: reads[2]["odd"].pop(112),
        lambda reads: reads[1]["even"].update({0: reads[0]["even"][0]}),
        lambda reads: reads[0]["odd"].update({5: 40e-12}),
        lambda reads: reads[2]["even"].update({95: float("nan")}),
        lambda reads: reads[0]["even"].update({3: -2e-12}),
        lambda reads: reads[1]["odd"].update({48: 2 * PERIOD}),
    ]
    for garble in cases:
        reads = split_reads(true)
        garble(reads)
        with pytest.raises(fit.FitError):
            fit.merge_parts(reads)


def clock_waves(delay_even, delay_odd, stop, closed_after=None):
    """Reference crossing vb every period and both slicer clocks, the odd one stuck high after closed_after."""
    time = np.arange(0.0, stop, 1e-12)
    vdd = 0.7

    def wave(start):
        return np.sin(2 * np.pi * (time - start) / PERIOD)

    odd = vdd / 2 * (1 + np.tanh(5 * wave(PERIOD / 2 + delay_odd)))
    if closed_after is not None:
        odd = np.where(time > closed_after, vdd, odd)
    return {"time": time, "v(xclkrx.in)": 0.35 + 0.1 * wave(0.0), "v(vb)": np.full(time.size, 0.35),
            "v(cke)": vdd / 2 * (1 + np.tanh(5 * wave(delay_even))), "v(cko)": odd}, vdd


def test_read_codes_takes_each_hold_s_last_edge_after_its_reference():
    holds = fit.code_holds((0, 63))
    data, vdd = clock_waves(40e-12, 30e-12, holds[-1][2])
    read = fit.read_codes(data, vdd, holds)
    assert read["even"][63] == pytest.approx(40e-12, abs=0.05e-12)
    assert read["odd"][0] == pytest.approx(30e-12, abs=0.05e-12)


def test_read_codes_names_the_code_and_edge_count_of_a_line_that_stops():
    holds = fit.code_holds((0, 127))
    data, vdd = clock_waves(40e-12, 30e-12, holds[-1][2], closed_after=holds[1][1] + 3 * PERIOD)
    with pytest.raises(fit.FitError, match=r"too few odd edges while code 127 settled \(0 of 6\)"):
        fit.read_codes(data, vdd, holds)


# whole periods of the clock path

def marked_waves(latency_even, latency_odd, stop, missing, first_edge_after=0.0):
    """Reference crossings every period with the pulse at missing removed, and each line's edges its latency after
    the crossings that launch it (rising for even, falling for odd), none before first_edge_after."""
    time = np.arange(0.0, stop, 0.5e-12)
    vdd = 0.7
    reference = np.sin(2 * np.pi * time / PERIOD)
    reference = np.where((time > missing - 0.2 * PERIOD) & (time < missing + 0.7 * PERIOD), -1.0, reference)

    def line(latency, crossings):
        level = np.zeros(time.size)
        for at in crossings:
            begin = at + latency
            if begin > first_edge_after:
                level += vdd * ((time >= begin) & (time < begin + PERIOD / 2))
        return level

    rises = fit.lanemeas.crossings(time, reference, 0.0, "rise")
    falls = fit.lanemeas.crossings(time, reference, 0.0, "fall")
    return {"time": time, "v(xclkrx.in)": 0.35 + 0.1 * reference, "v(vb)": np.full(time.size, 0.35),
            "v(cke)": line(latency_even, rises), "v(cko)": line(latency_odd, falls)}, vdd


def test_marker_gap_is_the_crossing_before_one_missing_pulse():
    rises = np.arange(0, 40) * PERIOD + 7e-12
    assert fit.marker_gap(rises[rises != 20 * PERIOD + 7e-12], 10 * PERIOD) == pytest.approx(19 * PERIOD + 7e-12)
    with pytest.raises(fit.FitError, match="no gap"):
        fit.marker_gap(rises, 10 * PERIOD)
    # two pulses missing, a split period, or too few periods after the gap
    for wrong in (rises[(rises < 20 * PERIOD) | (rises > 22 * PERIOD)],
                  np.sort(np.append(rises[rises != 20 * PERIOD + 7e-12], 18.5 * PERIOD)),
                  rises[(rises != 20 * PERIOD + 7e-12) & (rises < 22 * PERIOD)]):
        with pytest.raises(fit.FitError, match="reference gap"):
            fit.marker_gap(wrong, 10 * PERIOD)


def test_periods_beyond_counts_the_edges_before_the_first_missing_one():
    ps = 1e-12
    rises = np.arange(0, 40) * PERIOD
    before = 19 * PERIOD
    for periods, delay in ((0, 40 * ps), (3, 40 * ps), (2, PERIOD + 52 * ps), (5, 3 * PERIOD + 20 * ps)):
        latency = delay + periods * PERIOD
        launched = rises[rises != 20 * PERIOD]
        edges = launched + latency + 0.3 * ps
        assert fit.periods_beyond(before, edges, delay) == periods
        # the line recovers slowly: the edges after its gap come early or go missing, which the count ignores
        late = edges > 20 * PERIOD + latency
        shaken = np.where(late, edges - 30 * ps, edges)
        shaken = shaken[shaken != edges[late][1] - 30 * ps]
        assert fit.periods_beyond(before, shaken, delay) == periods
        # a table a third of a period off finds no edge where the count starts
        with pytest.raises(fit.FitError, match="no line edge"):
            fit.periods_beyond(before, edges, delay + PERIOD / 3)


def test_whole_periods_from_each_part_s_marker():
    ps = 1e-12
    parts, measured = [], {"even": {}, "odd": {}}
    for codes in ((0, 3), (15, 63)):
        holds = fit.code_holds(codes)
        end = holds[-1][2]
        missing = fit.clock_marker(end) + 60 * ps
        # the start swallows the lines' first edges, which the marker leaves out of the count
        parts.append((marked_waves(2 * PERIOD + 41 * ps, 3 * PERIOD + 52 * ps, end + 12 * PERIOD, missing,
                                   first_edge_after=1e-9)[0], holds))
        measured["even"][codes[-1]] = 41 * ps
        # the odd table lies above a period at the last code, so its whole periods are one fewer
        measured["odd"][codes[-1]] = PERIOD + 52 * ps
    assert fit.whole_periods(parts, 0.7, measured) == {"delay_periods_even": 2.0, "delay_periods_odd": 2.0}
    # a table half a period off the marker's edge, or parts that disagree, stop the fit
    off = {"even": dict(measured["even"]), "odd": dict(measured["odd"])}
    off["even"][63] += PERIOD / 2
    with pytest.raises(fit.FitError, match="no line edge"):
        fit.whole_periods(parts, 0.7, off)
    off = {"even": dict(measured["even"]), "odd": dict(measured["odd"])}
    off["odd"][63] -= PERIOD
    with pytest.raises(fit.FitError, match=r"odd line \[2, 3\] whole periods"):
        fit.whole_periods(parts, 0.7, off)


def test_clock_marker_removes_one_source_pulse_on_a_period_after_the_last_hold():
    holds = fit.code_holds(fit.CLOCK_PARTS["clock_high"])
    marker = fit.clock_marker(holds[-1][2])
    assert 0 <= marker - holds[-1][2] < PERIOD
    assert (marker - fit.CLOCK_START) / PERIOD == pytest.approx(round((marker - fit.CLOCK_START) / PERIOD), abs=1e-9)
    assert fit.clock_marker(fit.CLOCK_START + 30 * PERIOD) == pytest.approx(fit.CLOCK_START + 30 * PERIOD)
    lines = lanedeck.clock_sources(0.7, marker)
    assert lanedeck.clock_sources(0.7)[0].split()[3:] == lines[0].split()[3:]
    cancel = next(line for line in lines if line.startswith("Vck8_marker")).split()
    assert cancel[1:3] == ["ck8_src", "ck8_pulses"] and cancel[3] == "pulse(0" and float(cancel[4]) == -0.7
    assert float(cancel[5]) == pytest.approx(marker)
    with pytest.raises(spice.BenchError):
        lanedeck.clock_sources(0.7, marker + 10e-12)


# trim

def trim_sweep(step_mv, order=1):
    sweep = np.arange(-31, 33)[::order]
    signed = np.where(sweep == 32, 0.0, sweep)
    return sweep, step_mv * 1e-3 * signed


def test_trip_table_indexes_sign_and_magnitude_in_either_sweep_order():
    for order in (1, -1):
        table = fit.trip_table(*trim_sweep(2.4, order))
        assert table[0] == pytest.approx(0.0)
        assert table[1] == pytest.approx(-2.4)
        assert table[31] == pytest.approx(-74.4)
        assert table[33] == pytest.approx(2.4)
        assert table[63] == pytest.approx(74.4)


def test_trip_table_fails_on_a_missing_code_or_a_wrong_sign():
    sweep, shift = trim_sweep(2.4)
    with pytest.raises(fit.FitError):
        fit.trip_table(sweep[:-1], shift[:-1])
    with pytest.raises(fit.FitError):
        fit.trip_table(*trim_sweep(-2.4))


def trim_log(sweep, even_step, odd_step):
    """Log of the trim run; 32 is t5 high with zero magnitude."""
    signed = [0 if code == 32 else code for code in sweep]
    return "".join(f"trim_code {code}\nnoise\nv(xslicer_even.refgate)-v(ref_even) = {value * even_step:.6e}\n"
                   f"v(xslicer_odd.refgate)-v(ref_odd) = {value * odd_step:.6e}\n" for code, value in zip(sweep, signed))


def test_trim_printed_reads_each_slicer_and_code_in_order():
    sweep = [-1, 0, 1]
    codes, shifts = fit.trim_printed(trim_log(sweep, 3e-3, 5e-3), sweep)
    assert list(codes) == sweep
    assert shifts["even"] == pytest.approx([-3e-3, 0.0, 3e-3])
    assert shifts["odd"] == pytest.approx([-5e-3, 0.0, 5e-3])


def test_trim_printed_fails_on_a_gap_a_missing_slicer_or_garbled_output():
    sweep = [-1, 0, 1]
    text = trim_log(sweep, 3e-3, 5e-3)
    cases = [
        text.replace("trim_code 0\n", ""),
        text.replace("v(xslicer_odd.refgate)-v(ref_odd) = 5.000000e-03\n", ""),
        text.replace("v(xslicer_even.refgate)-v(ref_even) = -3.000000e-03\n", ""),
        text.replace("= 3.000000e-03", "= 3.0.0"),
        text.replace("trim_code 1\n", "trim_code one\n"),
        text + "v(xslicer_even.refgate)-v(ref_even) = 1.0e-03\n",
        text.split("trim_code 1")[0],
    ]
    for case in cases:
        with pytest.raises(fit.FitError):
            fit.trim_printed(case, sweep)


def test_trim_run_names_the_lane_slicers_and_keeps_their_tables_apart(monkeypatch, tmp_path):
    decks = []

    def fake_run(env, name, deck, minutes, marker, **options):
        decks.append(deck)
        return trim_log(range(-31, 33), 2.4e-3, 2.6e-3) + "fit_done\n"

    monkeypatch.setattr(fit, "run_ngspice", fake_run)
    env = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "vdd": 0.7}
    env["header"].write_text("* no models\n")
    env["netlist"].write_text((ROOT / "cells/slicer.sp").read_text())
    tables = fit.trim(env)
    assert sorted(tables) == ["trip_even_mv", "trip_odd_mv"]
    assert tables["trip_even_mv"][63] == pytest.approx(74.4)
    assert tables["trip_odd_mv"][63] == pytest.approx(80.6)
    assert tables["trip_odd_mv"][1] == pytest.approx(-2.6)
    lines = decks[0].splitlines()
    even = [line for line in lines if line.startswith("Xslicer_even ")]
    odd = [line for line in lines if line.startswith("Xslicer_odd ")]
    assert len(even) == 1 and len(odd) == 1
    # own reference and outputs, one trim bus
    assert even[0].split()[3:10] == odd[0].split()[3:10] == ["ck", "t5", "t4", "t3", "t2", "t1", "t0"]
    assert even[0].split()[1:3] == ["vb", "ref_even"] and odd[0].split()[1:3] == ["vb", "ref_odd"]
    assert even[0].split()[10:12] == ["q_even", "qb_even"] and odd[0].split()[10:12] == ["q_odd", "qb_odd"]
    # each slicer carries the lane deck's draws of the same instance
    assert even[0].split()[-1] == "slicer__xrx_xslicer_even" and odd[0].split()[-1] == "slicer__xrx_xslicer_odd"
    copy = lines.index(".subckt slicer__xrx_xslicer_odd in ref ck t5 t4 t3 t2 t1 t0 q qb vdd vss")
    device = next(line for line in lines[copy:] if line.startswith("N"))
    drawn = float(device.split("delvtrand=")[1])
    assert drawn == pytest.approx(mismatch.draw(mismatch.LANE_SEED, "xrx.xslicer_odd." + device.split()[0]), rel=1e-5)


def test_trim_run_without_an_operating_point_is_repeated_with_the_shunt(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully.\nfit_done\n"
    texts = [failed, trim_log(range(-31, 33), 2.4e-3, 2.6e-3) + "fit_done\n"]
    decks = []

    def run_step(name, command, cwd, minutes):
        decks.append((Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, texts.pop(0), "")

    monkeypatch.setattr(spice, "run_step", run_step)
    env = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "vdd": 0.7, "folder": tmp_path}
    env["header"].write_text("* no models\n")
    env["netlist"].write_text((ROOT / "cells/slicer.sp").read_text())
    tables = fit.trim(env)
    assert tables["trip_odd_mv"][63] == pytest.approx(80.6)
    assert [spice.OPERATING_POINT_SHUNT in deck.splitlines() for deck in decks] == [False, True]
    assert (tmp_path / "trim_no_operating_point.log").read_text() == failed
    texts[:] = [failed, failed]
    with pytest.raises(spice.BenchError):
        fit.trim(env)


# retiming and divider

def square(time, first, delay=0.0, period=PERIOD):
    return (((time - first - delay) % period) < period / 2).astype(float) * 0.7


def retime_waves(rising_limit, falling_limit):
    """Clocks and a spare capture whose rising data is taken up to rising_limit after ckr."""
    time = np.arange(0.0, 4.2e-9, 0.25e-12)
    clocks = 120e-12 + PERIOD * np.arange(2, 30)
    offsets = -12e-12 + 1e-12 * np.arange(clocks.size)
    sweep = np.zeros_like(time)
    qo = np.zeros_like(time)
    level = 0.0
    for clock, offset in zip(clocks, offsets):
        rising = level == 0.0
        sweep[time >= clock + offset] = 0.7 - level
        taken = offset < (rising_limit if rising else falling_limit)
        qo[time >= clock + 20e-12] = 0.7 - level if taken else level
        level = 0.7 - level
    return {"time": time, "v(cko)": square(time, 120e-12 + UI), "v(oddclock)": square(time, 120e-12 + UI, 17e-12),
            "v(sweep)": sweep, "v(qfirst)": square(time, 120e-12 + UI, 17e-12 + 24e-12, 2 * PERIOD),
            "v(qo)": qo, "v(ckr)": square(time, 120e-12)}


def test_retime_figures_find_each_direction_s_boundary():
    figures = fit.retime_figures(retime_waves(5.5e-12, -1.5e-12), 0.7)
    assert figures["replica_delay_ps"] == pytest.approx(17.0, abs=0.3)
    assert figures["flop_cq_ps"] == pytest.approx(24.0, abs=0.3)
    # each direction is stepped 2 ps at a time, so each boundary is the midpoint of its last two steps
    assert figures["flop_setup_ps"] == pytest.approx(2.0, abs=0.3)
    assert figures["flop_hold_ps"] == pytest.approx(5.0, abs=0.3)
    # rising steps fall on even picoseconds and falling steps on odd ones
    swapped = fit.retime_figures(retime_waves(-1.5e-12, 5.5e-12), 0.7)
    assert swapped["flop_setup_ps"] == pytest.approx(1.0, abs=0.3)
    assert swapped["flop_hold_ps"] == pytest.approx(6.0, abs=0.3)


def test_retime_figures_fail_when_the_sweep_misses_the_boundary():
    with pytest.raises(fit.FitError):
        fit.retime_figures(retime_waves(50e-12, -1.5e-12), 0.7)


def test_divider_figures_read_the_word_clock_and_any_output():
    time = np.arange(0.0, 3e-9, 0.25e-12)
    ckr = square(time, 100e-12)
    ck2 = square(time, 100e-12 + UI, 14e-12, 4 * PERIOD)
    outputs = {name: square(time, 100e-12 + UI, 14e-12 + 37e-12, 8 * PERIOD * (k + 1))
               for k, name in enumerate(["v(q0)", "v(q1)", "v(q2)", "v(q3)"])}
    figures = fit.divider_figures(dict(time=time, **{"v(ckr)": ckr, "v(ck2)": ck2}, **outputs), 0.7)
    assert figures["divider_delay_ps"] == pytest.approx(14.0, abs=0.3)
    assert figures["deser_delay_ps"] == pytest.approx(37.0, abs=0.3)
    quiet = {name: np.zeros_like(time) for name in outputs}
    with pytest.raises(fit.FitError):
        fit.divider_figures(dict(time=time, **{"v(ckr)": ckr, "v(ck2)": ck2}, **quiet), 0.7)


# vb settling

def cascade(step, tau_vb, tau_input):
    time = np.concatenate([np.linspace(0, fit.VB_STEP_AT, 20, endpoint=False),
                           fit.VB_STEP_AT + np.linspace(0, fit.VB_STOP - fit.VB_STEP_AT, 40000)])
    t = np.clip(time - fit.VB_STEP_AT, 0, None)
    vb = 0.35 + step * (1 - np.exp(-t / tau_vb))
    lag = -step * tau_input / (tau_vb - tau_input) * (np.exp(-t / tau_vb) - np.exp(-t / tau_input))
    return {"time": time, "v(vb)": vb, "v(in)": vb + lag}


def test_settling_recovers_both_time_constants_and_the_step():
    figures = fit.settling(cascade(26e-3, 37e-9, 8e-9), 74.0)
    assert figures["vb_step_mv"] == pytest.approx(26.0, rel=0.01)
    assert figures["vb_tau_ns"] == pytest.approx(37.0, rel=0.02)
    assert figures["input_tau_ns"] == pytest.approx(8.0, rel=0.02)
    assert figures["vb_per_trip"] == pytest.approx(26.0 / 74.0, rel=0.01)


def test_settling_fails_when_vb_does_not_move_or_the_input_leads():
    with pytest.raises(fit.FitError):
        fit.settling(cascade(0.0, 37e-9, 8e-9), 74.0)
    swapped = cascade(26e-3, 37e-9, 8e-9)
    swapped["v(in)"], swapped["v(vb)"] = swapped["v(vb)"], swapped["v(in)"]
    with pytest.raises(fit.FitError):
        fit.settling(swapped, 74.0)


# edge responses

PAD_LEAD = 50e-12
TAU = 8e-9


def erf_edge(time, launch, width):
    return 0.5 * (1 + np.vectorize(math.erf)((time - launch) / (width * math.sqrt(2))))


def edge_signal(launches, plateau=0.3, widths=None, tau=TAU, step=0.5e-12, stop=5.6e-9):
    """Slicer input of a line that steps by plateau at each launch, through a first-order high-pass.

    launches maps (direction, parity) to the instant; the line is low before the first. The rising
    and falling edges are error functions of their own widths.
    """
    widths = widths or {"rise": 12e-12, "fall": 9e-12}
    time = np.arange(0.0, stop, step)
    line = np.full(time.size, -plateau / 2)
    pad = np.zeros(time.size)
    for (direction, _), launch in launches.items():
        sign = 1.0 if direction == "rise" else -1.0
        line += sign * plateau * erf_edge(time, launch, widths[direction])
        pad += sign * 0.35 * (time >= launch - PAD_LEAD)
    weight = math.exp(-step / tau)
    low, signal = 0.0, np.empty(time.size)
    for index, value in enumerate(line):
        low = weight * low + (1 - weight) * value
        signal[index] = value - low
    return {"time": time, "v(in)": 0.35 + signal, "v(vb)": np.full(time.size, 0.35), "v(txpad)": pad}


def pattern_launches(first=1.0e-9, late_rise_odd=2e-12, early_fall=1.5e-12):
    at = first + np.cumsum([0] + [run * UI for run in fit.EDGE_RUNS])
    found = {}
    for instant, (direction, parity) in zip(at, fit.EDGE_KINDS):
        shift = (late_rise_odd if (direction, parity) == ("rise", "odd") else 0.0) - (early_fall if direction == "fall" else 0.0)
        found[(direction, parity)] = instant + shift
    return found


def test_edges_and_launches_from_runs_of_ones():
    launches = pattern_launches()
    figures = fit.analyse_edges(edge_signal(launches), TAU)
    for kind, launch in launches.items():
        assert figures["launches"][kind] == pytest.approx(launch, abs=0.05e-12)
    axis = figures["edge_start_ps"] + figures["edge_step_ps"] * np.arange(figures["edge_rise_mv"].size)
    assert axis[0] == pytest.approx(-62.5) and axis[-1] == pytest.approx(687.5)
    # each direction keeps its own width, and both end on one plateau
    assert figures["edge_rise_mv"] == pytest.approx(300 * erf_edge(axis, 0.0, 12.0), abs=0.05)
    assert figures["edge_fall_mv"] == pytest.approx(300 * erf_edge(axis, 0.0, 9.0), abs=0.05)
    assert figures["edge_rise_mv"][-1] == figures["edge_fall_mv"][-1] == figures["edge_plateau_mv"]
    assert figures["edge_plateau_mv"] == pytest.approx(300.0, abs=0.05)
    assert abs(figures["edge_plateau_difference_mv"]) < 0.05
    # the pad's crossings move with the launches: their mean lies 0.25 ps early
    assert figures["data_phase_ps"] == pytest.approx(((1.0e-9 - PAD_LEAD) % UI) * 1e12 - 0.25, abs=0.5)
    assert figures["pad_to_slicer_ps"] == pytest.approx((PAD_LEAD + 0.25e-12) * 1e12, abs=0.1)


def test_edges_take_out_the_droop_with_the_coupling_time_constant():
    # read with a time constant 20 % short, the undrooped levels tilt, and both tables are tilted
    # back onto one plateau, which stays within a few millivolts of the true step
    launches = pattern_launches()
    figures = fit.analyse_edges(edge_signal(launches), 0.8 * TAU)
    assert figures["edge_rise_mv"][-1] == figures["edge_fall_mv"][-1]
    assert figures["edge_plateau_mv"] == pytest.approx(300.0, abs=5.0)
    assert abs(figures["edge_settle_drift_mv"]) > 0.5
    assert abs(fit.analyse_edges(edge_signal(launches), TAU)["edge_settle_drift_mv"]) < 0.05
    with pytest.raises(fit.FitError):
        fit.analyse_edges(edge_signal(launches), 0.0)


def test_edges_fail_when_the_transitions_are_not_where_the_pattern_puts_them():
    launches = pattern_launches()
    short = dict(launches)
    short[("rise", "odd")] = launches[("fall", "odd")] + 10 * UI
    with pytest.raises(fit.FitError):
        fit.analyse_edges(edge_signal(short), TAU)
    missing = {kind: launch for kind, launch in launches.items() if kind != ("fall", "even")}
    with pytest.raises(fit.FitError):
        fit.analyse_edges(edge_signal(missing), TAU)
    with pytest.raises(fit.FitError):
        fit.analyse_edges(edge_signal(launches, stop=launches[("fall", "even")] + 5 * UI), TAU)


def test_edge_bits_place_rises_and_falls_on_both_parities():
    bits = fit.edge_bits(100)
    changes = np.nonzero(np.diff(bits))[0] + 1
    kinds = [("rise" if bits[index] else "fall", "even" if index % 2 == 0 else "odd") for index in changes]
    assert kinds == list(fit.EDGE_KINDS)
    assert changes[0] == fit.EDGE_FIRST


def test_pad_phase_reads_the_crossings_modulo_the_ui():
    time = np.arange(0.0, 4e-9, 0.25e-12)
    for phase in (5e-12, 40e-12):
        pad = np.where(((time - phase) % (4 * UI)) < 2 * UI, 0.3, 0.0)
        assert fit.pad_phase(time, pad) == pytest.approx(phase, abs=0.3e-12)
    with pytest.raises(fit.FitError):
        fit.pad_phase(time, np.zeros_like(time))


# transmit trunk

def trunk_nodes(hops, centre_lag=6e-12, stop=1.5e-9):
    """Square clocks at the centre and after each hop, the centre centre_lag after the source's edge."""
    time = np.arange(0.0, stop, 0.25e-12)
    start = fit.CLOCK_START + centre_lag
    nodes = []
    for delay in np.concatenate([[0.0], np.cumsum(hops)]):
        phase = (time - start - delay) % PERIOD
        nodes.append(np.where((time >= start + delay) & (phase < UI), 0.7, 0.0))
    return time, nodes


def test_hop_delay_sums_hops_beyond_a_period():
    hops = [20e-12, 18e-12, 25e-12, 22e-12, 19e-12, 21e-12, 24e-12, 23e-12]
    time, nodes = trunk_nodes(hops)
    assert fit.hop_delay(time, nodes, 0.35) == pytest.approx(6e-12 + sum(hops), abs=0.5e-12)
    time, nodes = trunk_nodes(hops[::-1], centre_lag=10e-12)
    assert fit.hop_delay(time, nodes, 0.35) == pytest.approx(10e-12 + sum(hops), abs=0.5e-12)


def test_hop_delay_reads_a_trunk_longer_than_two_periods():
    # slow with doubled wires: about 314 ps from the centre to the far tap
    hops = [38e-12, 41e-12, 39e-12, 40e-12, 37e-12, 40e-12, 39e-12, 40e-12]
    time, nodes = trunk_nodes(hops)
    assert fit.hop_delay(time, nodes, 0.35) == pytest.approx(6e-12 + sum(hops), abs=0.5e-12)


def test_hop_delay_fails_on_a_dead_segment_or_a_late_centre():
    time, nodes = trunk_nodes([20e-12] * 8)
    nodes[4] = np.zeros_like(time)
    with pytest.raises(fit.FitError):
        fit.hop_delay(time, nodes, 0.35)
    time, nodes = trunk_nodes([20e-12] * 8, centre_lag=80e-12)
    with pytest.raises(fit.FitError):
        fit.hop_delay(time, nodes, 0.35)


def kind_launches(delays, first=1.0e-9):
    """Absolute instants of the edge run's transitions, each its own delay after the start of its pair of bits."""
    return {kind: first + (bit - bit % 2 - fit.EDGE_FIRST) * UI + delays[kind] * 1e-12
            for kind, bit in fit.edge_boundaries().items()}


def test_edge_boundaries_follow_the_pattern():
    assert fit.edge_boundaries() == {("rise", "even"): 12, ("fall", "odd"): 27, ("rise", "odd"): 43, ("fall", "even"): 58}


def test_launch_offsets_place_each_kind_after_the_reference():
    delays = {("rise", "even"): 119.0, ("fall", "even"): 121.0, ("rise", "odd"): 185.5, ("fall", "odd"): 181.5}
    offsets = fit.launch_offsets(kind_launches(delays), 1.0e-9)
    assert offsets["launch_even_ps"] == pytest.approx(120.0)
    assert offsets["launch_odd_ps"] == pytest.approx(183.5)
    for (direction, parity), delay in delays.items():
        assert offsets[f"launch_{direction}_{parity}_ps"] == pytest.approx(delay)
    # whole periods of the reference drop out, and the even launch stays in the period after it
    for periods in (-7, 3):
        moved = fit.launch_offsets(kind_launches(delays), 1.0e-9 + periods * PERIOD)
        assert moved == pytest.approx(offsets)
    later = fit.launch_offsets(kind_launches(delays), 1.0e-9 + 100e-12)
    assert later["launch_even_ps"] == pytest.approx(20.0)
    assert later["launch_rise_odd_ps"] == pytest.approx(85.5)


def test_launch_offsets_keep_an_even_launch_at_the_period_start_whole():
    delays = {("rise", "even"): 1.0, ("fall", "even"): -1.0, ("rise", "odd"): UI * 1e12 - 2.0, ("fall", "odd"): UI * 1e12 - 2.0}
    late = fit.launch_offsets(kind_launches(delays), 1.0e-9 - 3 * PERIOD)
    assert late["launch_even_ps"] == pytest.approx(0.0, abs=1e-6) or late["launch_even_ps"] == pytest.approx(125.0)
    assert late["launch_rise_even_ps"] - late["launch_fall_even_ps"] == pytest.approx(2.0)
    assert late["launch_odd_ps"] - late["launch_even_ps"] == pytest.approx(UI * 1e12 - 2.0)


def test_launch_offsets_keep_a_kind_more_than_half_a_period_from_its_parity():
    # a rise into an odd bit 62 ps late lies 64.4 ps after the odd fall, more than half a period,
    # and keeps its own bit boundary in place of falling a period early onto the even launch
    delays = {("rise", "even"): 49.98, ("fall", "even"): 48.95, ("rise", "odd"): 175.06, ("fall", "odd"): 110.66}
    offsets = fit.launch_offsets(kind_launches(delays), 1.0e-9)
    for (direction, parity), delay in delays.items():
        assert offsets[f"launch_{direction}_{parity}_ps"] == pytest.approx(delay)
    assert offsets["launch_even_ps"] == pytest.approx(49.465)
    assert offsets["launch_odd_ps"] == pytest.approx(142.86)
    # the odd fall late instead, and the even fall late with the odd kinds together
    delays = {("rise", "even"): 49.98, ("fall", "even"): 48.95, ("rise", "odd"): 113.06, ("fall", "odd"): 177.46}
    offsets = fit.launch_offsets(kind_launches(delays), 1.0e-9)
    assert offsets["launch_fall_odd_ps"] - offsets["launch_rise_odd_ps"] == pytest.approx(64.4)
    assert offsets["launch_odd_ps"] == pytest.approx(145.26)
    delays = {("rise", "even"): 20.0, ("fall", "even"): 85.0, ("rise", "odd"): 83.0, ("fall", "odd"): 82.0}
    offsets = fit.launch_offsets(kind_launches(delays), 1.0e-9)
    assert offsets["launch_even_ps"] == pytest.approx(52.5)
    assert offsets["launch_rise_even_ps"] == pytest.approx(20.0)
    assert offsets["launch_fall_even_ps"] == pytest.approx(85.0)
    assert offsets["launch_odd_ps"] == pytest.approx(82.5)


def test_launch_offsets_fail_on_a_missing_or_garbled_launch():
    delays = {("rise", "even"): 119.0, ("fall", "even"): 121.0, ("rise", "odd"): 185.5, ("fall", "odd"): 181.5}
    launches = kind_launches(delays)
    with pytest.raises(fit.FitError):
        fit.launch_offsets({("rise", "even"): launches[("rise", "even")]}, 1.0e-9)
    missing = {kind: at for kind, at in launches.items() if kind != ("fall", "odd")}
    with pytest.raises(fit.FitError):
        fit.launch_offsets(missing, 1.0e-9)
    # two kinds swapped lie whole runs from their bit boundaries
    swapped = dict(launches)
    swapped[("rise", "odd")], swapped[("fall", "odd")] = launches[("fall", "odd")], launches[("rise", "odd")]
    with pytest.raises(fit.FitError):
        fit.launch_offsets(swapped, 1.0e-9)
    # a kind more than 2 UI from its boundary belongs to another bit
    far = dict(launches)
    far[("fall", "even")] += 2.2 * UI
    with pytest.raises(fit.FitError):
        fit.launch_offsets(far, 1.0e-9)
    for garbled in (float("nan"), "late", None, np.array([1.0e-9, 2.0e-9])):
        broken = dict(launches)
        broken[("rise", "odd")] = garbled
        with pytest.raises(fit.FitError):
            fit.launch_offsets(broken, 1.0e-9)
    with pytest.raises(fit.FitError):
        fit.launch_offsets(launches, float("nan"))


def test_edge_delay_reads_the_right_edges():
    time = np.arange(0, 2e-9, 0.5e-12)
    start = (np.sin(2 * np.pi * time / PERIOD) > 0).astype(float)
    later = (np.sin(2 * np.pi * (time - 17e-12) / PERIOD) > 0).astype(float)
    assert fit.edge_delay(time, start, later, 0.5) == pytest.approx(17e-12, abs=0.6e-12)
    falling = fit.edge_delay(time, start, later, 0.5, "fall", "rise", PERIOD)
    assert falling == pytest.approx(UI + 17e-12, abs=0.6e-12)


# parameter file

def synthetic_values():
    values = {name: 1.0 for name in fit.SCALARS + fit.FIGURES}
    values.update(
        clock_period_ps=125.0, clock_fall_ps=62.0, launch_even_ps=20.75, launch_odd_ps=82.5,
        launch_rise_even_ps=20.0, launch_fall_even_ps=21.5, launch_rise_odd_ps=84.0, launch_fall_odd_ps=81.0,
        edge_start_ps=-62.5, edge_step_ps=1.0, edge_plateau_mv=200.0, aperture_ps=3.5, slicer_cq_large_ps=13.6,
        slicer_cq_small_ps=18.9, slicer_cq_large_mv=250.0, slicer_cq_small_mv=17.0, replica_delay_ps=16.7,
        flop_setup_ps=0.2, flop_hold_ps=6.7, flop_cq_ps=24.0, divider_delay_ps=13.2, deser_delay_ps=37.0,
        coupling_tau_ns=8.0, vb_per_trip=0.35, vb_tau_ns=37.0, input_tau_ns=8.0, offset_even_mv=1.5,
        offset_odd_mv=-4.0)
    # 200 mV edges through Gaussian filters of 15 ps rising and 11 ps falling, half height at the launch,
    # so a swapped table shows; the four launches differ for the same reason
    axis = np.arange(-62.5, 688.0, 1.0)
    edge = np.vectorize(math.erf)
    for name, width in (("edge_rise_mv", 15.0), ("edge_fall_mv", 11.0)):
        values[name] = 100.0 * (1.0 + edge(axis / (width * math.sqrt(2))))
        values[name][-1] = 200.0
    codes = np.arange(128)
    # even and odd steps differ, so a swapped table shows
    values["delay_even_ps"] = 181.5 + 0.65 * (codes - 64)
    values["delay_odd_ps"] = 182.0 + 0.8 * (codes - 64)
    signed = np.array([-code if code < 32 else code - 32 for code in range(64)], dtype=float)
    # the slicers' tables differ, so a swapped table shows too
    values["trip_even_mv"] = 2.4 * signed + 0.3 * (signed > 0) - 0.2 * (signed < 0)
    values["trip_odd_mv"] = 2.8 * signed + 0.1 * (signed > 0) - 0.4 * (signed < 0)
    # each neighbour's own pulse 60 ps after its mid-ramp
    for index, side in enumerate("abcd"):
        values[f"xtalk_{side}_mv"] = -(index + 2) * np.exp(-((axis - 60.0) / 12.0) ** 2)
    values.update(xtalk_start_ps=-62.5, xtalk_step_ps=1.0, clock_slope_rise_mv_ps=10.5, clock_slope_fall_mv_ps=-9.5,
                  neighbour_phase_ps=-20.0, pad_to_slicer_ps=70.0, **fit.neighbour_seeds())
    # each line's edge launched two and three periods before its table's crossing, unequal so a swap shows
    values.update(delay_periods_even=2.0, delay_periods_odd=3.0)
    return values


def test_parameter_file_round_trip(tmp_path):
    values = synthetic_values()
    path = fit.write_params(tmp_path / "p.txt", "typical", values, "by a test")
    assert path.read_text().splitlines()[0].startswith("# generated by model/fit.py at corner typical")
    params = fit.read_params(path)
    assert params["aperture_ps"] == 3.5
    assert params["delay_odd_ps"][127] == pytest.approx(182.0 + 0.8 * 63)
    assert params["edge_rise_mv"].size == values["edge_rise_mv"].size == 751
    assert params["edge_fall_mv"][-1] == 200.0
    figures = fit.lane_figures(params)
    assert figures["aperture"] == pytest.approx(3.5e-12)
    assert figures["even"][64] == pytest.approx(181.5e-12)


def test_parameter_file_fails_garbled_incomplete_or_foreign(tmp_path):
    good = fit.write_params(tmp_path / "p.txt", "typical", synthetic_values(), "by a test").read_text()
    cases = {
        "garbled": good.replace("aperture_ps 3.5", "aperture_ps three"),
        "missing": "\n".join(line for line in good.splitlines() if not line.startswith("flop_hold_ps")),
        "short table": "\n".join(line for line in good.splitlines() if line != "trip_even_mv 40 19.5"),
        "no odd table": "\n".join(line for line in good.splitlines() if not line.startswith("trip_odd_mv")),
        "foreign": good.replace("# generated by model/fit.py", "# written by hand"),
    }
    assert "trip_even_mv 40 19.5" in good
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(fit.FitError):
            fit.read_params(path)
    with pytest.raises(fit.FitError):
        fit.read_params(tmp_path / "absent.txt")
    values = synthetic_values()
    values["trip_odd_mv"][3] = math.nan
    with pytest.raises(fit.FitError):
        fit.write_params(tmp_path / "nan.txt", "typical", values, "by a test")


# the SV model in both simulators

MODEL = [ROOT / "model/gait_model_file.sv"] + sorted(
    path for path in (ROOT / "model").glob("gait_model_*.sv") if path.name != "gait_model_file.sv")
BENCHES = {"lane": ROOT / "tb/gait_model_tb.sv", "parts": ROOT / "tb/gait_model_parts_tb.sv"}
TOPS = {"lane": "gait_model_tb", "parts": "gait_model_parts_tb"}


@pytest.fixture(scope="module")
def params(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    values = synthetic_values()
    path = fit.write_params(folder / "params.txt", "synthetic", values, "by tests/test_model.py")
    # the neighbours quiet, so each test sees the line alone
    path = with_neighbours(path, folder / "quiet.txt", {})
    return path, fit.read_params(path)


@pytest.fixture(scope="module", params=["icarus", "verilator"])
def simulator(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    tool = "iverilog" if request.param == "icarus" else "verilator"
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")
    builds = {}
    for name, bench in BENCHES.items():
        files = [str(path) for path in MODEL] + [str(bench)]
        if request.param == "icarus":
            output = folder / f"{name}.vvp"
            command = ["iverilog", "-g2012", "-s", TOPS[name], "-o", str(output)] + files
            run = ["vvp", "-n", str(output)]
        else:
            build = folder / name
            command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                       "--top-module", TOPS[name], "--Mdir", str(build), "-o", "bench"] + files
            run = [str(build / "bench")]
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        builds[name] = run
    return request.param, builds


def simulate(simulator, bench, params_path, *plusargs):
    _, builds = simulator
    result = subprocess.run(builds[bench] + [f"+gait_params={params_path}", *plusargs], capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Assertion failed" not in result.stdout + result.stderr
    return result.stdout.splitlines()


def samples(lines):
    found = {"even": [], "odd": []}
    for line in lines:
        if line.startswith("sample "):
            _, kind, time, value = line.split()
            found[kind].append((float(time), float(value)))
    return {kind: np.array(rows) for kind, rows in found.items()}


def clocks(lines):
    rows = [line.split() for line in lines if line.startswith("clock ")]
    return np.array([float(row[1]) for row in rows]), [row[2] for row in rows]


def edge_at(table, name, age):
    """The edge's response at age after its launch, through the coupling's high pass."""
    tau = table["coupling_tau_ns"] * 1e3
    edge = table[name]
    axis = table["edge_start_ps"] + table["edge_step_ps"] * np.arange(edge.size)
    decay = math.exp(-table["edge_step_ps"] / tau)
    droop = np.zeros(edge.size)
    for i in range(1, edge.size):
        droop[i] = decay * droop[i - 1] + (1 - decay) * (edge[i - 1] + edge[i]) / 2
    passed = edge - droop
    age = np.asarray(age, dtype=float)
    tail = passed[-1] * np.exp(-np.clip(age - axis[-1], 0, None) / tau)
    return np.where(age < axis[0], 0.0, np.where(age >= axis[-1], tail, np.interp(age, axis, passed)))


def quiet_line(table, time):
    return -table["edge_plateau_mv"] / 2 * np.exp(-time / (table["coupling_tau_ns"] * 1e3))


def code_at(table, name, target):
    """Code whose sampling instant falls nearest target, in ps after a rising clock crossing, modulo the period."""
    period = table["clock_period_ps"]
    crossing = 0.0 if name == "even" else table["clock_fall_ps"]
    instant = crossing + table[f"delay_{name}_ps"] + table["aperture_ps"]
    error = (instant - target + period / 2) % period - period / 2
    return int(np.argmin(np.abs(error)))


def test_single_one_rises_and_falls_on_the_edge_responses(simulator, params):
    path, table = params
    quiet = simulate(simulator, "lane", path, "+mode=pulse", "+one=0", "+cycles=40")
    single = simulate(simulator, "lane", path, "+mode=pulse", "+one=12", "+cycles=40")
    edges, pairs = clocks(single)
    launched = [edge for edge, pair in zip(edges, pairs) if pair == "01"]
    assert len(launched) == 1
    # the one's rise leaves at the even launch and its fall at the odd launch after it
    boundary = launched[0] + table["clock_period_ps"]
    rise = boundary + table["launch_rise_even_ps"]
    fall = boundary + table["launch_fall_odd_ps"]
    base, one = samples(quiet), samples(single)
    peak = 0.0
    for kind in ("even", "odd"):
        assert np.array_equal(base[kind][:, 0], one[kind][:, 0])
        time = one[kind][:, 0]
        difference = one[kind][:, 1] - base[kind][:, 1]
        expected = edge_at(table, "edge_rise_mv", time - rise) - edge_at(table, "edge_fall_mv", time - fall)
        assert difference == pytest.approx(expected, abs=1e-3)
        peak = max(peak, difference.max())
    # the even sample at code 64 lies 40 ps after the rise and 21 ps before the fall, with about 1 mV
    # of droop by then
    undrooped = 100.0 * (math.erf(40 / (15 * math.sqrt(2))) - math.erf(-21 / (11 * math.sqrt(2))))
    assert undrooped - 1.5 < peak < undrooped - 0.5


def test_a_constant_line_has_no_ripple(simulator, params):
    path, table = params
    found = samples(simulate(simulator, "lane", path, "+mode=pulse", "+one=0", "+cycles=200"))
    for kind in ("even", "odd"):
        time, value = found[kind][:, 0], found[kind][:, 1]
        assert time.size > 700
        assert value == pytest.approx(quiet_line(table, time), abs=0.05)


def test_1010_settles_to_the_constant_line_s_mean(simulator, params):
    path, table = params
    # 8'haa: every even bit falls at its launch and every odd one rises, and each is sampled at its centre
    period = table["clock_period_ps"]
    rise, fall = table["launch_rise_odd_ps"], table["launch_fall_even_ps"]
    codes = {"even": code_at(table, "even", (fall + rise) / 2), "odd": code_at(table, "odd", (rise + fall + period) / 2)}
    found = samples(simulate(simulator, "lane", path, "+mode=toggle", "+cycles=160",
                             f"+code_even={codes['even']}", f"+code_odd={codes['odd']}"))
    tau = table["coupling_tau_ns"] * 1e3
    late = {kind: found[kind][found[kind][:, 0] > 5 * tau, 1] for kind in ("even", "odd")}
    assert late["even"].size > 200 and late["odd"].size > 200
    assert np.mean(late["odd"]) > 0.4 * table["edge_plateau_mv"]
    assert np.mean(late["even"]) < -0.4 * table["edge_plateau_mv"]
    assert (np.mean(late["even"]) + np.mean(late["odd"])) / 2 == pytest.approx(0.0, abs=0.5)


def test_a_later_rise_moves_the_crossing_not_the_plateau(simulator, params, tmp_path):
    path, table = params
    later = tmp_path / "later.txt"
    text = path.read_text()
    line = f"launch_rise_odd_ps {table['launch_rise_odd_ps']:.6g}\n"
    assert line in text
    later.write_text(text.replace(line, f"launch_rise_odd_ps {table['launch_rise_odd_ps'] + 10:.6g}\n"))
    # the step's first one is an odd bit; the phase sweep moves its rise across the first odd sample after it
    phases = np.arange(16.0, 62.0, 3.0)
    crossings, plateaus = [], []
    for parameters in (path, later):
        heights = []
        for phase in phases:
            lines = simulate(simulator, "lane", parameters, "+mode=step", "+one=12", "+cycles=40",
                             f"+gait_phase_ps={phase}")
            edges, pairs = clocks(lines)
            launch = next(edge for edge, pair in zip(edges, pairs) if pair == "10") + table["clock_period_ps"]
            odd = samples(lines)["odd"]
            first = odd[(odd[:, 0] > launch) & (odd[:, 0] < launch + table["clock_period_ps"])]
            assert first.shape[0] == 1
            heights.append(first[0, 1] - quiet_line(table, first[0, 0]))
            if phase == phases[0]:
                plateaus.append(odd[odd[:, 0] > launch + 2000.0])
        # heights fall as the phase delays the rise
        heights = np.array(heights)
        assert np.all(np.diff(heights) < 0)
        crossings.append(np.interp(table["edge_plateau_mv"] / 2, heights[::-1], phases[::-1]))
    # at code 64 the first odd sample lies 38.5 ps after the rise's launch
    assert crossings[0] == pytest.approx(38.5, abs=0.2)
    assert crossings[0] - crossings[1] == pytest.approx(10.0, abs=0.2)
    assert np.array_equal(plateaus[0][:, 0], plateaus[1][:, 0]) and plateaus[0].shape[0] > 20
    assert plateaus[1][:, 1] == pytest.approx(plateaus[0][:, 1], abs=0.5)


def test_code_step_moves_the_sampling_instant_by_the_table_step(simulator, params):
    path, table = params
    instants = {}
    for code in (40, 41):
        lines = simulate(simulator, "lane", path, "+mode=pulse", f"+code_even={code}", f"+code_odd={code}",
                         "+cycles=12")
        edges, _ = clocks(lines)
        found = samples(lines)
        instants[code] = found
        first = edges[0]
        even = (found["even"][:, 0] - first - table["aperture_ps"] - table["delay_even_ps"][code]) / PERIOD * 1e-12
        odd = (found["odd"][:, 0] - first - table["clock_fall_ps"] - table["aperture_ps"]
               - table["delay_odd_ps"][code]) / PERIOD * 1e-12
        assert even == pytest.approx(np.rint(even), abs=1e-4)
        assert odd == pytest.approx(np.rint(odd), abs=1e-4)
    count = min(len(instants[40]["even"]), len(instants[41]["even"]))
    step = instants[41]["even"][:count, 0] - instants[40]["even"][:count, 0]
    assert step == pytest.approx(0.65, abs=1e-3)
    count = min(len(instants[40]["odd"]), len(instants[41]["odd"]))
    step = instants[41]["odd"][:count, 0] - instants[40]["odd"][:count, 0]
    assert step == pytest.approx(0.8, abs=1e-3)


def test_prbs_passes_the_lane_bit_for_bit(simulator, params):
    path, _ = params
    lines = simulate(simulator, "lane", path, "+mode=prbs", "+cycles=80")
    sent = []
    for line in lines:
        if line.startswith("sent "):
            sent += [int(bit) for bit in reversed(line.split()[2])]
    received = []
    for line in lines:
        if line.startswith("word "):
            _, _, even, odd = line.split()
            for k in range(4):
                received += [int(even[3 - k]), int(odd[3 - k])]
    received = received[16:]
    assert len(received) > 400
    best = min(sum(r != s for r, s in zip(received, sent[offset:])) for offset in range(0, 200, 2))
    assert best == 0


def test_idle_settles_to_the_bias_and_prbs_starts_off_it(simulator, params):
    path, table = params
    lines = simulate(simulator, "lane", path, "+mode=prbs", "+idle=100", "+cycles=200")
    even = samples(lines)["even"]
    # zeros sit half the plateau below the bias until the coupling network takes it back
    offset = table["edge_plateau_mv"] / 2

    def mean(start_ns, stop_ns):
        window = (even[:, 0] > start_ns * 1e3) & (even[:, 0] < stop_ns * 1e3)
        return np.mean(even[window, 1])

    assert mean(3, 4) < -0.5 * offset
    assert abs(mean(45, 50)) < 0.02 * offset
    # PRBS7 starts at 50 ns, the idle's charge above the bias; the windows hold one whole period
    # of the even bits, 254 UI
    assert mean(52, 67.875) > 0.3 * offset
    assert abs(mean(84, 99.875)) < 0.1 * offset


def test_trim_moves_each_trip_point_by_its_own_step(simulator, params):
    path, table = params
    lines = simulate(simulator, "parts", path, "+mode=trip")
    trips = {"even": {}, "odd": {}}
    for line in lines:
        if line.startswith("trip "):
            _, name, code, value = line.split()
            trips[name][int(code)] = float(value)
    for name in ("even", "odd"):
        assert sorted(trips[name]) == list(range(64))
        for code in range(64):
            # the slicer's own offset adds to every trip point, with its sign
            assert trips[name][code] == pytest.approx(table[f"trip_{name}_mv"][code] + table[f"offset_{name}_mv"], abs=1e-3)
    assert trips["even"][33] - trips["even"][32] == pytest.approx(2.7, abs=0.02)
    assert trips["even"][1] - trips["even"][0] == pytest.approx(-2.6, abs=0.02)
    assert trips["odd"][33] - trips["odd"][32] == pytest.approx(2.9, abs=0.02)
    assert trips["odd"][1] - trips["odd"][0] == pytest.approx(-3.2, abs=0.02)


@pytest.mark.parametrize("side", ["even", "odd"])
def test_vb_settling_after_a_full_scale_trim(simulator, params, side):
    path, table = params
    lines = simulate(simulator, "parts", path, "+mode=bias", f"+side={side}")
    rows = np.array([[float(value) for value in line.split()[1:]] for line in lines if line.startswith("lag ")])
    step_edge = 10.0 + 8 * 125.0
    trip = table[f"trip_{side}_mv"]
    target = table["vb_per_trip"] * (trip[63] - trip[0])
    tau_vb, tau_in = table["vb_tau_ns"] * 1e3, table["input_tau_ns"] * 1e3
    age = np.clip(rows[:, 0] - 125.0 - step_edge, 0, None)
    expected = -target * tau_in / (tau_vb - tau_in) * (np.exp(-age / tau_vb) - np.exp(-age / tau_in))
    assert rows[:, 1] == pytest.approx(expected, abs=1e-3)
    assert rows[:, 1].min() < -0.1 * target


def test_retime_window_takes_a_late_decision_wrong(simulator, params):
    path, _ = params
    lines = simulate(simulator, "parts", path, "+mode=flop")
    captured = {float(line.split()[1]): line.split()[2] for line in lines if line.startswith("flop ")}
    assert len(captured) == 24
    for offset, value in captured.items():
        # d rises at offset from the clock; the window is 5 ps each side
        if offset < -5:
            assert value == "1"
        elif offset < 0:
            assert value == "0"
        elif offset < 5:
            assert value == "1"
        else:
            assert value == "0"


# the committed fits

def centred_codes(table):
    """Codes whose sampling instants fall nearest the centre of a bit of their own parity."""
    half = UI * 1e12 / 2
    return {name: code_at(table, name, table[f"launch_{name}_ps"] + half) for name in ("even", "odd")}


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_committed_parameter_files_are_whole(corner):
    path = ROOT / "model" / f"params_{corner}.txt"
    assert path.read_text().splitlines()[0].startswith(f"# generated by model/fit.py at corner {corner}, ")
    table = fit.read_params(path)
    assert table["delay_even_ps"].size == 128
    assert table["trip_even_mv"].size == 64 and table["trip_odd_mv"].size == 64
    assert np.all(np.diff(table["delay_even_ps"]) > 0) and np.all(np.diff(table["delay_odd_ps"]) > 0)
    for side in "abcd":
        assert table[f"xtalk_{side}_mv"].size == 751


def test_typical_fit_passes_prbs_at_its_centred_codes(simulator):
    table = fit.read_params(ROOT / "model/params_typical.txt")
    codes = centred_codes(table)
    lines = simulate(simulator, "lane", ROOT / "model/params_typical.txt", "+mode=prbs", "+cycles=120",
                     f"+code_even={codes['even']}", f"+code_odd={codes['odd']}")
    sent = []
    received = []
    for line in lines:
        if line.startswith("sent "):
            sent += [int(bit) for bit in reversed(line.split()[2])]
        elif line.startswith("word "):
            _, _, even, odd = line.split()
            for k in range(4):
                received += [int(even[3 - k]), int(odd[3 - k])]
    received = received[16:]
    assert len(received) > 800
    assert min(sum(r != s for r, s in zip(received, sent[offset:])) for offset in range(0, 200, 2)) == 0


# neighbours

SEEDS = {"a": 0x5A, "b": 0x1C3, "c": 0x0F1, "d": 0x133}
CROSSTALK_AXIS = np.arange(-62.5, 688.0, 1.0)


def with_neighbours(path, target, tables, phase=17.0, slopes=(5.0, -4.0), start=-62.5):
    """The parameter file at path with the given crosstalk tables, zero where none is given."""
    replaced = {"xtalk_start_ps", "xtalk_step_ps", "neighbour_phase_ps", "clock_slope_rise_mv_ps",
                "clock_slope_fall_mv_ps"}
    replaced |= {f"neighbour_seed_{name}" for name in SEEDS}
    replaced |= {f"xtalk_{name}_mv{end}" for name in SEEDS for end in ("", "_count")}
    kept = [line for line in path.read_text().splitlines() if not line.split() or line.split()[0] not in replaced]
    lines = kept + [f"xtalk_start_ps {start}", "xtalk_step_ps 1", f"neighbour_phase_ps {phase}",
                    f"clock_slope_rise_mv_ps {slopes[0]}", f"clock_slope_fall_mv_ps {slopes[1]}"]
    for name, seed in SEEDS.items():
        lines.append(f"neighbour_seed_{name} {seed}")
        table = tables.get(name, np.zeros(CROSSTALK_AXIS.size))
        lines.append(f"xtalk_{name}_mv_count {table.size}")
        lines += [f"xtalk_{name}_mv {index} {value:.6f}" for index, value in enumerate(table)]
    target.write_text("\n".join(lines) + "\n")
    return target


def crosstalk_at(table, seed, grid, shift, time, axis=CROSSTALK_AXIS):
    """A neighbour's crosstalk at each instant, its n-th transition at grid + n UI carrying pattern bit n + shift."""
    ui = UI * 1e12
    pattern = spice.prbs(9, (9, 5), seed, 511)
    total = np.zeros(np.size(time))
    for index, instant in enumerate(np.atleast_1d(time)):
        first = math.floor((instant - grid - axis[-1]) / ui)
        last = math.ceil((instant - grid - axis[0]) / ui)
        for n in range(first, last + 1):
            was, now = pattern[(n - 1 + shift) % 511], pattern[(n + shift) % 511]
            if was != now:
                age = instant - grid - n * ui
                if axis[0] <= age < axis[-1]:
                    total[index] += (1 if now else -1) * np.interp(age, axis, table)
    return total


# the model keeps the sum's line in cells of half a table step where the table's start and the UI
# fall on them, and sums each instant's terms where they do not (start -62.3 ps); the 280-cycle
# run passes the neighbours' 511-UI period
@pytest.mark.parametrize("shift, start, cycles", [(0, -62.5, 60), (5, -62.5, 280), (5, -62.3, 60)])
def test_data_neighbours_add_their_step_responses_at_both_slicers(simulator, params, tmp_path, shift, start, cycles):
    path, table = params
    axis = CROSSTALK_AXIS - CROSSTALK_AXIS[0] + start
    # unequal shapes of both signs on a and b, so a swapped or misplaced table shows
    tables = {"a": 20.0 * np.exp(-((axis - 40.0) / 15.0) ** 2),
              "b": -8.0 * np.exp(-((axis - 110.0) / 30.0) ** 2)}
    quiet = with_neighbours(path, tmp_path / "quiet.txt", {}, start=start)
    coupled = with_neighbours(path, tmp_path / "coupled.txt", tables, start=start)
    base = simulate(simulator, "lane", quiet, "+mode=pulse", "+one=0", f"+cycles={cycles}")
    lines = simulate(simulator, "lane", coupled, "+mode=pulse", "+one=0", f"+cycles={cycles}",
                     f"+gait_neighbour_bit={shift}")
    edges, _ = clocks(lines)
    grid = edges[0] + table["clock_period_ps"] + 17.0
    before, after = samples(base), samples(lines)
    for kind in ("even", "odd"):
        assert np.array_equal(before[kind][:, 0], after[kind][:, 0]) and before[kind].shape[0] > 40
        time = after[kind][:, 0]
        expected = (crosstalk_at(tables["a"], SEEDS["a"], grid, shift, time, axis)
                    + crosstalk_at(tables["b"], SEEDS["b"], grid, shift, time, axis))
        assert np.abs(expected).max() > 10.0
        assert after[kind][:, 1] - before[kind][:, 1] == pytest.approx(expected, abs=1e-3)


def test_clock_neighbours_move_each_edge_by_the_crossing_that_launched_it(simulator, params, tmp_path):
    path, table = params
    tables = {"c": 12.0 * np.exp(-((CROSSTALK_AXIS - 30.0) / 20.0) ** 2),
              "d": -5.0 * np.exp(-((CROSSTALK_AXIS - 80.0) / 25.0) ** 2)}
    slopes = {"even": 5.0, "odd": -4.0}
    coupled = with_neighbours(path, tmp_path / "clock.txt", tables, slopes=(slopes["even"], slopes["odd"]))
    lines = simulate(simulator, "lane", coupled, "+mode=pulse", "+one=0", "+cycles=60")
    edges, _ = clocks(lines)
    period = table["clock_period_ps"]
    grid = edges[0] + period + 17.0
    found = samples(lines)
    moved, apart = 0.0, 0.0
    for kind in ("even", "odd"):
        crossing = 0.0 if kind == "even" else table["clock_fall_ps"]
        nominal = crossing + table[f"delay_{kind}_ps"][64] + table["aperture_ps"]
        periods = table[f"delay_periods_{kind}"]
        assert periods == (2 if kind == "even" else 3)
        # every edge after the first carries the move of the crossing that launched it, periods earlier
        for instant in found[kind][1:, 0]:
            start = edges[np.argmin(np.abs(instant - nominal - edges))] + crossing
            launched = start - periods * period
            x = sum(crosstalk_at(tables[name], SEEDS[name], grid, 0, [launched])[0] for name in "cd")
            assert instant - start - (nominal - crossing) == pytest.approx(-x / slopes[kind], abs=1e-3)
            moved = max(moved, abs(x / slopes[kind]))
            own = sum(crosstalk_at(tables[name], SEEDS[name], grid, 0, [start])[0] for name in "cd")
            apart = max(apart, abs((x - own) / slopes[kind]))
    assert moved > 1.0
    # the move of the table's own crossing would miss by more than 1 ps on some edges
    assert apart > 1.0


def test_clock_path_takes_whole_periods_from_the_file(simulator, params, tmp_path):
    path, _ = params
    text = path.read_text().splitlines()
    for name, value in (("delay_periods_even", "-1"), ("delay_periods_odd", "2.5"), ("delay_periods_odd", "9")):
        wrong = tmp_path / f"{name}_{value}.txt"
        wrong.write_text("\n".join(f"{name} {value}" if line.startswith(f"{name} ") else line for line in text) + "\n")
        fails(simulator, wrong)
    for name in ("delay_periods_even", "delay_periods_odd"):
        missing = tmp_path / f"no_{name}.txt"
        missing.write_text("\n".join(line for line in text if not line.startswith(f"{name} ")) + "\n")
        fails(simulator, missing)


def fails(simulator, params_path):
    _, builds = simulator
    result = subprocess.run(builds["lane"] + [f"+gait_params={params_path}", "+mode=pulse", "+cycles=4"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode != 0 or "FATAL" in output.upper() or "Assertion failed" in output
