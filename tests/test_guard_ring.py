# ---------------------------------------------------------------------------
# test_guard_ring.py  guard ring rule on drawn layouts
# ---------------------------------------------------------------------------

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from matsar.analysis import guard_ring
from matsar.analysis.guard_ring import GuardRingError, check, evaluate, main

ROOT = Path(__file__).resolve().parents[1]

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)

RING_HALF    = 3.0
RING_WIDTH   = 0.5
IMPLANT_OVER = 0.125
WELL_OVER    = 0.18
LICON_SIZE   = 0.17


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def mos(self, x, y, implant, cell=None):
        self.box(DIFF, x - 1.0, y - 0.5, x + 1.0, y + 0.5, cell)
        self.box(POLY, x - 0.175, y - 0.8, x + 0.175, y + 0.8, cell)
        self.box(implant, x - 1.2, y - 0.7, x + 1.2, y + 0.7, cell)

    def nmos(self, x=0.0, y=0.0, cell=None):
        self.mos(x, y, NSDM, cell)

    def pmos(self, x=0.0, y=0.0, cell=None):
        self.mos(x, y, PSDM, cell)

    def frame(self, layer, x, y, inner, outer, gap=0.0, cell=None):
        # sides abut without overlap, so closure rests on exact shared edges
        self.box(layer, x - outer, y - outer, x + outer, y - inner, cell)
        self.box(layer, x - outer, y - inner, x - inner, y + inner, cell)
        self.box(layer, x + inner, y - inner, x + outer, y + inner, cell)
        if gap:
            self.box(layer, x - outer, y + inner, x - gap / 2, y + outer, cell)
            self.box(layer, x + gap / 2, y + inner, x + outer, y + outer, cell)
        else:
            self.box(layer, x - outer, y + inner, x + outer, y + outer, cell)

    def ring(self, implant, x=0.0, y=0.0, gap=0.0, licon=True, cell=None):
        inner = RING_HALF
        outer = RING_HALF + RING_WIDTH
        self.frame(TAP, x, y, inner, outer, gap, cell)
        self.frame(implant, x, y, inner - IMPLANT_OVER, outer + IMPLANT_OVER, 0.0, cell)
        if licon:
            middle = x - inner - RING_WIDTH / 2
            half   = LICON_SIZE / 2
            self.box(LICON, middle - half, y - half, middle + half, y + half, cell)
            self.box(LI, middle - 0.2, y - 1.0, middle + 0.2, y + 1.0, cell)

    def p_ring(self, x=0.0, y=0.0, **options):
        self.ring(PSDM, x, y, **options)

    def n_ring(self, x=0.0, y=0.0, **options):
        self.ring(NSDM, x, y, **options)
        outer = RING_HALF + RING_WIDTH + WELL_OVER
        self.box(NWELL, x - outer, y - outer, x + outer, y + outer, options.get("cell"))

    def write(self, folder, name="layout.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def nmos_line(x, y):
    return f"nmos gate at ({x:.3f}, {y:.3f}) um not inside a closed P+ ring"


def pmos_line(x, y):
    return f"pmos gate at ({x:.3f}, {y:.3f}) um not inside a closed N+ ring"


# ---------------------------------------------------------------------------
# NMOS in P+ ring
# ---------------------------------------------------------------------------

def test_nmos_in_closed_contacted_p_ring_passes(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring()

    result = evaluate(drawing.write(tmp_path))
    assert result.violations == []
    assert (result.nmos_count, result.pmos_count) == (1, 0)


def test_p_ring_with_gap_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring(gap=0.3)

    assert check(drawing.write(tmp_path)) == [nmos_line(0, 0)]


def test_p_ring_with_one_grid_step_gap_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring(gap=0.002)

    assert check(drawing.write(tmp_path)) == [nmos_line(0, 0)]


def test_ring_joined_only_at_corners_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    inner = RING_HALF
    outer = RING_HALF + RING_WIDTH
    for left, bottom, right, top in [(-inner, -outer, inner, -inner),
                                     (inner, -inner, outer, inner),
                                     (-inner, inner, inner, outer),
                                     (-outer, -inner, -inner, inner)]:
        drawing.box(TAP, left, bottom, right, top)
    drawing.frame(PSDM, 0, 0, inner - IMPLANT_OVER, outer + IMPLANT_OVER)
    drawing.box(LICON, -3.335, -0.085, -3.165, 0.085)

    assert check(drawing.write(tmp_path)) == [nmos_line(0, 0)]


def test_nmos_without_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos(1.5, -2.0)

    assert check(drawing.write(tmp_path)) == [nmos_line(1.5, -2.0)]


def test_ring_drawn_as_polygon_with_hole_passes(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    outer = RING_HALF + RING_WIDTH
    ring = db.DPolygon(db.DBox(-outer, -outer, outer, outer))
    ring.insert_hole(db.DBox(-RING_HALF, -RING_HALF, RING_HALF, RING_HALF))
    drawing.top.shapes(drawing.layout.layer(*TAP)).insert(ring)
    drawing.frame(PSDM, 0, 0, RING_HALF - IMPLANT_OVER, outer + IMPLANT_OVER)
    drawing.box(LICON, -3.335, -0.085, -3.165, 0.085)

    assert check(drawing.write(tmp_path)) == []


def test_diffusion_through_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.box(DIFF, 0.5, -0.5, 5.0, 0.5)
    drawing.p_ring()

    assert check(drawing.write(tmp_path)) == [nmos_line(0, 0)]


# ---------------------------------------------------------------------------
# PMOS in N+ ring
# ---------------------------------------------------------------------------

def test_pmos_in_closed_n_ring_passes(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.n_ring()

    result = evaluate(drawing.write(tmp_path))
    assert result.violations == []
    assert (result.nmos_count, result.pmos_count) == (0, 1)


def test_pmos_without_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.box(NWELL, -2.0, -2.0, 2.0, 2.0)

    assert check(drawing.write(tmp_path)) == [pmos_line(0, 0)]


def test_n_ring_with_gap_fails(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.n_ring(gap=0.3)

    assert check(drawing.write(tmp_path)) == [pmos_line(0, 0)]


# ---------------------------------------------------------------------------
# Wrong ring type
# ---------------------------------------------------------------------------

def test_nmos_in_n_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.ring(NSDM)
    well_inner = RING_HALF - WELL_OVER
    well_outer = RING_HALF + RING_WIDTH + WELL_OVER
    drawing.frame(NWELL, 0, 0, well_inner, well_outer)

    result = evaluate(drawing.write(tmp_path))
    assert result.nmos_count == 1
    assert result.violations == [nmos_line(0, 0)]


def test_nmos_in_n_tap_ring_without_nwell_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.ring(NSDM)

    assert check(drawing.write(tmp_path)) == [nmos_line(0, 0)]


def test_pmos_in_p_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.box(NWELL, -2.0, -2.0, 2.0, 2.0)
    drawing.p_ring()

    result = evaluate(drawing.write(tmp_path))
    assert result.pmos_count == 1
    assert result.violations == [pmos_line(0, 0)]


def test_pmos_in_n_tap_ring_outside_nwell_fails(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.box(NWELL, -2.0, -2.0, 2.0, 2.0)
    drawing.ring(NSDM)

    assert check(drawing.write(tmp_path)) == [pmos_line(0, 0)]


def test_gate_across_nwell_edge_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring()
    drawing.box(NWELL, 0.0, -2.0, 2.0, 2.0)

    result = evaluate(drawing.write(tmp_path))
    assert (result.nmos_count, result.pmos_count) == (0, 0)
    assert result.violations == ["gate at (0.000, 0.000) um straddles the nwell edge"]


# ---------------------------------------------------------------------------
# Contacts
# ---------------------------------------------------------------------------

def test_p_ring_without_licon_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring(licon=False)

    assert check(drawing.write(tmp_path)) == [nmos_line(0, 0)]


def test_n_ring_without_licon_fails(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.n_ring(licon=False)

    assert check(drawing.write(tmp_path)) == [pmos_line(0, 0)]


def test_licon_off_the_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring(licon=False)
    drawing.box(LICON, 1.5, 1.5, 1.67, 1.67)

    assert check(drawing.write(tmp_path)) == [nmos_line(0, 0)]


@pytest.mark.xfail(strict=True, reason="the rule takes any licon on the ring as a contact, "
                                       "and does not follow it to li1 or to a supply net")
def test_licon_without_li_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring(licon=False)
    drawing.box(LICON, -3.335, -0.085, -3.165, 0.085)

    assert check(drawing.write(tmp_path)) == [nmos_line(0, 0)]


# ---------------------------------------------------------------------------
# Several devices and hierarchy
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ringed_first", [True, False])
def test_one_of_two_devices_unringed_fails(tmp_path, ringed_first):
    drawing = Drawing()
    steps = [lambda: (drawing.nmos(0, 0), drawing.p_ring(0, 0)),
             lambda: drawing.nmos(12.0, 4.0)]
    for step in steps if ringed_first else reversed(steps):
        step()

    result = evaluate(drawing.write(tmp_path))
    assert result.nmos_count == 2
    assert result.violations == [nmos_line(12.0, 4.0)]


@pytest.mark.parametrize("ringed_first", [True, False])
def test_one_of_two_pmos_unringed_fails(tmp_path, ringed_first):
    drawing = Drawing()
    steps = [lambda: (drawing.pmos(0, 0), drawing.n_ring(0, 0)),
             lambda: (drawing.pmos(-12.0, 0), drawing.box(NWELL, -14.0, -2.0, -10.0, 2.0))]
    for step in steps if ringed_first else reversed(steps):
        step()

    assert check(drawing.write(tmp_path)) == [pmos_line(-12.0, 0)]


def test_every_unringed_device_is_reported(tmp_path):
    drawing = Drawing()
    drawing.nmos(8.0, 6.0)
    drawing.nmos(-8.0, 6.0)
    drawing.pmos(0, -10.0)
    drawing.box(NWELL, -2.0, -12.0, 2.0, -8.0)
    drawing.nmos()
    drawing.p_ring()

    result = evaluate(drawing.write(tmp_path))
    assert (result.nmos_count, result.pmos_count) == (3, 1)
    assert result.violations == [nmos_line(-8.0, 6.0), nmos_line(8.0, 6.0), pmos_line(0, -10.0)]


def test_ringed_devices_in_subcells_pass(tmp_path):
    drawing = Drawing()
    pair = drawing.layout.create_cell("PAIR")
    drawing.nmos(cell=pair)
    drawing.p_ring(cell=pair)
    drawing.pmos(10.0, 0, cell=pair)
    drawing.n_ring(10.0, 0, cell=pair)
    for y in (0.0, 20.0):
        drawing.top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(0.0, y)))

    result = evaluate(drawing.write(tmp_path))
    assert result.violations == []
    assert (result.nmos_count, result.pmos_count) == (2, 2)


def test_unringed_device_in_subcell_fails(tmp_path):
    drawing = Drawing()
    device = drawing.layout.create_cell("DEVICE")
    drawing.nmos(cell=device)
    drawing.p_ring()
    drawing.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0.0, 0.0)))
    drawing.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(20.0, 0.0)))

    assert check(drawing.write(tmp_path)) == [nmos_line(20.0, 0)]


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def test_cell_option_selects_a_top_cell(tmp_path):
    drawing = Drawing("GOOD")
    drawing.nmos()
    drawing.p_ring()
    other = drawing.layout.create_cell("BARE")
    drawing.nmos(cell=other)
    path = drawing.write(tmp_path)

    assert check(path, "GOOD") == []
    assert check(path, "BARE") == [nmos_line(0, 0)]
    with pytest.raises(GuardRingError, match="single top cell"):
        check(path)


def test_missing_cell_raises(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring()

    with pytest.raises(GuardRingError, match="no cell named nocell"):
        check(drawing.write(tmp_path), "nocell")


def test_layout_without_mos_fails(tmp_path):
    drawing = Drawing()
    drawing.p_ring()
    drawing.box(POLY, 0.0, 0.0, 0.15, 2.0)

    violations = check(drawing.write(tmp_path))
    assert len(violations) == 1
    assert violations[0].startswith("no MOS gate")


# ---------------------------------------------------------------------------
# Unreadable input
# ---------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(GuardRingError, match="no such file"):
        check(tmp_path / "absent.gds")


def test_random_bytes_raise(tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(7).randbytes(4096))

    with pytest.raises(GuardRingError):
        check(path)


def test_header_then_random_bytes_raise(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(7).randbytes(4096))

    with pytest.raises(GuardRingError, match="unreadable GDS"):
        check(path)


def test_truncated_stream_raises(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring()
    path = drawing.write(tmp_path)

    # cut at a record boundary, where a reader could stop without noticing
    data = path.read_bytes()
    assert data[-4:] == b"\x00\x04\x04\x00"
    path.write_bytes(data[:-4])

    with pytest.raises(GuardRingError, match="unreadable GDS"):
        check(path)


def test_empty_library_raises(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))

    with pytest.raises(GuardRingError, match="found 0"):
        check(path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_main_pass_line(tmp_path, capsys):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring()
    drawing.pmos(10.0, 0)
    drawing.n_ring(10.0, 0)

    assert main([str(drawing.write(tmp_path))]) == 0
    assert capsys.readouterr().out == "guard ring rule: pass (1 nmos, 1 pmos devices in closed rings)\n"


def test_main_fail_lines(tmp_path, capsys):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring(gap=0.3)

    assert main([str(drawing.write(tmp_path))]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "guard ring rule: " + nmos_line(0, 0),
        "guard ring rule: FAIL",
    ]


def test_main_no_mos_exits_non_zero(tmp_path, capsys):
    drawing = Drawing()
    drawing.p_ring()

    assert main([str(drawing.write(tmp_path))]) != 0
    assert "pass" not in capsys.readouterr().out


def run_module(*arguments):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", guard_ring.__name__, *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_module_pass(tmp_path):
    drawing = Drawing()
    drawing.nmos()
    drawing.p_ring()

    completed = run_module(drawing.write(tmp_path), "--cell", "TOP")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout == "guard ring rule: pass (1 nmos, 0 pmos devices in closed rings)\n"


def test_module_garbled_input_exits_non_zero(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(3).randbytes(1024))

    completed = run_module(path)
    assert completed.returncode not in (0, 1)
    assert "pass" not in completed.stdout
    assert "guard ring rule: error" in completed.stderr


def test_main_missing_file_exits_non_zero(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) not in (0, 1)
    captured = capsys.readouterr()
    assert "no such file" in captured.err
    assert "pass" not in captured.out
