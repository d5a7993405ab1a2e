# ---------------------------------------------------------------------------
# test_wiring.py  control-net wiring capacitance of extracted cells
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from matsar import tech
from matsar.analysis.wiring import SUPPLIES, WiringError, figures, measure, parse, read
from paths import CASES, ROOT

PDK_ROOT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGIC_TECH = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech"
MAGICRC    = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
EXTRACTED  = ROOT / "build/extracted"
POLY_LABEL = (66, 5)
LINE       = re.compile(r"^(\S+)\s+control nets\s+(\d+)\s+median\s+(\S+) fF\s+largest\s+(\S+) fF \((\S+)\)$")


def _command(*arguments):
    return subprocess.run([sys.executable, "-m", "matsar.analysis.wiring", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_buffer_reports_both_gate_nets():
    """A is 0.30 + 0.11 fF, M 0.11 + 0.30 + 0.11 fF.

    Y carries more but drives no gate, and the tie-off gate sits on VDD.
    """
    wiring = measure(CASES / "wiring_buffer.spice")
    assert wiring.cell == "buffer"
    assert wiring.control == pytest.approx({"A": 0.41, "M": 0.52}, rel=1e-9)
    assert wiring.count == 2
    assert wiring.median == pytest.approx(0.465, rel=1e-9)
    assert wiring.largest == pytest.approx(0.52, rel=1e-9)
    assert wiring.largest_net == "M"


def test_largest_just_past_in_both_orders():
    """P at 10.00 fF and Q at 10.01 fF, in file order, in reverse, and swapped."""
    text = (CASES / "wiring_close.spice").read_text()
    lines = text.splitlines()
    reordered = "\n".join(lines[:2] + lines[2:6][::-1] + lines[6:]) + "\n"
    swapped = text.replace("10.00f", "SMALL").replace("10.01f", "10.00f").replace("SMALL", "10.01f")

    for variant in (text, reordered):
        wiring = figures(parse(variant))
        assert (wiring.largest_net, wiring.largest) == ("Q", pytest.approx(10.01, rel=1e-9))
        assert wiring.median == pytest.approx(10.005, rel=1e-9)

    wiring = figures(parse(swapped))
    assert (wiring.largest_net, wiring.largest) == ("P", pytest.approx(10.01, rel=1e-9))


def test_median_of_an_even_count_with_a_bare_net():
    """N0 has no capacitor, N1 1 fF, N2 1 + 4 fF and N3 9 fF, so (1 + 5) / 2."""
    wiring = measure(CASES / "wiring_median.spice")
    assert wiring.control == pytest.approx({"N0": 0.0, "N1": 1.0, "N2": 5.0, "N3": 9.0}, rel=1e-9)
    assert wiring.median == pytest.approx(3.0, rel=1e-9)
    assert (wiring.largest_net, wiring.largest) == ("N3", pytest.approx(9.0, rel=1e-9))


def test_supplies_are_left_out_and_can_be_named():
    default = measure(CASES / "wiring_supplies.spice")
    assert SUPPLIES == ("VDD", "VSS", "VREFP", "VCM")
    assert default.control == pytest.approx({"CTL": 2.0}, rel=1e-9)

    without_vcm = measure(CASES / "wiring_supplies.spice", ("VDD", "VSS", "VREFP"))
    assert without_vcm.control == pytest.approx({"CTL": 2.0, "VCM": 50.0}, rel=1e-9)
    assert without_vcm.largest_net == "VCM"
    assert without_vcm.median == pytest.approx(26.0, rel=1e-9)


def test_array_without_transistors_has_no_control_nets():
    wiring = measure(CASES / "wiring_array.spice")
    assert wiring.count == 0
    assert (wiring.median, wiring.largest, wiring.largest_net) == (None, None, None)


def test_resistor_pieces_form_one_net():
    """CK is 1 + 2 + 0.5 fF over its three pieces, and the resistors add nothing."""
    extraction = read(CASES / "wiring_rc.spice")
    assert extraction.members["CK"] == {"CK", "CK.n0", "CK.t0", "CK.t1"}
    wiring = measure(CASES / "wiring_rc.spice")
    assert wiring.control == pytest.approx({"CK": 3.5}, rel=1e-9)


def test_pieces_of_two_nets_keep_apart():
    wiring = measure(CASES / "wiring_rc_apart.spice")
    assert wiring.control == pytest.approx({"X.n0": 1.0, "X.n1": 2.0}, rel=1e-9)


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, line, says", [
    ("wiring_bad_value.spice",         4,    "capacitor Cw0 has no readable value (1.8x-16)"),
    ("wiring_negative.spice",          4,    "negative or infinite value (-1e-16)"),
    ("wiring_no_value.spice",          4,    "needs two nodes and a value, found 2 fields"),
    ("wiring_unknown_line.spice",      5,    "element D0 is not a transistor"),
    ("wiring_option.spice",            3,    ".option inside subcircuit option"),
    ("wiring_unknown_model.spice",     4,    "sky130_fd_pr__res_xhigh_po_0p35 is not understood"),
    ("wiring_mos_nodes.spice",         3,    "needs 4 nodes, found 3"),
    ("wiring_no_width.spice",          3,    "gives no w="),
    ("wiring_twice.spice",             5,    "element Cw0 is named twice"),
    ("wiring_no_subckt.spice",         2,    "line outside a subcircuit"),
    ("wiring_two_cells.spice",         5,    "a second subcircuit second"),
    ("wiring_lone_continuation.spice", 2,    "continuation line with nothing to continue"),
    ("wiring_comments_only.spice",     None, "no .subckt line"),
    ("wiring_no_ends.spice",           None, "subcircuit open has no .ends"),
    ("wiring_empty_cell.spice",        None, "subcircuit empty holds no element"),
])
def test_garbled_netlist_names_file_and_line(case, line, says):
    with pytest.raises(WiringError) as error:
        measure(CASES / case)
    place = f"{case}:{line}:" if line else f"{case}:"
    assert place in str(error.value)
    assert says in str(error.value)


def test_missing_empty_and_binary_files_fail(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        measure(tmp_path / "missing.spice")

    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(WiringError, match="no .subckt line"):
        measure(empty)

    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe\x00")
    with pytest.raises(WiringError, match="cannot read"):
        measure(binary)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_one_aligned_line_per_cell():
    done = _command(str(CASES / "wiring_buffer.spice"), str(CASES / "wiring_array.spice"),
                    str(CASES / "wiring_median.spice"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 3

    buffer = LINE.match(lines[0])
    assert buffer is not None, lines[0]
    cell, count, median, largest, net = buffer.groups()
    assert (cell, count, largest, net) == ("buffer", "2", "0.52", "M")
    assert float(median) == pytest.approx(0.465, abs=0.006)
    assert re.fullmatch(r"array\s+no control nets", lines[1])
    assert "0" not in lines[1]
    assert LINE.match(lines[2]).groups() == ("median", "4", "3.00", "9.00", "N3")
    assert lines[0].index("control") == lines[2].index("control") == lines[1].index("no control")
    assert lines[0].index(" fF") == lines[2].index(" fF")


def test_command_fails_with_the_place():
    done = _command(str(CASES / "wiring_buffer.spice"), str(CASES / "wiring_bad_value.spice"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "wiring_bad_value.spice:4: capacitor Cw0 has no readable value" in done.stderr

    missing = _command(str(CASES / "wiring_missing.spice"))
    assert missing.returncode != 0
    assert "wiring_missing.spice: cannot read" in missing.stderr


def test_command_takes_other_supplies():
    done = _command("--supplies", "VDD,VSS,VREFP", str(CASES / "wiring_supplies.spice"))
    assert done.returncode == 0, done.stderr
    assert LINE.match(done.stdout.strip()).groups() == ("supplies", "2", "26.00", "50.00", "VCM")


# ---------------------------------------------------------------------------
# Extracted cells
# ---------------------------------------------------------------------------

def test_every_extracted_cell_reads():
    netlists = sorted(EXTRACTED.glob("*.spice"))
    if not netlists:
        pytest.fail("no build/extracted: make build extracts every cell")
    for netlist in netlists:
        wiring = measure(netlist)
        assert wiring.cell == netlist.stem
        if wiring.cell == "cdac":
            assert wiring.count == 0
            continue
        assert wiring.count > 0
        assert 0 < wiring.median <= wiring.largest


# ---------------------------------------------------------------------------
# Hand comparison with Magic
# ---------------------------------------------------------------------------

def _coefficient(keyword: str, types: str) -> float:
    """One capacitance coefficient of Magic's default extraction style."""
    pattern = re.compile(rf"^\s*{keyword}\s+{re.escape(types)}\s+(\S+)\s*$")
    for line in MAGIC_TECH.read_text().splitlines():
        match = pattern.match(line)
        if match:
            return float(match[1])
    raise AssertionError(f"{MAGIC_TECH}: no {keyword} {types}")


def _draw(path: Path):
    """A metal 1 wire and two NMOS with long poly gates, all over bare substrate.

    Each gate crosses a 1 um diffusion, so the poly off the diffusion is its
    wiring. The parts are 20 um apart, so their coupling is a few aF.
    """
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("wire")

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(
            db.Box(tech.nm(left), tech.nm(bottom), tech.nm(right), tech.nm(top)))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(tech.nm(x), tech.nm(y))))

    # wire, 200 x 1 um
    box(tech.LAYERS["met1"], 0, -20, 200, -19)
    box(tech.LAYERS["met1.pin"], 0, -20, 1, -19)
    label(tech.LAYERS["met1.pin"], "W", 0.5, -19.5)

    # G1 and G2, 0.5 um wide and 81 and 41 um long
    box(tech.LAYERS["nsdm"], -0.5, 9.5, 62.5, 12)
    box(tech.LAYERS["diff"], 0, 10, 2, 11)
    box(tech.LAYERS["poly"], 0.75, 5, 1.25, 86)
    label(POLY_LABEL, "G1", 1.0, 80)
    box(tech.LAYERS["diff"], 40, 10, 42, 11)
    box(tech.LAYERS["poly"], 40.75, 5, 41.25, 46)
    label(POLY_LABEL, "G2", 41.0, 40)
    layout.write(str(path))


def _extract(folder: Path) -> Path:
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    _draw(folder / "wire.gds")
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "crashbackups stop",
        "drc off",
        "gds read wire.gds",
        "load wire",
        "select top cell",
        "expand",
        "extract do local",
        "extract no resistance",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "extract all",
        "ext2spice -o wire.spice",
        "quit -noprompt",
    ]) + "\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                          cwd=folder, capture_output=True, text=True)
    netlist = folder / "wire.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return netlist


def test_figures_match_a_hand_count_from_the_tech_file(tmp_path):
    """Area times areacap plus perimeter times perimeter cap, in aF.

    Wire W, metal 1 at 25.78 aF/um2 and 40.57 aF/um:
    200 x 25.78 + 402 x 40.57 = 21.47 fF, Magic 21.47 fF.
    G1, poly at 106.13 aF/um2 and 55.27 aF/um, 80 um off the diffusion:
    40 x 106.13 + 161 x 55.27 = 13.14 fF, Magic 13.14 fF.
    G2, 40 um off the diffusion: 20 x 106.13 + 81 x 55.27 = 6.60 fF, Magic 6.60 fF.
    The poly edges that lie on the diffusion belong to the transistor and are
    left out of the perimeter.
    """
    metal_area = _coefficient("defaultareacap", "allm1 metal1")
    metal_edge = _coefficient("defaultperimeter", "allm1 metal1")
    poly_area = _coefficient("defaultareacap", "*poly active")
    poly_edge = _coefficient("defaultperimeter", "*poly active")

    # hand count in fF
    wire = (200 * 1 * metal_area + 2 * (200 + 1) * metal_edge) / 1000
    gate_1 = (0.5 * 80 * poly_area + (2 * (81 + 0.5) - 2 * 1) * poly_edge) / 1000
    gate_2 = (0.5 * 40 * poly_area + (2 * (41 + 0.5) - 2 * 1) * poly_edge) / 1000
    assert (round(wire, 2), round(gate_1, 2), round(gate_2, 2)) == (21.47, 13.14, 6.60)

    netlist = _extract(tmp_path)
    extraction = read(netlist)
    wiring = measure(netlist)
    assert extraction.capacitance["W"] == pytest.approx(wire, rel=0.05)
    assert wiring.count == 2
    assert wiring.largest_net == "G1"
    assert wiring.largest == pytest.approx(gate_1, rel=0.05)
    assert wiring.median == pytest.approx((gate_1 + gate_2) / 2, rel=0.05)
