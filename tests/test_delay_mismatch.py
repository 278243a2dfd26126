import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import delay_mismatch  # noqa: E402
import delay_post  # noqa: E402
from mismatch import draw  # noqa: E402
from spice import BenchError  # noqa: E402

NETLIST = """.subckt clk_amp in ck ckb vdd vss
Nfirstp first in vdd vdd pmos_lvt nfin=4
Rfeedback first in {10k*rscale}
.ends clk_amp
.subckt delay_line in c6 c5 c4 c3 c2 c1 c0 out vdd vss
Nstage1p n1 in vdd vdd pmos_lvt nfin=5
Nload6_n1 code6 n1 code6 vss nmos_slvt nfin=1 m=32
.ends delay_line
"""


def test_every_block_draws_its_own_devices():
    cells = delay_mismatch.drawn_cells(NETLIST, 3)
    devices = [line for line in cells.splitlines() if line.startswith("N")]
    assert len(devices) == 5 and all("delvtrand=" in line for line in devices)
    assert "Rfeedback" in cells and "delvtrand" not in [line for line in cells.splitlines() if line.startswith("R")][0]
    for name in ("clk_amp_drawn", "delay_line_even", "delay_line_odd"):
        assert f".subckt {name} " in cells
    shifts = {float(line.split("delvtrand=")[1]) for line in devices}
    even, odd = [float(line.split("delvtrand=")[1]) for line in devices if line.startswith("Nload6")]
    assert even == pytest.approx(draw(3, "xeven.Nload6_n1"), rel=1e-5)
    assert odd == pytest.approx(draw(3, "xodd.Nload6_n1"), rel=1e-5)
    assert even != odd and len(shifts) == 5


def test_seeds_draw_apart():
    assert delay_mismatch.drawn_cells(NETLIST, 1) != delay_mismatch.drawn_cells(NETLIST, 2)
    assert delay_mismatch.drawn_cells(NETLIST, 1) == delay_mismatch.drawn_cells(NETLIST, 1)


def test_seed_deck_uses_the_drawn_cells_and_the_corner():
    deck = delay_mismatch.seed_deck(delay_mismatch.DECK.read_text(), Path("/h/header.spice"), Path("/s/mismatch.spice"))
    lines = deck.splitlines()
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /s/mismatch.spice"
    assert not any("../cells" in line for line in lines)
    assert any(line.startswith("Xamp ") and line.endswith(" clk_amp_drawn") for line in lines)
    assert any(line.startswith("Xeven ck ") and line.endswith(" delay_line_even") for line in lines)
    assert any(line.startswith("Xodd ckb ") and line.endswith(" delay_line_odd") for line in lines)
    assert lines.index(f"echo {delay_mismatch.MARKER}") == lines.index(".endc") - 1


def test_seed_deck_keeps_the_carry_timing(tmp_path):
    deck = delay_mismatch.seed_deck(delay_mismatch.DECK.read_text(), Path("/h/header.spice"), Path("/s/mismatch.spice"))
    timing = "".join(line.split('"')[1] + "\n" for line in deck.splitlines() if line.startswith('echo "'))
    (tmp_path / "delay_timing.txt").write_text(timing)
    values = delay_post.read_timing(str(tmp_path / "delay_timing.txt"))
    assert values["settle"] - values["marker"] >= delay_post.RESTORE_RECOVERY
    assert sorted({word for word in deck.split() if word.startswith("td=")}) == [f"td={values['settle'] * 1e9:g}n"]


@pytest.mark.parametrize("broken", [
    lambda deck: deck.replace("Xodd ", "Xspare "),
    lambda deck: deck.replace(" delay_line\n", " some_other_line\n", 1),
    lambda deck: deck.replace(".endc", ""),
])
def test_a_carry_deck_it_cannot_place_fails(broken):
    with pytest.raises(BenchError):
        delay_mismatch.seed_deck(broken(delay_mismatch.DECK.read_text()), Path("h"), Path("c"))


def test_a_netlist_without_the_line_fails():
    with pytest.raises(BenchError):
        delay_mismatch.drawn_cells(NETLIST.split(".subckt delay_line")[0], 1)
