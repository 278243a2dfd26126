import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tx_post  # noqa: E402

VDD = 0.7
STEP = 0.25
TIME = np.arange(0, 5400 + STEP, STEP)
WORDS = [0b10101010, 0b11001100, 0b11110000, 0b10010110]


def levels(toggles, start, high=VDD, edge=10.0):
    """Waveform that starts at start (0 or 1) and toggles, centred, at each time."""
    value = np.full(TIME.size, float(start))
    state = start
    for toggle in sorted(toggles):
        ramp = np.clip((TIME - toggle) / edge + 0.5, 0, 1)
        new = 1 - state
        value = np.where(TIME >= toggle - edge / 2, state + (new - state) * ramp, value)
        state = new
    return value * high


def serialiser(sample_delay=3.0, mux_rise=9.0, mux_fall=9.0, high_stretch=0.0, swap=False,
               div_delay=12.0):
    """Ideal transmitter: each input is taken at ck2 rising plus sample_delay, d0 first.

    swap exchanges d0 and d1 in the frames that check the order, and leaves the probe frames right.
    """
    ck8_rise = 25 + 125 * np.arange(43)
    ck8_fall = ck8_rise + 62.5
    ck8 = levels(np.sort(np.concatenate([ck8_rise, ck8_fall])), 0)
    ck4_toggles = ck8_rise[ck8_rise > 400] + div_delay
    ck4 = levels(ck4_toggles, 0)
    ck4_rise = ck4_toggles[0::2]
    ck2_toggles = ck4_rise + div_delay
    ck2 = levels(ck2_toggles, 0)
    ck2_rise = ck2_toggles[0::2]

    inputs = {i: [] for i in range(8)}
    state = [0] * 8
    for n, word in enumerate(WORDS):
        for i in range(8):
            bit = (word >> i) & 1
            if bit != state[i]:
                inputs[i].append(ck2_rise[n] + 250)
                state[i] = bit
    for j in range(32):
        inputs[j % 8].append(ck2_rise[5 + j // 8] - 40 + 2.5 * j)
    data = {f"d{i}": levels(inputs[i], 0) for i in range(8)}

    clock_rise = ck8_rise + mux_rise + 40
    clock_fall = ck8_fall + mux_fall + 40 + high_stretch
    clockserial = levels(np.sort(np.concatenate([ck8_rise + mux_rise, ck8_fall + mux_fall])), 0)
    clockpad = levels(np.sort(np.concatenate([clock_rise, clock_fall])), 0, high=0.35, edge=8)

    bits = np.zeros(TIME.size)
    for edge in ck2_rise:
        order = [1, 0, 2, 3, 4, 5, 6, 7] if swap and edge < ck2_rise[5] else list(range(8))
        start = clock_rise[(clock_rise > edge + 330) & (clock_rise < edge + 455)]
        if not start.size:
            continue
        for slot, i in enumerate(order):
            value = np.interp(edge + sample_delay, TIME, data[f"d{i}"]) > VDD / 2
            window = (TIME >= start[0] + 62.5 * slot) & (TIME < start[0] + 62.5 * (slot + 1))
            bits[window] = value
    pad = 0.35 * bits
    signal = {"ck8": ck8, "ck4": ck4, "ck2": ck2, "serial": clockserial, "clockserial": clockserial,
              "pad": pad, "clockpad": clockpad}
    signal.update(data)
    return TIME, signal


def write(path, signal, time=TIME):
    columns = []
    for name in tx_post.SIGNALS:
        columns += [time * 1e-12, signal[name]]
    np.savetxt(path, np.column_stack(columns))


# crossings and delays

def test_crossings_of_a_ramp():
    time = np.arange(0.0, 100.0, 1.0)
    wave = np.clip((time - 40) / 20, 0, 1)
    assert tx_post.crossings(time, wave, 0.5, "rise") == pytest.approx([50.0])
    assert tx_post.crossings(time, wave, 0.5, "fall").size == 0


def test_delays_take_the_first_edge_in_range():
    assert tx_post.delays(np.array([0.0, 100.0]), np.array([7.0, 30.0, 112.0]), 20) == pytest.approx([7.0, 12.0])
    with pytest.raises(ValueError):
        tx_post.delays(np.array([0.0]), np.array([50.0]), 20)


def test_duty_error_is_half_the_high_low_difference():
    rises = np.arange(0.0, 1000.0, 125.0)
    assert tx_post.duty_error(rises, rises + 70.0) == pytest.approx(7.5)
    assert tx_post.duty_error(rises, rises + 55.0) == pytest.approx(7.5)


# window

def test_window_from_a_failing_band():
    offsets = np.arange(-10, 10.1, 2.5)
    passed = ~((offsets >= 0) & (offsets < 4))
    assert tx_post.window(offsets, passed) == pytest.approx((5.0, 497.5))


def test_window_band_on_the_setup_side():
    offsets = np.arange(-10, 10.1, 2.5)
    passed = ~((offsets >= -6) & (offsets <= -4))
    assert tx_post.window(offsets, passed) == pytest.approx((-2.5, 492.5))


def test_window_needs_passing_probes_on_both_sides():
    offsets = np.arange(-10, 10.1, 2.5)
    with pytest.raises(ValueError):
        tx_post.window(offsets, offsets < 0)
    with pytest.raises(ValueError):
        tx_post.window([], [])


# whole analysis on an ideal transmitter

def test_ideal_transmitter_figures():
    figures = tx_post.analyse(*serialiser(sample_delay=3.0, mux_rise=9.0, mux_fall=11.0))
    assert figures["order_errors"] == 0
    assert figures["order_bits"] == 32
    assert figures["window_open_ps"] == pytest.approx(5.0, abs=0.3)
    assert figures["window_close_ps"] == pytest.approx(497.5, abs=0.3)
    assert figures["mux_cq_ps"] == pytest.approx(11.0, abs=0.3)
    assert figures["div_cq_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["duty_error_ps"] == pytest.approx(2.0, abs=0.2)


def test_mux_worst_in_both_orders():
    slow_rise = tx_post.analyse(*serialiser(mux_rise=14.0, mux_fall=9.0))
    slow_fall = tx_post.analyse(*serialiser(mux_rise=9.0, mux_fall=14.0))
    assert slow_rise["mux_cq_ps"] == pytest.approx(14.0, abs=0.3)
    assert slow_fall["mux_cq_ps"] == pytest.approx(14.0, abs=0.3)


def test_stretched_clock_high_time():
    figures = tx_post.analyse(*serialiser(high_stretch=4.0))
    assert figures["duty_error_ps"] == pytest.approx(4.0, abs=0.2)


def test_late_sampling_moves_the_window_open():
    figures = tx_post.analyse(*serialiser(sample_delay=-6.0))
    assert figures["window_open_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["window_close_ps"] == pytest.approx(492.5, abs=0.3)


def test_swapped_inputs_are_order_errors():
    figures = tx_post.analyse(*serialiser(swap=True))
    assert figures["order_errors"] > 0


# files

def test_file_round_trip(tmp_path):
    time, signal = serialiser()
    write(tmp_path / "tx.txt", signal)
    loaded_time, loaded = tx_post.load(tmp_path / "tx.txt")
    assert loaded_time[-1] == pytest.approx(5400.0)
    assert tx_post.analyse(loaded_time, loaded)["order_errors"] == 0


def test_cut_short_run_fails(tmp_path):
    time, signal = serialiser()
    keep = TIME < 3000
    write(tmp_path / "tx.txt", {name: wave[keep] for name, wave in signal.items()}, time=TIME[keep])
    with pytest.raises(ValueError):
        tx_post.load(tmp_path / "tx.txt")


def test_garbled_and_missing_files_fail(tmp_path):
    (tmp_path / "tx.txt").write_text("1e-12 0.1 2e-12\nnot numbers\n")
    with pytest.raises(ValueError):
        tx_post.load(tmp_path / "tx.txt")
    with pytest.raises(OSError):
        tx_post.load(tmp_path / "absent.txt")
