import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import slicer_trim  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402


# the search

def test_trim_code_follows_the_calibration_logic():
    assert [slicer_trim.trim_code(level) for level in (32, 35, 63, 31, 2, 1, 0)] == [32, 35, 63, 1, 30, 31, 31]
    with pytest.raises(BenchError):
        slicer_trim.trim_code(64)
    assert all(slicer_trim.at_end(level) for level in (63, 1, 0))
    assert not any(slicer_trim.at_end(level) for level in (2, 62))


def slicers(offsets, step=3e-3):
    """Decisions of slicers whose trip point is offset plus one step a level above 32."""
    def decide(levels, shifts):
        ones = {}
        for name in slicer_trim.SLICERS:
            trip = offsets[name] + step * (levels[name] - 32)
            ones[name] = slicer_trim.SAMPLES if shifts[name] > trip else 0
        return ones
    return decide


def test_search_finds_the_last_level_below_the_input_in_both_orders():
    # 7 mV: 3 mV steps below 32 reach -9 mV at level 29; -5 mV: level 33 trips at -2 mV
    assert slicer_trim.search(slicers({"even": 7e-3, "odd": -5e-3})) == {"even": 29, "odd": 33}
    assert slicer_trim.search(slicers({"even": -5e-3, "odd": 7e-3})) == {"even": 33, "odd": 29}


def test_search_ends_at_the_range_for_an_offset_beyond_it():
    levels = slicer_trim.search(slicers({"even": 200e-3, "odd": -200e-3}))
    assert levels["even"] == 0 and levels["odd"] == 63
    assert slicer_trim.at_end(levels["even"]) and slicer_trim.at_end(levels["odd"])


def test_bisection_reads_each_offset_with_its_sign():
    step = 2 * slicer_trim.OFFSET_SPAN_V / 2 ** slicer_trim.OFFSET_STEPS
    found = slicer_trim.bisect_offset(slicers({"even": 1.3e-3, "odd": -2.2e-3}), {"even": 32, "odd": 32})
    assert found["even"] == pytest.approx(1.3e-3, abs=step / 2)
    assert found["odd"] == pytest.approx(-2.2e-3, abs=step / 2)
    found = slicer_trim.bisect_offset(slicers({"even": -2.2e-3, "odd": 1.3e-3}), {"even": 32, "odd": 32})
    assert found["even"] == pytest.approx(-2.2e-3, abs=step / 2)
    assert found["odd"] == pytest.approx(1.3e-3, abs=step / 2)


def test_bisection_stops_at_the_edge_of_its_span():
    found = slicer_trim.bisect_offset(slicers({"even": 30e-3, "odd": -30e-3}), {"even": 32, "odd": 32})
    assert found["even"] > 0.95 * slicer_trim.OFFSET_SPAN_V and found["odd"] < -0.95 * slicer_trim.OFFSET_SPAN_V


# threshold at a trained trim

def test_trim_level_inverts_the_calibration_map():
    for code in range(1, 64):
        assert slicer_trim.trim_code(slicer_trim.trim_level(code)) == code
    assert slicer_trim.trim_level(35) == 35 and slicer_trim.trim_level(1) == 31 and slicer_trim.trim_level(31) == 1
    for code in (0, 64, -1, 2.0, "35"):
        with pytest.raises(BenchError):
            slicer_trim.trim_level(code)


THRESHOLD_SPAN = 48e-3
THRESHOLD_STEPS = 9
THRESHOLD_STEP = 2 * THRESHOLD_SPAN / 2 ** THRESHOLD_STEPS


def test_trip_points_read_each_trip_with_its_size_and_sign_in_both_orders():
    # 3 mV a level: even at code 35 is 5.3 + 9 mV, odd at code 2 (level 30) is -2.1 - 6 mV
    for even, odd in ((5.3e-3, -2.1e-3), (-2.1e-3, 5.3e-3)):
        levels = {"even": slicer_trim.trim_level(35), "odd": slicer_trim.trim_level(2)}
        found = slicer_trim.trip_points(slicers({"even": even, "odd": odd}), levels, THRESHOLD_SPAN, THRESHOLD_STEPS)
        assert found["even"] == pytest.approx(even + 9e-3, abs=THRESHOLD_STEP / 2)
        assert found["odd"] == pytest.approx(odd - 6e-3, abs=THRESHOLD_STEP / 2)


def test_trip_points_fail_when_the_span_does_not_bracket_the_trip():
    levels = {"even": 32, "odd": 32}
    for offsets in ({"even": 60e-3, "odd": 0.0}, {"even": 0.0, "odd": -60e-3}):
        with pytest.raises(BenchError, match="not within"):
            slicer_trim.trip_points(slicers(offsets), levels, THRESHOLD_SPAN, THRESHOLD_STEPS)
    for stuck in (0, slicer_trim.SAMPLES):
        with pytest.raises(BenchError, match="not within"):
            slicer_trim.trip_points(lambda trial, shifts: {"even": stuck, "odd": stuck}, levels, THRESHOLD_SPAN,
                                    THRESHOLD_STEPS)


def test_trip_points_fail_on_a_garbled_answer():
    levels = {"even": 32, "odd": 32}
    for answer in (None, {"even": 2}, {"even": 2, "odd": 3}, {"even": 2, "odd": -1}, {"even": 2, "odd": "2"},
                   {"even": 1.5, "odd": 2}, {"even": True, "odd": 2}):
        with pytest.raises(BenchError):
            slicer_trim.trip_points(lambda trial, shifts: answer, levels, THRESHOLD_SPAN, THRESHOLD_STEPS)
    # a garbled answer in the middle of the bisection fails as well
    calls = []
    known = slicers({"even": 1e-3, "odd": -1e-3})

    def late(trial, shifts):
        calls.append(shifts)
        return known(trial, shifts) if len(calls) < 5 else {"even": 2}

    with pytest.raises(BenchError, match="garbled"):
        slicer_trim.trip_points(late, levels, THRESHOLD_SPAN, THRESHOLD_STEPS)
    assert len(calls) == 5


# reading a trial

LOG = """even_0              =  7.000014e-01
even_1              =  6.990000e-01
odd_0               =  1.200000e-03
odd_1               =  6.999000e-01
trial_done
"""


def test_decisions_are_counted_from_the_log():
    assert slicer_trim.read_decisions(LOG, 0.7) == {"even": 2, "odd": 1}


def test_a_missing_garbled_or_unresolved_decision_fails():
    with pytest.raises(BenchError):
        slicer_trim.read_decisions(LOG.replace("odd_1 ", "odd_7 "), 0.7)
    with pytest.raises(BenchError):
        slicer_trim.read_decisions(LOG.replace("6.990000e-01", "6.99e-01e-3"), 0.7)
    with pytest.raises(BenchError):
        slicer_trim.read_decisions(LOG.replace("6.990000e-01", "nan"), 0.7)
    with pytest.raises(BenchError):
        slicer_trim.read_decisions(LOG.replace("1.200000e-03", "3.500000e-01"), 0.7)
    with pytest.raises(BenchError):
        slicer_trim.read_decisions("", 0.7)


def test_trial_deck_sets_codes_and_shift_and_reads_the_last_cycles():
    env = {"vdd": 0.7, "header": Path("header.spice"), "netlist": Path("cells.spice")}
    deck = slicer_trim.trial_deck(env, Path("mismatch.spice"), {"even": 35, "odd": 29}, {"even": 2e-3, "odd": -1e-3},
                                  "t", 3e-12)
    lines = deck.splitlines()

    def level(name):
        return float(next(line for line in lines if line.startswith(name + " ")).split()[-1])

    # level 35 is t5 with magnitude 3; level 29 is t5 low with magnitude 3
    assert [level(f"Vtrim_even{bit}") for bit in range(6)] == [0.7, 0.7, 0.0, 0.0, 0.0, 0.7]
    assert [level(f"Vtrim_odd{bit}") for bit in range(6)] == [0.7, 0.7, 0.0, 0.0, 0.0, 0.0]
    # the reference sits the shift below vb
    assert next(line for line in lines if line.startswith("Vshift_even")).split()[1:3] == ["vb", "ref_even"]
    assert level("Vshift_even") == pytest.approx(2e-3) and level("Vshift_odd") == pytest.approx(-1e-3)
    tran = next(line for line in lines if line.startswith(".tran")).split()
    assert float(tran[-1]) == pytest.approx(3e-12) and float(tran[2]) == pytest.approx(slicer_trim.STOP)
    reads = [line for line in lines if line.startswith("meas tran")]
    assert len(reads) == 2 * slicer_trim.SAMPLES
    for line in reads:
        slicer = line.split()[2].split("_")[0]
        at = float(line.split("at=")[1])
        last_edge = slicer_trim.CLOCK_START[slicer] + (slicer_trim.CYCLES - 1) * slicer_trim.PERIOD
        assert last_edge - slicer_trim.PERIOD < at < slicer_trim.STOP
        assert at > slicer_trim.CLOCK_START[slicer] + (slicer_trim.CYCLES - slicer_trim.SAMPLES) * slicer_trim.PERIOD


# running a trial

STALL = ("doAnalyses: TRAN:  Timestep too small; time = 1.075e-10, timestep = 3.75e-24: trouble with node \"vb\"\n"
         "run simulation(s) aborted\nError: measure  even_0  find(AT) : out of interval\ntrial_done\n")


def fake_ngspice(monkeypatch, logs):
    """run_step stand-in that answers each run with the next log and keeps the decks it was given."""
    decks = []

    def run_step(name, command, cwd, minutes):
        decks.append((Path(cwd) / command[-1]).read_text())
        code, text = logs.pop(0)
        return subprocess.CompletedProcess(command, code, text, "")

    monkeypatch.setattr(spice, "run_step", run_step)
    return decks


def trial(tmp_path, corner="typical"):
    env = {"vdd": 0.7, "header": Path("header.spice"), "netlist": Path("cells.spice"), "corner": corner}
    return slicer_trim.run_trial(env, tmp_path, Path("mismatch.spice"), {"even": 32, "odd": 32},
                                 {"even": 0.0, "odd": 0.0}, "t")


def ceiling(deck):
    return float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[-1])


def test_a_trial_reads_its_decisions_in_one_run(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [(0, LOG)])
    assert trial(tmp_path) == ({"even": 2, "odd": 1}, 1)
    assert [ceiling(deck) for deck in decks] == [pytest.approx(3e-12)]


def test_a_stalled_trial_is_run_again_at_1_ps(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [(1, STALL), (0, LOG)])
    assert trial(tmp_path) == ({"even": 2, "odd": 1}, 2)
    assert [ceiling(deck) for deck in decks] == [pytest.approx(3e-12), pytest.approx(1e-12)]
    assert (tmp_path / "t_stalled.log").read_text() == STALL


def test_fast_starts_at_2_ps_and_an_unnamed_corner_runs_at_1_ps_alone(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [(0, LOG)])
    trial(tmp_path, "fast")
    assert [ceiling(deck) for deck in decks] == [pytest.approx(2e-12)]
    decks = fake_ngspice(monkeypatch, [(0, LOG)])
    trial(tmp_path, "hot")
    assert [ceiling(deck) for deck in decks] == [pytest.approx(1e-12)]
    fake_ngspice(monkeypatch, [(1, STALL), (0, LOG)])
    with pytest.raises(BenchError):
        trial(tmp_path, "hot")


def test_a_trial_takes_a_singular_start_only_when_stepping_resolves_it(tmp_path, monkeypatch):
    start = "Warning: singular matrix:  check node xeven.xm\n"
    fake_ngspice(monkeypatch, [(0, start + "Note: Dynamic gmin stepping completed\n" + LOG)])
    assert trial(tmp_path) == ({"even": 2, "odd": 1}, 1)
    fake_ngspice(monkeypatch, [(0, start + LOG)])
    with pytest.raises(BenchError):
        trial(tmp_path)


NO_OPERATING_POINT = ("Error: The operating point could not be simulated successfully.\n"
                      "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"vb\"\n"
                      "run simulation(s) aborted\ntrial_done\n")


def test_a_trial_without_an_operating_point_is_run_again_with_the_shunt(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [(1, NO_OPERATING_POINT), (0, LOG)])
    assert trial(tmp_path) == ({"even": 2, "odd": 1}, 1)
    assert [spice.OPERATING_POINT_SHUNT in deck for deck in decks] == [False, True]
    assert [ceiling(deck) for deck in decks] == [pytest.approx(3e-12)] * 2
    assert (tmp_path / "t_no_operating_point.log").read_text() == NO_OPERATING_POINT


def test_a_trial_without_an_operating_point_even_with_the_shunt_fails_at_an_unnamed_corner(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [(1, NO_OPERATING_POINT), (1, NO_OPERATING_POINT)])
    with pytest.raises(BenchError):
        trial(tmp_path, "hot")


def test_seeds_on_the_command_line_are_distinct_seeds_of_the_loop():
    assert slicer_trim.seeds_from([]) == slicer_trim.SEEDS
    assert slicer_trim.seeds_from(["12", "1"]) == (12, 1)
    for arguments in (["0"], ["21"], ["1", "1"], ["one"], ["1.5"]):
        with pytest.raises(BenchError):
            slicer_trim.seeds_from(arguments)


def test_the_trial_deck_uses_the_netlist_rx_bias():
    env = {"vdd": 0.7, "header": Path("header.spice"), "netlist": Path("cells.spice")}
    deck = slicer_trim.trial_deck(env, Path("mismatch.spice"), {"even": 32, "odd": 32}, {"even": 0.0, "odd": 0.0},
                                  "t", 3e-12)
    assert "Xbias vb vdd 0 rx_bias" in deck.splitlines()


def test_a_trial_that_stalls_at_1_ps_or_fails_otherwise_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [(1, STALL), (1, STALL)])
    with pytest.raises(BenchError):
        trial(tmp_path)
    fake_ngspice(monkeypatch, [(1, "Error: no such vector\n" + LOG)])
    with pytest.raises(BenchError):
        trial(tmp_path)
    fake_ngspice(monkeypatch, [(0, LOG.replace("trial_done", ""))])
    with pytest.raises(BenchError):
        trial(tmp_path)
    fake_ngspice(monkeypatch, [(0, "Error: no such vector\n" + LOG)])
    with pytest.raises(BenchError):
        trial(tmp_path)
    fake_ngspice(monkeypatch, [(0, LOG.replace("even_1 ", "even_3 "))])
    with pytest.raises(BenchError):
        trial(tmp_path)
