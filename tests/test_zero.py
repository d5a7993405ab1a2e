# ---------------------------------------------------------------------------
# test_zero.py  zero prediction from extracted capacitance
# ---------------------------------------------------------------------------

import re

import pytest

from matsar.analysis.capacitance import CapacitanceError
from matsar.analysis.zero import ZeroError, from_netlist, main, plate_load, predict
from tests.paths import CASES


PF = 1e-12


def test_two_capacitors_by_hand(tmp_path):
    """C_R = 1 pF from CR_A to CR_B and C_T = 2 pF from TOP to VSS.

    Nothing else loads the plates, so C_A = C_B = 0 and alpha = 1.
    k1 = 2 / (2 + 1 + 0) = 2/3, k2 = 1 x 1 / 3 = 1/3,
    pole = -(1 x 2/3 - 1/3) = -1/3.
    """
    zero = from_netlist(CASES / "zero_two.spice", folder=tmp_path)
    assert zero.c_top == pytest.approx(2 * PF, rel=1e-9)
    assert zero.c_residue == pytest.approx(1 * PF, rel=1e-9)
    assert zero.c_a == pytest.approx(0, abs=1e-9 * PF)
    assert zero.c_b == pytest.approx(0, abs=1e-9 * PF)
    assert zero.alpha == pytest.approx(1, rel=1e-9)
    assert zero.k1 == pytest.approx(2 / 3, rel=1e-9)
    assert zero.k2 == pytest.approx(1 / 3, rel=1e-9)
    assert zero.pole == pytest.approx(-1 / 3, rel=1e-9)


def test_load_on_b_lowers_alpha(tmp_path):
    """As above with 0.5 pF from CR_B to VSS.

    alpha = 1 / (1 + 0.5) = 2/3, k1 = 2/3 as before, k2 = 2/3 x 1/3 = 2/9,
    pole = -(2/3 x 2/3 - 2/9) = -2/9.
    """
    zero = from_netlist(CASES / "zero_loaded.spice", folder=tmp_path)
    assert zero.c_b == pytest.approx(0.5 * PF, rel=1e-9)
    assert zero.alpha == pytest.approx(2 / 3, rel=1e-9)
    assert zero.k1 == pytest.approx(2 / 3, rel=1e-9)
    assert zero.k2 == pytest.approx(2 / 9, rel=1e-9)
    assert zero.pole == pytest.approx(-2 / 9, rel=1e-9)


def test_default_residue_by_hand():
    """C_T 2.64 pF, C_R 1.28 pF, C_A 0.05 pF, C_B 0.02 pF.

    alpha = 1.28 / 1.30 = 0.984615, k1 = 2.64 / 3.97 = 0.664987,
    k2 = 0.984615 x 1.28 / 3.97 = 0.317458, pole = -(0.654757 - 0.317458) = -0.337299.
    """
    zero = predict(2.64 * PF, 1.28 * PF, 0.05 * PF, 0.02 * PF)
    assert zero.alpha == pytest.approx(0.984615, abs=1e-6)
    assert zero.k1 == pytest.approx(0.664987, abs=1e-6)
    assert zero.k2 == pytest.approx(0.317458, abs=1e-6)
    assert zero.pole == pytest.approx(-0.337299, abs=1e-6)


@pytest.mark.parametrize("values", [
    (2 * PF, 0.0, 0.0, 0.0),
    (0.0, 1 * PF, 0.0, 0.0),
    (2 * PF, 1 * PF, -0.1 * PF, 0.0),
    (2 * PF, 1 * PF, 0.0, -0.1 * PF),
    (2 * PF, float("nan"), 0.0, 0.0),
])
def test_impossible_capacitance_fails(values):
    with pytest.raises(ZeroError):
        predict(*values)


def test_plate_reading_just_below_c_r_is_rounding():
    assert plate_load(1 * PF * (1 - 0.5e-9), 1 * PF, "CR_A") == 0.0


def test_plate_reading_past_rounding_fails():
    with pytest.raises(ZeroError, match="less than C_R"):
        plate_load(1 * PF * (1 - 2e-9), 1 * PF, "CR_A")


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(CapacitanceError, match=r"zero_garbled.spice:4: .*two_pf"):
        from_netlist(CASES / "zero_garbled.spice", folder=tmp_path)


def test_missing_plate_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="no node CR_C"):
        from_netlist(CASES / "zero_two.spice", folder=tmp_path, b="CR_C")


def test_command_prints_figures(tmp_path, capsys):
    assert main([str(CASES / "zero_loaded.spice"), "--dir", str(tmp_path)]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert set(figures) == {"c_t_ff", "c_r_ff", "c_a_ff", "c_b_ff", "alpha", "k1", "k2", "pole"}
    assert float(figures["k2"]) == pytest.approx(2 / 9, rel=1e-5)


def test_command_on_garbled_netlist_fails(tmp_path, capsys):
    assert main([str(CASES / "zero_garbled.spice"), "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert "two_pf" in output.err
    assert " = " not in output.out
