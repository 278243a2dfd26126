import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import delay_carry_post  # noqa: E402
import test_delay_post as waves  # noqa: E402

CODES = np.array(delay_carry_post.CODES)
HOLDS = len(CODES)


def line(start_ps, step_ps):
    return (start_ps + step_ps * CODES) * 1e-12


def test_steady_line_has_no_reversal_and_its_own_step():
    result = delay_carry_post.carry_figures({"even": line(100, 1.5), "odd": line(102, 1.4)})
    assert result["carry_reversals"] == 0
    assert result["carry_step_min_ps"] == pytest.approx(1.4)
    assert result["carry_step_max_ps"] == pytest.approx(1.5)


def test_factor_of_two_in_the_step_is_seen():
    result = delay_carry_post.carry_figures({"even": line(100, 3.0), "odd": line(100, 3.0)})
    assert result["carry_step_max_ps"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", [("even", "odd"), ("odd", "even")])
def test_reversal_at_a_carry_is_counted_in_either_line(order):
    reversed_line = line(100, 1.5)
    reversed_line[1] = reversed_line[0] - 8e-12
    result = delay_carry_post.carry_figures({order[0]: reversed_line, order[1]: line(100, 1.5)})
    assert result["carry_reversals"] == 1
    assert result["carry_step_min_ps"] == pytest.approx(-8.0)


def test_wrong_number_of_holds_fails():
    with pytest.raises(delay_carry_post.delay_post.WaveformError):
        delay_carry_post.carry_figures({"even": line(100, 1.5)[:-1], "odd": line(100, 1.5)})


@pytest.fixture
def carry_waves(tmp_path, monkeypatch):
    monkeypatch.setattr(waves, "CODES", HOLDS)
    timing = waves.TIMING.replace("codes = 128", f"codes = {HOLDS}")

    def write(even, odd, timing_text=timing):
        path = waves.write_waves(str(tmp_path), even, odd, timing=timing_text)
        return path, os.path.join(str(tmp_path), "delay_timing.txt")
    return write


def test_bench_waveforms_give_the_carry_steps(carry_waves):
    path, timing = carry_waves(line(40, 1.5), line(45, 1.2))
    result = delay_carry_post.analyse(path, waves.VDD, timing)
    assert result["carry_reversals"] == 0
    assert result["carry_step_min_ps"] == pytest.approx(1.2, abs=0.05)
    assert result["carry_step_max_ps"] == pytest.approx(1.5, abs=0.05)


def test_timing_for_another_deck_fails(carry_waves):
    path, timing = carry_waves(line(40, 1.5), line(45, 1.2))
    with open(timing, "w") as handle:
        handle.write(waves.TIMING)
    with pytest.raises(delay_carry_post.delay_post.WaveformError):
        delay_carry_post.analyse(path, waves.VDD, timing)


def test_missing_waveforms_fail(tmp_path):
    timing = tmp_path / "delay_timing.txt"
    timing.write_text(waves.TIMING.replace("codes = 128", f"codes = {HOLDS}"))
    with pytest.raises(delay_carry_post.delay_post.WaveformError):
        delay_carry_post.analyse(str(tmp_path / "delay_waves.txt"), waves.VDD, str(timing))


def test_the_deck_holds_its_first_code_after_the_recovery(tmp_path):
    timing, delays = waves.deck_timing("delay_carry.sp")
    (tmp_path / "delay_timing.txt").write_text(timing)
    values = delay_carry_post.delay_post.read_timing(str(tmp_path / "delay_timing.txt"))
    assert values["codes"] == HOLDS
    assert len(delays) == 1 and delays.pop() == pytest.approx(values["settle"] * 1e12)
    assert values["settle"] - values["marker"] >= delay_carry_post.delay_post.RESTORE_RECOVERY
