import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402
from spice import BenchError  # noqa: E402

NETLIST = """* cells
.subckt slicer in ref ck t5 t4 t3 t2 t1 t0 q qb vdd vss
* input pair
Ninput p in tail vss nmos_slvt nfin=10 m=1
Nreference n refgate tail vss
+ nmos_slvt nfin=10 m=1
Rtrim ref refgate {20k*rscale}
.ends slicer
.subckt rx_bias vb vdd vss
Rtop vdd vb {15k*rscale}
.ends
"""


# draws

def test_draw_is_fixed_by_seed_and_path():
    assert mismatch.draw(3, "xeven.ninput") == mismatch.draw(3, "XEVEN.Ninput")
    assert mismatch.draw(3, "xeven.ninput") != mismatch.draw(4, "xeven.ninput")
    assert mismatch.draw(3, "xeven.ninput") != mismatch.draw(3, "xodd.ninput")


def test_draw_keeps_its_known_values():
    # the recorded slicer_trim figures were taken with these draws
    assert mismatch.draw(1, "xeven.Ninput") == pytest.approx(9.426201339897e-3, abs=1e-15)
    assert mismatch.draw(12, "xodd.Nreference") == pytest.approx(3.749503225175e-3, abs=1e-15)


def test_draws_have_the_sigma_asked_for():
    values = np.array([mismatch.draw(7, f"x.n{k}") for k in range(4000)])
    assert values.std() == pytest.approx(10e-3, rel=0.05)
    assert abs(values.mean()) < 0.5e-3
    assert mismatch.draw(7, "x.n1", 20e-3) == pytest.approx(2 * mismatch.draw(7, "x.n1"))


# subcircuits

def test_mismatch_goes_on_every_device_and_nothing_else():
    block = mismatch.subcircuit(NETLIST, "slicer")
    assert block[0].split()[1] == "slicer" and block[-1].startswith(".ends")
    assert any("Nreference n refgate tail vss nmos_slvt" in line for line in block)
    drawn = mismatch.with_mismatch(block, "slicer_even", 5, "xeven")
    assert drawn[0].split()[1] == "slicer_even"
    devices = [line for line in drawn if line.startswith("N")]
    assert len(devices) == 2 and all("delvtrand=" in line for line in devices)
    assert not any("delvtrand" in line for line in drawn if not line.startswith("N"))
    value = float(devices[0].split("delvtrand=")[1])
    assert value == pytest.approx(mismatch.draw(5, "xeven.Ninput"), rel=1e-5)


def test_mismatch_fails_without_a_device_or_on_a_second_draw():
    with pytest.raises(BenchError):
        mismatch.with_mismatch(mismatch.subcircuit(NETLIST, "rx_bias"), "rx_bias_mismatch", 1, "xbias")
    drawn = mismatch.with_mismatch(mismatch.subcircuit(NETLIST, "slicer"), "slicer_even", 1, "xeven")
    with pytest.raises(BenchError):
        mismatch.with_mismatch(drawn, "slicer_again", 1, "xeven")
    with pytest.raises(BenchError):
        mismatch.subcircuit(NETLIST, "clk_amp")
    with pytest.raises(BenchError):
        mismatch.subcircuit(".subckt slicer in\nNinput p in tail vss nmos_slvt nfin=10\n", "slicer")


# whole decks

CELLS = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends inv
.subckt pair a y vdd
+ vss
Xfirst a m vdd vss inv
Xsecond m y vdd vss inv
.ends pair
"""

DECK = """deck title
.subckt tap a
Ngate 0 a 0 0 nmos_lvt nfin=1
.ends tap
Xline a y vdd 0 pair
Xload y tap
Nclock 0 y 0 0 nmos_lvt nfin=3
.control
xline is not an instance here
.endc
.end
"""


def delvtrand(line):
    return float(line.split("delvtrand=")[1])


def test_seeded_deck_draws_every_device_at_its_instance_path():
    text = mismatch.seeded_deck(DECK, [CELLS], "s")
    lines = text.splitlines()
    assert lines[0] == "deck title"
    copies = [line for line in lines if line.startswith(".subckt")]
    assert ".subckt pair__xline a y vdd vss" in copies
    assert {line.split()[1] for line in copies} >= {"inv__xline_xfirst", "inv__xline_xsecond", "tap__xload"}
    first = [line for line in lines if line.startswith(".subckt inv__xline_xfirst")][0]
    body = lines[lines.index(first) + 1:lines.index(first) + 3]
    assert delvtrand(body[0]) == pytest.approx(mismatch.draw("s", "xline.xfirst.Np"), rel=1e-5)
    assert delvtrand(body[1]) == pytest.approx(mismatch.draw("s", "xline.xfirst.Nn"), rel=1e-5)
    assert "Xline a y vdd 0 pair__xline" in lines and "Xload y tap__xload" in lines
    clock = [line for line in lines if line.startswith("Nclock")][0]
    assert delvtrand(clock) == pytest.approx(mismatch.draw("s", "Nclock"), rel=1e-5)
    # the control block and the original cells stay as they were
    assert "xline is not an instance here" in lines
    assert sum("delvtrand=" in line for line in lines) == 6


def test_alias_takes_the_draws_of_the_larger_deck():
    block = "block\nXinv a y vdd 0 inv\n.end\n"
    cells = CELLS + ".subckt wrap a y vdd vss\nXinv a y vdd vss inv\n.ends wrap\n"
    lane = "lane\nXrx a y vdd 0 wrap\n.end\n"
    big = mismatch.seeded_deck(lane, [cells], 3)
    small = mismatch.seeded_deck(block, [cells], 3, {"xinv": "xrx.xinv"})
    values = sorted(delvtrand(line) for line in big.splitlines() if "delvtrand=" in line)
    assert len(values) == 2
    assert values == sorted(delvtrand(line) for line in small.splitlines() if "delvtrand=" in line)
    assert values != sorted(delvtrand(line) for line in mismatch.seeded_deck(block, [cells], 3).splitlines()
                            if "delvtrand=" in line)
    assert "Xinv a y vdd 0 inv__xrx_xinv" in small


def test_other_seeds_draw_apart():
    one = mismatch.seeded_deck(DECK, [CELLS], 1)
    two = mismatch.seeded_deck(DECK, [CELLS], 2)
    assert one != two and one.count("delvtrand") == two.count("delvtrand")


@pytest.mark.parametrize("deck, cells", [
    ("t\nXline a y vdd 0 nothing\n.end\n", CELLS),
    ("t\n* nothing to draw\n.end\n", CELLS),
    ("t\nNdone 0 a 0 0 nmos_lvt nfin=1 delvtrand=0.01\n.end\n", CELLS),
    ("t\nXone a y vdd 0 inv\n.end\n", ".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=2\n"),
])
def test_seeded_deck_fails_on_what_it_cannot_draw(deck, cells):
    with pytest.raises(BenchError):
        mismatch.seeded_deck(deck, [cells], 1)


def test_two_instances_cannot_share_a_path():
    with pytest.raises(BenchError):
        mismatch.seeded_deck("t\nXone a y vdd 0 inv\nXtwo a z vdd 0 inv\n.end\n", [CELLS], 1, {"xtwo": "xone"})


def test_included_netlists_skip_the_header_and_fail_on_a_missing_file(tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(".include models\n")
    cells.write_text(CELLS)
    env = {"header": header}
    deck = f"t\n.include {header}\n.include {cells}\nXa a y vdd 0 inv\n.end\n"
    assert mismatch.included_netlists(deck, env) == [CELLS]
    with pytest.raises(BenchError):
        mismatch.included_netlists(deck + f".include {tmp_path / 'gone.sp'}\n", env)
