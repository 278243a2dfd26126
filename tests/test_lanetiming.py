import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lanetiming  # noqa: E402
import modelfiles  # noqa: E402
from lanemeas import MeasureError  # noqa: E402

VDD = 0.7
PS = 1e-12
PERIOD = 125 * PS
START, STOP = 1e-9, 6e-9


def levels(time, changes, first=0.0, edge=10 * PS):
    """A logic waveform from its first level and change times, each change a linear ramp centred on its time."""
    points = [(time[0], first)]
    level = first
    for at in sorted(changes):
        points += [(at - edge / 2, level), (at + edge / 2, VDD - level)]
        level = VDD - level
    points.append((time[-1], level))
    at, value = zip(*points)
    return np.interp(time, at, value)


def clock(time, rise, high, period, shifts=None):
    """Rising edges at rise plus whole periods, each high for high (plus its own shift)."""
    count = int((time[-1] - rise) / period) + 1
    rises = rise + period * np.arange(count)
    highs = high + (np.zeros(count) if shifts is None else shifts[np.arange(count) % len(shifts)])
    changes = np.sort(np.concatenate([rises, rises + highs]))
    return levels(time, changes[changes < time[-1] - 10 * PS])


def every(time, offsets, period):
    """Change times at each offset plus whole periods."""
    times = np.concatenate([offset + period * np.arange(int(time[-1] / period) + 1) for offset in offsets])
    return np.sort(times[(times > 10 * PS) & (times < time[-1] - 10 * PS)])


def tap_pair(time, high, skew_rise, skew_fall):
    """A tap high for high from each rise, its other phase falling skew_rise after the rise and rising skew_fall after the fall."""
    rises = every(time, [30 * PS], PERIOD)
    tap = levels(time, np.concatenate([rises, rises + high]))
    tapb = levels(time, np.concatenate([rises + skew_rise, rises + high + skew_fall]), first=VDD)
    return tap, tapb


def lane_waves(stop=STOP + 0.5e-9, step=0.5 * PS):
    time = np.arange(0, stop, step)
    data = {"time": time}
    data["v(rx_tap)"], data["v(rx_tapb)"] = tap_pair(time, 60 * PS, 1.0 * PS, -3.0 * PS)
    data["v(tx_tap)"], data["v(tx_tapb)"] = tap_pair(time, 63 * PS, -0.5 * PS, 0.5 * PS)

    # retime: ckr rises at 100 ps and every period, the odd clock half a period later
    data["v(xrx.ckr)"] = clock(time, 100 * PS, 62.5 * PS, PERIOD)
    data["v(xrx.xretime.oddclock)"] = clock(time, 162.5 * PS, 62.5 * PS, PERIOD)
    data["v(xrx.dec_odd)"] = levels(time, every(time, [150 * PS], PERIOD))
    data["v(xrx.dec_even)"] = levels(time, every(time, [200 * PS], PERIOD))
    data["v(xrx.xretime.qfirst)"] = levels(time, every(time, [182.5 * PS], PERIOD))

    # deserialisers: sample at 4 GHz from 100 ps, word at 2 GHz from 300 ps, high for 220 ps
    for side, late in (("even", 0.0), ("odd", 5 * PS)):
        cell = f"v(xrx.xdeser_{side}."
        data[f"v(xrx.ret_{side})"] = levels(time, every(time, [25 * PS + late, 160 * PS + late], 250 * PS))
        data[cell + "sample)"] = clock(time, 100 * PS, 125 * PS, 250 * PS)
        data[cell + "word)"] = clock(time, 300 * PS, 220 * PS, 500 * PS)
        data[cell + "riseslave)"] = levels(time, every(time, [115 * PS], 250 * PS))
        data[cell + "fallalign)"] = levels(time, every(time, [130 * PS], 250 * PS))
    return data


RETIME = {stage: (2 * PS, 5 * PS) for stage in lanetiming.STAGES["retime"]}
DESER = {stage: (15.7 * PS, -9.4 * PS) for stage in lanetiming.FIRST_RANK}


# far taps

def test_tap_timing_takes_the_worse_phase_and_edge_in_one_order():
    time = np.arange(0, STOP + 0.5e-9, 0.5 * PS)
    tap, tapb = tap_pair(time, 58.5 * PS, 0.5 * PS, 2.5 * PS)
    found = lanetiming.tap_timing(time, tap, tapb, VDD / 2, START, STOP)
    # tap high 58.5 ps, tapb high 125 - 58.5 - 2.5 + 0.5 = 64.5 ps
    assert found["duty_error"] == pytest.approx(4.0 * PS, abs=0.02 * PS)
    assert found["duty_error_mean"] == pytest.approx(4.0 * PS, abs=0.02 * PS)
    assert found["skew"] == pytest.approx(2.5 * PS, abs=0.02 * PS)
    assert found["high"] == pytest.approx(58.5 * PS, abs=0.02 * PS)
    assert found["high_b"] == pytest.approx(64.5 * PS, abs=0.02 * PS)


def test_tap_timing_takes_the_worse_phase_and_edge_in_the_other_order():
    time = np.arange(0, STOP + 0.5e-9, 0.5 * PS)
    tap, tapb = tap_pair(time, 64.5 * PS, -2.5 * PS, -0.5 * PS)
    found = lanetiming.tap_timing(time, tap, tapb, VDD / 2, START, STOP)
    assert found["high_b"] == pytest.approx(58.5 * PS, abs=0.02 * PS)
    assert found["duty_error"] == pytest.approx(4.0 * PS, abs=0.02 * PS)
    assert found["skew"] == pytest.approx(2.5 * PS, abs=0.02 * PS)
    assert found["skew_mean"] == pytest.approx(2.5 * PS, abs=0.02 * PS)


def test_tap_duty_error_of_the_worst_cycle_beside_the_mean():
    time = np.arange(0, STOP + 0.5e-9, 0.5 * PS)
    tap = clock(time, 30 * PS, 60.5 * PS, PERIOD, shifts=np.array([-1.0, 1.0]) * PS)
    tapb = clock(time, 30 * PS + 60.5 * PS, 64.5 * PS, PERIOD)
    found = lanetiming.tap_timing(time, tap, tapb, VDD / 2, START, STOP)
    assert found["duty_error"] == pytest.approx(3.0 * PS, abs=0.02 * PS)
    assert found["duty_error_mean"] == pytest.approx(2.0 * PS, abs=0.05 * PS)
    # the tap falls a picosecond early or late against tapb's rise
    assert found["skew"] == pytest.approx(1.0 * PS, abs=0.02 * PS)
    assert found["skew_mean"] == pytest.approx(0.0, abs=0.1 * PS)


def test_tap_timing_fails_on_a_stopped_or_missing_phase():
    time = np.arange(0, STOP + 0.5e-9, 0.5 * PS)
    tap, tapb = tap_pair(time, 60 * PS, 0.0, 0.0)
    with pytest.raises(MeasureError):
        lanetiming.tap_timing(time, tap, np.full_like(time, VDD), VDD / 2, START, STOP)
    stopped = np.where(time < 2e-9, tap, 0.0)
    with pytest.raises(MeasureError):
        lanetiming.tap_timing(time, stopped, tapb, VDD / 2, START, STOP)


# capture windows

def test_capture_windows_take_the_least_of_each_side_on_the_rising_edge():
    time = np.arange(0, STOP + 0.5e-9, 0.5 * PS)
    ck = clock(time, 100 * PS, 62.5 * PS, PERIOD)
    # changes 40, 55 and 75 ps after each rising edge in turn
    changes = np.concatenate([every(time, [offset], 3 * PERIOD) for offset in (140 * PS, 280 * PS, 425 * PS)])
    found = lanetiming.capture_windows(time, levels(time, changes), ck, VDD / 2, "rise", START, STOP)
    assert found["setup"] == pytest.approx(50 * PS, abs=0.02 * PS)
    assert found["hold"] == pytest.approx(40 * PS, abs=0.02 * PS)
    falling = lanetiming.capture_windows(time, levels(time, changes), ck, VDD / 2, "fall", START, STOP)
    assert falling["setup"] == pytest.approx(7.5 * PS, abs=0.02 * PS)
    assert falling["hold"] == pytest.approx(12.5 * PS, abs=0.02 * PS)


def test_capture_windows_count_only_edges_whose_input_changed():
    time = np.arange(0, STOP + 0.5e-9, 0.5 * PS)
    ck = clock(time, 100 * PS, 62.5 * PS, PERIOD)
    # one change every fourth cycle, 30 ps after an edge: no edge sees 125 + 95 ps of setup
    changes = every(time, [130 * PS], 4 * PERIOD)
    found = lanetiming.capture_windows(time, levels(time, changes), ck, VDD / 2, "rise", START, STOP)
    assert found["setup"] == pytest.approx(95 * PS, abs=0.02 * PS)
    assert found["hold"] == pytest.approx(30 * PS, abs=0.02 * PS)
    inside = np.count_nonzero((changes > START) & (changes < STOP))
    assert abs(found["setup_edges"] - inside) <= 1
    assert abs(found["hold_edges"] - inside) <= 1


def test_capture_windows_fail_on_a_still_input_or_a_stopped_clock():
    time = np.arange(0, STOP + 0.5e-9, 0.5 * PS)
    ck = clock(time, 100 * PS, 62.5 * PS, PERIOD)
    data = levels(time, every(time, [150 * PS], PERIOD))
    with pytest.raises(MeasureError):
        lanetiming.capture_windows(time, np.zeros_like(time), ck, VDD / 2, "rise", START, STOP)
    with pytest.raises(MeasureError):
        lanetiming.capture_windows(time, data, np.zeros_like(time), VDD / 2, "rise", START, STOP)


@pytest.mark.parametrize("values, name", [({"a": 3.0, "b": -1.0}, "b"), ({"b": -1.0, "a": 3.0}, "b"),
                                          ({"a": -2.0, "b": 1.0}, "a"), ({"b": 1.0, "a": -2.0}, "a")])
def test_worst_picks_the_least_in_either_order(values, name):
    assert lanetiming.worst(values) == name


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        lanetiming.worst({})


# stages of the retime cell and the deserialisers

def test_retime_stages_capture_on_their_own_rising_edges_with_the_fit_requirement():
    stages = lanetiming.stage_timing(lane_waves(), VDD, "retime", RETIME, START, STOP)
    expected = {"evenfirst": (87.5, 37.5), "evensecond": (42.5, 82.5), "odd": (75.0, 50.0)}
    for stage, (setup, hold) in expected.items():
        assert stages[stage]["setup"] == pytest.approx(setup * PS, abs=0.02 * PS), stage
        assert stages[stage]["hold"] == pytest.approx(hold * PS, abs=0.02 * PS), stage
        assert stages[stage]["setup_slack"] == pytest.approx((setup - 2) * PS, abs=0.02 * PS), stage
        assert stages[stage]["hold_slack"] == pytest.approx((hold - 5) * PS, abs=0.02 * PS), stage
    worst = lanetiming.summary(stages)
    assert worst["setup_slack"][1] == "evensecond"
    assert worst["hold_slack"][1] == "evenfirst"
    assert worst["hold_slack"][0] == pytest.approx(32.5 * PS, abs=0.02 * PS)


def test_deser_stages_capture_on_both_sample_edges_and_both_word_edges():
    stages = lanetiming.stage_timing(lane_waves(), VDD, "deser", DESER, START, STOP)
    expected = {"even_rise": (75, 60), "even_fall": (65, 50), "odd_rise": (70, 65), "odd_fall": (60, 55),
                "even_first": (140, 110), "even_second": (155, 95), "even_third": (170, 80), "even_fourth": (185, 65)}
    for stage, (setup, hold) in expected.items():
        assert stages[stage]["setup"] == pytest.approx(setup * PS, abs=0.02 * PS), stage
        assert stages[stage]["hold"] == pytest.approx(hold * PS, abs=0.02 * PS), stage
    # the first rank's slack against the deser bench's requirement, a negative hold adding to the window
    assert stages["odd_fall"]["setup_slack"] == pytest.approx(44.3 * PS, abs=0.02 * PS)
    assert stages["even_fall"]["hold_slack"] == pytest.approx(59.4 * PS, abs=0.02 * PS)
    assert "setup_slack" not in stages["even_first"]
    worst = lanetiming.summary(stages)
    assert worst["setup_window"][1] == "odd_fall" and worst["hold_window"][1] == "even_fall"


def test_deser_without_a_requirement_gives_windows_only():
    stages = lanetiming.stage_timing(lane_waves(), VDD, "deser", None, START, STOP)
    worst = lanetiming.summary(stages)
    assert set(worst) == {"setup_window", "hold_window"}


def test_lane_timing_fails_on_a_missing_vector():
    data = lane_waves()
    del data["v(xrx.xdeser_odd.word)"]
    with pytest.raises(MeasureError, match="xdeser_odd.word"):
        lanetiming.lane_timing(data, VDD, RETIME, None, START, STOP)


def test_lane_timing_names_the_tap_that_fails():
    data = lane_waves()
    data["v(tx_tapb)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="tx far tap"):
        lanetiming.lane_timing(data, VDD, RETIME, None, START, STOP)


# run folders

PARAMS = "# generated by model/fit.py at corner typical\nflop_setup_ps 2\nflop_hold_ps 5\nflop_cq_ps 22\n"


def run_folder(tmp_path, data):
    names = ["time"] + lanetiming.VECTORS
    rows = np.column_stack([data[name] for name in names])
    with open(tmp_path / "lane.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.6e")
    (tmp_path / "header.spice").write_text("* typical clkwire=2.0\n.param vdd=0.7\n.param clkwire=2.0\n")
    (tmp_path / "params_typical.txt").write_text(PARAMS)
    (tmp_path / "post.log").write_text("setup_required_ps = 15.7\nhold_required_ps = -9.4\n")
    return tmp_path


@pytest.fixture(scope="module")
def whole_run():
    # the lane's own steady window, from 4 ns to half a nanosecond before the end
    return lane_waves(stop=lanetiming.EYE_TO + 0.5e-9, step=1 * PS)


def test_folder_figures_of_a_whole_run(tmp_path, whole_run, capsys):
    folder = run_folder(tmp_path, whole_run)
    assert lanetiming.main([str(folder), "--deser", str(folder / "post.log")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # rx: tap high 60 ps, rx_tapb 125 - 60 + 3 + 1 = 69 ps; tx: 63 and 61 ps
    assert float(lines["rx_tap_duty_error_ps"]) == pytest.approx(6.5, abs=0.05)
    assert float(lines["rx_tap_skew_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(lines["tx_tap_duty_error_ps"]) == pytest.approx(1.5, abs=0.05)
    assert float(lines["tx_tap_skew_ps"]) == pytest.approx(0.5, abs=0.05)
    assert float(lines["retime_setup_slack_ps"]) == pytest.approx(40.5, abs=0.05)
    assert lines["retime_setup_slack_stage"] == "evensecond"
    assert float(lines["deser_setup_slack_ps"]) == pytest.approx(44.3, abs=0.05)
    assert lines["deser_hold_window_stage"] == "even_fall"
    assert "deser_even_first_setup_slack_ps" not in lines


@pytest.mark.parametrize("damage", ["lane", "header", "vdd", "params", "flop_hold", "second_params", "post"])
def test_folder_fails_on_a_missing_or_garbled_file(tmp_path, whole_run, damage, capsys):
    folder = run_folder(tmp_path, whole_run)
    if damage == "lane":
        (folder / "lane.txt").write_text((folder / "lane.txt").read_text().replace("v(xrx.ckr)", "v(xrx.cke)"))
    elif damage == "header":
        (folder / "header.spice").unlink()
    elif damage == "vdd":
        (folder / "header.spice").write_text("* typical\n.param vdd=low\n")
    elif damage == "params":
        (folder / "params_typical.txt").unlink()
    elif damage == "flop_hold":
        (folder / "params_typical.txt").write_text(PARAMS.replace("flop_hold_ps 5\n", ""))
    elif damage == "second_params":
        (folder / "params_slow.txt").write_text(PARAMS)
    elif damage == "post":
        (folder / "post.log").write_text("setup_required_ps = 15.7\n")
    assert lanetiming.main([str(folder), "--deser", str(folder / "post.log")]) == 1
    assert "lanetiming:" in capsys.readouterr().err


def test_main_needs_a_folder():
    assert lanetiming.main([]) == 2
    assert lanetiming.main(["a", "--other", "b"]) == 2


def test_fit_requirement_needs_its_generator(tmp_path):
    path = tmp_path / "params_typical.txt"
    path.write_text(PARAMS.replace("model/fit.py", "someone"))
    with pytest.raises(modelfiles.FileError):
        lanetiming.retime_required(path)
