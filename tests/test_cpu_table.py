import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_table  # noqa: E402

NGSPICE_LOG = """No. of Data Rows : 11549
Total elapsed time (seconds) = 12.500 
Total elapsed time (seconds) = 140.250 
"""
COMMAND_LOG = """# code_even: 64
# cpu_seconds_fit: 210
# cpu_seconds_lane: 1031.5
bit_errors = 0
Total elapsed time (seconds) = 999.000
"""


def write(folder, run, text, name="run.log"):
    path = folder / run / name
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_command_steps_are_summed_and_ngspice_lines_ignored():
    assert cpu_table.run_seconds(COMMAND_LOG) == (1241.5, "steps")


def test_parts_of_a_step_are_not_counted_twice():
    text = "# cpu_seconds_fit: 624\n# cpu_seconds_fit_clock: 433\n# cpu_seconds_fit_pulse: 37\n# cpu_seconds_train: 47\n"
    assert cpu_table.run_seconds(text) == (671.0, "steps")


def test_ngspice_run_takes_its_last_elapsed_time():
    assert cpu_table.run_seconds(NGSPICE_LOG) == (140.25, "ngspice")


def test_log_without_a_cpu_figure_fails():
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_seconds("aperture_ps = 3.5\n")


def test_garbled_step_line_is_not_read_as_a_figure():
    with pytest.raises(cpu_table.TableError):
        cpu_table.run_seconds("# cpu_seconds_lane: lots\n")


def test_corners_add_up_by_bench(tmp_path):
    write(tmp_path, "spec/delay/typical", NGSPICE_LOG)
    write(tmp_path, "spec/delay/slow", "Total elapsed time (seconds) = 60.000\n")
    write(tmp_path, "spec/lane/fast", COMMAND_LOG, "command.log")
    totals = cpu_table.by_bench(cpu_table.table(tmp_path))
    assert totals == {"spec/delay": 200.25, "spec/lane": 1241.5}


def test_a_fault_report_is_left_to_the_runs_below_it(tmp_path):
    write(tmp_path, "faults/slip", "FAIL  spec         0 of 8 items passed, 167 s\n")
    (tmp_path / "faults/slip/run.log.cmd").write_text("cd /tmp/x && /opt/signoff/bin/signoff run signoff/gait.toml --only =spec\n")
    write(tmp_path, "faults/slip/run/spec/delay_carry/fast", "Total elapsed time (seconds) = 166.000\n")
    assert cpu_table.table(tmp_path) == {"faults/slip/run/spec/delay_carry/fast": (166.0, "ngspice")}


def test_a_command_log_without_its_cpu_still_fails(tmp_path):
    write(tmp_path, "spec/reset/typical", "unknown_outputs = 0\n", "command.log")
    (tmp_path / "spec/reset/typical/command.log.cmd").write_text("cd /x && bash tb/reset.sh\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.table(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.table(tmp_path)


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    assert cpu_table.main(["cpu_table.py", str(tmp_path / "absent")]) == 1
    assert "no run.log or command.log" in capsys.readouterr().err
