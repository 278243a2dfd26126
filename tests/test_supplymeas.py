import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lanemeas  # noqa: E402
import supply  # noqa: E402
import supplymeas  # noqa: E402

PERIOD = 125e-12
STEP = 1e-12
LOW, HIGH = 0.693, 0.707


def edges(time, rises, falls, low=0.0, high=0.7, edge=10e-12):
    """A wave through the given rising and falling mid-level crossings, with linear edges."""
    points = [(at - edge / 2, low) for at in rises] + [(at + edge / 2, high) for at in rises]
    points += [(at - edge / 2, high) for at in falls] + [(at + edge / 2, low) for at in falls]
    points.sort()
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def clock(time, rise, fall, low=0.0, high=0.7, edge=10e-12):
    """A square wave whose rising edges cross the middle at rise + k periods and falling ones at fall + k periods."""
    starts = np.arange(-4 * PERIOD, time[-1] + 4 * PERIOD, PERIOD)
    return edges(time, starts + rise, starts + fall, low, high, edge)


# synthetic delays that move with the supply by known amounts, in ps per mV

def delay(base, per_mv, supply_v):
    return base + per_mv * 1e-12 * (supply_v - 0.7) * 1e3


# chains

def chain_run(supply_v, rise_per_mv=(-0.2, -0.3), fall_per_mv=(-0.1, -0.05)):
    time = np.arange(0, 3e-9, STEP)
    first = delay(10e-12, 0, supply_v)
    hops = [delay(40e-12, rise_per_mv[0], supply_v), delay(70e-12, rise_per_mv[1], supply_v)]
    falls = [delay(40e-12, fall_per_mv[0], supply_v), delay(70e-12, fall_per_mv[1], supply_v)]
    nodes = [clock(time, first, first + PERIOD / 2, high=supply_v)]
    rise, fall = first, first + PERIOD / 2
    for hop, hop_fall in zip(hops, falls):
        rise, fall = rise + hop, fall + hop_fall
        nodes.append(clock(time, rise, fall, high=supply_v))
    return time, nodes, supply_v


def chain_delays(time, nodes, supply_v, edge):
    chain = [(node, supply_v / 2, edge) for node in nodes]
    blocks = {"first": (0, 1), "second": (1, 2), "whole": (0, 2)}
    return supplymeas.held_delays(time, chain, blocks, 1e-9, 2e-9, 2.5e-9)


def test_known_sensitivity_of_each_block_and_edge():
    runs = [chain_run(supply_v) for supply_v in (LOW, HIGH)]
    rising = supplymeas.per_mv(*[chain_delays(*run, "rise") for run in runs], (LOW, HIGH))
    falling = supplymeas.per_mv(*[chain_delays(*run, "fall") for run in runs], (LOW, HIGH))
    assert rising["first"] == pytest.approx(-0.2, rel=0.03)
    assert rising["second"] == pytest.approx(-0.3, rel=0.03)
    assert rising["whole"] == pytest.approx(-0.5, rel=0.03)
    assert falling["whole"] == pytest.approx(-0.15, rel=0.03)


def test_swapped_runs_give_the_wrong_sign_and_are_caught():
    runs = [chain_run(supply_v) for supply_v in (LOW, HIGH)]
    delays = [chain_delays(*run, "rise") for run in runs]
    swapped = supplymeas.per_mv(delays[1], delays[0], (LOW, HIGH))
    assert swapped["whole"] == pytest.approx(0.5, rel=0.03)
    highs = [supplymeas.high_level(run[0], run[1][-1], 1e-9, 2e-9) for run in runs]
    supplymeas.check_supply_order((LOW, HIGH), highs)
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.check_supply_order((LOW, HIGH), highs[::-1])
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.check_supply_order((HIGH, LOW), highs)
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.per_mv(delays[0], delays[1], (HIGH, LOW))


def test_missing_edges_and_drift_fail():
    time, nodes, _ = chain_run(0.7)
    with pytest.raises(lanemeas.MeasureError):
        chain_delays(time, [nodes[0], np.full(time.size, 0.1)], 0.7, "rise")
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.held_delays(time, [(node, 0.35, "rise") for node in nodes], {"whole": (0, 2)}, 1e-9, 1.3e-9, 2.5e-9)
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.held_delays(time, [(node, 0.35, "rise") for node in nodes], {"whole": (0, 2)}, 1e-9, 2e-9, 1.9e-9)
    # the last node's rising edges drift by 0.05 ps a period
    starts = np.arange(-4 * PERIOD, time[-1] + 4 * PERIOD, PERIOD)
    rises = starts + 120e-12 + 0.05e-12 * np.arange(starts.size)
    drifting = edges(time, rises, starts + 120e-12 + PERIOD / 2)
    with pytest.raises(lanemeas.MeasureError, match="drifts"):
        chain_delays(time, [nodes[0], nodes[1], drifting], 0.7, "rise")


def test_worst_in_both_orders_and_allowed_noise():
    assert supplymeas.worst({"a": -0.3, "b": -0.8, "c": 0.5}) == ("b", -0.8)
    assert supplymeas.worst({"c": 0.5, "b": -0.8, "a": -0.3}) == ("b", -0.8)
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.worst({})
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.worst({"a": float("nan")})
    noise = supplymeas.allowed_noise(-0.8, -0.3, 0.5)
    assert noise["receive"] == pytest.approx(0.625)
    assert noise["transmit"] == pytest.approx(1.6667, rel=1e-4)
    assert noise["both"] == pytest.approx(0.5 / np.hypot(0.8, 0.3))
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.allowed_noise(0.0, -0.3, 0.5)


def test_read_figures():
    text = "# detail: 3\nrx_noise_mv = 0.61\n# cpu_seconds_x: 12\ntx_noise_mv = 1.7e+00\n"
    assert supplymeas.read_figures(text) == {"rx_noise_mv": 0.61, "tx_noise_mv": 1.7}
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.read_figures("rx_noise_mv = 0.6x\n")
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.read_figures("rx_noise_mv = nan\n")
    with pytest.raises(lanemeas.MeasureError):
        supplymeas.per_mv({"a": 1e-12}, {"b": 1e-12}, (LOW, HIGH))


# the receive die's chains through the bench's own reading

BLOCKS = {"amp": (30e-12, -0.05), "trunk": (170e-12, -0.25), "line": (260e-12, -0.2)}


def receive_run(supply_v):
    """Waveforms of the receive deck's vectors, each block's delay moving by its own ps per mV.

    The odd line's blocks move by twice as much, and the falling edges by half.
    """
    time = np.arange(0, supply.RECEIVE_STOP, STEP)
    data = {"time": time}
    pad_rise, pad_fall = 20e-12, 20e-12 + PERIOD / 2
    data["v(rxpad_clk)"] = clock(time, pad_rise, pad_fall, low=0.05, high=0.25)
    for line, side, scale in (("even", "", 1.0), ("odd", "b", 2.0)):
        # the odd line's side rises with the pad's falling edge
        rise, fall = (pad_rise, pad_fall) if line == "even" else (pad_fall, pad_rise + PERIOD)

        def moved(block, sampling):
            base, per_mv = BLOCKS[block]
            return delay(base, per_mv * scale * (1.0 if sampling else 0.5), supply_v)

        def node(name, rise_at, fall_at):
            if line == "odd":
                data[name] = clock(time, rise_at, fall_at - PERIOD, high=supply_v)
            else:
                data[name] = clock(time, rise_at, fall_at, high=supply_v)

        rise, fall = rise + moved("amp", True), fall + moved("amp", False)
        node(f"v(ck{side})", rise, fall)
        hop_rise, hop_fall = moved("trunk", True) / SEGMENTS_HOPS, moved("trunk", False) / SEGMENTS_HOPS
        for segment in range(1, supply.SEGMENTS):
            rise, fall = rise + hop_rise, fall + hop_fall
            node(f"v(xtrunk_rx.k{side}{segment})", rise, fall)
        rise, fall = rise + hop_rise, fall + hop_fall
        node(f"v(rx_tap{side})", rise, fall)
        hop_rise, hop_fall = moved("line", True) / LINE_HOPS, moved("line", False) / LINE_HOPS
        for stage in supply.LINE_NODES:
            rise, fall = rise + hop_rise, fall + hop_fall
            node(f"v(xline_{line}.{stage})", rise, fall)
        rise, fall = rise + hop_rise, fall + hop_fall
        node(f"v(ck{'e' if line == 'even' else 'o'})", rise, fall)
    return data


SEGMENTS_HOPS = 8
LINE_HOPS = 8


def test_receive_bench_reads_each_block_of_each_line():
    holds = supply.held(supply.CODES)
    runs = [supply.read_receive(receive_run(supply_v), holds, supply_v) for supply_v in (LOW, HIGH)]
    found = supply.sensitivities(runs, (LOW, HIGH))
    for code in supply.CODES:
        for line, scale in (("even", 1.0), ("odd", 2.0)):
            for block, (_, per_mv) in BLOCKS.items():
                assert found[f"{block}_{line}_{code}_sample"] == pytest.approx(per_mv * scale, rel=0.03)
                assert found[f"{block}_{line}_{code}_other"] == pytest.approx(per_mv * scale / 2, rel=0.03)
            assert found[f"path_{line}_{code}_sample"] == pytest.approx(-0.5 * scale, rel=0.03)
    with pytest.raises(lanemeas.MeasureError):
        supply.sensitivities(runs[::-1], (LOW, HIGH))


def test_receive_bench_fails_without_a_vector():
    data = receive_run(0.7)
    data["v(cko)"] = np.zeros(data["time"].size)
    with pytest.raises(lanemeas.MeasureError):
        supply.read_receive(data, supply.held(supply.CODES), 0.7)


# the transmit die's chains through the bench's own reading

def transmit_run(supply_v):
    """The trunk moves by -0.25 ps per mV, the lane's rising pad edge by -0.05 and its falling one by
    -0.1, and the clock lane by -0.04; the even input is high before the swap and the odd one after it."""
    time = np.arange(0, supply.TRANSMIT_STOP, STEP)
    data = {"time": time, "supply": supply_v}
    rise, fall = 60e-12, 60e-12 + PERIOD / 2
    data["v(tck)"] = clock(time, rise, fall, high=supply_v)
    clock_lane = delay(40e-12, -0.04, supply_v)
    data["v(txpad_clk)"] = clock(time, rise + clock_lane, fall + clock_lane, high=supply_v / 2)
    hop = delay(172e-12, -0.25, supply_v) / 8
    for segment in range(1, supply.SEGMENTS):
        data[f"v(xtrunk_tx.k{segment})"] = clock(time, rise + segment * hop, fall + segment * hop, high=supply_v)
    rise, fall = rise + 8 * hop, fall + 8 * hop
    data["v(tx_tap)"] = clock(time, rise, fall, high=supply_v)
    up, down = delay(38e-12, -0.05, supply_v), delay(41e-12, -0.1, supply_v)
    starts = np.arange(-4 * PERIOD, time[-1] + 4 * PERIOD, PERIOD)
    before = starts < supply.TRANSMIT_SWAP - rise
    rises = np.concatenate([starts[before] + rise + up, starts[~before] + fall + up])
    falls = np.concatenate([starts[before] + fall + down, starts[~before] + PERIOD + rise + down])
    data["v(txpad)"] = edges(time, rises, falls, high=supply_v / 2)
    return data


def test_transmit_bench_reads_trunk_lane_and_clock_lane():
    runs = [supply.read_transmit(transmit_run(supply_v)) for supply_v in (LOW, HIGH)]
    found = supply.sensitivities(runs, (LOW, HIGH))
    for launch in ("rise", "fall"):
        assert found[f"trunk_{launch}_{launch}"] == pytest.approx(-0.25, rel=0.03)
        assert found[f"clock_{launch}_{launch}"] == pytest.approx(-0.04, rel=0.05)
    assert found["lane_rise_rise"] == pytest.approx(-0.05, rel=0.05)
    assert found["lane_fall_rise"] == pytest.approx(-0.05, rel=0.05)
    assert found["lane_rise_fall"] == pytest.approx(-0.1, rel=0.05)
    assert found["skew_rise_rise"] == pytest.approx(-0.25 - 0.05 + 0.04, rel=0.03)
    assert found["skew_fall_rise"] == pytest.approx(-0.25 - 0.05 + 0.04, rel=0.03)
    assert found["skew_rise_fall"] == pytest.approx(-0.25 - 0.1 + 0.04, rel=0.03)
    with pytest.raises(lanemeas.MeasureError):
        supply.sensitivities(runs[::-1], (LOW, HIGH))


def test_table_fails_on_a_missing_log_or_figure(tmp_path, capsys):
    import supply_table
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "command.log").write_text("# detail: 1\nrx_worst_ps_mv = -0.8\n")
    assert supply_table.main([str(tmp_path), "typical"]) == 1
    assert "no figure" in capsys.readouterr().err
    assert supply_table.main([str(tmp_path), "slow"]) == 1
