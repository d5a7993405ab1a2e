# ---------------------------------------------------------------------------
# test_comparator.py  comparator netlist, devices and layout
# ---------------------------------------------------------------------------

import re

import pytest

from matsar import tech
from matsar.blocks.comparator import Comparator
from matsar.build import write_views


def test_input_area_at_limit():
    Comparator(input_w=4.0, input_l=0.5, input_nf=4)


def test_netlist_rules():
    text = Comparator().spice_text()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices and not any(re.search(r"\bm\s*=", line) for line in devices)
    for line in devices:
        w = float(re.search(r"w=([\d.]+)", line).group(1))
        l = float(re.search(r"l=([\d.]+)", line).group(1))
        assert w >= tech.MOS_W_MIN and l >= tech.MOS_L_MIN
        assert line.split()[5] in (tech.NFET, tech.PFET)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ["INP", "INN", "CLK", "Q", "QB", "RDY", "VDD", "VSS"]


def test_input_devices_meet_area_budget():
    cell = Comparator()
    sheet = cell.schematic()
    for gate in ("INP", "INN"):
        fingers = [d for d in sheet.devices if d.g == gate]
        assert sum(d.w for d in fingers) * fingers[0].l >= 8.0


def test_lef_has_every_port(tmp_path):
    write_views(Comparator(), tmp_path)
    lef = (tmp_path / "lef" / "comparator.lef").read_text()
    for port in ("INP", "INN", "CLK", "Q", "QB", "RDY", "VDD", "VSS"):
        assert f"PIN {port}" in lef
    assert "OBS" in lef and "SIZE" in lef


def test_layout_origin_and_boundary(tmp_path):
    drawing = Comparator().layout()
    box = drawing.cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert not drawing.region("prbndry").is_empty()
