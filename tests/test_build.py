# ---------------------------------------------------------------------------
# test_build.py  views of every cell and refused parameters
# ---------------------------------------------------------------------------

import pytest

from matsar.blocks.cdac import Cdac
from matsar.blocks.comparator import Comparator
from matsar.blocks.residue import Residue
from matsar.blocks.switches import BootstrapBus, Bpswitch, TopSwitch
from matsar.analysis.wiring import WiringError
from matsar.build import CELLS, wiring_lines, write_views
from matsar.cell import ParameterError
from paths import CASES


@pytest.mark.parametrize("name", sorted(CELLS))
def test_default_views(tmp_path, name):
    line = write_views(CELLS[name](), tmp_path)
    assert name in line
    for view in (f"spice/{name}.spice", f"gds/{name}.gds", f"lef/{name}.lef"):
        assert (tmp_path / view).stat().st_size > 0


@pytest.mark.parametrize("kind, values, parameter", [
    (Comparator, dict(input_l=0.45), "input_l"),
    (Comparator, dict(input_w=0.41), "input_w"),
    (Comparator, dict(input_nf=6), "input_nf"),
    (Comparator, dict(reset_l=0.30), "reset_l"),
    (Comparator, dict(input_w=3.9, input_l=0.5, input_nf=4), "area"),
    (Cdac, dict(unit=1.45), "unit"),
    (Cdac, dict(unit=10.5), "unit"),
    (Cdac, dict(residue_units=48), "residue_units"),
    (Bpswitch, dict(units=3), "units"),
    (Bpswitch, dict(units=256), "units"),
    (Bpswitch, dict(drive=0.45), "drive"),
    (Bpswitch, dict(drive=4.5), "drive"),
    (BootstrapBus, dict(drive=0.45), "drive"),
    (TopSwitch, dict(switch_w=0.9), "switch_w"),
    (TopSwitch, dict(switch_w=33.0), "switch_w"),
    (Residue, dict(s1_w=0.9), "s1_w"),
    (Residue, dict(s2_w=0.41), "s2_w"),
    (Residue, dict(tail=3), "tail"),
    (Residue, dict(charge_ns=1.0), "charge_ns"),
])
def test_parameter_out_of_range_writes_nothing(tmp_path, kind, values, parameter):
    with pytest.raises(ParameterError) as error:
        write_views(kind(**values), tmp_path)
    assert parameter in str(error.value)
    assert list(tmp_path.iterdir()) == []


def test_wiring_lines_of_the_build(tmp_path):
    """One line per cell, from the extracted netlist named after it."""
    for case in ("wiring_buffer", "wiring_array"):
        (tmp_path / f"{case.split('_')[1]}.spice").write_text((CASES / f"{case}.spice").read_text())
    lines = wiring_lines(["buffer", "array"], tmp_path)
    fields = lines[0].split()
    assert fields[:5] + fields[6:] == ["buffer", "2", "control", "nets", "median", "fF", "largest",
                                      "0.52", "fF", "(M)"]
    assert float(fields[5]) == pytest.approx(0.465, abs=0.006)
    assert lines[1].split() == ["array", "no", "control", "nets"]


def test_wiring_lines_fail_on_a_cell_not_extracted(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring_lines(["buffer"], tmp_path)
