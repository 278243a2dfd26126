import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl_datapath"

# name printed in the closing line, top module, sources, least number of passed checks
BENCHES = {
    "decoder": ("gait_decoder_tb", [
        "tb/gait_bench_check.sv",
        "rtl/gait_decoder.sv",
        "tb/gait_8b10b_reference.sv",
        "tb/gait_decoder_tb.sv",
    ], 5000),
    "gearbox": ("gait_gearbox_tb", [
        "tb/gait_bench_check.sv",
        "rtl/gait_encoder.sv",
        "rtl/gait_tx_gearbox.sv",
        "rtl/gait_rx_gearbox.sv",
        "rtl/gait_decoder.sv",
        "rtl/gait_prbs.sv",
        "tb/gait_8b10b_reference.sv",
        "tb/gait_gearbox_tb.sv",
    ], 4000),
    "prbs": ("gait_prbs_tb", [
        "tb/gait_bench_check.sv",
        "rtl/gait_prbs.sv",
        "tb/gait_prbs_tb.sv",
    ], 4000),
    "fifo": ("gait_rx_fifo_tb", [
        "tb/gait_bench_check.sv",
        "rtl/gait_rx_fifo.sv",
        "tb/gait_rx_fifo_tb.sv",
    ], 20000),
    "registers": ("gait_registers_tb", [
        "tb/gait_bench_check.sv",
        "rtl/gait_registers.sv",
        "tb/gait_registers_tb.sv",
    ], 170),
    "eye_train": ("gait_eye_train_tb", [
        "tb/gait_bench_check.sv",
        "rtl/gait_eye_train.sv",
        "tb/gait_eye_train_tb.sv",
    ], 23),
}

MODULES = [
    "gait_tx_gearbox",
    "gait_rx_gearbox",
    "gait_decoder",
    "gait_rx_fifo",
    "gait_prbs",
    "gait_registers",
    "gait_eye_train",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found")
    return path


def run(command, timeout=900, env=None):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout, env=env)


def check_closing(name, result, least):
    output = result.stdout + result.stderr
    closing = re.compile(rf"^{re.escape(name)}: (\d+) passed, (\d+) failed$", re.MULTILINE)
    matches = closing.findall(result.stdout)
    assert len(matches) == 1, f"no single closing line for {name}\n{output[-2000:]}"
    passed, failed = int(matches[0][0]), int(matches[0][1])
    assert failed == 0, output[-4000:]
    assert passed >= least, f"only {passed} checks"
    assert result.returncode == 0, output[-2000:]


@pytest.mark.parametrize("stdout, returncode", [
    ("", 0),
    ("decoder: 6000 passed, 0 failed\n", 1),
    ("decoder: 6000 passed, 2 failed\n", 0),
    ("decoder: 12 passed, 0 failed\n", 0),
    ("prbs: 6000 passed, 0 failed\n", 0),
    ("decoder: 6000 passed, 0 failed\ndecoder: 6000 passed, 0 failed\n", 0),
    ("decoder: 6000 passed, 0 failed (partial)\n", 0),
])
def test_closing_line_rejects_bad_runs(stdout, returncode):
    result = SimpleNamespace(stdout=stdout, stderr="", returncode=returncode)
    with pytest.raises(AssertionError):
        check_closing("decoder", result, 5000)


def test_closing_line_accepts_a_clean_run():
    result = SimpleNamespace(stdout="FAIL: none\ndecoder: 6000 passed, 0 failed\n", stderr="", returncode=0)
    check_closing("decoder", result, 5000)


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_icarus_bench(name):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    top, sources, least = BENCHES[name]
    output = BUILD / name / "icarus"
    output.mkdir(parents=True, exist_ok=True)
    binary = output / f"{top}.vvp"
    build = run([iverilog, "-g2012", "-o", str(binary), "-s", top, *sources])
    assert build.returncode == 0, build.stderr
    check_closing(name, run([vvp, "-n", str(binary)]), least)


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_verilator_bench(name):
    verilator = tool("verilator")
    top, sources, least = BENCHES[name]
    output = BUILD / name / "verilator"
    output.mkdir(parents=True, exist_ok=True)
    build = run([verilator, "--binary", "--timing", "-j", "2", "--Mdir", str(output),
                 "--top-module", top, "-o", top, *sources])
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    check_closing(name, run([str(output / top)]), least)


@pytest.mark.parametrize("module", MODULES)
def test_yosys_synthesis(module):
    yosys = tool("yosys")
    output = BUILD / "yosys"
    output.mkdir(parents=True, exist_ok=True)
    log = output / f"{module}.log"
    script = f"read_slang rtl/{module}.sv; synth -top {module}; stat"
    result = run([yosys, "-q", "-l", str(log), "-p", script],
                 env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    text = log.read_text()
    assert "ERROR" not in text
    cells = re.findall(r"^\s+(\d+) cells$", text, re.MULTILINE)
    assert cells and int(cells[-1]) > 0, text[-2000:]
