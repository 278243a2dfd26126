import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

UI = fit.UI
PERIOD = fit.PERIOD


# crosstalk tables

# each neighbour's own pulse, so a swapped table, sign or scale shows
PEAKS = {"agg_a": -4.0e-3, "agg_b": -8.0e-3, "agg_c": -6.0e-3, "agg_d": 3.0e-3}
COMMON = {"agg_a": 0.2e-3, "agg_b": 0.0, "agg_c": 0.1e-3, "agg_d": 0.3e-3}


def pulse(age, peak):
    """A rising step's response: a pulse 60 ps after the mid-ramp and a smaller overshoot after it."""
    return peak * (np.exp(-((age - 60e-12) / 12e-12) ** 2) - 0.3 * np.exp(-((age - 110e-12) / 20e-12) ** 2))


def common(age, size):
    """A part that a rise and a fall share, which the table drops and the check keeps."""
    return size * np.exp(-((age - 80e-12) / 15e-12) ** 2)


def crosstalk_waves(tails=None, schedule=None):
    """Both victims about their biases on an uneven time grid, every neighbour stepping as scheduled.

    tails adds a lasting step of the given size after a neighbour's rise.
    """
    schedule = schedule or fit.xtalk_schedule()
    tails = tails or {}
    stop = schedule[-1][2] + fit.XTALK_AFTER + UI
    steps = np.resize([0.3e-12, 0.5e-12, 0.8e-12], int(stop / 0.5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    victims = {"data": np.zeros(time.size), "clock": np.zeros(time.size)}
    for name, rise, fall in schedule:
        victim = "data" if name in ("agg_a", "agg_b") else "clock"
        for at, sign in ((rise, 1.0), (fall, -1.0)):
            age = time - at
            victims[victim] += sign * pulse(age, PEAKS[name]) + common(age, COMMON[name])
        victims[victim] += tails.get(name, 0.0) * (time > rise + 100e-12)
    return {"time": time, "v(in)": 0.3512 + victims["data"], "v(vb)": np.full(time.size, 0.3512),
            "v(xclkrx.in)": 0.3361 + victims["clock"], "v(vbc)": np.full(time.size, 0.35)}


def test_crosstalk_tables_are_each_neighbour_s_rising_step_from_one_ui_before():
    figures = fit.analyse_crosstalk(crosstalk_waves(), fit.xtalk_schedule())
    axis = figures["xtalk_start_ps"] + figures["xtalk_step_ps"] * np.arange(751)
    assert figures["xtalk_start_ps"] == pytest.approx(-62.5) and figures["xtalk_step_ps"] == pytest.approx(1.0)
    for name, peak in PEAKS.items():
        side = name.removeprefix("agg_")
        table = figures[f"xtalk_{side}_mv"]
        assert table.size == 751
        # a shift of one step moves the pulse's flanks by 0.2 mV or more
        assert table == pytest.approx(1e3 * pulse(axis * 1e-12, peak), abs=0.02)
        assert figures[f"xtalk_{side}_asymmetry_mv"] == pytest.approx(2e3 * COMMON[name], abs=0.02)


def test_crosstalk_schedule_steps_each_neighbour_alone_with_time_to_settle():
    schedule = fit.xtalk_schedule()
    assert [name for name, _, _ in schedule] == ["agg_a", "agg_b", "agg_c", "agg_d"]
    instants = sorted(at for _, rise, fall in schedule for at in (rise, fall))
    assert instants[0] >= 0.5e-9
    assert min(np.diff(instants)) >= fit.XTALK_AFTER - fit.XTALK_LEVEL[0]
    for _, rise, fall in schedule:
        assert fall > rise
        # the sources change on the UI grid from -7.5 ps, so each mid-ramp lies on a whole UI
        assert rise / UI == pytest.approx(round(rise / UI)) and fall / UI == pytest.approx(round(fall / UI))


def test_crosstalk_fails_on_a_step_that_has_not_settled():
    fit.analyse_crosstalk(crosstalk_waves(tails={"agg_c": 0.3e-3}), fit.xtalk_schedule())
    with pytest.raises(fit.FitError, match="agg_c has not settled"):
        fit.analyse_crosstalk(crosstalk_waves(tails={"agg_c": 1.0e-3}), fit.xtalk_schedule())


def test_crosstalk_fails_on_a_missing_vector_a_short_run_or_a_missing_neighbour():
    data = crosstalk_waves()
    del data["v(vbc)"]
    with pytest.raises(fit.FitError, match="v\\(vbc\\)"):
        fit.analyse_crosstalk(data, fit.xtalk_schedule())
    data = crosstalk_waves()
    short = data["time"] < fit.xtalk_schedule()[-1][2] + 5 * UI
    with pytest.raises(fit.FitError):
        fit.analyse_crosstalk({name: values[short] for name, values in data.items()}, fit.xtalk_schedule())
    with pytest.raises(fit.FitError):
        fit.analyse_crosstalk(data, fit.xtalk_schedule()[:3])


def test_neighbour_seeds_come_from_the_lane_deck():
    assert fit.neighbour_seeds() == {"neighbour_seed_a": 90, "neighbour_seed_b": 451,
                                     "neighbour_seed_c": 241, "neighbour_seed_d": 307}


# clock slopes

def test_crossing_slopes_of_a_sine():
    time = np.cumsum(np.resize([0.3e-12, 0.9e-12, 0.6e-12], 4000))
    amplitude = 0.12
    signal = amplitude * np.sin(2 * np.pi * (time - 17e-12) / PERIOD)
    slope = 2 * np.pi * amplitude / PERIOD
    rising = fit.crossing_slopes(time, signal, "rise", 0.2e-9)
    falling = fit.crossing_slopes(time, signal, "fall", 0.2e-9)
    assert rising.size >= 15 and falling.size >= 15
    assert rising == pytest.approx(slope, rel=1e-3)
    assert falling == pytest.approx(-slope, rel=1e-3)


def test_crossing_slopes_keep_rising_and_falling_edges_apart():
    # a triangle that rises at 10 mV/ps and falls at 5 mV/ps about zero
    time = np.arange(0.0, 2e-9, 0.5e-12)
    phase = time % 90e-12
    signal = np.where(phase < 30e-12, -0.15 + 1e10 * phase, 0.15 - 5e9 * (phase - 30e-12))
    assert 1e-9 * fit.crossing_slopes(time, signal, "rise", 0.0) == pytest.approx(10.0, rel=1e-6)
    assert 1e-9 * fit.crossing_slopes(time, signal, "fall", 0.0) == pytest.approx(-5.0, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.crossing_slopes(time, signal, "rise", 1.8e-9)


# neighbour phase

def test_neighbour_phase_on_known_numbers():
    ps = 1e-12
    # data 22.5 ps and clock 40 ps modulo their periods: the neighbours change 45 ps after each clock crossing,
    # modulo the UI, and the one nearest the even data's pad edge is taken
    assert fit.neighbour_phase(22.5 * ps, 40 * ps, 49.5 * ps, 70 * ps) / ps == pytest.approx(-17.5)
    assert fit.neighbour_phase(22.5 * ps, 40 * ps, 49.5 * ps, 10 * ps) / ps == pytest.approx(45.0)
    assert fit.neighbour_phase(22.5 * ps, 40 * ps, 249.5 * ps, 10 * ps) / ps == pytest.approx(232.5)
    # data and clock swapped: 17.5 ps, so a swapped sign shows
    assert fit.neighbour_phase(40 * ps, 22.5 * ps, 49.5 * ps, 10 * ps) / ps == pytest.approx(17.5)


def test_neighbour_phase_is_the_data_phase_modulo_the_ui_near_the_pad_edge():
    ps = 1e-12
    for data, reference, launch, delay in ((3.0, 121.0, 60.0, 55.0), (61.0, 2.0, 110.0, 81.0), (30.0, 30.0, 0.0, 140.0)):
        found = fit.neighbour_phase(data * ps, reference * ps, launch * ps, delay * ps) / ps
        assert (found - (data - reference)) / 62.5 == pytest.approx(round((found - (data - reference)) / 62.5), abs=1e-9)
        assert abs(found - (launch - delay)) <= 31.25 + 1e-9


def test_pad_to_slicer_takes_the_even_transitions_only():
    time = np.arange(0.25e-12, 3e-9, 0.5e-12)
    launches = {("rise", "even"): 0.8e-9, ("fall", "odd"): 1.3e-9, ("rise", "odd"): 1.9e-9, ("fall", "even"): 2.5e-9}
    leads = {("rise", "even"): 70e-12, ("fall", "odd"): 40e-12, ("rise", "odd"): 45e-12, ("fall", "even"): 74e-12}
    pad = np.zeros(time.size)
    for kind, at in launches.items():
        pad += (0.3 if kind[0] == "rise" else -0.3) * (time >= at - leads[kind])
    assert fit.pad_to_slicer(time, pad, launches) == pytest.approx(72e-12, abs=0.01e-12)
    with pytest.raises(fit.FitError):
        fit.pad_to_slicer(time, pad, {kind: at for kind, at in launches.items() if kind != ("fall", "even")})
    with pytest.raises(fit.FitError):
        fit.pad_to_slicer(time, np.zeros(time.size) + 0.1 * (time > 2.9e-9), launches)


# parameter file

def test_parameter_file_must_hold_the_whole_crosstalk(tmp_path):
    axis = np.arange(751)
    values = {name: 1.0 for name in fit.SCALARS + fit.FIGURES}
    values.update({name: np.linspace(0.0, 1.0, 128) for name in fit.TABLES})
    for index, side in enumerate("abcd"):
        values[f"xtalk_{side}_mv"] = -(index + 1) * np.exp(-((axis - 122) / 12.0) ** 2)
    values.update(fit.neighbour_seeds())
    path = fit.write_params(tmp_path / "p.txt", "typical", values, "by a test")
    params = fit.read_params(path)
    assert params["xtalk_c_mv"][122] == pytest.approx(-3.0)
    assert params["neighbour_seed_b"] == 451
    text = path.read_text().splitlines()
    crosstalk = ("xtalk_", "neighbour_", "clock_slope_", "pad_to_slicer_ps")
    older = tmp_path / "older.txt"
    older.write_text("\n".join(line for line in text if not line.startswith(crosstalk)) + "\n")
    with pytest.raises(fit.FitError):
        fit.read_params(older)
    for dropped in ("xtalk_d_mv", "neighbour_phase_ps", "clock_slope_fall_mv_ps", "xtalk_b_asymmetry_mv"):
        partial = tmp_path / f"{dropped}.txt"
        partial.write_text("\n".join(line for line in text if not line.startswith(dropped)) + "\n")
        with pytest.raises(fit.FitError):
            fit.read_params(partial)
    del values["xtalk_a_mv"]
    with pytest.raises(fit.FitError):
        fit.write_params(tmp_path / "q.txt", "typical", values, "by a test")


def test_seeds_and_slopes_are_read_by_the_model_and_checks_are_not():
    assert set(fit.CROSSTALK_TABLES) <= set(fit.TABLES)
    assert {"clock_slope_rise_mv_ps", "clock_slope_fall_mv_ps", "neighbour_phase_ps", "xtalk_start_ps",
            "xtalk_step_ps"} <= set(fit.SCALARS)
    assert {"pad_to_slicer_ps", "xtalk_a_asymmetry_mv"} <= set(fit.FIGURES)


def test_parameter_file_must_hold_each_line_s_whole_periods(tmp_path):
    assert {"delay_periods_even", "delay_periods_odd"} <= set(fit.SCALARS)
    values = {name: 1.0 for name in fit.SCALARS + fit.FIGURES}
    values.update({name: np.linspace(0.0, 1.0, 128) for name in fit.TABLES})
    values.update(delay_periods_even=2.0, delay_periods_odd=3.0)
    path = fit.write_params(tmp_path / "p.txt", "typical", values, "by a test")
    params = fit.read_params(path)
    assert (params["delay_periods_even"], params["delay_periods_odd"]) == (2.0, 3.0)
    text = path.read_text().splitlines()
    for dropped in ("delay_periods_even", "delay_periods_odd"):
        partial = tmp_path / f"{dropped}.txt"
        partial.write_text("\n".join(line for line in text if not line.startswith(dropped)) + "\n")
        with pytest.raises(fit.FitError, match=dropped):
            fit.read_params(partial)
    del values["delay_periods_odd"]
    with pytest.raises(fit.FitError):
        fit.write_params(tmp_path / "q.txt", "typical", values, "by a test")
