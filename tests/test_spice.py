import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
from spice import BenchError, NoOperatingPointError, StallError  # noqa: E402

END = "done\n"
GMIN = "Warning: singular matrix:  check node xeven.xm\n\nNote: Starting dynamic gmin stepping\n" \
       "Note: Dynamic gmin stepping completed\n" + END
SOURCE = ("Warning: singular matrix:  check nodes n.xodd.nresetp#t and xodd.p\nWarning: Dynamic gmin stepping failed\n"
          "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n" + END)
UNRESOLVED = "Warning: singular matrix:  check node xeven.xm\n" + END
# stepping that completed before the singular matrix does not resolve it
EARLIER = "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node xeven.xm\n" + END


def check(text, code=0, **option):
    result = subprocess.CompletedProcess(["ngspice"], code, text, "")
    return spice.check_ngspice("deck", result, Path("deck.log"), "done", **option)


def test_a_clean_run_passes():
    assert check(END) == END


def test_a_singular_matrix_resolved_by_stepping_passes_only_under_the_option():
    for text in (GMIN, SOURCE):
        assert check(text, resolved_singular=True) == text
        with pytest.raises(BenchError, match="singular matrix"):
            check(text)


def test_an_unresolved_singular_matrix_fails_with_or_without_the_option():
    for text in (UNRESOLVED, EARLIER, SOURCE.replace("Source stepping completed", "Source stepping failed")):
        for option in (True, False):
            with pytest.raises(BenchError, match="singular matrix"):
                check(text, resolved_singular=option)


def test_an_error_abort_exit_or_missing_marker_fails():
    for text, code in (("Error: no such vector\n" + END, 0), ("doAnalyses: aborted\n" + END, 0), (END, 1),
                       ("no marker\n", 0), ("", 0)):
        with pytest.raises(BenchError):
            check(text, code, resolved_singular=True)


def test_a_stall_is_told_apart_whatever_the_exit_code():
    for code in (0, 1):
        with pytest.raises(StallError):
            check("doAnalyses: TRAN:  Timestep too small; time = 1.075e-10\n" + END, code, resolved_singular=True)
    with pytest.raises(BenchError) as caught:
        check(END, 1)
    assert not isinstance(caught.value, StallError)


NO_OPERATING_POINT = ("Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
                      "Error: The operating point could not be simulated successfully.\n"
                      "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"vb\"\n" + END)


def test_a_failed_operating_point_is_told_apart_from_a_stall_in_the_run():
    for code in (0, 1):
        with pytest.raises(NoOperatingPointError):
            check(NO_OPERATING_POINT, code, resolved_singular=True)
    with pytest.raises(StallError) as caught:
        check("doAnalyses: TRAN:  Timestep too small; time = 1.075e-10\n" + END, 1)
    assert not isinstance(caught.value, NoOperatingPointError)
    # a singular matrix that only ngspice's transient start got past
    transient_start = SOURCE.replace("Note: Source stepping completed\n", "Warning: source stepping failed\n"
                                     "Note: Transient op started\nNote: Transient op finished successfully\n")
    for option in (True, False):
        with pytest.raises(NoOperatingPointError):
            check(transient_start, resolved_singular=option)


def fake_run_step(monkeypatch, code, text):
    calls = []

    def run_step(name, command, cwd, minutes):
        calls.append((name, Path(cwd) / command[-1]))
        return subprocess.CompletedProcess(command, code, text, "")

    monkeypatch.setattr(spice, "run_step", run_step)
    return calls


def test_a_run_writes_deck_and_log_in_its_folder_under_its_step(tmp_path, monkeypatch):
    env = {"folder": tmp_path / "run"}
    env["folder"].mkdir()
    calls = fake_run_step(monkeypatch, 0, GMIN)
    assert spice.run_ngspice(env, "trial", "deck text\n", 5, resolved_singular=True) == GMIN
    assert calls == [("trial", env["folder"] / "trial.sp")]
    assert (env["folder"] / "trial.sp").read_text() == "deck text\n"
    assert (env["folder"] / "trial.log").read_text() == GMIN

    seed = tmp_path / "seed_01"
    seed.mkdir()
    calls = fake_run_step(monkeypatch, 0, GMIN)
    with pytest.raises(BenchError, match="seed_01: ngspice says 'singular matrix'"):
        spice.run_ngspice(env, "carry", "deck text\n", 5, folder=seed, step="seed_01")
    assert calls == [("seed_01", seed / "carry.sp")]
    assert (seed / "carry.log").read_text() == GMIN


def test_run_step_keeps_each_call_s_cpu_and_adds_it_to_the_step(tmp_path):
    spin = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"
            "print('out'); import sys; print('err', file=sys.stderr)"]
    spice.CPU_SECONDS.pop("spin", None)
    first = spice.run_step("spin", spin, tmp_path, 1)
    second = spice.run_step("spin", spin, tmp_path, 1, log=tmp_path / "spin.log")
    assert first.stdout == "out\n" and first.stderr == "err\n"
    # with a log, both streams go to the file and none to the result
    assert second.stdout == "" and second.stderr == ""
    assert sorted((tmp_path / "spin.log").read_text().split()) == ["err", "out"]
    for result in (first, second):
        assert 0.25 < result.cpu_seconds < 1.5
    assert spice.CPU_SECONDS["spin"] == pytest.approx(first.cpu_seconds + second.cpu_seconds)


def test_run_step_fails_on_a_missing_program_or_one_past_its_minutes(tmp_path):
    with pytest.raises(BenchError):
        spice.run_step("missing", [str(tmp_path / "nothing")], tmp_path, 1, log=tmp_path / "missing.log")
    with pytest.raises(BenchError, match="ran past"):
        spice.run_step("slow", [sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, 0.02,
                       log=tmp_path / "slow.log")


# progress

def test_progress_of_a_child_is_passed_on_and_nothing_else(capsys):
    echo = spice.EchoProgress()
    echo("# at 07:31:02 UTC, +125 s: fit trim started\naperture_ps = 5.2\n# at 07:31:")
    echo("09 UTC, +132 s: fit trim ended, 8 CPU s\n# cpu_seconds_trim: 8.0\n")
    assert capsys.readouterr().out.splitlines() == ["# at 07:31:02 UTC, +125 s: fit trim started",
                                                    "# at 07:31:09 UTC, +132 s: fit trim ended, 8 CPU s"]


def test_progress_lines_of_several_threads_stay_whole(capsys):
    threads = [threading.Thread(target=lambda k=k: [spice.progress(f"step {k} line {n}") for n in range(50)])
               for k in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 200 and all(spice.PROGRESS.match(line) and line.count("# at ") == 1 for line in lines)


def test_progress_lines_are_ones_that_the_echo_passes_on(capsys):
    spice.progress("lane deck started")
    line = capsys.readouterr().out
    echo = spice.EchoProgress()
    echo(line)
    assert capsys.readouterr().out == line
    assert "=" not in line


def test_simulated_time_is_printed_every_step_it_passes(capsys):
    watch = spice.SimulatedTime("lane deck", 31.45e-9, 2e-9)
    watch(" Reference value :  1.20000e-09\r Reference value :  2.10000e-09\r")
    watch(" Reference value :  3.90000e-09\r")
    watch(" Reference value :  6.50000e-09\rNo. of Data Rows : 200008\n")
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].endswith("lane deck at 2.1 ns of 31.45 ns simulated")
    assert lines[1].endswith("lane deck at 6.5 ns of 31.45 ns simulated")


def test_run_step_hands_the_output_to_its_watch_while_the_child_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "WATCH_SECONDS", 0.05)
    seen = []
    child = [sys.executable, "-c", "import time\nprint('first', flush=True)\ntime.sleep(1)\nprint('second')"]
    spice.run_step("watched", child, tmp_path, 1, watch=lambda text: seen.append((time.monotonic(), text)))
    assert "".join(text for _, text in seen) == "first\nsecond\n"
    assert seen[0][1] == "first\n" and seen[-1][0] - seen[0][0] > 0.5


def test_announced_steps_print_their_own_cpu_and_a_failure(tmp_path, capsys):
    spin = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"]
    with spice.announced("spin"):
        spice.run_step("spin", spin, tmp_path, 1)
    with pytest.raises(BenchError):
        with spice.announced("missing"):
            spice.run_step("missing", [str(tmp_path / "nothing")], tmp_path, 1)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(": ", 1)[1] for line in lines[:1]] == ["spin started"]
    assert 0.2 < float(re.search(r"spin ended, ([0-9.]+) CPU s$", lines[1]).group(1)) < 1.5
    assert "missing stopped" in lines[3]


def fake_run_steps(monkeypatch, texts):
    """run_step stand-in that answers each run with the next text and keeps the decks it was given."""
    decks = []

    def run_step(name, command, cwd, minutes):
        decks.append((Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, texts.pop(0), "")

    monkeypatch.setattr(spice, "run_step", run_step)
    return decks


DECK = "title\nR1 a 0 1k\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n"


def test_a_run_without_an_operating_point_is_repeated_with_the_shunt_only_when_asked(tmp_path, monkeypatch):
    env = {"folder": tmp_path}
    decks = fake_run_steps(monkeypatch, [NO_OPERATING_POINT, END])
    assert spice.run_ngspice(env, "trial", DECK, 5, shunted_retry=True) == END
    assert decks[0] == DECK
    lines = decks[1].splitlines()
    assert lines.index(spice.OPERATING_POINT_SHUNT) == lines.index(".tran 1p 1n") - 1
    assert (tmp_path / "trial_no_operating_point.log").read_text() == NO_OPERATING_POINT
    assert (tmp_path / "trial.log").read_text() == END
    decks = fake_run_steps(monkeypatch, [NO_OPERATING_POINT, END])
    with pytest.raises(NoOperatingPointError):
        spice.run_ngspice(env, "plain", DECK, 5)
    assert len(decks) == 1


def test_a_shunted_run_that_still_fails_raises(tmp_path, monkeypatch):
    env = {"folder": tmp_path}
    decks = fake_run_steps(monkeypatch, [NO_OPERATING_POINT, NO_OPERATING_POINT])
    with pytest.raises(NoOperatingPointError):
        spice.run_ngspice(env, "trial", DECK, 5, shunted_retry=True)
    assert len(decks) == 2
    fake_run_steps(monkeypatch, [NO_OPERATING_POINT, "Error: no such vector\n" + END])
    with pytest.raises(BenchError):
        spice.run_ngspice(env, "trial", DECK, 5, shunted_retry=True)


def test_the_shunt_goes_before_the_first_analysis_or_control_block():
    lines = spice.with_shunt("title\nV1 a 0 1\n.control\nop\n.endc\n.end\n").splitlines()
    assert lines[2:4] == [spice.OPERATING_POINT_SHUNT, ".control"]
    with pytest.raises(BenchError):
        spice.with_shunt("title\nV1 a 0 1\n.end\n")
