# ---------------------------------------------------------------------------
# test_capacitance.py  netlist reading and ngspice capacitance measurement
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from matsar.analysis.capacitance import CapacitanceError, measure, parse_log, parse_value, read
from tests.paths import CASES, KIT

COMBINED = KIT.parent

FF = 1e-15
PF = 1e-12


def _slow_header(tmp_path: Path) -> Path:
    """Model header of the slow corner (ss, res and cap high, -40 C)."""
    continuous = COMBINED / "continuous"
    files = [continuous / "parameters_fet_ss.spice",
             continuous / "parameters_res_high.spice",
             continuous / "parameters_cap_high.spice",
             *(continuous / f"models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             COMBINED / "corners/ss.spice",
             COMBINED / "corners/ss/specialized_cells.spice",
             COMBINED / "rescap/res_high__cap_high.spice",
             COMBINED / "rescap/res_high__cap_high__lin.spice"]
    lines = ["* slow",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             *(f".include {path}" for path in files),
             ".temp -40"]
    path = tmp_path / "slow.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_reads_ports_capacitors_and_skips_the_mosfet():
    subcircuit = read(CASES / "capacitance_three.spice")
    assert subcircuit.name == "three"
    assert subcircuit.ports == ("TOP", "A", "VSS")
    assert [capacitor.name for capacitor in subcircuit.capacitors] == ["C1", "C2", "C3", "C4", "C5"]
    assert subcircuit.mosfets == 1
    assert "C5 mid VSS 0.6p" in subcircuit.passive_netlist()
    assert "XM1" not in subcircuit.passive_netlist()


@pytest.mark.parametrize("text, value", [
    ("1.8465e-16", 1.8465e-16),
    ("0.18f",      0.18e-15),
    ("1.28P",      1.28e-12),
    ("2meg",       2e6),
    ("3m",         3e-3),
    (".5u",        0.5e-6),
])
def test_values_with_spice_suffixes(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("case, line, says", [
    ("capacitance_no_subckt.spice",   2,    "outside a subcircuit"),
    ("capacitance_no_ends.spice",     None, "has no .ends"),
    ("capacitance_resistor.spice",    4,    "element R1 is not"),
    ("capacitance_other_model.spice", 3,    "sky130_fd_pr__cap_mim_m3_2 is not understood"),
    ("capacitance_bad_value.spice",   3,    "no readable value (1.8x-16)"),
    ("capacitance_no_value.spice",    3,    "needs two nodes and a value"),
    ("capacitance_mim_nodes.spice",   3,    "needs 2 nodes, found 3"),
    ("capacitance_mos_nodes.spice",   4,    "needs 4 nodes, found 3"),
    ("capacitance_mim_size.spice",    3,    "must give both w and l"),
])
def test_garbled_netlist_names_file_and_line(case, line, says):
    with pytest.raises(CapacitanceError) as error:
        read(CASES / case)
    place = f"{case}:{line}:" if line else f"{case}:"
    assert place in str(error.value)
    assert says in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="no such file"):
        read(tmp_path / "missing.spice")


def test_missing_cell_fails():
    with pytest.raises(CapacitanceError, match="no subcircuit cdac"):
        read(CASES / "capacitance_three.spice", "cdac")


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def test_sign_convention_by_hand(tmp_path):
    """Ports TOP, A and VSS with mid an internal node.

    TOP driven, A and VSS held: self 1 + 2 = 3 pF, to A 1 pF, to VSS 2 pF.
    A driven with mid floating: C4 and C5 in series give 0.3 x 0.6 / 0.9 =
    0.2 pF to VSS, so self 1 + 0.5 + 0.2 = 1.7 pF and to VSS 0.7 pF.
    """
    subcircuit = read(CASES / "capacitance_three.spice")
    readings = measure(subcircuit, None, tmp_path, ["top", "A"])

    top, plate = readings["TOP"], readings["A"]
    assert top.total == pytest.approx(3.0 * PF, rel=1e-9)
    assert top.mutual["A"] == pytest.approx(1.0 * PF, rel=1e-9)
    assert top.mutual["VSS"] == pytest.approx(2.0 * PF, rel=1e-9)
    assert plate.total == pytest.approx(1.7 * PF, rel=1e-9)
    assert plate.mutual["TOP"] == pytest.approx(1.0 * PF, rel=1e-9)
    assert plate.mutual["VSS"] == pytest.approx(0.7 * PF, rel=1e-9)


def test_internal_node_is_held_when_named(tmp_path):
    """Holding mid as well puts all of C4 on A: 1 + 0.5 + 0.3 = 1.8 pF."""
    subcircuit = read(CASES / "capacitance_three.spice")
    readings = measure(subcircuit, None, tmp_path, ["A", "mid"])
    assert readings["A"].total == pytest.approx(1.8 * PF, rel=1e-9)
    assert readings["A"].mutual["mid"] == pytest.approx(0.3 * PF, rel=1e-9)
    assert readings["mid"].total == pytest.approx(0.9 * PF, rel=1e-9)


def test_mim_unit_at_the_slow_corner(tmp_path):
    """cap_high gives 2.23 fF/um2 and adds 0.245 um to each side: 2.23 x 2.245^2 = 11.239 fF."""
    subcircuit = read(CASES / "capacitance_mim.spice")
    readings = measure(subcircuit, _slow_header(tmp_path), tmp_path, ["TOP"])
    assert readings["TOP"].mutual["BOT"] == pytest.approx(11.2393 * FF, rel=1e-4)


def test_mim_without_models_fails(tmp_path):
    header = tmp_path / "empty.spice"
    header.write_text("* no models\n")
    subcircuit = read(CASES / "capacitance_mim.spice")
    with pytest.raises(CapacitanceError, match="unknown subckt"):
        measure(subcircuit, header, tmp_path, ["TOP"])


def test_unknown_node_fails(tmp_path):
    subcircuit = read(CASES / "capacitance_three.spice")
    with pytest.raises(CapacitanceError, match="no node BOTTOM"):
        measure(subcircuit, None, tmp_path, ["BOTTOM"])


def test_missing_header_fails(tmp_path):
    subcircuit = read(CASES / "capacitance_three.spice")
    with pytest.raises(CapacitanceError, match="no such header"):
        measure(subcircuit, tmp_path / "missing.spice", tmp_path, ["TOP"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    subcircuit = read(CASES / "capacitance_three.spice")
    with pytest.raises(CapacitanceError, match="ngspice is not on PATH"):
        measure(subcircuit, None, tmp_path, ["TOP"])


def test_missing_result_fails():
    log = "cap_0_0 = -1.0e-08\ncap_0_1 = 5.0e-09\n"
    with pytest.raises(CapacitanceError, match="no result for C with A driven"):
        parse_log(log, ["A", "B", "C"], [0], "run.log")


def test_error_line_fails():
    log = "cap_0_0 = -1.0e-08\nError: no such vector vterm1#branch\ncap_0_1 = 5.0e-09\n"
    with pytest.raises(CapacitanceError, match="ngspice reported"):
        parse_log(log, ["A", "B"], [0], "run.log")
