# ---------------------------------------------------------------------------
# test_names.py  variant names, path writers and the README example
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from pydantic import Field

from matsar.blocks.cdac import Cdac
from matsar.blocks.comparator import Comparator
from matsar.blocks.residue import Residue
from matsar.blocks.switches import BootstrapBus, Bpswitch, TopSwitch
from matsar.blocks.gate_blocks import GateRow, GateTest
from matsar.build import CELLS
from matsar.cell import Cell, ParameterError, WriteError, name_value, parameter_keys
from matsar.primitives.gates import (DelayCell, FlipFlop, FlipFlopSet, Inverter, Nand2, Nor2,
                                     TransmissionGate)
from paths import ROOT

# one variant of every cell class, each parameter set away from its default
VARIANTS = {
    "cdac_u2_r64":                     (Cdac, dict(unit=2.0, residue_units=64)),
    "comparator_inputw6_inputnf8":     (Comparator, dict(input_w=6.0, input_nf=8)),
    "bootstrap_d0p75":                 (BootstrapBus, dict(drive=0.75)),
    "topswitch_w12p5":                 (TopSwitch, dict(switch_w=12.5)),
    "residue_s1w12_windowns5":         (Residue, dict(s1_w=12.0, window_ns=5.0)),
    "bpswitch_64_d1p5":                (Bpswitch, dict(units=64, drive=1.5)),
    "inv_x4":                          (Inverter, dict(drive=4)),
    "nand2_x2":                        (Nand2, dict(drive=2)),
    "nor2_x3":                         (Nor2, dict(drive=3)),
    "tgate_x2":                        (TransmissionGate, dict(drive=2)),
    "dffr_x2":                         (FlipFlop, dict(drive=2)),
    "dffs_x2":                         (FlipFlopSet, dict(drive=2)),
    "delay_x2_d4p5":                   (DelayCell, dict(drive=2, delay=4.5)),
    "gate_test_loadside10":            (GateTest, dict(load_side=10.0)),
}


# ---------------------------------------------------------------------------
# Names
# ---------------------------------------------------------------------------

def test_default_cells_keep_their_names():
    assert {name: kind().name for name, kind in CELLS.items()} == {name: name for name in CELLS}


@pytest.mark.parametrize("expected", sorted(VARIANTS))
def test_variant_name(expected):
    kind, values = VARIANTS[expected]
    assert kind(**values).name == expected


def test_every_cell_class_has_a_variant_here():
    """GateRow has no parameter, so its only form is the default."""
    classes = {type(kind()) for kind in CELLS.values()} - {GateRow}
    assert classes == {kind for kind, _ in VARIANTS.values()}


def test_equal_parameters_give_equal_names():
    assert Cdac(unit=2.0).name == Cdac(unit=2.00, residue_units=256).name == "cdac_u2"
    assert Cdac(unit=1.5).name == Cdac(unit=1.50, residue_units=256).name == Cdac().name == "cdac"
    assert Cdac(unit=1.5, residue_units=64).name == Cdac(residue_units=64).name == "cdac_r64"
    assert Cdac(unit=2.0, residue_units=128).name == "cdac_u2_r128"
    assert Bpswitch(units=4, drive=1).name == Bpswitch(units=4).name == "bpswitch_4"
    assert Comparator(input_w=4).name == "comparator"


def _other_value(info):
    """A value of the field inside its range that differs from its default."""
    low = high = step = None
    for rule in info.metadata:
        low = getattr(rule, "ge", low)
        high = getattr(rule, "le", high)
        step = getattr(rule, "multiple_of", step)
    default = info.default
    if isinstance(default, bool):
        return not default
    if isinstance(default, int):
        candidate = default + (step or 1)
        return candidate if high is None or candidate <= high else default - (step or 1)
    candidate = round(default * 1.25 + 0.05, 3)
    return candidate if high is None or candidate <= high else round((default + low) / 2, 3)


def _single_changes(kind):
    """Every valid variant that changes one parameter of the class."""
    found = []
    for parameter, info in kind.model_fields.items():
        if parameter == "residue_units":
            values = [32, 64, 128]
        elif parameter == "units":
            values = [1, 2, 64]
        else:
            values = [_other_value(info)]
        for value in values:
            try:
                found.append(kind(**{parameter: value}))
            except ParameterError:
                pass
    return found


@pytest.mark.parametrize("kind", [Cdac, Comparator, BootstrapBus, TopSwitch, Residue, Bpswitch, Inverter,
                                  FlipFlop, DelayCell, GateTest])
def test_different_parameters_never_share_a_name(kind):
    cells = [kind()] + _single_changes(kind)
    cells += [kind(**{**first.model_dump(), **second.model_dump(exclude_defaults=True)})
              for first in cells for second in cells if first is not second
              and not set(first.model_dump(exclude_defaults=True)) & set(second.model_dump(exclude_defaults=True))
              and _valid(kind, {**first.model_dump(), **second.model_dump(exclude_defaults=True)})]
    names = {}
    for cell in cells:
        names.setdefault(cell.name, set()).add(tuple(sorted(cell.model_dump().items())))
    shared = {name: sets for name, sets in names.items() if len(sets) > 1}
    assert len(cells) > 2
    assert not shared


def _valid(kind, values):
    try:
        kind(**values)
    except ParameterError:
        return False
    return True


def test_names_of_every_class_are_distinct_across_classes():
    names = [kind(**values).name for kind, values in VARIANTS.values()]
    names += [kind().name for kind in CELLS.values()]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("value, text", [
    (1.5, "1p5"), (4.0, "4"), (0.42, "0p42"), (-2.5, "m2p5"), (1e-05, "1em05"),
    (64, "64"), (-3, "m3"), (True, "1"), (False, "0"), ("n", "n"),
])
def test_name_value(value, text):
    assert name_value("x", value) == text


@pytest.mark.parametrize("value", ["two_words", "N", float("nan"), float("inf"), [1, 2], None])
def test_name_value_refuses_what_cannot_be_spelled(value):
    with pytest.raises(ValueError, match="x ="):
        name_value("x", value)


def test_close_floats_get_different_names():
    assert name_value("x", 1.5) != name_value("x", 1.5000001)
    assert Cdac(unit=1.55).name != Cdac(unit=1.5500001).name


def test_keys_that_begin_one_another_are_refused():
    class Clash(Cell):
        cell_name = "clash"
        name_keys = {"width": "w"}
        width: float = Field(default=1.0)
        wide:  float = Field(default=1.0)

    with pytest.raises(ValueError, match="begins"):
        Clash(width=2.0).name
    with pytest.raises(ValueError, match="begins"):
        parameter_keys(Clash)


def test_keys_of_every_cell_class_are_clean():
    for kind, _ in VARIANTS.values():
        keys = parameter_keys(kind)
        assert len(set(keys.values())) == len(keys)


@pytest.mark.parametrize("kind, values, parameter, shown", [
    (Cdac, dict(unit=1.45), "unit", "range 1.5 to 10.0"),
    (Bpswitch, dict(units=64, drive=4.5), "drive", "range 0.5 to 4.0"),
    (Comparator, dict(input_w=6.0, input_l=0.45), "input_l", "0.45"),
])
def test_bad_parameter_of_a_variant_still_names_parameter_value_and_range(kind, values, parameter, shown):
    with pytest.raises(ParameterError) as error:
        kind(**values)
    assert parameter in str(error.value)
    assert shown in str(error.value)


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

class Place(os.PathLike):
    """A path-like object that is neither str nor Path."""

    def __init__(self, text):
        self.text = text

    def __fspath__(self):
        return self.text


@pytest.mark.parametrize("form", [str, Path, Place])
def test_writers_take_any_path(tmp_path, form):
    cell = Bpswitch(units=4, drive=1.5)
    base = tmp_path / "deep" / "folder"
    cell.write_spice(form(str(base / "a.spice")))
    drawing = cell.write_gds(form(str(base / "a.gds")))
    cell.write_lef(form(str(base / "a.lef")), drawing)
    assert (base / "a.spice").read_text().startswith("* bpswitch_4_d1p5")
    assert "MACRO bpswitch_4_d1p5" in (base / "a.lef").read_text()
    layout = db.Layout()
    layout.read(str(base / "a.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["bpswitch_4_d1p5"]


@pytest.mark.parametrize("writer", ["write_spice", "write_gds", "write_lef"])
def test_folder_that_cannot_be_made_names_the_path(tmp_path, writer):
    blocker = tmp_path / "file"
    blocker.write_text("a file where a folder must go")
    target = blocker / "views" / "cell.out"
    with pytest.raises(WriteError) as error:
        getattr(Bpswitch(units=1), writer)(str(target))
    assert str(target) in str(error.value)


def test_writer_refuses_what_is_not_a_path(tmp_path):
    with pytest.raises(WriteError, match="not a path"):
        Bpswitch(units=1).write_spice(12)


def test_two_variants_share_one_gds_and_one_netlist(tmp_path):
    cells = [Cdac(unit=2.0), Cdac(unit=1.5, residue_units=64)]
    merged = db.Layout()
    merged.dbu = 0.001
    netlist = []
    for cell in cells:
        cell.write_gds(tmp_path / f"{cell.name}.gds")
        merged.read(str(tmp_path / f"{cell.name}.gds"))
        cell.write_spice(tmp_path / f"{cell.name}.spice")
        netlist.append((tmp_path / f"{cell.name}.spice").read_text())
    assert sorted(top.name for top in merged.top_cells()) == ["cdac_r64", "cdac_u2"]
    subckts = re.findall(r"^\.subckt (\S+)", "\n".join(netlist), re.MULTILINE)
    assert subckts == ["cdac_u2", "cdac_r64"]


# ---------------------------------------------------------------------------
# README example
# ---------------------------------------------------------------------------

def test_readme_example_runs_as_written(tmp_path):
    blocks = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.DOTALL)
    assert len(blocks) == 1
    (tmp_path / "example.py").write_text(blocks[0])
    result = subprocess.run([sys.executable, "example.py"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = ["cdac_u2_r64", "comparator_inputw6_inputnf8_tailnf6"]
    assert [line.split()[0] for line in result.stdout.splitlines()] == names
    for name in names:
        for view in ("spice", "gds", "lef"):
            assert (tmp_path / "variants" / f"{name}.{view}").stat().st_size > 0
