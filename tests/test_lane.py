import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
import laneanalysis  # noqa: E402
import lanedeck  # noqa: E402
import slicer_trim  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

UI = lanedeck.UI
VDD = 0.7


# sources

def test_bit_pwl_changes_only_on_transitions():
    text = spice.bit_pwl([1, 1, 0, 1], 100e-12, 62.5e-12, 20e-12, 0.7)
    values = [float(v) for v in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.7
    assert times == sorted(times)
    assert times[1:] == pytest.approx([225e-12, 245e-12, 287.5e-12, 307.5e-12])
    assert levels[1:] == [0.7, 0.0, 0.0, 0.7]


def test_prbs9_has_its_period_and_balance():
    bits = spice.prbs(9, (9, 5), 0x5A, 2 * 511)
    assert np.array_equal(bits[:511], bits[511:])
    assert bits[:511].sum() == 256


# received words

def deser_waveforms(even_words, odd_words, start=1e-9, tcq=40e-12):
    """ck2 and eight outputs that change tcq after each ck2 rising edge."""
    step = 1e-12
    count = len(even_words)
    time = np.arange(0, start + (count + 1) * lanedeck.FRAME, step)
    ck2 = np.where(((time - start) % lanedeck.FRAME) < lanedeck.FRAME / 2, VDD, 0.0)
    ck2[time < start] = 0.0
    data = {"time": time, "v(ck2r)": ck2}
    index = np.clip(((time - start - tcq) // lanedeck.FRAME).astype(int), -1, count - 1)
    for name, words in (("e", even_words), ("o", odd_words)):
        words = np.asarray(words)
        for bit in range(4):
            level = np.where(index >= 0, words[np.maximum(index, 0), bit] * VDD, 0.0)
            data[f"v({name}{bit})"] = level
    return data


def test_received_streams_read_q0_first():
    rng = np.random.default_rng(2)
    even = rng.integers(0, 2, (30, 4))
    odd = rng.integers(0, 2, (30, 4))
    start = lanedeck.COMPARE_FROM - 2.1e-9
    data = deser_waveforms(even, odd, start=start)
    got_even, got_odd = laneanalysis.received_streams(data, VDD)
    first = int(np.ceil((lanedeck.COMPARE_FROM - start) / lanedeck.FRAME))
    assert np.array_equal(got_even[:8], even[first:first + 2].reshape(-1))
    assert np.array_equal(got_odd[:8], odd[first:first + 2].reshape(-1))


def test_received_streams_fail_without_a_clock():
    data = deser_waveforms(np.zeros((4, 4), int), np.zeros((4, 4), int))
    data["v(ck2r)"] = np.zeros_like(data["time"])
    with pytest.raises(Exception):
        laneanalysis.received_streams(data, VDD)


# serialiser input timing

FIRST_FRAME = lanedeck.transmit_timing(180e-12)["first_frame"]


def launch_waveform(lag):
    time = np.arange(0, 40e-9, 1e-12)
    edges = FIRST_FRAME + lanedeck.INPUT_DELAY + np.arange(lanedeck.FRAMES + 2) * lanedeck.FRAME + 10e-12 - lag
    phase = (time - edges[0]) % lanedeck.FRAME
    ck2 = np.where(phase < lanedeck.FRAME / 2, VDD, 0.0)
    return {"time": time, "v(ck2t)": ck2}


def test_input_launch_reads_the_lag():
    found = laneanalysis.input_launch(launch_waveform(lanedeck.INPUT_DELAY), VDD, FIRST_FRAME)
    assert found == pytest.approx(lanedeck.INPUT_DELAY, abs=1.5e-12)


@pytest.mark.parametrize("shift", [-30e-12, 30e-12])
def test_input_launch_fails_off_the_late_edge(shift):
    with pytest.raises(spice.BenchError):
        laneanalysis.input_launch(launch_waveform(lanedeck.INPUT_DELAY + shift), VDD, FIRST_FRAME)


def test_input_launch_follows_the_tap_delay():
    # a far tap a period later moves ck2 by a period, which a deck timed for the nearer tap must catch
    late = lanedeck.transmit_timing(180e-12 + lanedeck.PERIOD)["first_frame"]
    assert late - FIRST_FRAME == pytest.approx(lanedeck.PERIOD)
    with pytest.raises(spice.BenchError):
        laneanalysis.input_launch(launch_waveform(lanedeck.INPUT_DELAY), VDD, late)


@pytest.mark.parametrize("delay", [0.0, -10e-12, 1.2e-9])
def test_transmit_timing_refuses_a_tap_delay_out_of_range(delay):
    with pytest.raises(spice.BenchError):
        lanedeck.transmit_timing(delay)


def test_transmit_timing_holds_reset_until_the_first_tap_edge():
    timing = lanedeck.transmit_timing(180e-12)
    assert timing["reset_end"] == pytest.approx(lanedeck.CLOCK_START + 180e-12 - lanedeck.PERIOD / 2)
    assert timing["first_frame"] == pytest.approx(lanedeck.CLOCK_START + 180e-12 + lanedeck.CK2_AFTER_TAP)


# environment

def test_bench_fails_without_its_corner(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CSCALE"):
        monkeypatch.delenv(name, raising=False)
    assert lane.main(["lane"]) == 1
    assert lane.main(["model"]) == 1


# forwarded clock reference

def test_clock_reference_takes_rising_for_even_and_falling_for_odd():
    time = np.arange(0, 8e-9, 0.5e-12)
    bias = 0.35
    clock = bias + 0.1 * np.sin(2 * np.pi * (time - 10e-12) / lanedeck.PERIOD)
    data = {"time": time, "v(xclkrx.in)": clock, "v(vbc)": np.full(time.size, bias)}
    found = laneanalysis.clock_reference(data)
    assert np.allclose(found["even"] % lanedeck.PERIOD, 10e-12, atol=0.1e-12)
    assert np.allclose(found["odd"] % lanedeck.PERIOD, 10e-12 + UI, atol=0.1e-12)


def test_clock_reference_fails_on_a_stopped_clock():
    time = np.arange(0, 8e-9, 0.5e-12)
    data = {"time": time, "v(xclkrx.in)": np.full(time.size, 0.4), "v(vbc)": np.full(time.size, 0.35)}
    with pytest.raises(Exception):
        laneanalysis.clock_reference(data)


def test_bench_needs_its_mode(monkeypatch):
    monkeypatch.delenv("GAIT_LANE_BENCH", raising=False)
    assert lane.main([]) == 2
    assert lane.main(["schematic"]) == 2
    assert lane.main(["model", "lane"]) == 2


# slicer thresholds on transistors

def test_slicer_thresholds_run_the_trials_at_the_trained_trims(tmp_path, monkeypatch):
    # trip points of 3 mV a level about -2.1 and +1.4 mV; codes 35 and 2 are levels 35 and 30
    offsets = {"even": -2.1e-3, "odd": 1.4e-3}
    seen = []

    def run_trial(env, folder, cells, levels, shifts, name):
        seen.append((dict(levels), name))
        ones = {slicer: slicer_trim.SAMPLES if shifts[slicer] > offsets[slicer] + 3e-3 * (levels[slicer] - 32) else 0
                for slicer in slicer_trim.SLICERS}
        return ones, 1

    monkeypatch.setattr(slicer_trim, "lane_cells", lambda env, folder, writer: folder / "mismatch.spice")
    monkeypatch.setattr(slicer_trim, "run_trial", run_trial)
    found = lane.slicer_thresholds({"folder": tmp_path}, {"even": 35, "odd": 2})
    step = 2 * lane.THRESHOLD_SPAN / 2 ** lane.THRESHOLD_STEPS
    assert found["even"] == pytest.approx(-2.1e-3 + 9e-3, abs=step / 2)
    assert found["odd"] == pytest.approx(1.4e-3 - 6e-3, abs=step / 2)
    assert all(levels == {"even": 35, "odd": 30} for levels, _ in seen)
    assert len({name for _, name in seen}) == len(seen) == lane.THRESHOLD_STEPS + 2


def test_slicer_thresholds_fail_on_the_reset_trim_or_an_unbracketed_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(slicer_trim, "lane_cells", lambda env, folder, writer: folder / "mismatch.spice")
    monkeypatch.setattr(slicer_trim, "run_trial", lambda env, folder, cells, levels, shifts, name:
                        ({slicer: slicer_trim.SAMPLES for slicer in slicer_trim.SLICERS}, 1))
    with pytest.raises(BenchError):
        lane.slicer_thresholds({"folder": tmp_path}, {"even": 0, "odd": 33})
    with pytest.raises(BenchError, match="not within"):
        lane.slicer_thresholds({"folder": tmp_path}, {"even": 33, "odd": 33})


# deck

def deck_setup(**changes):
    setup = dict(code_even=64, code_odd=65, trim_even=34, trim_odd=30, mean_pad=0.17, vb_shift=-0.0042,
                 data_phase=20e-12, tap_delay=180e-12)
    setup.update(changes)
    return setup


def test_lane_deck_takes_both_clocks_from_the_far_taps_and_starts_vb_settled(tmp_path):
    env = {"vdd": 0.7, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    stream = np.zeros(lanedeck.SENT_FRAMES * 8, dtype=int)
    lines = lanedeck.lane_deck(env, stream, deck_setup()).splitlines()
    rx = next(line for line in lines if line.startswith("Xrx "))
    tx = next(line for line in lines if line.startswith("Xtx "))
    assert rx.split()[2:4] == ["rx_tap", "rx_tapb"] and tx.split()[9:11] == ["tx_tap", "tx_tapb"]
    trunk_rx = next(line for line in lines if line.startswith("Xtrunk_rx "))
    trunk_tx = next(line for line in lines if line.startswith("Xtrunk_tx "))
    # the far tap is the side's eighth, after seven loaded ones
    assert trunk_rx.split()[17:19] == ["rx_tap", "rx_tapb"] and trunk_tx.split()[17:19] == ["tx_tap", "tx_tapb"]
    assert sum(line.startswith("Xtap_rx") for line in lines) == 7 and sum(line.startswith("Xtap_tx") for line in lines) == 7
    clock_lane = next(line for line in lines if line.startswith("Xtxc "))
    assert clock_lane.split()[1:3] == ["tck", "tckb"]
    initial = next(line for line in lines if line.startswith(".ic"))
    assert "v(vb)={vdd/2-0.004200}" in initial and "v(xrx.in)={vdd/2-0.004200}" in initial
    assert "v(vbc)={vdd/2}" in initial


def test_lane_deck_fails_without_its_bias_shift(tmp_path):
    env = {"vdd": 0.7, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    setup = deck_setup()
    del setup["vb_shift"]
    with pytest.raises(spice.BenchError):
        lanedeck.lane_deck(env, np.zeros(lanedeck.SENT_FRAMES * 8, dtype=int), setup)


# model figures of a link that the logic reported down

def chain(monkeypatch, tmp_path, up, centre):
    """The model chain's steps replaced, and the sweeps that model_figures asks for."""
    import modelchain
    import modeleye
    sweeps = []
    delay = {name: 100e-12 + 1.5e-12 * np.arange(128) for name in modelchain.SLICERS}
    model = {"delay": delay, "trip": {name: np.zeros(64) for name in modelchain.SLICERS},
             "own_offset": {name: 0.0 for name in modelchain.SLICERS}}
    trained = {"up": up, "status": 8.0 if up else 4.0, "fault": 0.0 if up else 5.0,
               "code_even": 67, "code_odd": 67, "trim_even": 2, "trim_odd": 30}
    if centre:
        trained["centre"] = centre
    if up:
        trained["train_ns"] = 18900.0
    monkeypatch.setattr(lane, "streams", lambda env, mode: {"model": np.zeros(400, dtype=int)})
    monkeypatch.setattr(modelchain, "run_fit", lambda env, watch=None: tmp_path / "params.txt")
    monkeypatch.setattr(modelchain, "run_training", lambda env, params: (tmp_path / "training.txt", up))
    monkeypatch.setattr(modelchain, "load", lambda params, training, link_up: (model, trained))

    def sweep(env, params, bits, swept, name, neighbour_bit=0, paired=False):
        sweeps.append((dict(swept), paired))
        return {"even": {}, "odd": {}}

    monkeypatch.setattr(lane, "model_eye", sweep)
    monkeypatch.setattr(modeleye, "slicer_bits", lambda decisions, bits, first, stop: {"even": np.arange(3), "odd": np.arange(2)})
    # the odd eye closed, the even one 40 ps wide
    monkeypatch.setattr(modeleye, "model_openings", lambda decisions, bits, wanted: {
        "even": {"opening": 40e-12, "centre": 0.0}, "odd": {"opening": 0.0, "centre": float("nan")}})
    monkeypatch.setattr(lane, "WALL_SECONDS", {"model_eye_model": 1.0})
    return sweeps


def test_model_margin_of_a_link_reported_down_is_swept_at_its_last_centre(monkeypatch, tmp_path):
    sweeps = chain(monkeypatch, tmp_path, False, {"code_even": 37, "code_odd": 38, "trim_even": 1, "trim_odd": 35})
    figures, details, *_ = lane.model_figures({"folder": tmp_path}, "model")
    assert len(sweeps) == 1
    swept, paired = sweeps[0]
    assert paired and (swept["code_even"], swept["code_odd"], swept["trim_even"], swept["trim_odd"]) == (37, 38, 1, 35)
    # a closed eye less its code step
    assert figures["margin_ui"] == pytest.approx(-1.5e-12 / UI)
    assert "train_us" not in figures
    assert details["margin_slicer"] == "odd" and "fault 5" in details["margin_codes"]
    # the lane bench sweeps nothing and stops in main
    sweeps.clear()
    figures, *_ = lane.model_figures({"folder": tmp_path}, "lane")
    assert figures == {} and not sweeps


def test_model_margin_of_a_link_reported_down_without_a_centre_fails(monkeypatch, tmp_path):
    sweeps = chain(monkeypatch, tmp_path, False, None)
    with pytest.raises(spice.BenchError):
        lane.model_figures({"folder": tmp_path}, "model")
    assert not sweeps


def test_model_margin_of_a_link_that_came_up_keeps_its_codes(monkeypatch, tmp_path):
    sweeps = chain(monkeypatch, tmp_path, True, {"code_even": 37, "code_odd": 38, "trim_even": 1, "trim_odd": 35})
    figures, details, *_ = lane.model_figures({"folder": tmp_path}, "model")
    assert sweeps == [(sweeps[0][0], False)] and sweeps[0][0]["code_even"] == 67
    assert figures["train_us"] == pytest.approx(18.9)
    assert "margin_codes" not in details
