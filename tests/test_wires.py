import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lanemeas  # noqa: E402
import wires  # noqa: E402

UI = 62.5e-12
# one Gaussian tail at 1e-15
Q = 7.9413


def expected(opening, step, sigma):
    return (opening - 2 * Q * sigma - step) / UI


def test_margin_at_no_added_jitter_is_the_bench_margin():
    found = wires.margin_with_jitter({"even": 60e-12, "odd": 60e-12}, {"even": 1e-12, "odd": 1e-12}, 0.0)
    assert found == pytest.approx(expected(60e-12, 1e-12, 0.5e-12), abs=2e-4)


def test_added_jitter_adds_in_quadrature():
    added = 3 ** 0.5 * 0.5e-12
    found = wires.margin_with_jitter({"even": 60e-12, "odd": 60e-12}, {"even": 1e-12, "odd": 1e-12}, added)
    # 1 ps in all, not 0.5 + 0.87
    assert found == pytest.approx(expected(60e-12, 1e-12, 1.0e-12), abs=2e-4)
    assert abs(found - expected(60e-12, 1e-12, 2.0e-12)) > 0.1


def test_worse_slicer_in_both_orders():
    steps = {"even": 1e-12, "odd": 1e-12}
    one = wires.margin_with_jitter({"even": 60e-12, "odd": 50e-12}, steps, 1e-12)
    other = wires.margin_with_jitter({"even": 50e-12, "odd": 60e-12}, steps, 1e-12)
    assert one == pytest.approx(other)
    assert one == pytest.approx(expected(50e-12, 1e-12, 1.118e-12), abs=5e-4)


def test_step_counts_against_its_own_slicer():
    found = wires.margin_with_jitter({"even": 60e-12, "odd": 60e-12}, {"even": 1e-12, "odd": 4e-12}, 0.0)
    assert found == pytest.approx(expected(60e-12, 4e-12, 0.5e-12), abs=2e-4)


def test_margin_needs_both_slicers_and_no_negative_jitter():
    with pytest.raises(lanemeas.MeasureError):
        wires.margin_with_jitter({"even": 60e-12}, {"even": 1e-12, "odd": 1e-12}, 0.0)
    with pytest.raises(lanemeas.MeasureError):
        wires.margin_with_jitter({"even": 60e-12, "odd": 60e-12}, {"even": 1e-12, "odd": 1e-12}, -1e-12)


def test_read_log_figures_and_details(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# code_even: 86\n# at 09:25:35 UTC, +0 s: fit started\neye_height_mv = 233.683\n")
    figures, details = wires.read_log(log)
    assert figures == {"eye_height_mv": 233.683}
    assert details["code_even"] == "86"


def test_read_log_missing_or_garbled(tmp_path):
    with pytest.raises(lanemeas.MeasureError):
        wires.read_log(tmp_path / "none.log")
    log = tmp_path / "command.log"
    log.write_text("eye_height_mv = tall\n")
    with pytest.raises(lanemeas.MeasureError):
        wires.read_log(log)


def test_a_run_without_figures_is_entered_as_failed(tmp_path):
    folder = tmp_path / "slow_clkwire_2.0"
    folder.mkdir()
    (folder / "command.log").write_text("# at 09:25:35 UTC, +0 s: fit started\n"
                                        "fit: clock path: too few odd edges while code 127 settled\n"
                                        "# at 09:26:00 UTC, +25 s: fit ended\n")
    found = wires.lane_run(tmp_path, "slow", 2)
    assert found == {"failed": "fit: clock path: too few odd edges while code 127 settled"}
    assert wires.lane_run(tmp_path, "fast", 2)["failed"].startswith("no log")


def test_a_run_with_figures_but_a_missing_detail_fails(tmp_path):
    folder = tmp_path / "typical_clkwire_1.0"
    folder.mkdir()
    (folder / "command.log").write_text("bit_errors = 0\n")
    with pytest.raises(lanemeas.MeasureError):
        wires.lane_run(tmp_path, "typical", 1)
