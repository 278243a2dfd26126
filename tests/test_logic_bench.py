import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402


@pytest.fixture
def lane(tmp_path):
    # delay tables of 1 ps a code from 10 ps, trip points of 2 mV a code
    lines = ["clock_fall_ps 62.5"]
    lines += [f"delay_even_ps {c} {10.0 + c}" for c in range(128)]
    lines += [f"delay_odd_ps {c} {10.0 + c}" for c in range(128)]
    lines += [f"trip_mv {t} {2.0 * (t - 32) if t >= 32 else -2.0 * t}" for t in range(64)]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return logic_bench.Lane(path)


def result(values, lines=()):
    return {"values": dict(values), "lines": [list(map(str, w)) for w in lines], "crashed": False, "log": "test"}


def pair_trace(low, high, first=0, last=127):
    # clean from low to high, failing on the codes either side
    return [("pair", c, c, 0 if low <= c <= high else 160, 0 if low <= c <= high else 160)
            for c in range(first, last + 1)]


def test_read_result_missing_and_garbled(tmp_path):
    assert logic_bench.read_result(tmp_path / "none.txt") == (None, [])
    path = tmp_path / "garbled.txt"
    path.write_text("code_even sixty\nstatus 8\n")
    values, _ = logic_bench.read_result(path)
    assert values["status"] == 8.0
    assert values["code_even"] == "sixty"


def test_trace_window_known_answer():
    r = result({}, pair_trace(11, 59, 8, 62))
    assert logic_bench.trace_window(r, "even", 35) == (11, 59)
    assert logic_bench.trace_window(r, "odd", 35) == (11, 59)
    assert logic_bench.trace_window(r, "even", 10) is None


def test_trace_window_needs_both_failing_sides():
    r = result({}, pair_trace(11, 62, 8, 62))
    assert logic_bench.trace_window(r, "even", 35) is None


def staggered_run(flags=None, delays=None, markers=None, lanes=16, **values):
    # a link whose last lane is two words behind the first, markers over two core edges
    flags = flags or {}
    delays = delays or [round(n * 10 / 15) for n in range(16)]
    markers = markers or [694 + (d + 1) // 5 for d in delays]
    lines = [("fifo", n, delays[n], markers[n], *flags.get(n, (0, 0))) for n in range(lanes)]
    base = {"link_up": 1, "words": 32, "misaligned": 0, "lanes_wrong": 0,
            "fifo_flags": len(flags), "marker_spread": max(markers) - min(markers)}
    base.update(values)
    return result(base, lines)


def test_staggered_checks_pass_on_a_clean_run():
    checks = logic_bench.staggered_checks(staggered_run())
    assert all(ok for ok, _ in checks), checks


@pytest.mark.parametrize("run", [
    staggered_run(flags={3: (1, 0)}),
    staggered_run(flags={15: (0, 1)}),
    staggered_run(flags={3: (1, 0)}, fifo_flags=0),
    staggered_run(lanes=15),
    staggered_run(markers=[694] * 15 + [-1]),
    staggered_run(delays=[0] * 16, markers=[694] * 16),
    staggered_run(misaligned=2),
    staggered_run(link_up=0),
])
def test_staggered_checks_catch(run):
    assert not all(ok for ok, _ in logic_bench.staggered_checks(run))


def test_staggered_checks_name_the_flagged_lane():
    checks = logic_bench.staggered_checks(staggered_run(flags={6: (1, 0)}))
    assert any(not ok and "lane 6 overflow 1" in text for ok, text in checks)


def test_staggered_checks_fail_on_a_crash():
    run = staggered_run()
    run["crashed"] = True
    assert not all(ok for ok, _ in logic_bench.staggered_checks(run))


@pytest.mark.parametrize("values, passing", [
    ({"link_up": 0, "words": 0, "status": 8 * 16 + 5, "fault_lanes": 1 << 5}, True),
    ({"link_up": 1, "words": 0, "status": 8, "fault_lanes": 0}, False),
    ({"link_up": 0, "words": 0, "status": 8 * 16 + 5, "fault_lanes": 1 << 5 | 1}, False),
    ({"link_up": 0, "words": 0, "status": 8 * 16 + 5, "fault_lanes": 1 << 6}, False),
    ({"link_up": 0, "words": 0, "status": 6 * 16 + 5, "fault_lanes": 1 << 5}, False),
    ({"link_up": 0, "words": 0}, False),
])
def test_marker_missing_checks(values, passing):
    assert logic_bench.MUTED_LANE == 5
    checks = logic_bench.marker_missing_checks(result(values))
    assert all(ok for ok, _ in checks) == passing, checks


def test_scan_checks(lane):
    scan = [("scan", line, c, 0 if 20 <= c <= 50 else 3) for line in ("even", "odd") for c in range(19, 52)]
    good = result({"code_even": 35, "code_odd": 35}, scan)
    assert all(ok for ok, _ in logic_bench.scan_checks(good, lane))
    off = result({"code_even": 33, "code_odd": 35}, scan)
    assert not all(ok for ok, _ in logic_bench.scan_checks(off, lane))
    missing = result({"code_even": 35, "code_odd": 35}, [])
    assert not any(ok for ok, _ in logic_bench.scan_checks(missing, lane))


def sweep_runs(shift=0, bad_phase=None):
    # an eye that moves 1 ps a phase ps, centred on code 40 at phase 0
    runs = []
    for n in range(8):
        phase = 2.0 * n
        centre = 40 + int(phase)
        code = centre + (shift if phase == bad_phase else 0)
        trace = pair_trace(centre - 20, centre + 20, centre - 22, centre + 22)
        runs.append((phase, result({"code_even": code, "code_odd": code, "train_ns": 1.0, "code_jumps": 0}, trace)))
    return runs


def test_sweep_checks_pass_on_a_centred_sweep(lane):
    checks = logic_bench.sweep_checks("test", sweep_runs(), lane, 0.0)
    assert all(ok for ok, _ in checks), checks


@pytest.mark.parametrize("bad_phase", [0.0, 14.0])
def test_sweep_checks_catch_one_phase_off(lane, bad_phase):
    runs = sweep_runs(shift=3, bad_phase=bad_phase)
    # the code is moved, but not its window, so both rules must see it, in either order
    for ordered in (runs, list(reversed(runs))):
        checks = logic_bench.sweep_checks("test", ordered, lane, 0.0)
        assert not all(ok for ok, _ in checks)


def test_sweep_checks_catch_odd_a_ui_away(lane):
    runs = sweep_runs()
    phase, r = runs[3]
    r["values"]["code_odd"] += 62
    checks = logic_bench.sweep_checks("test", runs, lane, 0.0)
    assert any(not ok and "not one UI" in text for ok, text in checks)


def test_sweep_checks_fail_on_untrained_phase(lane):
    runs = sweep_runs()
    runs[2][1]["values"].pop("train_ns")
    checks = logic_bench.sweep_checks("test", runs, lane, 0.0)
    assert any(not ok and "did not train" in text for ok, text in checks)


def test_circular_mean_wraps():
    assert abs(abs(logic_bench.circular_mean([31.0, -31.0])) - 31.25) < 0.5
    assert abs(logic_bench.circular_mean([1.0, 3.0]) - 2.0) < 1e-9


def test_trim_step_and_instant(lane):
    assert lane.trim_step(40) == pytest.approx(2.0)
    assert lane.trim_step(5) == pytest.approx(2.0)
    assert lane.instant("even", 20, 0.0) == pytest.approx(30.0)
    assert lane.instant("odd", 20, 16.0) == pytest.approx(62.5 + 30.0 + 16.0)
    assert math.isclose(lane.step("even", 64), 1.0)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("clock_fall_ps 62.5\n")
    with pytest.raises(RuntimeError):
        logic_bench.Lane(path)
