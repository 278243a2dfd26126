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
