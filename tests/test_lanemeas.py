import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lanemeas  # noqa: E402

UI = 62.5e-12


def nrz(bits, ui=UI, high=0.35, low=0.0, edge=15e-12, step=0.25e-12, jitter=None):
    """Piecewise-linear NRZ waveform with optional per-edge time shifts."""
    bits = np.asarray(bits)
    time = np.arange(0, bits.size * ui, step)
    level = np.where(bits == 1, high, low)
    value = np.full(time.size, level[0], dtype=float)
    for index in range(1, bits.size):
        if bits[index] == bits[index - 1]:
            continue
        shift = 0.0 if jitter is None else jitter[index]
        centre = index * ui + shift
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        value = np.where(time >= centre - edge / 2, level[index - 1] + (level[index] - level[index - 1]) * ramp, value)
    return time, value


def coupled(pad, time, tau=8e-9, bias=0.35, start=0.175):
    """Slicer input behind an ideal series C and shunt R to the bias, from a balanced charge."""
    charge = np.empty_like(pad)
    charge[0] = start - bias
    for index in range(1, pad.size):
        step = time[index] - time[index - 1]
        out = pad[index - 1] - charge[index - 1]
        charge[index] = charge[index - 1] + step * (out - bias) / tau
    return pad - charge


# crossings

def test_crossings_of_a_sine_by_edge():
    time = np.linspace(0, 1e-9, 4001)
    value = np.sin(2 * np.pi * 4e9 * time)
    rise = lanemeas.crossings(time, value, 0.0, "rise")
    fall = lanemeas.crossings(time, value, 0.0, "fall")
    assert np.allclose(rise[:3], [250e-12, 500e-12, 750e-12], atol=0.1e-12)
    assert np.allclose(fall[:3], [125e-12, 375e-12, 625e-12], atol=0.1e-12)


def test_crossings_reject_unknown_edge_and_short_input():
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.crossings([0], [0], 0.5)


# bits

def test_align_finds_offset_and_counts_errors():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, 300)
    received = sent[37:237].copy()
    received[[5, 90]] ^= 1
    assert lanemeas.align(received, sent, 60) == (37, 2)


def test_align_fails_on_short_sent_stream():
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.align(np.ones(20, dtype=int), np.ones(10, dtype=int), 5)


def test_compare_streams_takes_either_slicer_first():
    rng = np.random.default_rng(5)
    sent = rng.integers(0, 2, 400)
    window = sent[11:211]
    even, odd = window[0::2], window[1::2]
    forward = lanemeas.compare_streams(even, odd, sent, 40)
    assert (forward["errors"], forward["offset"], forward["order"]) == (0, 11, "even_first")
    backward = lanemeas.compare_streams(odd, even, sent, 40)
    assert (backward["errors"], backward["offset"], backward["order"]) == (0, 11, "odd_first")
    assert forward["compared"] == 200


def test_compare_streams_counts_a_broken_slicer():
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 400)
    window = sent[4:204]
    even, odd = window[0::2], np.zeros(100, dtype=int)
    result = lanemeas.compare_streams(even, odd, sent, 20)
    assert 30 < result["errors"] < 70


# eye

def test_eye_width_and_centre_of_a_jittered_stream():
    rng = np.random.default_rng(11)
    bits = rng.integers(0, 2, 200)
    jitter = np.where(np.arange(200) % 2 == 0, 6e-12, -4e-12)
    time, value = nrz(bits, jitter=jitter)
    result = lanemeas.eye(time, value - 0.175, UI, 2 * UI, 190 * UI)
    assert result["width_ui"] == pytest.approx(1 - 10e-12 / UI, abs=0.01)
    assert result["centre_phase"] == pytest.approx(UI / 2 + 1e-12, abs=0.3e-12)


def test_eye_centre_follows_a_shift_of_the_data():
    rng = np.random.default_rng(13)
    bits = rng.integers(0, 2, 200)
    time, value = nrz(bits)
    late = lanemeas.eye(time + 10e-12, value - 0.175, UI, 2 * UI, 190 * UI)
    early = lanemeas.eye(time - 10e-12, value - 0.175, UI, 2 * UI, 190 * UI)
    assert lanemeas._wrap(late["centre_phase"] - early["centre_phase"], UI) == pytest.approx(20e-12, abs=0.3e-12)


def test_eye_height_uses_the_sent_bits_in_both_orders():
    rng = np.random.default_rng(17)
    sent = rng.integers(0, 2, 300)
    bits = sent[20:220]
    time = np.arange(0, bits.size * UI, 0.5e-12)
    index = np.minimum((time / UI).astype(int), bits.size - 1)
    high_low = [(0.08, -0.03), (0.03, -0.08)]
    for high, low in high_low:
        value = np.where(bits[index] == 1, high, low)
        value[index == 50] = high if bits[50] else low
        result = lanemeas.eye_height(time, value, UI, UI / 2, 0, bits.size * UI, sent, 40)
        assert result["height"] == pytest.approx(0.06)
        assert result["offset"] == 20


def test_eye_height_goes_negative_on_a_wrong_bit():
    rng = np.random.default_rng(19)
    sent = rng.integers(0, 2, 300)
    bits = sent[10:210]
    time = np.arange(0, bits.size * UI, 0.5e-12)
    index = np.minimum((time / UI).astype(int), bits.size - 1)
    value = np.where(bits[index] == 1, 0.05, -0.05)
    wrong = np.nonzero(bits == 1)[0][3]
    value[index == wrong] = -0.02
    result = lanemeas.eye_height(time, value, UI, UI / 2, 0, bits.size * UI, sent, 40)
    assert result["height"] == pytest.approx(-0.04)


def test_eye_fails_on_a_flat_signal():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.eye(time, np.zeros_like(time) + 0.1, UI, 0, 10e-9)


# centring

def test_centre_error_sign_and_size():
    edges = np.arange(40) * 2 * UI + 3e-12
    assert lanemeas.centre_error(edges, 10e-12, 8e-12, UI) == pytest.approx(5e-12)
    assert lanemeas.centre_error(edges, 10e-12, 18e-12, UI) == pytest.approx(-5e-12)
    assert lanemeas.centre_error(edges, 10e-12, 13e-12 + UI, UI) == pytest.approx(0, abs=1e-18)


def test_centre_error_needs_edges():
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.centre_error([], 0, 0, UI)


# wander, known answers of the review

@pytest.mark.parametrize(
    "pattern, peak_mv, tolerance",
    [
        ([1, 0] * 600, 0.7, 0.3),
        (([1] * 5 + [0] * 5) * 120, 3.4, 0.4),
    ],
)
def test_wander_of_balanced_patterns(pattern, peak_mv, tolerance):
    time, pad = nrz(pattern)
    out = coupled(pad, time)
    result = lanemeas.wander(time, pad, out, 1.0, 800 * UI, (len(pattern) - 20) * UI)
    assert abs(result) * 1e3 == pytest.approx(peak_mv, abs=tolerance)


def test_wander_of_five_and_five_is_a_triangle_of_6_8_mv():
    pattern = ([1] * 5 + [0] * 5) * 120
    time, pad = nrz(pattern)
    out = coupled(pad, time)
    keep = (time > 800 * UI) & (time < 1180 * UI)
    charge = pad[keep] - out[keep]
    assert (charge.max() - charge.min()) * 1e3 == pytest.approx(6.8, abs=0.4)


def test_wander_of_64_ones_pulls_the_baseline_down():
    pattern = [1, 0] * 50 + [1] * 64 + [1, 0] * 50
    time, pad = nrz(pattern)
    out = coupled(pad, time)
    before = lanemeas.wander(time, pad, out, 1.0, 10 * UI, 99 * UI)
    assert abs(before) < 2e-3
    ones = (time > 80 * UI) & (time < 170 * UI)
    charge = pad - out
    assert (charge[ones].max() - charge[(time > 80 * UI) & (time < 99 * UI)].mean()) * 1e3 == pytest.approx(69, abs=2)
    window = lanemeas.wander(time, pad, out, 1.0, 10 * UI, 164 * UI)
    assert window < 0
    zeros = [0, 1] * 50 + [0] * 64 + [0, 1] * 50
    time, pad = nrz(zeros)
    out = coupled(pad, time)
    assert lanemeas.wander(time, pad, out, 1.0, 10 * UI, 164 * UI) > 0


def test_wander_scales_with_the_divider():
    pattern = ([1] * 5 + [0] * 5) * 40
    time, pad = nrz(pattern)
    out = coupled(pad, time)
    full = lanemeas.wander(time, pad, out, 1.0, 20 * UI, 380 * UI)
    half = lanemeas.wander(time, pad, out, 0.5, 20 * UI, 380 * UI)
    assert half == pytest.approx(full / 2)


# energy

def test_energy_of_known_supplies():
    time = np.linspace(0, 10e-9, 1001)
    supplies = [(0.7, np.full(time.size, -1e-3), 1.0), (0.7, np.full(time.size, -2e-3), 1 / 16)]
    result = lanemeas.energy_per_bit(time, supplies, 0, 10e-9, 16e9)
    assert result == pytest.approx((0.7e-3 + 0.7 * 2e-3 / 16) / 16e9)


def test_energy_counts_power_delivered_as_positive():
    time = np.linspace(0, 10e-9, 1001)
    result = lanemeas.energy_per_bit(time, [(0.7, np.full(time.size, 2e-3), 1.0)], 0, 10e-9, 16e9)
    assert result < 0


# waveform files

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    data = lanemeas.read_wrdata(path, ["v(a)", "v(b)"])
    assert list(data["v(b)"]) == [2, 4]


def test_read_wrdata_fails_on_missing_garbled_or_short(tmp_path):
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    garbled = tmp_path / "g.txt"
    garbled.write_text(" time v(a)\n 0 x\n")
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.read_wrdata(garbled, ["v(a)"])
    short = tmp_path / "s.txt"
    short.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.read_wrdata(short, ["v(b)"])
    empty = tmp_path / "e.txt"
    empty.write_text("")
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.read_wrdata(empty, ["v(a)"])


# slicer thresholds against the data's mean

def test_threshold_error_takes_the_slicer_farthest_from_the_mean_in_both_orders():
    time = np.arange(0, 10e-9, 1e-12)
    signal = 0.004 + 0.1 * np.cos(2 * np.pi * time / 125e-12)
    error, worst, mean = lanemeas.threshold_error(time, signal, {"even": 0.010, "odd": -0.005}, 1e-9, 9e-9)
    assert mean == pytest.approx(0.004, abs=2e-4)
    assert worst == "odd" and error == pytest.approx(0.009, abs=2e-4)
    error, worst, _ = lanemeas.threshold_error(time, signal, {"even": -0.005, "odd": 0.010}, 1e-9, 9e-9)
    assert worst == "even" and error == pytest.approx(0.009, abs=2e-4)
    # a threshold on the other side of the mean by the same distance reads the same
    error, _, _ = lanemeas.threshold_error(time, -signal, {"even": 0.005, "odd": -0.010}, 1e-9, 9e-9)
    assert error == pytest.approx(0.009, abs=2e-4)


def test_threshold_error_fails_on_a_garbled_signal_or_an_empty_window():
    time = np.arange(0, 10e-9, 1e-12)
    signal = np.zeros(time.size)
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.threshold_error(time, signal[:-3], {"even": 0.0}, 1e-9, 9e-9)
    signal[50] = np.nan
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.threshold_error(time, signal, {"even": 0.0}, 1e-9, 9e-9)
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.threshold_error(time, np.zeros(time.size), {}, 1e-9, 9e-9)
    with pytest.raises(lanemeas.MeasureError):
        lanemeas.threshold_error(time, np.zeros(time.size), {"even": 0.0}, 20e-9, 30e-9)
