import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PORTS = {
    "tx_mux2": "d0 d1 ck ckb q vdd vss",
    "tx_div2": "ck ckb rst q qb vdd vss",
    "tx_driver": "in pad vdd vss",
    "rx_coupling": "pad out vb vss",
    "rx_bias": "vb vdd vss",
    "clk_amp": "in ck ckb vdd vss",
    "clk_dist": "ck ckb nk nkb tk tkb vdd vss",
    "delay_line": "in c6 c5 c4 c3 c2 c1 c0 out vdd vss",
    "slicer": "in ref ck t5 t4 t3 t2 t1 t0 q qb vdd vss",
    "rx_retime": "de do cke cko qe qo ckr vdd vss",
    "rx_div": "ck rst ck4 ck4b ck2 ck2b vdd vss",
    "deser4": "d ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss",
}
PASSIVE = {"rx_coupling", "rx_bias"}
MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("lvt", "rvt", "slvt", "sram")}
CLOCK_PATH = {"clk_amp", "clk_dist", "delay_line"}


def lines(path):
    text = path.read_text()
    joined = re.sub(r"\n\+", " ", text)
    return [line.strip() for line in joined.split("\n") if line.strip() and not line.strip().startswith("*")]


def elements(cell):
    body = lines(ROOT / "cells" / f"{cell}.sp")
    assert body[0].lower().startswith(".subckt") and body[-1].lower().startswith(".ends"), cell
    return body[0].split()[2:], body[1:-1]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_has_the_planned_ports(cell):
    ports, _ = elements(cell)
    assert " ".join(ports) == PORTS[cell]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_holds_only_kit_devices_and_scaled_passives(cell):
    _, body = elements(cell)
    devices = 0
    for line in body:
        name = line.split()[0]
        kind = name[0].upper()
        assert not line.startswith("."), f"{cell}: {line}"
        if kind == "N":
            fields = line.split()
            assert fields[5] in MODELS, f"{cell}: {line}"
            assert re.search(r"\bnfin=\d+", line), f"{cell}: {line}"
            devices += 1
        elif kind == "R":
            assert "rscale" in line, f"{cell}: resistor not scaled: {line}"
        elif kind == "C":
            assert "cscale" in line, f"{cell}: capacitor not scaled: {line}"
            if name.lower().startswith("cw") and cell in CLOCK_PATH:
                assert "clkwire" in line, f"{cell}: clock-path wire load without clkwire: {line}"
        else:
            pytest.fail(f"{cell}: element {name} is not a kit device or a passive")
    if cell not in PASSIVE:
        assert devices > 0, f"{cell} has no transistors"


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_local_net_carries_a_wire_load(cell):
    ports, body = elements(cell)
    nets = set()
    loaded = set()
    for line in body:
        fields = line.split()
        if fields[0][0].upper() == "N":
            nets.update(fields[1:5])
        else:
            nets.update(fields[1:3])
        if fields[0].lower().startswith("cw"):
            loaded.add(fields[1])
    local = nets - set(ports) - {"0"}
    supplies = {"vdd", "vss"}
    assert local <= loaded, f"{cell}: no wire load on {sorted(local - loaded)}"
    outputs = set(ports) - supplies
    assert loaded - local <= outputs


def test_levels_only_instantiate_cells():
    known = set(PORTS) | {"rx_lane", "clock_rx", "tx_lane", "tx_clock", "clock_trunk_side"}
    for path in sorted((ROOT / "lane").glob("*.sp")):
        for line in lines(path):
            if line.lower().startswith((".subckt", ".ends")):
                continue
            assert line[0].upper() == "X", f"{path.name}: {line}"
            assert line.split()[-1] in known, f"{path.name}: {line}"
