import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402


def write_lane(path, offset_even=1.5, offset_odd=-4.0):
    # delay tables of 1 ps a code from 10 ps, trip points of 2 mV a code on the even slicer and 3 mV
    # on the odd
    lines = ["clock_fall_ps 62.5", f"offset_even_mv {offset_even}", f"offset_odd_mv {offset_odd}"]
    lines += [f"delay_even_ps {c} {10.0 + c}" for c in range(128)]
    lines += [f"delay_odd_ps {c} {10.0 + c}" for c in range(128)]
    lines += [f"trip_even_mv {t} {2.0 * (t - 32) if t >= 32 else -2.0 * t}" for t in range(64)]
    lines += [f"trip_odd_mv {t} {3.0 * (t - 32) if t >= 32 else -3.0 * t}" for t in range(64)]
    path.write_text("\n".join(lines) + "\n")
    return logic_bench.Lane(path)


@pytest.fixture
def lane(tmp_path):
    return write_lane(tmp_path / "params.txt")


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


def sweep_trace(failing):
    # first-pass dwells at every code, failing at the codes given
    return [("sweep", c, c, 160 if c in failing else 0, 0) for c in range(128)]


def test_first_pass_known_answer(lane):
    # passing runs of 5, 41 and 58 codes at 1 ps a code
    failing = set(range(0, 3)) | set(range(8, 10)) | set(range(51, 55)) | {113}
    every, widest = logic_bench.first_pass(result({}, sweep_trace(failing)), lane)
    assert every
    assert widest == pytest.approx(57.0)
    # and a stepped-over closure, first or last in the range
    for failing in ({70, 71}, {10, 11}):
        assert logic_bench.first_pass(result({}, sweep_trace(failing)), lane)[1] > logic_bench.UI_PS


def test_first_pass_needs_every_code_once(lane):
    trace = sweep_trace({40, 41})
    assert not logic_bench.first_pass(result({}, trace[::2]), lane)[0]
    assert not logic_bench.first_pass(result({}, trace + trace[-1:]), lane)[0]
    assert logic_bench.first_pass(result({}, []), lane) == (False, 0.0)


def test_eye_settings_alternate(lane):
    steps = [logic_bench.eye_settings(0, n, lane) for n in range(logic_bench.EYE_PHASES)]
    phases = [s[0] for s in steps]
    assert phases[0] == 0.0 and max(b - a for a, b in zip(phases, phases[1:])) <= 2.0
    assert phases[-1] + 2.0 > logic_bench.UI_PS > phases[-1]
    assert [s[1] for s in steps[:4]] == [0.0, 16.0, 0.0, 16.0]
    # half-way between levels 48 and 49 of 2.5 mV a level on the mean of both slicers, signs flipped
    # from corner to corner
    assert [s[2] for s in steps[:3]] == pytest.approx([41.25, -41.25, 41.25])
    assert logic_bench.eye_settings(1, 0, lane)[2] == pytest.approx(-41.25)
    assert sorted({s[3] for s in steps}) == [0, 1, 2, 3]


def eye_result(code_even=40, code_odd=41, retries=0, failing=(10, 11, 60, 61, 110, 111)):
    scan = [("scan", line, c, 0 if 20 <= c <= 60 else 2) for line in ("even", "odd") for c in range(19, 62)]
    values = {"status": 8, "data_errors": 0, "data_words": 64, "train_ns": 17500.0, "retries": retries,
              "code_jumps": 0, "code_even": code_even, "code_odd": code_odd, "train_words": 3100}
    return result(values, sweep_trace(set(failing)) + scan)


def test_eye_phase_check(lane):
    assert logic_bench.eye_phase_check("test", eye_result(), lane)[0]
    assert not logic_bench.eye_phase_check("test", eye_result(retries=1), lane)[0]
    assert not logic_bench.eye_phase_check("test", eye_result(code_even=42), lane)[0]
    assert not logic_bench.eye_phase_check("test", eye_result(code_odd=38), lane)[0]
    skipped = eye_result()
    skipped["lines"] = [w for w in skipped["lines"] if not (w[0] == "sweep" and int(w[1]) % 2)]
    assert not logic_bench.eye_phase_check("test", skipped, lane)[0]
    stepped_over = eye_result(failing=(10, 11, 110, 111))
    assert not logic_bench.eye_phase_check("test", stepped_over, lane)[0]
    crashed = eye_result()
    crashed["crashed"] = True
    assert not logic_bench.eye_phase_check("test", crashed, lane)[0]
    assert not logic_bench.eye_phase_check("test", result({}), lane)[0]


@pytest.mark.parametrize("odd_one", [0, 3 * 32 - 1])
def test_eye_sweep_checks(lane, odd_one):
    names = [corner for corner, _ in logic_bench.EYE_CORNERS]
    lanes = {corner: lane for corner in names}
    keys = [f"eye_{c}_{n}" for c in names for n in range(logic_bench.EYE_PHASES)]
    results = {key: eye_result() for key in keys}
    # one phase with the widest window and the longest train step, first or last
    results[keys[odd_one]] = eye_result(failing=(10, 11, 55, 56, 110, 111))
    results[keys[odd_one]]["values"]["train_words"] = 4100.0
    checks = logic_bench.eye_sweep_checks(results, lanes)
    assert all(ok for ok, _ in checks)
    assert len(checks) == 3 * logic_bench.EYE_PHASES + 2
    texts = [text for _, text in checks]
    assert "widest first-pass window 52.0 ps" in texts
    assert "longest train step 4100 words" in texts

    results[f"eye_{names[1]}_7"] = eye_result(retries=1)
    checks = logic_bench.eye_sweep_checks(results, lanes)
    assert [text.split(",")[0] for ok, text in checks if not ok] == [f"{names[1]} 13.67 ps"]

    # a listed miss is reported with its state and fails nothing, passing or failing
    results[f"eye_{names[1]}_7"] = eye_result()
    results["eye_fast_25"] = eye_result(retries=1)
    checks = logic_bench.eye_sweep_checks(results, lanes)
    assert all(ok for ok, _ in checks)
    assert any(text.startswith("listed miss fails: fast 48.83 ps") for _, text in checks)
    results["eye_fast_25"] = eye_result()
    checks = logic_bench.eye_sweep_checks(results, lanes)
    assert any(text.startswith("listed miss passes: fast 48.83 ps") for _, text in checks)
    # the same failure one phase on is no listed miss
    results["eye_fast_27"] = eye_result(retries=1)
    checks = logic_bench.eye_sweep_checks(results, lanes)
    assert [text.split(",")[0] for ok, text in checks if not ok] == ["fast 52.73 ps"]

    lanes.pop(names[0])
    assert not all(ok for ok, _ in logic_bench.eye_sweep_checks(results, lanes))


def test_circular_mean_wraps():
    assert abs(abs(logic_bench.circular_mean([31.0, -31.0])) - 31.25) < 0.5
    assert abs(logic_bench.circular_mean([1.0, 3.0]) - 2.0) < 1e-9


def test_trim_step_and_instant(lane):
    assert lane.trim_step("even", 40) == pytest.approx(2.0)
    assert lane.trim_step("even", 5) == pytest.approx(2.0)
    assert lane.trim_step("odd", 40) == pytest.approx(3.0)
    assert lane.trim_step("odd", 31) == pytest.approx(3.0)
    assert lane.instant("even", 20, 0.0) == pytest.approx(30.0)
    assert lane.instant("odd", 20, 16.0) == pytest.approx(62.5 + 30.0 + 16.0)
    assert math.isclose(lane.step("even", 64), 1.0)


@pytest.mark.parametrize("offsets, even, odd", [
    ((1.5, -4.0), -29.5, -40.5),
    ((-4.0, 1.5), -24.0, -46.0),
])
def test_vb_offset_on_each_slicer(tmp_path, offsets, even, odd):
    # levels 48 and 49 trip at 32 and 34 mV on the even slicer and 48 and 51 mV on the odd, on 5 mV idle
    lane = write_lane(tmp_path / "params.txt", *offsets)
    assert logic_bench.vb_offset(lane, "even", 5.0) == pytest.approx(even)
    assert logic_bench.vb_offset(lane, "odd", 5.0) == pytest.approx(odd)


@pytest.mark.parametrize("line", ["even", "odd"])
def test_vb_offset_half_a_step_above_level_48(lane, line):
    # the slicer reads ones at level 48 and zeros at 49, with half a step to either side
    offset = logic_bench.vb_offset(lane, line, -3.0)
    trip = lane.trip[line]
    step = trip[49] - trip[48]
    margin = {level: -3.0 - trip[level] - lane.own[line] - offset for level in (48, 49)}
    assert margin[48] == pytest.approx(step / 2)
    assert margin[49] == pytest.approx(-step / 2)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("clock_fall_ps 62.5\n")
    with pytest.raises(RuntimeError):
        logic_bench.Lane(path)
    lines = ["clock_fall_ps 62.5"] + [f"delay_{line}_ps {c} {10.0 + c}" for line in ("even", "odd") for c in range(128)]
    lines += [f"trip_even_mv {t} {t}" for t in range(64)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        logic_bench.Lane(path)
    # both trip tables but no slicer offsets
    lines += [f"trip_odd_mv {t} {t}" for t in range(64)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        logic_bench.Lane(path)
    path.write_text("\n".join(lines + ["offset_even_mv 1.5", "offset_odd_mv -4.0"]) + "\n")
    assert logic_bench.Lane(path).own == {"even": 1.5, "odd": -4.0}


def test_followers_start_once_their_needs_are_done():
    order = []

    def execute(item):
        order.append(item)
        return item, {"value": len(order)}

    followers = [({"b"}, lambda results: ["after_b"]),
                 ({"a", "after_b"}, lambda results: [f"after_{results['a']['value']}"])]
    results = logic_bench.run_jobs(execute, ["a", "b", "c", "d"], followers, workers=1)
    # one worker: each follower's jobs run ahead of the jobs still queued
    assert order == ["a", "b", "after_b", "after_1", "c", "d"]
    assert set(results) == {"a", "b", "c", "d", "after_b", "after_1"}


def test_a_follower_whose_need_never_runs_fails():
    with pytest.raises(RuntimeError, match="never ran"):
        logic_bench.run_jobs(lambda item: (item, {}), ["a"], [({"missing"}, lambda results: [])], workers=2)
