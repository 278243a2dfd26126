import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lanemeas  # noqa: E402
import marginmeas  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI


def ramps(bits, rise_shift=0.0, edge=15e-12, high=0.35, step=0.25e-12):
    """NRZ with linear edges; rising edges moved by rise_shift."""
    bits = np.asarray(bits)
    time = np.arange(0, bits.size * UI, step)
    value = np.full(time.size, high * bits[0], dtype=float)
    for index in range(1, bits.size):
        if bits[index] == bits[index - 1]:
            continue
        centre = index * UI + (rise_shift if bits[index] else 0.0)
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        start, stop = high * bits[index - 1], high * bits[index]
        value = np.where(time >= centre - edge / 2, start + (stop - start) * ramp, value)
    return time, value


def stream(count=300, seed=23):
    return np.random.default_rng(seed).integers(0, 2, count)


# gaussian tail

def test_tail_inverse_at_1e_15():
    assert marginmeas.tail_inverse(1e-15) == pytest.approx(7.941, abs=0.002)
    assert marginmeas.gaussian_tail(marginmeas.tail_inverse(1e-6)) == pytest.approx(1e-6, rel=1e-6)


def test_tail_inverse_rejects_a_probability_out_of_range():
    for probability in (0.0, 0.7, -1e-3):
        with pytest.raises(lanemeas.MeasureError):
            marginmeas.tail_inverse(probability)


# bathtub

def test_bathtub_without_jitter_is_the_opening():
    assert marginmeas.bathtub_width(40e-12, 0.0) == pytest.approx(40e-12)


def test_bathtub_loses_two_tails_of_jitter():
    assert marginmeas.bathtub_width(40e-12, 0.5e-12) == pytest.approx(40e-12 - 2 * 7.941 * 0.5e-12, abs=0.01e-12)
    assert marginmeas.bathtub_width(40e-12, 1.0e-12) == pytest.approx(40e-12 - 2 * 7.941 * 1.0e-12, abs=0.01e-12)


def test_bathtub_closes_on_a_narrow_eye():
    assert marginmeas.bathtub_width(6e-12, 0.5e-12) == 0.0
    assert marginmeas.bathtub_width(-3e-12, 0.5e-12) == 0.0


def test_bathtub_rejects_negative_jitter():
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.bathtub_width(40e-12, -0.5e-12)


def test_margin_takes_off_the_code_step():
    assert marginmeas.horizontal_margin(40e-12, 3e-12) == pytest.approx(40e-12 - 7.941e-12 - 3e-12, abs=0.01e-12)


def test_code_step_takes_the_larger_neighbour():
    table = np.array([0.0, 1.0, 4.0, 5.0])
    assert marginmeas.code_step(table, 1) == pytest.approx(3.0)
    assert marginmeas.code_step(table, 2) == pytest.approx(3.0)
    assert marginmeas.code_step(table, 0) == pytest.approx(1.0)
    assert marginmeas.code_step(table, 3) == pytest.approx(1.0)
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.code_step(table, 4)
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.code_step([1.0], 0)


# opening at the threshold

def test_opening_of_a_clean_eye_is_its_edge_spread():
    time, value = ramps(stream(), rise_shift=6e-12)
    result = marginmeas.opening(time, value, 0.175, UI, 2 * UI, 290 * UI)
    assert result["opening"] == pytest.approx(UI - 6e-12, abs=0.3e-12)


def test_opening_follows_the_sign_of_the_threshold():
    # rising edges 4 ps late; 35 mV is a tenth of the swing, 1.5 ps along a 15 ps edge
    time, value = ramps(stream(), rise_shift=4e-12)
    above = marginmeas.opening(time, value, 0.175 + 0.035, UI, 2 * UI, 290 * UI)
    below = marginmeas.opening(time, value, 0.175 - 0.035, UI, 2 * UI, 290 * UI)
    assert above["opening"] == pytest.approx(UI - 7e-12, abs=0.3e-12)
    assert below["opening"] == pytest.approx(UI - 1e-12, abs=0.3e-12)


def test_opening_fails_on_a_garbled_signal():
    time, value = ramps(stream())
    value[100] = np.nan
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.opening(time, value, 0.175, UI, 2 * UI, 290 * UI)
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.opening(time, value[:-5], 0.175, UI, 2 * UI, 290 * UI)
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.opening(time, np.full(time.size, 0.3), 0.175, UI, 2 * UI, 290 * UI)


# opening where every bit is decided right

def wide_ones(width, bits, edge=5e-12, step=0.5e-12, points_per_ui=64):
    """Sum of one pulse shape width UI long with linear edges, scaled by bit - 1/2, so ones spread over the next bit."""
    bits = np.asarray(bits)
    time = np.arange(bits.size * points_per_ui) * UI / points_per_ui
    value = np.zeros(time.size)
    for index, bit in enumerate(bits):
        age = time - index * UI
        value += (bit - 0.5) * (np.clip(age / edge, 0, 1) - np.clip((age - width * UI) / edge, 0, 1))
    return time, value


def test_decided_opening_keeps_the_crossing_spread_of_a_whole_eye():
    bits = stream()
    time, value = ramps(bits, rise_shift=6e-12)
    crossing = marginmeas.opening(time, value, 0.175, UI, 2 * UI, 290 * UI)
    decided = marginmeas.decided_opening(time, value, 0.175, UI, 2 * UI, 290 * UI, bits[2:290])
    assert decided["opening"] == crossing["opening"]
    assert decided["opening"] == pytest.approx(UI - 6e-12, abs=0.3e-12)
    assert decided["centre_phase"] == crossing["centre_phase"]


def test_decided_opening_of_ones_that_spread_over_the_zero_between():
    # ones 1.7 UI long: a lone zero after a one reads 0 mV until 0.7 UI into its interval,
    # and a one after a zero is lifted past 100 mV only 1 ps later; the next bit's own
    # edge closes it 4 ps after the interval: 0.3 UI + 3 ps, centred 0.85 UI + 2.5 ps in
    bits = stream(400)
    time, value = wide_ones(1.7, bits)
    crossing = marginmeas.opening(time, value, 0.1, UI, 10 * UI, 390 * UI)
    decided = marginmeas.decided_opening(time, value, 0.1, UI, 10 * UI, 390 * UI, bits[10:390])
    assert crossing["opening"] > 0.6 * UI
    assert decided["opening"] == pytest.approx(0.3 * UI + 3e-12, abs=0.6e-12)
    assert decided["centre_phase"] == pytest.approx(0.85 * UI + 2.5e-12, abs=0.6e-12)


def test_decided_opening_is_zero_where_no_phase_decides_every_bit():
    bits = stream()
    time, value = ramps(bits)
    decided = marginmeas.decided_opening(time, value, 0.175, UI, 2 * UI, 290 * UI, 1 - bits[2:290])
    assert decided["opening"] == 0.0


def test_decided_opening_fails_on_bits_that_do_not_fit_the_window():
    bits = stream()
    time, value = ramps(bits)
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.decided_opening(time, value, 0.175, UI, 2 * UI, 290 * UI, bits[2:289])
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.decided_opening(time, value, 0.175, UI, 2 * UI, 290 * UI, np.where(bits[2:290] == 1, 2, 0))
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.decided_opening(time, value, 0.175, UI, 2 * UI, 300 * UI, bits[2:300])


# the model's slicer input from edge responses

def linear_edges(rise=15e-12, fall=15e-12, step=0.5e-12, count=400):
    """Edges from 0 to 1 with linear ramps, centred on their launch; the table starts at -UI / 2."""
    axis = -UI / 2 + np.arange(count) * step
    return {"rise": np.clip(axis / rise + 0.5, 0, 1), "fall": np.clip(axis / fall + 0.5, 0, 1)}, step, -UI / 2


def launches(rise_even=0.0, fall_even=0.0, rise_odd=0.0, fall_odd=0.0):
    return {("rise", "even"): rise_even, ("fall", "even"): fall_even, ("rise", "odd"): rise_odd,
            ("fall", "odd"): fall_odd}


def test_edge_train_of_sharp_edges_is_the_stream():
    bits = stream(50)
    edges, step, start = linear_edges(rise=1e-15, fall=1e-15)
    time, value = marginmeas.edge_train(bits, edges, step, UI, launches(), start=start, points_per_ui=10)
    assert np.allclose(value.reshape(50, 10)[:, 5], bits - 0.5)
    assert time[10] == pytest.approx(UI)


def test_edge_train_holds_a_constant_line_flat():
    edges, step, start = linear_edges(rise=20e-12, fall=9e-12)
    zeros = np.zeros(400, dtype=int)
    _, held = marginmeas.edge_train(zeros, edges, step, UI, launches(3e-12, -2e-12, 5e-12, 1e-12), start=start)
    assert np.all(held == -0.5)
    tau = 8e-9
    time, drooped = marginmeas.edge_train(1 - zeros, edges, step, UI, launches(), start=start, tau=tau)
    assert drooped == pytest.approx(0.5 * np.exp(-time / tau), abs=1e-9)


def test_edge_train_narrows_the_eye_by_a_duty_error_of_either_sign():
    # every transition into an odd bit 6 ps late (or early) spreads the crossings by 6 ps,
    # where a shifted pulse would only move each crossing by half of it
    bits = stream(300)
    edges, step, start = linear_edges()
    time, straight = marginmeas.edge_train(bits, edges, step, UI, launches(), start=start)
    first = marginmeas.opening(time, straight, 0.0, UI, 4 * UI, 290 * UI)
    assert first["opening"] == pytest.approx(UI, abs=0.3e-12)
    for skew in (6e-12, -6e-12):
        _, shifted = marginmeas.edge_train(bits, edges, step, UI, launches(0, 0, skew, skew), start=start)
        found = marginmeas.opening(time, shifted, 0.0, UI, 4 * UI, 290 * UI)
        assert found["opening"] == pytest.approx(UI - 6e-12, abs=0.3e-12)
        assert marginmeas.wrap(found["centre_phase"] - first["centre_phase"], UI) == pytest.approx(skew / 2, abs=0.3e-12)


def test_edge_train_late_rising_edges_narrow_the_eye_and_keep_the_level():
    bits = stream(300)
    edges, step, start = linear_edges()
    time, value = marginmeas.edge_train(bits, edges, step, UI, launches(8e-12, 0, 8e-12, 0), start=start)
    assert marginmeas.opening(time, value, 0.0, UI, 4 * UI, 290 * UI)["opening"] == pytest.approx(UI - 8e-12, abs=0.3e-12)
    centres = value.reshape(300, 64)[:, 48]
    assert np.allclose(centres, bits - 0.5)


def test_edge_train_takes_each_direction_s_own_table():
    # a slow fall and a sharp rise: the bit after a fall is still on its way down at a quarter UI
    bits = np.array([0, 0, 1, 1, 0, 0, 1, 0, 0, 0])
    edges, step, start = linear_edges(rise=1e-15, fall=62.5e-12)
    _, value = marginmeas.edge_train(bits, edges, step, UI, launches(), start=start, points_per_ui=8)
    quarter = value.reshape(10, 8)[:, 2]
    assert quarter[2] == pytest.approx(0.5)
    assert quarter[4] == pytest.approx(0.5 - 0.75, abs=1e-6)
    _, swapped = marginmeas.edge_train(bits, {"rise": edges["fall"], "fall": edges["rise"]}, step, UI, launches(),
                                       start=start, points_per_ui=8)
    assert swapped.reshape(10, 8)[4, 2] == pytest.approx(-0.5)


def test_edge_train_droops_a_step_from_the_mean_charge():
    tau = 8e-9
    bits = np.concatenate([np.zeros(20, dtype=int), np.ones(280, dtype=int)])
    edges, step, start = linear_edges(rise=1e-15, fall=1e-15)
    time, value = marginmeas.edge_train(bits, edges, step, UI, launches(), start=start, tau=tau, points_per_ui=4)
    expected = -0.5 * np.exp(-time / tau) + np.where(time >= 20 * UI, np.exp(-(time - 20 * UI) / tau), 0.0)
    settled = np.abs(time - 20 * UI) > step
    assert value[settled] == pytest.approx(expected[settled], abs=2e-4)


def test_edge_train_rejects_garbled_input():
    edges, step, start = linear_edges()
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.edge_train([0, 1, 2], edges, step, UI, launches())
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.edge_train([], edges, step, UI, launches())
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.edge_train([0, 1], {"rise": edges["rise"], "fall": np.array([0.0, np.nan])}, step, UI, launches())
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.edge_train([0, 1], {"rise": edges["rise"]}, step, UI, launches())
    partial = launches()
    del partial[("fall", "odd")]
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.edge_train([0, 1], edges, step, UI, partial)
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.edge_train([0, 1], edges, 0.0, UI, launches())
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.edge_train([0, 1], edges, step, UI, launches(), tau=-1.0)


# sampling instants

def test_edge_delay_reads_a_known_delay_and_its_direction():
    reference = np.arange(30) * PERIOD + 3e-12
    edges = reference + 40e-12
    assert marginmeas.edge_delay(reference, edges, PERIOD) == pytest.approx(40e-12)
    assert marginmeas.edge_delay(edges, reference, PERIOD) == pytest.approx(PERIOD - 40e-12)
    assert marginmeas.edge_delay(reference, reference + 170e-12, PERIOD) == pytest.approx(45e-12)


def test_edge_delay_fails_without_edges_or_on_a_wandering_reference():
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.edge_delay([], [1e-12], PERIOD)
    wandering = np.arange(30) * PERIOD + np.linspace(0, 60e-12, 30)
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.edge_delay(wandering, wandering, PERIOD)


def test_sample_error_picks_the_worst_slicer_in_both_orders():
    model = {"even": 150e-12, "odd": 90e-12}
    first = marginmeas.sample_error(model, {"even": 151e-12, "odd": 93e-12}, PERIOD)
    second = marginmeas.sample_error(model, {"even": 153e-12, "odd": 91e-12}, PERIOD)
    assert first[0] == pytest.approx(3e-12) and first[1] == "odd"
    assert second[0] == pytest.approx(3e-12) and second[1] == "even"
    assert first[2]["odd"] == pytest.approx(-3e-12)


def test_sample_error_compares_modulo_the_period():
    result = marginmeas.sample_error({"even": 170e-12}, {"even": 44e-12}, PERIOD)
    assert result[0] == pytest.approx(1e-12)
    doubled = marginmeas.sample_error({"even": 80e-12}, {"even": 40e-12}, PERIOD)
    assert doubled[0] == pytest.approx(40e-12)


def test_sample_error_fails_on_a_missing_slicer():
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.sample_error({"even": 1e-12, "odd": 2e-12}, {"even": 1e-12}, PERIOD)
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.sample_error({}, {}, PERIOD)


# launch offset

def pads(offset, count=60, step=0.25e-12):
    time = np.arange(0, count * UI, step)
    clock = 0.35 * (np.sin(2 * np.pi * time / PERIOD) > 0)
    bits = stream(count + 2, seed=5)
    index = np.clip(((time - offset) // UI).astype(int), 0, count)
    data = 0.3 * bits[index] + 0.02
    return time, data, clock


def test_launch_offset_reads_data_after_clock():
    time, data, clock = pads(7e-12)
    assert marginmeas.launch_offset(time, data, clock, UI) == pytest.approx(7e-12, abs=0.3e-12)
    assert marginmeas.launch_offset(time, clock, data, UI) == pytest.approx(UI - 7e-12, abs=0.3e-12)


def test_launch_offset_fails_on_a_quiet_pad():
    time, data, clock = pads(7e-12)
    with pytest.raises(lanemeas.MeasureError):
        marginmeas.launch_offset(time, np.full(time.size, 0.2), clock, UI)
