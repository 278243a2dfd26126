import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deser_post  # noqa: E402

HIGH = 0.7
EDGE = 10e-12
UI = 125e-12
FIRST = 100e-12
RELEASE = 600e-12
STOP = 9.1e-9


def square(time, toggles, start):
    value = np.full_like(time, HIGH * start)
    level = start
    for toggle in sorted(toggles):
        step = np.clip((time - toggle + EDGE / 2) / EDGE, 0.0, 1.0)
        value += (HIGH if level == 0 else -HIGH) * step
        level = 1 - level
    return value


def bit_wave(time, bits, offsets):
    toggles, level = [], 0
    for k, bit in enumerate(bits):
        if bit != level:
            toggles.append(FIRST + k * UI + offsets(k))
            level = bit
    return square(time, toggles, 0)


def pattern(count, seed):
    generator = np.random.default_rng(seed)
    return [int(b) for b in generator.integers(0, 2, count)]


def synthetic(quarter=12e-12, half=17e-12, even_offsets=lambda k: 30e-12,
              odd_offsets=lambda k: 30e-12, order=(0, 1, 2, 3), wrong_even=None, wrong_odd=None,
              bits=None):
    time = np.arange(0.0, STOP, 0.5e-12)
    rises = FIRST + UI * np.arange(int(STOP / UI) + 1)
    falls = rises + UI / 2
    after = falls[falls > RELEASE]
    ck4_toggles = after + quarter
    ck2_falls = after[1::2]
    ck2_toggles = ck2_falls + half
    count = len(rises)
    even = bits[0] if bits else pattern(count, 1)
    odd = bits[1] if bits else pattern(count, 2)
    wave = {"time": time, "v(vdd)": np.full_like(time, HIGH), "i(vsupply)": np.full_like(time, -100e-6)}
    wave["v(ckr)"] = square(time, np.sort(np.concatenate([rises, falls])), 0)
    wave["v(ck4)"] = square(time, ck4_toggles, 0)
    wave["v(ck4b)"] = square(time, ck4_toggles, 1)
    wave["v(ck2)"] = square(time, ck2_toggles, 0)
    wave["v(ck2b)"] = square(time, ck2_toggles, 1)
    wave["v(even)"] = bit_wave(time, even, even_offsets)
    wave["v(odd)"] = bit_wave(time, odd, odd_offsets)
    ck2_rises = ck2_falls[0::2]
    for stream, sent, wrong in (("e", even, wrong_even), ("o", odd, wrong_odd)):
        for index in range(4):
            toggles, level = [], 0
            for trigger in ck2_rises:
                j = int(round((trigger - UI / 2 - FIRST) / UI))
                k = j - 4 + order[index]
                value = sent[k] if 0 <= k < count else 0
                if wrong is not None and k >= wrong:
                    value = 1 - value
                if value != level:
                    toggles.append(trigger + half + 20e-12)
                    level = value
            wave[f"v(q{stream}{index})"] = square(time, toggles, 0)
    sample = after + 40e-12
    ck4_rises = ck4_toggles[0::2]
    for name in ("even", "odd"):
        wave[f"v(x{name}.sample)"] = square(time, sample, 0)
        wave[f"v(x{name}.word)"] = square(time, ck2_toggles + 15e-12, 0)
        wave[f"v(x{name}.riseslave)"] = square(time, ck4_rises + 30e-12, 0)
        wave[f"v(x{name}.fallalign)"] = square(time, ck4_rises + 30e-12, 1)
    return wave


def write(path, wave):
    names = deser_post.COLUMNS
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments="")


def errors(wave, even=lambda k: 30e-12, odd=lambda k: 30e-12):
    checked = deser_post.compare(wave, even, odd)
    return sum(sum(1 for ok in seen.values() if not ok) for seen, _ in checked.values())


def test_right_order_passes():
    assert errors(synthetic()) == 0


def test_swapped_outputs_fail():
    assert errors(synthetic(order=(3, 1, 2, 0))) > 10


def test_latency_off_by_one_fails():
    assert errors(synthetic(order=(1, 2, 3, 4))) > 10


def test_divider_delay_is_the_worst_output():
    assert deser_post.divider_delay(synthetic(12e-12, 17e-12)) * 1e12 == pytest.approx(17.0, abs=0.3)
    assert deser_post.divider_delay(synthetic(17e-12, 12e-12)) * 1e12 == pytest.approx(17.0, abs=0.3)


def test_power_known_current():
    assert deser_post.power(synthetic()) * 1e6 == pytest.approx(70.0, rel=1e-3)


def test_second_rank_margins():
    setup, hold = deser_post.stage_margins(synthetic(12e-12, 17e-12), "even")
    assert setup * 1e12 == pytest.approx(125 + 17 - 12 - 15, abs=0.5)
    assert hold * 1e12 == pytest.approx(125 - 17 - 15 + 12 + 30, abs=0.5)


def margin_folder(tmp_path, wrong_even, wrong_odd):
    write(tmp_path / "deser_nominal.data", synthetic())
    write(tmp_path / "deser_ends.data", synthetic(even_offsets=lambda k: 10e-12, odd_offsets=lambda k: 70e-12))
    count = int(STOP / UI) + 1
    alternating = [(k + 1) % 2 for k in range(count)]
    write(tmp_path / "deser_margin.data", synthetic(
        even_offsets=deser_post.sweep_offset(70e-12, 1), odd_offsets=deser_post.sweep_offset(10e-12, -1),
        bits=(alternating, alternating), wrong_even=wrong_even, wrong_odd=wrong_odd))
    return tmp_path


def test_slack_from_first_failing_bit(tmp_path):
    figures = deser_post.analyse(margin_folder(tmp_path, 30, 40))
    assert figures["deser_errors"] == 0
    assert figures["setup_slack_ps"] == pytest.approx(29 - deser_post.MARGIN_START, abs=0.01)
    assert figures["hold_slack_ps"] == pytest.approx(40 - deser_post.MARGIN_START, abs=0.01)


def test_slack_in_both_orders(tmp_path):
    figures = deser_post.analyse(margin_folder(tmp_path, 40, 30))
    assert figures["setup_slack_ps"] == pytest.approx(39 - deser_post.MARGIN_START, abs=0.01)
    assert figures["hold_slack_ps"] == pytest.approx(30 - deser_post.MARGIN_START, abs=0.01)


def test_failure_at_sweep_start_is_negative(tmp_path):
    figures = deser_post.analyse(margin_folder(tmp_path, deser_post.MARGIN_START, 40))
    assert figures["setup_slack_ps"] < 0


def test_missing_file_fails(tmp_path):
    assert deser_post.main(["deser_post.py", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    margin_folder(tmp_path, 30, 40)
    (tmp_path / "deser_ends.data").write_text(" ".join(deser_post.COLUMNS) + "\nnot a number\n")
    assert deser_post.main(["deser_post.py", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    margin_folder(tmp_path, 30, 40)
    text = (tmp_path / "deser_nominal.data").read_text().replace("v(qe2)", "v(qx2)", 1)
    (tmp_path / "deser_nominal.data").write_text(text)
    assert deser_post.main(["deser_post.py", str(tmp_path)]) == 1


def test_cut_short_run_fails(tmp_path):
    margin_folder(tmp_path, 30, 40)
    lines = (tmp_path / "deser_margin.data").read_text().splitlines()
    (tmp_path / "deser_margin.data").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert deser_post.main(["deser_post.py", str(tmp_path)]) == 1
