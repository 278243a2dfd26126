import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import delay_post  # noqa: E402

VDD = 0.7
PERIOD = 125e-12
HOLD = 500e-12
SETTLE = 4.625e-9
CODES = 128
EDGE = 10e-12
AMP_DELAY = 25e-12
MARKER = 1062.5e-12
TIMING = "settle_ps = 4625\nhold_ps = 500\nperiod_ps = 125\ncodes = 128\nmarker_ps = 1062.5\n"


def square(time, rises, falls, low=0.0, high=VDD):
    """Trapezoid wave from lists of 50 % crossing times."""
    points_t, points_v = [time[0]], [low]
    for edge_time, start, stop in sorted([(t, low, high) for t in rises] + [(t, high, low) for t in falls]):
        points_t += [edge_time - EDGE / 2, edge_time + EDGE / 2]
        points_v += [start, stop]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def code_at(moment):
    return int(np.clip((moment - SETTLE) // HOLD, 0, CODES - 1))


def write_waves(folder, even_table, odd_table, fall_extra=(0.0, 0.0), inverted=False, timing=TIMING, marker=True,
                currents=None, input_delay=(AMP_DELAY, AMP_DELAY), recovery=()):
    """Bench-like waveforms in which an edge reaching the output takes the delay of the code then held.

    recovery adds to the delays of the first edges after the marker, as a line that runs fast after a gap.
    """
    stop = SETTLE + CODES * HOLD + 2e-12
    time = np.arange(0, stop, 1e-12)
    pad_rises = np.arange(PERIOD / 2, stop, PERIOD)
    if marker:
        pad_rises = pad_rises[np.abs(pad_rises - MARKER) > 1e-12]
    pad_falls = pad_rises + PERIOD / 2
    pad = square(time, pad_rises, pad_falls, -0.075, 0.075)
    tk_rises, tk_falls = pad_rises + input_delay[0], pad_falls + input_delay[0]
    tkb_rises, tkb_falls = pad_falls + input_delay[1], pad_rises[1:] + input_delay[1]
    if marker:
        tkb_rises = tkb_rises[:-1]
    tk = square(time, tk_rises[tk_rises < stop], tk_falls[tk_falls < stop])
    tkb = square(time, tkb_rises[tkb_rises < stop], tkb_falls[tkb_falls < stop])

    def delayed(rises, table, extra):
        out_rises = []
        after = 0
        for moment in rises:
            code = code_at(moment + table[code_at(moment)])
            delay = table[code] if code_at(moment + table[code]) == code else table[code_at(moment)]
            if marker and moment > MARKER:
                delay += recovery[after] if after < len(recovery) else 0.0
                after += 1
            out_rises.append(moment + delay)
        out_rises = np.array(out_rises)
        out_falls = out_rises + PERIOD / 2 + extra
        if inverted:
            return square(time, out_falls, out_rises)
        return square(time, out_rises, out_falls)

    even = delayed(tk_rises, even_table, fall_extra[0])
    odd = delayed(tkb_rises, odd_table, fall_extra[1])
    current = np.full_like(time, -1e-4)
    if currents is None:
        currents = (2 * current, 3 * current)
    else:
        codes = np.clip((time - SETTLE) // HOLD, 0, CODES - 1).astype(int)
        currents = tuple(-np.asarray(table)[codes] for table in currents)
    columns = [pad, tk, tkb, even, odd, current, *currents]
    data = np.empty((len(time), 2 * len(columns)))
    for index, column in enumerate(columns):
        data[:, 2 * index] = time
        data[:, 2 * index + 1] = column
    path = os.path.join(folder, "delay_waves.txt")
    np.savetxt(path, data, fmt="%.6e")
    if timing is not None:
        with open(os.path.join(folder, "delay_timing.txt"), "w") as handle:
            handle.write(timing)
    return path


def linear(start_ps, step_ps):
    return (start_ps + step_ps * np.arange(CODES)) * 1e-12


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    path = write_waves(str(folder), linear(40, 1.0), linear(45, 0.8))
    return delay_post.analyse(path, VDD)


def test_known_table(known):
    result, table = known
    assert result["range_even_ps"] == pytest.approx(127.0, abs=0.1)
    assert result["range_odd_ps"] == pytest.approx(101.6, abs=0.1)
    assert result["range_ps"] == pytest.approx(101.6, abs=0.1)
    assert result["step_ps"] == pytest.approx(1.0, abs=0.05)
    assert result["reversals"] == 0
    assert result["insertion_ps"] == pytest.approx(45.0, abs=0.1)
    assert table["even"][10] * 1e12 == pytest.approx(50.0, abs=0.1)
    assert result["pad_delay_even_code0_ps"] == pytest.approx(65.0, abs=0.1)
    assert result["pad_delay_even_code64_ps"] == pytest.approx(129.0, abs=0.1)
    assert result["pad_delay_odd_code127_ps"] == pytest.approx(45 + 101.6 + 25, abs=0.1)
    assert result["duty_min_pct"] == pytest.approx(50.0, abs=0.5)
    assert result["duty_max_pct"] == pytest.approx(50.0, abs=0.5)
    assert result["power_even_code64_mw"] == pytest.approx(0.14, rel=0.01)
    assert result["power_amp_mw"] == pytest.approx(0.07, rel=0.01)


def test_delays_past_one_period(tmp_path):
    path = write_waves(str(tmp_path), linear(90, 1.5), linear(95, 1.6))
    result, _ = delay_post.analyse(path, VDD)
    assert result["range_even_ps"] == pytest.approx(190.5, abs=0.2)
    assert result["range_odd_ps"] == pytest.approx(203.2, abs=0.2)
    assert result["range_ps"] == pytest.approx(190.5, abs=0.2)
    assert result["step_ps"] == pytest.approx(1.6, abs=0.05)
    assert result["reversals"] == 0


def test_insertion_past_one_period_is_placed_by_the_marker(tmp_path):
    path = write_waves(str(tmp_path), linear(150, 0.7), linear(260, 0.7))
    result, _ = delay_post.analyse(path, VDD)
    assert result["insertion_even_ps"] == pytest.approx(150.0, abs=0.2)
    assert result["insertion_odd_ps"] == pytest.approx(260.0, abs=0.2)
    assert result["insertion_ps"] == pytest.approx(260.0, abs=0.2)
    assert result["range_even_ps"] == pytest.approx(0.7 * 127, abs=0.2)
    assert result["reversals"] == 0


# the first edges after the marker 34 ps and then 9 ps early, as the fourth line at ss, 110 C with
# passives at 0.85 ran after its gap; more than a quarter period from the first code's delay
def test_delay_is_tracked_from_the_marker_to_the_first_code(tmp_path):
    path = write_waves(str(tmp_path), linear(150, 0.7), linear(260, 0.7), recovery=(-34e-12, -9e-12))
    result, table = delay_post.analyse(path, VDD)
    assert table["even"][0] * 1e12 == pytest.approx(150.0, abs=0.2)
    assert result["insertion_odd_ps"] == pytest.approx(260.0, abs=0.2)
    assert result["reversals"] == 0


# the duty restore's recovery on both lines, 4 ps after the gap and falling with 0.8 ns,
# about as the even line ran at slow with doubled wires
def restore_recovery(start_ps):
    after = np.arange(int((SETTLE + 2 * HOLD - MARKER) / PERIOD))
    return tuple(start_ps * 1e-12 * np.exp(-after * PERIOD / 0.8e-9))


def test_first_code_is_read_after_the_restore_has_recovered(tmp_path):
    even, odd = linear(150, 1.6), linear(260, 1.1)
    path = write_waves(str(tmp_path), even, odd, recovery=restore_recovery(4.0))
    result, table = delay_post.analyse(path, VDD)
    assert table["even"][0] * 1e12 == pytest.approx(150.0, abs=0.05)
    assert (table["even"][1] - table["even"][0]) * 1e12 == pytest.approx(1.6, abs=0.05)
    assert result["step_even_ps"] == pytest.approx(1.6, abs=0.05)
    assert result["step_min_even_ps"] == pytest.approx(1.6, abs=0.05)
    assert table["odd"][0] * 1e12 == pytest.approx(260.0, abs=0.1)
    assert result["step_min_odd_ps"] == pytest.approx(1.1, abs=0.1)
    assert result["step_odd_ps"] == pytest.approx(1.1, abs=0.1)
    assert result["reversals"] == 0


def test_first_code_held_inside_the_recovery_fails(tmp_path):
    early = TIMING.replace("settle_ps = 4625", "settle_ps = 2000")
    path = write_waves(str(tmp_path), linear(150, 1.6), linear(260, 1.1), timing=early)
    with pytest.raises(delay_post.WaveformError, match="recovery"):
        delay_post.analyse(path, VDD)


def deck_timing(deck):
    """The timing lines that a deck echoes, and the delays of its code sources in ps."""
    text = open(os.path.join(os.path.dirname(__file__), "..", "benches", deck)).read()
    timing = "".join(line.split('"')[1] + "\n" for line in text.splitlines() if line.startswith('echo "'))
    units = {"n": 1000.0, "p": 1.0}
    delays = {float(word[3:-1]) * units[word[-1]] for word in text.split() if word.startswith("td=")}
    return timing, delays


def test_the_deck_holds_code_0_after_the_recovery(tmp_path):
    timing, delays = deck_timing("delay.sp")
    (tmp_path / "delay_timing.txt").write_text(timing)
    values = delay_post.read_timing(str(tmp_path / "delay_timing.txt"))
    assert len(delays) == 1 and delays.pop() == pytest.approx(values["settle"] * 1e12)
    assert values["settle"] - values["marker"] >= delay_post.RESTORE_RECOVERY


def test_an_edge_lost_between_the_marker_and_the_first_code_fails(tmp_path):
    path = write_waves(str(tmp_path), linear(150, 0.7), linear(260, 0.7), recovery=(0.0, 0.0, 0.0, 60e-12))
    with pytest.raises(delay_post.WaveformError, match="before the first code"):
        delay_post.analyse(path, VDD)


def test_pad_to_input_past_one_period_is_placed_by_the_marker(tmp_path):
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8), input_delay=(150e-12, 60e-12))
    result, _ = delay_post.analyse(path, VDD)
    assert result["insertion_even_ps"] == pytest.approx(40.0, abs=0.1)
    assert result["pad_delay_even_code0_ps"] == pytest.approx(190.0, abs=0.2)
    assert result["pad_delay_even_code127_ps"] == pytest.approx(317.0, abs=0.2)
    assert result["pad_delay_odd_code0_ps"] == pytest.approx(105.0, abs=0.2)


def test_lost_pad_edge_fails(tmp_path):
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8))
    data = np.loadtxt(path)
    late = (data[:, 0] > SETTLE + 50 * HOLD) & (data[:, 0] < SETTLE + 50 * HOLD + 3 * PERIOD)
    data[late, 1] = -0.075
    np.savetxt(path, data, fmt="%.6e")
    with pytest.raises(delay_post.WaveformError, match="pad to line input"):
        delay_post.analyse(path, VDD)


def test_missing_marker_fails(tmp_path):
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8), marker=False)
    with pytest.raises(delay_post.WaveformError, match="marker"):
        delay_post.analyse(path, VDD)


def test_hold_shorter_than_the_delay_fails(tmp_path):
    path = write_waves(str(tmp_path), linear(300, 1.0), linear(45, 0.8))
    with pytest.raises(delay_post.WaveformError, match="hold is too short"):
        delay_post.analyse(path, VDD)


def test_power_at_the_code_of_largest_power(tmp_path):
    even = np.full(CODES, 1e-4)
    odd = np.full(CODES, 1e-4)
    even[100] = 4e-4
    odd[30] = 3e-4
    odd[100] = 0.5e-4
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8), currents=(even, odd))
    result, table = delay_post.analyse(path, VDD)
    assert result["power_code"] == 100
    assert result["power_mw"] == pytest.approx(4.5e-4 * VDD * 1e3, rel=0.01)
    assert table["power"][30] * 1e3 == pytest.approx(4e-4 * VDD * 1e3, rel=0.01)


@pytest.mark.parametrize("order", [("even", "odd"), ("odd", "even")])
def test_power_sums_both_lines(tmp_path, order):
    high, low = order
    tables = {high: np.linspace(1e-4, 3e-4, CODES), low: np.linspace(2e-4, 0.5e-4, CODES)}
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8), currents=(tables["even"], tables["odd"]))
    result, _ = delay_post.analyse(path, VDD)
    assert result["power_code"] == CODES - 1
    assert result["power_mw"] == pytest.approx(3.5e-4 * VDD * 1e3, rel=0.01)


def test_falling_edge_moves_duty_not_delay(tmp_path):
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8), fall_extra=(20e-12, 0.0))
    result, _ = delay_post.analyse(path, VDD)
    assert result["insertion_even_ps"] == pytest.approx(40.0, abs=0.1)
    assert result["duty_max_even_pct"] == pytest.approx(66.0, abs=0.5)
    assert result["duty_min_odd_pct"] == pytest.approx(50.0, abs=0.5)


def test_swapped_edge_is_half_a_period_late(tmp_path):
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8), fall_extra=(-10e-12, -10e-12), inverted=True)
    result, _ = delay_post.analyse(path, VDD)
    assert result["insertion_even_ps"] == pytest.approx(40.0 + 52.5, abs=0.2)
    assert result["duty_min_pct"] == pytest.approx(58.0, abs=0.5)


@pytest.mark.parametrize("order", [("even", "odd"), ("odd", "even")])
def test_worst_duty_from_either_line(tmp_path, order):
    narrow, wide = order
    extra = {narrow: -8e-12, wide: 6e-12}
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(40, 1.0), fall_extra=(extra["even"], extra["odd"]))
    result, _ = delay_post.analyse(path, VDD)
    assert result["duty_min_pct"] == pytest.approx(43.6, abs=0.5)
    assert result["duty_max_pct"] == pytest.approx(54.8, abs=0.5)


def test_factor_of_two(tmp_path):
    path = write_waves(str(tmp_path), linear(40, 1.6), linear(45, 1.5))
    result, _ = delay_post.analyse(path, VDD)
    assert result["range_even_ps"] == pytest.approx(203.2, abs=0.2)
    assert result["range_ps"] == pytest.approx(190.5, abs=0.2)
    assert result["step_ps"] == pytest.approx(1.6, abs=0.05)


@pytest.mark.parametrize("line", ["even", "odd"])
def test_reversal_in_each_line(tmp_path, line):
    tables = {"even": linear(40, 1.0), "odd": linear(45, 0.8)}
    tables[line][70] = tables[line][69] - 0.5e-12
    path = write_waves(str(tmp_path), tables["even"], tables["odd"])
    result, _ = delay_post.analyse(path, VDD)
    assert result["reversals"] == 1
    assert result[f"reversals_{line}"] == 1
    assert result[f"step_min_{line}_ps"] == pytest.approx(-0.5, abs=0.05)


@pytest.mark.parametrize("order", [("even", "odd"), ("odd", "even")])
def test_worst_taken_from_either_line(tmp_path, order):
    small, large = order
    tables = {small: linear(40, 0.7), large: linear(40, 1.0)}
    tables[small][30] += 2.0e-12
    path = write_waves(str(tmp_path), tables["even"], tables["odd"])
    result, _ = delay_post.analyse(path, VDD)
    assert result["range_ps"] == pytest.approx(88.9, abs=0.1)
    assert result["step_ps"] == pytest.approx(2.7, abs=0.05)
    assert result["reversals"] == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(delay_post.WaveformError):
        delay_post.analyse(str(tmp_path / "delay_waves.txt"), VDD)
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "delay_post.py")
    run = subprocess.run([sys.executable, script, str(tmp_path / "delay_waves.txt"), "--vdd", "0.7"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "range_ps" not in run.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "delay_timing.txt").write_text(TIMING)
    path = tmp_path / "delay_waves.txt"
    path.write_text("0 0.1 garbage\n1 2\n")
    with pytest.raises(delay_post.WaveformError):
        delay_post.analyse(str(path), VDD)


def test_short_run_fails(tmp_path):
    full = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8))
    data = np.loadtxt(full)
    np.savetxt(full, data[: len(data) // 2])
    with pytest.raises(delay_post.WaveformError):
        delay_post.analyse(full, VDD)


@pytest.mark.parametrize("timing", [None, "settle_ps = 4625\nhold_ps = 500\n", "settle_ps = 4625\nhold_ps = lots\n",
                                    TIMING.replace("marker_ps = 1062.5", "marker_ps = 4600")])
def test_missing_or_garbled_timing_fails(tmp_path, timing):
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8), timing=None)
    if timing is not None:
        (tmp_path / "delay_timing.txt").write_text(timing)
    with pytest.raises(delay_post.WaveformError):
        delay_post.analyse(path, VDD)


def test_dead_line_fails(tmp_path):
    path = write_waves(str(tmp_path), linear(40, 1.0), linear(45, 0.8))
    data = np.loadtxt(path)
    late = data[:, 0] > SETTLE + 100 * HOLD
    data[late, 7] = VDD
    np.savetxt(path, data, fmt="%.6e")
    with pytest.raises(delay_post.WaveformError, match="even line"):
        delay_post.analyse(path, VDD)
