import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lanedeck  # noqa: E402
import lanemeas  # noqa: E402
import marginmeas  # noqa: E402
import modelchain  # noqa: E402
import modeleye  # noqa: E402
from spice import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UI = lanedeck.UI
PERIOD = lanedeck.PERIOD
VDD = 0.7
GRID = modeleye.offsets()
STEP = GRID[1] - GRID[0]


def stream(count=600, seed=5):
    return np.random.default_rng(seed).integers(0, 2, count)


def ramps(time, instants, levels, width):
    """Levels joined by linear ramps of the given width centred on each instant."""
    points, values = [time[0]], [levels[0]]
    for instant, before, after in zip(instants, levels[:-1], levels[1:]):
        if before != after:
            points += [instant - width / 2, instant + width / 2]
            values += [before, after]
    points.append(time[-1])
    values.append(values[-1])
    return np.interp(time, points, values)


# the transistors' side on a synthetic lane

FIRST = 1e-9
APERTURE = 3e-12


def lane_waveform(bits, swing=0.1, rise=20e-12, shift=0.0, placed=None, high=40e-12):
    """Slicer input about vb with ramps of rise centred on each bit boundary FIRST + k UI, moved up by shift.

    The even clock's edge plus the aperture lands placed["even"] after the middle of bits 0, 2, 4...,
    the odd one's placed["odd"] after the middle of bits 1, 3, 5...; each clock is high for high.
    """
    placed = placed or {"even": 0.0, "odd": 0.0}
    time = np.arange(0, FIRST + (bits.size + 2) * UI, 0.25e-12)
    boundaries = FIRST + np.arange(bits.size) * UI
    signal = ramps(time, boundaries[1:], swing * (2 * bits - 1), rise)
    vb = 0.45
    data = {"time": time, "v(xrx.in)": vb + shift + signal, "v(vb)": np.full(time.size, vb)}
    for name, vector, first in (("even", "v(xrx.cke)", 0), ("odd", "v(xrx.cko)", 1)):
        edges = boundaries[first::2] + UI / 2 + placed[name] - APERTURE
        instants = np.sort(np.concatenate([edges, edges + high]))
        levels = np.where(np.arange(instants.size + 1) % 2, VDD, 0.0)
        data[vector] = ramps(time, instants, levels, 4e-12)
    return data


@pytest.fixture
def window(monkeypatch):
    monkeypatch.setattr(modeleye, "EYE_FROM", FIRST + 20 * UI)
    monkeypatch.setattr(modeleye, "EYE_TO", FIRST + 400 * UI)


def test_lane_opening_of_a_threshold_off_the_middle(window):
    # 30 mV up on a 200 mV, 20 ps ramp: rises cross 3 ps late and falls 3 ps early, so a lone one
    # is decided over UI - 6 ps, centred where the clock sits
    bits = stream()
    data = lane_waveform(bits, placed={"even": 4e-12, "odd": -7e-12})
    found = modeleye.lane_decisions(data, bits, {"even": 0.03, "odd": 0.03}, APERTURE, VDD)
    result, wanted = modeleye.lane_openings(found, bits)
    for name, placed in (("even", 4e-12), ("odd", -7e-12)):
        assert result[name]["opening"] == pytest.approx(UI - 6e-12, abs=1.1 * STEP)
        assert result[name]["centre"] == pytest.approx(-placed, abs=STEP)
    assert np.all(wanted["even"] % 2 == 0) and np.all(wanted["odd"] % 2 == 1)
    assert wanted["even"].size > 150


def test_lane_opening_follows_the_sign_of_the_threshold(window):
    # the input moved up by the threshold is decided over the whole UI; the other sign doubles the loss
    bits = stream()
    data = lane_waveform(bits, shift=0.03)
    thresholds = {"even": 0.03, "odd": -0.03}
    result, _ = modeleye.lane_openings(modeleye.lane_decisions(data, bits, thresholds, APERTURE, VDD), bits)
    assert result["even"]["opening"] == pytest.approx(UI, abs=1.1 * STEP)
    assert result["odd"]["opening"] == pytest.approx(UI - 12e-12, abs=1.1 * STEP)


def test_lane_opening_takes_each_slicer_s_own_threshold_in_both_orders(window):
    bits = stream()
    data = lane_waveform(bits)
    for low, high in (("even", "odd"), ("odd", "even")):
        thresholds = {low: 0.01, high: 0.04}
        result, _ = modeleye.lane_openings(modeleye.lane_decisions(data, bits, thresholds, APERTURE, VDD), bits)
        assert result[low]["opening"] == pytest.approx(UI - 2e-12, abs=1.1 * STEP)
        assert result[high]["opening"] == pytest.approx(UI - 8e-12, abs=1.1 * STEP)


def test_lane_decisions_fail_on_a_lost_clock_edge_or_a_garbled_input(window):
    bits = stream()
    data = lane_waveform(bits)
    lost = dict(data)
    clock = data["v(xrx.cko)"].copy()
    gap = (data["time"] > FIRST + 101 * UI) & (data["time"] < FIRST + 104 * UI)
    clock[gap] = 0.0
    lost["v(xrx.cko)"] = clock
    with pytest.raises(lanemeas.MeasureError):
        modeleye.lane_decisions(lost, bits, {"even": 0.0, "odd": 0.0}, APERTURE, VDD)
    garbled = dict(data)
    garbled["v(xrx.in)"] = data["v(xrx.in)"].copy()
    garbled["v(xrx.in)"][5000] = np.nan
    with pytest.raises(lanemeas.MeasureError):
        modeleye.lane_decisions(garbled, bits, {"even": 0.0, "odd": 0.0}, APERTURE, VDD)
    with pytest.raises(lanemeas.MeasureError):
        modeleye.lane_decisions(data, 1 - bits, {"even": 0.0, "odd": 0.0}, APERTURE, VDD)


def test_lane_decisions_need_the_clock_vectors(window):
    bits = stream()
    data = lane_waveform(bits)
    del data["v(xrx.cke)"]
    with pytest.raises(KeyError):
        modeleye.lane_decisions(data, bits, {"even": 0.0, "odd": 0.0}, APERTURE, VDD)


# decided opening and the worse slicer

def test_decided_opening_is_the_longest_run_of_whole_rows():
    right = np.zeros((GRID.size, 5), dtype=bool)
    right[50:150] = True
    right[60:70, 3] = False
    found = modeleye.decided_opening(GRID, right)
    assert found["offsets"] == 80
    assert found["opening"] == pytest.approx(80 * STEP)
    assert found["centre"] == pytest.approx((GRID[70] + GRID[149]) / 2)


def test_decided_opening_of_nothing_and_at_the_sweep_s_end():
    assert modeleye.decided_opening(GRID, np.zeros((GRID.size, 3), dtype=bool))["opening"] == 0.0
    right = np.zeros((GRID.size, 3), dtype=bool)
    right[100:] = True
    with pytest.raises(lanemeas.MeasureError):
        modeleye.decided_opening(GRID, right)
    with pytest.raises(lanemeas.MeasureError):
        modeleye.decided_opening(GRID, np.ones((GRID.size - 1, 3), dtype=bool))


def test_margins_pick_the_worse_slicer_in_both_orders():
    table = 100e-12 + 1e-12 * np.arange(128)
    wide = table.copy()
    wide[60:] += 2e-12
    trained = {"code_even": 60, "code_odd": 60}
    for narrow, other in (("even", "odd"), ("odd", "even")):
        openings = {narrow: {"opening": 50e-12, "centre": 0.0}, other: {"opening": 52e-12, "centre": 0.0}}
        result, worst = modeleye.margins(openings, {"even": table, "odd": table}, trained, marginmeas.JITTER_RMS)
        assert worst == narrow
        assert result[narrow]["width"] == pytest.approx(50e-12 - 7.94e-12, abs=0.05e-12)
        # equal openings: the larger code step loses
        openings = {"even": {"opening": 50e-12, "centre": 0.0}, "odd": {"opening": 50e-12, "centre": 0.0}}
        result, worst = modeleye.margins(openings, {narrow: wide, other: table}, trained, 0.0)
        assert worst == narrow
        assert result[narrow]["step"] == pytest.approx(3e-12)


# agreement of the model with the transistors

def openings(even, odd):
    return {"even": {"opening": even * 1e-12, "centre": 0.0}, "odd": {"opening": odd * 1e-12, "centre": 0.0}}


def test_agreement_holds_each_slicer_against_its_own():
    # the model's duty error on the wrong parity: the worse slicers agree within 6.7 %, the slicers do not
    model, lane = openings(46.0, 57.9), openings(56.0, 43.1)
    error, worst, errors = modeleye.agreement(model, lane)
    assert worst == "odd"
    assert error == pytest.approx(34.34, abs=0.01)
    assert errors["even"] == pytest.approx(17.86, abs=0.01)
    assert modeleye.worse_of_each(model, lane) == pytest.approx(6.73, abs=0.01)
    # the same with the slicers swapped
    error, worst, errors = modeleye.agreement(openings(57.9, 46.0), openings(43.1, 56.0))
    assert worst == "even" and error == pytest.approx(34.34, abs=0.01)
    assert errors["odd"] == pytest.approx(17.86, abs=0.01)


def test_agreement_takes_the_larger_error_in_both_orders():
    for first, second in (("even", "odd"), ("odd", "even")):
        model = {first: {"opening": 50e-12}, second: {"opening": 40e-12}}
        lane = {first: {"opening": 52e-12}, second: {"opening": 50e-12}}
        error, worst, errors = modeleye.agreement(model, lane)
        assert worst == second and error == pytest.approx(20.0)
        assert errors[first] == pytest.approx(100 * 2 / 52)
        # a model wider than the transistors counts alike
        model[second] = {"opening": 60e-12}
        assert modeleye.agreement(model, lane)[0] == pytest.approx(20.0)


def test_agreement_of_a_closed_model_eye_is_100_percent():
    assert modeleye.agreement(openings(0.0, 50.0), openings(50.0, 50.0))[0] == pytest.approx(100.0)


def test_agreement_fails_on_a_missing_garbled_or_closed_opening():
    good = openings(50.0, 50.0)
    for bad in ({"even": {"opening": 50e-12}}, {**good, "third": {"opening": 50e-12}}, None,
                {"even": {"opening": 50e-12}, "odd": {"opening": float("nan")}},
                {"even": {"opening": 50e-12}, "odd": {"opening": -1e-12}},
                {"even": {"opening": 50e-12}, "odd": {"opening": "50"}},
                {"even": {"opening": 50e-12}, "odd": {}}, {"even": {"opening": 50e-12}, "odd": 50e-12}):
        for model, lane in ((bad, good), (good, bad)):
            with pytest.raises(lanemeas.MeasureError):
                modeleye.agreement(model, lane)
            with pytest.raises(lanemeas.MeasureError):
                modeleye.worse_of_each(model, lane)
    # a transistor slicer with no opening leaves nothing to agree with
    with pytest.raises(lanemeas.MeasureError):
        modeleye.agreement(good, openings(50.0, 0.0))
    with pytest.raises(lanemeas.MeasureError):
        modeleye.worse_of_each(good, openings(0.0, 50.0))


# the model's side from its records

def synthetic_records(bits, shift, widths, centre=2e-12, count=None):
    """Records whose decision n reads bit 2 n + shift[slicer], right within widths[slicer] of centre.

    widths maps a slicer to one width, or to a dict of bit index to width with a default under None.
    """
    count = count or bits.size // 2 + 4
    runs = []
    for offset in GRID:
        run = {"grid": 0.0, "launches": {"number": np.arange(3, 3 + bits.size // 2 + 4),
                                         "bits": np.zeros((bits.size // 2 + 4, 2), int),
                                         "edge": np.zeros(bits.size // 2 + 4)}}
        run["launches"]["bits"][:bits.size // 2] = bits[:bits.size // 2 * 2].reshape(-1, 2)
        for name in modeleye.SLICERS:
            index = 2 * np.arange(count) + shift[name]
            sent = bits[np.clip(index, 0, bits.size - 1)]
            width = widths[name]
            half = np.array([(width.get(int(i), width[None]) if isinstance(width, dict) else width) / 2 for i in index])
            margin = (2 * sent - 1) * (half - abs(offset - centre))
            run[name] = {"instant": np.zeros(count), "margin": margin}
        runs.append(run)
    return runs


def test_model_openings_on_known_decisions():
    bits = stream(400)
    runs = synthetic_records(bits, {"even": -5, "odd": 2}, {"even": 40e-12, "odd": {None: 50e-12, 102: 30e-12}})
    found = modeleye.model_decisions(runs, bits)
    assert found["origin"] == 3
    assert found["even"]["shift"] == -5 and found["odd"]["shift"] == 2
    wanted = modeleye.slicer_bits(found, bits, 20, 380)
    assert wanted["even"].min() >= 20 and wanted["even"].max() < 380 and wanted["odd"].max() < 380
    result = modeleye.model_openings(found, bits, wanted)
    assert result["even"]["opening"] == pytest.approx(40e-12, abs=1.1 * STEP)
    assert result["even"]["centre"] == pytest.approx(2e-12, abs=STEP)
    # one bit with a narrower eye sets the opening
    assert result["odd"]["opening"] == pytest.approx(30e-12, abs=1.1 * STEP)
    # a bit the slicer does not read is refused
    with pytest.raises(lanemeas.MeasureError):
        modeleye.model_openings(found, bits, {"even": np.array([22]), "odd": wanted["odd"]})


def test_model_decisions_fail_rather_than_guess_the_shift():
    bits = stream(400)
    # an eye closed at every offset has no shift
    runs = synthetic_records(bits, {"even": 0, "odd": 1}, {"even": -1e-12, "odd": 40e-12})
    with pytest.raises(lanemeas.MeasureError):
        modeleye.model_decisions(runs, bits)
    # decisions that do not follow the stream at all
    runs = synthetic_records(bits, {"even": 0, "odd": 1}, {"even": 40e-12, "odd": 40e-12})
    noise = np.random.default_rng(9).integers(0, 2, runs[0]["odd"]["margin"].size) * 2 - 1
    for run in runs:
        run["odd"]["margin"] = noise * 0.1
    with pytest.raises(lanemeas.MeasureError):
        modeleye.model_decisions(runs, bits)


def lone_ones_lost(runs, bits, name, shift, lag):
    """The slicer's decisions wrong at every offset on each one between two zeros, its instants lag after the other's."""
    other = "odd" if name == "even" else "even"
    for run in runs:
        count = run[name]["margin"].size
        index = np.clip(2 * np.arange(count) + shift, 1, bits.size - 2)
        lone = (bits[index] == 1) & (bits[index - 1] == 0) & (bits[index + 1] == 0)
        run[name]["margin"] = np.where(lone, -0.1, run[name]["margin"])
        run[other]["instant"] = PERIOD * np.arange(run[other]["margin"].size)
        run[name]["instant"] = PERIOD * np.arange(count) + lag
    return runs


def test_paired_decisions_take_a_closed_slicer_s_shift_from_the_other():
    bits = stream(400)
    for shifts, lag in (({"even": 0, "odd": 1}, UI), ({"even": 1, "odd": 0}, -UI), ({"even": -5, "odd": 2}, 7 * UI)):
        runs = lone_ones_lost(synthetic_records(bits, shifts, {"even": 40e-12, "odd": 40e-12}), bits, "odd",
                              shifts["odd"], lag)
        with pytest.raises(lanemeas.MeasureError):
            modeleye.model_decisions(runs, bits)
        found = modeleye.model_decisions(runs, bits, paired=True)
        assert found["even"]["shift"] == shifts["even"] and found["odd"]["shift"] == shifts["odd"]
        wanted = modeleye.slicer_bits(found, bits, 20, 380)
        result = modeleye.model_openings(found, bits, wanted)
        assert result["odd"]["opening"] == 0.0
        assert result["even"]["opening"] == pytest.approx(40e-12, abs=1.1 * STEP)
    # the even slicer closed instead
    runs = lone_ones_lost(synthetic_records(bits, {"even": 0, "odd": 1}, {"even": 40e-12, "odd": 40e-12}), bits, "even",
                          0, -UI)
    found = modeleye.model_decisions(runs, bits, paired=True)
    assert found["even"]["shift"] == 0 and found["odd"]["shift"] == 1


def test_paired_decisions_fail_without_a_clear_shift():
    bits = stream(400)
    # both slicers closed
    runs = lone_ones_lost(synthetic_records(bits, {"even": 0, "odd": 1}, {"even": 40e-12, "odd": 40e-12}), bits, "odd", 1, UI)
    runs = lone_ones_lost(runs, bits, "even", 0, 0.0)
    with pytest.raises(lanemeas.MeasureError):
        modeleye.model_decisions(runs, bits, paired=True)
    # decisions that do not follow the stream
    runs = synthetic_records(bits, {"even": 0, "odd": 1}, {"even": 40e-12, "odd": 40e-12})
    noise = np.random.default_rng(9).integers(0, 2, runs[0]["odd"]["margin"].size) * 2 - 1
    for run in runs:
        run["odd"]["margin"] = noise * 0.1
        run["odd"]["instant"] = PERIOD * np.arange(noise.size) + UI
        run["even"]["instant"] = PERIOD * np.arange(run["even"]["margin"].size)
    with pytest.raises(lanemeas.MeasureError):
        modeleye.model_decisions(runs, bits, paired=True)


def test_model_decisions_fail_on_a_stream_sent_out_of_order():
    bits = stream(400)
    runs = synthetic_records(bits, {"even": 0, "odd": 1}, {"even": 40e-12, "odd": 40e-12})
    for run in runs:
        run["launches"]["bits"] = run["launches"]["bits"][:, ::-1]
    with pytest.raises(lanemeas.MeasureError):
        modeleye.model_decisions(runs, bits)
    with pytest.raises(lanemeas.MeasureError):
        modeleye.model_decisions(runs[:-1], bits)


RECORDS = "l 1 0 0 135.0000\ne 0 152.3670 -175.146511\nl 2 1 0 260.0000\no 0 215.6690 -143.327176\n"


def good_records():
    lines = [f"l {k} 1 0 {135 + 125 * k:.4f}" for k in range(1, 12)]
    lines += [f"e {k} {150 + 125 * k:.4f} {k - 3.5:.6f}" for k in range(10)]
    lines += [f"o {k} {212 + 125 * k:.4f} {3.5 - k:.6f}" for k in range(10)]
    return "\n".join(lines + ["grid 165.0000", "end"]) + "\n"


def test_read_records_in_seconds_and_volts(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text(good_records())
    found = modeleye.read_records(path)
    assert found["grid"] == pytest.approx(165e-12)
    assert found["even"]["instant"][2] == pytest.approx(400e-12)
    assert found["even"]["margin"][0] == pytest.approx(-3.5e-3)
    assert found["odd"]["margin"][0] == pytest.approx(3.5e-3)
    assert found["launches"]["number"][0] == 1 and found["launches"]["bits"][0].tolist() == [1, 0]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("end\n", ""),
    lambda text: text.replace("e 4 ", "e 5 ", 1),
    lambda text: text.replace("o 2 462.0000", "o 2 462.00x0"),
    lambda text: text.replace("grid 165.0000\n", ""),
    lambda text: text.replace("l 3 1 0", "l 3 2 0"),
    lambda text: "",
])
def test_read_records_fails_on_a_garbled_file(tmp_path, change):
    path = tmp_path / "records.txt"
    path.write_text(change(good_records()))
    with pytest.raises(lanemeas.MeasureError):
        modeleye.read_records(path)
    with pytest.raises(lanemeas.MeasureError):
        modeleye.read_records(tmp_path / "missing.txt")


# neighbours

def pad_waveform(bits, first, step=0.5e-12):
    time = np.arange(0, first + (bits.size + 2) * UI, step)
    return time, ramps(time, first + np.arange(1, bits.size) * UI, 0.1 + 0.5 * bits, 15e-12)


def test_lane_neighbour_shift_of_a_known_pad(monkeypatch):
    monkeypatch.setattr(modeleye, "EYE_FROM", 2e-9)
    monkeypatch.setattr(modeleye, "EYE_TO", 20e-9)
    bits = stream(400)
    data_phase = 22.47e-12 + 3 * UI
    # the pad's crossing into bit i is 40 UI and 5 ps after the neighbours' mid-ramp at data_phase mod UI + UI
    first = data_phase % UI + UI + 40 * UI + 5e-12
    time, pad = pad_waveform(bits, first)
    shift, residue = modeleye.lane_neighbour_shift(time, pad, bits, data_phase)
    assert shift == 40
    assert residue == pytest.approx(5e-12, abs=0.05e-12)
    # later neighbours line up with earlier bits
    time, pad = pad_waveform(bits, first - 7 * UI)
    assert modeleye.lane_neighbour_shift(time, pad, bits, data_phase)[0] == 33


def test_lane_neighbour_shift_fails_on_a_pad_that_does_not_carry_the_stream(monkeypatch):
    monkeypatch.setattr(modeleye, "EYE_FROM", 2e-9)
    monkeypatch.setattr(modeleye, "EYE_TO", 20e-9)
    bits = stream(400)
    time, pad = pad_waveform(bits, 100e-12)
    with pytest.raises(lanemeas.MeasureError):
        modeleye.lane_neighbour_shift(time, pad, stream(400, seed=6), 22e-12)
    with pytest.raises(lanemeas.MeasureError):
        modeleye.lane_neighbour_shift(time, np.full(time.size, 0.3), bits, 22e-12)


def test_neighbour_bit_from_the_launch_of_bit_0():
    # stream bit 0 leaves with launch 2, so neighbour transition k = i + 4 carries bit i + shift
    assert modeleye.neighbour_bit(40, 2) == 36
    assert modeleye.neighbour_bit(1, 2) == 508


# the SystemVerilog bench

TRAINED = {"code_even": 80, "code_odd": 81, "trim_even": 1, "trim_odd": 35}


def quiet_params(folder):
    """The committed typical fit with every crosstalk table zero, its names added where the fit lacks them."""
    source = ROOT / "model" / "params_typical.txt"
    text = source.read_text()
    if "xtalk_start_ps" not in text:
        lines = ["xtalk_start_ps -62.5", "xtalk_step_ps 1", "neighbour_phase_ps 30",
                 "clock_slope_rise_mv_ps 5", "clock_slope_fall_mv_ps -5"]
        for (_, seed), name in zip(lanedeck.NEIGHBOURS, modeleye.CROSSTALK):
            lines.append(f"neighbour_seed_{name} {seed}")
            lines += [f"xtalk_{name}_mv {k} 0.0" for k in range(751)]
        text = text.rstrip("\n") + "\n" + "\n".join(lines) + "\n"
    with_names = folder / "params_names.txt"
    with_names.write_text(text)
    return modeleye.crosstalk_params(with_names, folder / "params_quiet.txt")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_eye")
    binary, _ = modeleye.build(folder / "build")
    return binary, folder, quiet_params(folder)


def encoded_stream(folder, words):
    import subprocess
    out = folder / "stream_source.txt"
    result = subprocess.run(["bash", str(ROOT / "tb/encode_prbs7.sh"), str(out), str(words)], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr[-1000:]
    return np.array([int(c) for c in out.read_text().strip()], dtype=int)


def test_edge_train_holds_to_the_systemverilog_slicer_input(bench):
    # with the neighbours quiet, the slicer input that the model decides on (margin plus threshold)
    # agrees with edge_train at the same instants within 0.05 mV, once the start's droop has gone
    binary, folder, params = bench
    bits = encoded_stream(folder, 100)
    model = modelchain.read_model(params)
    modeleye.write_stream(folder / "stream.txt", bits)
    even = model["launch"]["even"]
    launches = {kind: launch - even - (UI if kind[1] == "odd" else 0.0) for kind, launch in model["edge_launch"].items()}
    time, signal = marginmeas.edge_train(bits, model["edges"], model["edge_step"], UI, launches,
                                         start=model["edge_start"], tau=model["coupling_tau"], points_per_ui=512)
    checked = 0
    for offset in (-31e-12, 0.0, 20e-12):
        records, _ = modeleye.run_one(binary, folder, params, folder / "stream.txt", TRAINED, offset)
        origin = modeleye.launch_origin(records["launches"], bits)
        edge = records["launches"]["edge"][records["launches"]["number"] == origin][0]
        zero = edge + PERIOD + even
        for name in modeleye.SLICERS:
            threshold = model["trip"][name][TRAINED[f"trim_{name}"]] + model["own_offset"][name]
            instants = records[name]["instant"] - zero
            keep = (instants > 1000 * UI) & (instants < (bits.size - 8) * UI)
            expected = np.interp(instants[keep], time, signal)
            assert np.max(np.abs(records[name]["margin"][keep] + threshold - expected)) < 0.05e-3, (offset, name)
            checked += np.count_nonzero(keep)
    assert checked > 8000


def test_model_neighbour_lines_up_with_the_lane_s(bench):
    binary, folder, params = bench
    bits = stream(600)
    for shift in (40, 300):
        chosen, miss = modeleye.check_neighbours(binary, folder / f"neighbours_{shift}", params, bits, TRAINED, shift)
        assert miss < 0.1e-3


def test_model_bench_fails_on_a_missing_or_garbled_stream(bench, tmp_path):
    binary, folder, params = bench
    for text in (None, "0101010101010101\n0101010x\n", "0101"):
        path = tmp_path / "stream.txt"
        if path.exists():
            path.unlink()
        if text is not None:
            path.write_text(text)
        with pytest.raises(BenchError):
            modeleye.run_one(binary, tmp_path, params, path, TRAINED, 0.0)


def test_neighbour_check_fails_on_a_neighbour_bit_one_off(bench, monkeypatch):
    binary, folder, params = bench
    chosen = modeleye.neighbour_bit
    monkeypatch.setattr(modeleye, "neighbour_bit", lambda shift, origin: (chosen(shift, origin) + 1) % 511)
    with pytest.raises(lanemeas.MeasureError):
        modeleye.check_neighbours(binary, folder / "neighbours_off", params, stream(600), TRAINED, 40)
