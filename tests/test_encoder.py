import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "encoder"
SCRIPT = ROOT / "tb" / "encode_prbs7.sh"
SOURCES = [
    "tb/gait_bench_check.sv",
    "rtl/gait_encoder.sv",
    "tb/gait_8b10b_reference.sv",
    "tb/gait_bench_prbs7.sv",
    "tb/gait_encoder_tb.sv",
]
CLOSING = re.compile(r"^encoder: (\d+) passed, (\d+) failed$", re.MULTILINE)
STREAM_WORDS = 300

# PRBS7 from the all-ones seed starts with D.0.2 D.16.1 D.20.0 D.15.2,
# encoded from negative disparity
FIRST_WORD = "1001110101" "1001001001" "0010111011" "1010000101"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found")
    return path


def run(command, timeout=600):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)


def check_closing(result):
    output = result.stdout + result.stderr
    match = CLOSING.search(result.stdout)
    assert match, f"no closing line\n{output[-2000:]}"
    passed, failed = int(match.group(1)), int(match.group(2))
    assert failed == 0, output[-4000:]
    assert passed >= 20000, f"only {passed} checks"
    assert result.returncode == 0, output[-2000:]


def line_faults(bits):
    """Faults of a line-order 8b/10b stream that starts at negative disparity."""
    if not bits or len(bits) % 10 or set(bits) - {"0", "1"}:
        raise ValueError("not a whole number of 10-bit symbols")
    faults = []
    total = -1
    run_length = 0
    previous = None
    last_disparity = -2
    for start in range(0, len(bits), 10):
        symbol = bits[start:start + 10]
        disparity = 2 * symbol.count("1") - 10
        if disparity not in (-2, 0, 2):
            faults.append(f"symbol {start // 10} disparity {disparity}")
        elif disparity:
            if disparity == last_disparity:
                faults.append(f"symbol {start // 10} repeats disparity {disparity}")
            last_disparity = disparity
        for bit in symbol:
            total += 1 if bit == "1" else -1
            run_length = run_length + 1 if bit == previous else 1
            previous = bit
            if run_length > 5:
                faults.append(f"run of {run_length} in symbol {start // 10}")
            if abs(total) > 3:
                faults.append(f"running sum {total} in symbol {start // 10}")
        if total not in (-1, 1):
            faults.append(f"running sum {total} after symbol {start // 10}")
    return faults


def test_line_faults_known_streams():
    comma_pair = "0011111010" "1100000101"
    assert line_faults(comma_pair * 3) == []
    assert any("repeats" in fault for fault in line_faults("0011111010" * 2))
    assert any("disparity 4" in fault for fault in line_faults("1111011010"))
    assert any("run of 6" in fault for fault in line_faults("1111110000" + comma_pair))
    assert any("run of 6" in fault for fault in line_faults(comma_pair + "0000001111"))
    # a run that crosses a symbol boundary
    assert any("run of 6" in fault for fault in line_faults("1010100111" "1110001010"))
    with pytest.raises(ValueError):
        line_faults("0011111")
    with pytest.raises(ValueError):
        line_faults("")
    with pytest.raises(ValueError):
        line_faults("001111101x")


def test_icarus_bench():
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    output = BUILD / "icarus"
    output.mkdir(parents=True, exist_ok=True)
    binary = output / "gait_encoder_tb.vvp"
    build = run([iverilog, "-g2012", "-o", str(binary), "-s", "gait_encoder_tb", *SOURCES])
    assert build.returncode == 0, build.stderr
    check_closing(run([vvp, "-n", str(binary)]))


def test_verilator_bench():
    verilator = tool("verilator")
    output = BUILD / "verilator"
    output.mkdir(parents=True, exist_ok=True)
    build = run([verilator, "--binary", "--timing", "-j", "2", "--Mdir", str(output),
                 "--top-module", "gait_encoder_tb", "-o", "gait_encoder_tb", *SOURCES])
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    check_closing(run([str(output / "gait_encoder_tb")]))


@pytest.fixture(scope="module")
def stream(tmp_path_factory):
    tool("iverilog")
    tool("vvp")
    path = tmp_path_factory.mktemp("stream") / "prbs7.txt"
    result = run(["bash", str(SCRIPT), str(path), str(STREAM_WORDS)])
    assert result.returncode == 0, result.stderr
    return path.read_text()


def test_prbs7_stream(stream):
    assert stream.endswith("\n") and stream.count("\n") == 1
    bits = stream.strip()
    assert len(bits) == 40 * STREAM_WORDS
    assert set(bits) == {"0", "1"}
    assert bits[:40] == FIRST_WORD
    assert line_faults(bits) == []
    # PRBS7 repeats every 127 words, so the code repeats within two periods
    period = 40 * 254
    assert bits[period:] == bits[:len(bits) - period]
    assert bits[40:] != bits[:-40]


@pytest.mark.parametrize("arguments", [
    [],
    ["{out}"],
    ["{out}", "12x"],
    ["{out}", "0"],
    ["{out}", "-3"],
    ["{out}", ""],
    ["", "4"],
    ["{out}", "4", "extra"],
])
def test_stream_rejects_bad_arguments(tmp_path, arguments):
    out = tmp_path / "bits.txt"
    command = ["bash", str(SCRIPT)] + [argument.format(out=out) for argument in arguments]
    result = run(command)
    assert result.returncode != 0
    assert not out.exists()


def test_stream_rejects_unwritable_output(tmp_path):
    result = run(["bash", str(SCRIPT), str(tmp_path / "missing" / "bits.txt"), "4"])
    assert result.returncode != 0


def stream_binary(folder):
    result = run(["bash", str(SCRIPT), str(folder / "one.txt"), "1"])
    assert result.returncode == 0, result.stderr
    return folder / "encoder_build" / "encode_prbs7.vvp"


def test_stream_top_needs_plusargs(tmp_path):
    binary = stream_binary(tmp_path)
    out = tmp_path / "bits.txt"
    for plusargs in ([f"+out={out}"], ["+words=4"], [f"+out={out}", "+words=0"]):
        result = run([tool("vvp"), "-n", str(binary), *plusargs])
        assert result.returncode != 0, plusargs
