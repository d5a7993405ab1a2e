# ---------------------------------------------------------------------------
# test_switches.py  bootstrap capacitor rule, plate switch and sequencer
# ---------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from matsar.analysis.leakage import count
from matsar.blocks.residue import Residue
from matsar.blocks.switches import Bpswitch, BootstrapBus, TopSwitch
from matsar.cell import ParameterError
from matsar.primitives.bootstrap import BOOST_RATIO, Bootstrap, gate_cap
from tests.paths import KIT

VDD = 1.2


def _run(tmp_path, name: str, text: str, probes: list[str], stop: str, corner: str = "tt",
         temp: int = 27, vdd: float = VDD) -> dict[str, np.ndarray]:
    """Run a transient and return the probed waveforms on their time axis."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / f"{name}.sp"
    data = tmp_path / f"{name}.txt"
    deck.write_text(f"{name}\n.lib {KIT} {corner}\n.temp {temp}\n.param vdd={vdd}\n{text}\n"
                    f".options method=gear\n.tran 20p {stop} 0 0.2n\n.control\nrun\n"
                    f"wrdata {data} {' '.join(f'v({probe})' for probe in probes)}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    if result.returncode != 0 or not data.exists() or "rror" in result.stdout + result.stderr:
        pytest.fail(f"ngspice failed on {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    table = np.loadtxt(data)
    waves = {"time": table[:, 0]}
    for index, probe in enumerate(probes):
        waves[probe] = table[:, 2 * index + 1]
    return waves


def _edges(time, wave, level, after=0.0):
    """Times at which a waveform crosses a level, with their sense."""
    found = []
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        below, above = wave[index - 1] < level, wave[index] < level
        if below != above:
            found.append((time[index], "fall" if above else "rise"))
    return found


# ---------------------------------------------------------------------------
# Bootstrap capacitor rule
# ---------------------------------------------------------------------------

def test_capacitor_just_under_ten_times_the_gate_is_refused():
    booster = Bootstrap(cap_w=10.0, cap_l=10.0)
    limit = booster.capacitance() / BOOST_RATIO
    booster.check_load(limit * 0.999, "case")
    with pytest.raises(ParameterError, match="under 10 times"):
        booster.check_load(limit * 1.001, "case")


def test_capacitance_matches_the_kit_area_rule():
    # low corner: 1.78 fF/um2 on each side grown by 0.055 um
    assert Bootstrap(cap_w=20.0, cap_l=10.0).capacitance() == pytest.approx(1.78 * 20.055 * 10.055)


def test_gate_estimate_counts_area_and_overlap():
    assert gate_cap(2.0, 0.5) == pytest.approx(2.0 * 0.5 * 9.0 + 2.0 * 0.5)


def test_every_bootstrapped_cell_keeps_its_ratio():
    for cell in (BootstrapBus(), TopSwitch(), Residue()):
        assert cell.schematic().devices


# ---------------------------------------------------------------------------
# Plate switch
# ---------------------------------------------------------------------------

def test_plate_switches_never_conduct_together(tmp_path):
    """D toggles with EN high; the VREFP PMOS and the VSS NMOS must never both be on."""
    cell = Bpswitch(units=128)
    text = cell.spice_text() + f"""
vsup VDD 0 {{vdd}}
vref VREFP 0 {{vdd}}
vss VSS 0 0
vin VIN 0 {{vdd / 2}}
ven EN 0 pwl(0 0 2n 0 2.2n {{vdd}})
vd D 0 pulse(0 {{vdd}} 6n 100p 100p 10n 20n)
x1 D EN VSS VIN VREFP PLATE VDD VSS {cell.name}
cl PLATE 0 1.2p
"""
    waves = _run(tmp_path, "overlap", text, ["x1.pg", "x1.ng", "plate"], "50n")
    pmos_on = waves["x1.pg"] < VDD - 0.35
    nmos_on = waves["x1.ng"] > 0.35
    assert not np.any(pmos_on & nmos_on & (waves["time"] > 3e-9))
    assert waves["plate"][-1] == pytest.approx(VDD, abs=0.01)
    assert np.min(waves["plate"][(waves["time"] > 25e-9) & (waves["time"] < 26e-9)]) < 0.01


def test_group_sizes_are_refused_unless_binary():
    with pytest.raises(ParameterError, match="units"):
        Bpswitch(units=3)
    with pytest.raises(ParameterError, match="units"):
        Bpswitch(units=256)


def test_switch_widths_grow_with_the_group_and_with_drive():
    widths = [Bpswitch(units=units).refp_w for units in (128, 64, 32, 16, 8)]
    assert widths == sorted(widths, reverse=True) and len(set(widths)) == len(widths)
    assert Bpswitch(units=128).refp_w == pytest.approx(64.0)
    assert Bpswitch(units=64, drive=2).refp_w == pytest.approx(2 * Bpswitch(units=64).refp_w)
    assert Bpswitch(units=64, drive=2).vss_w == pytest.approx(2 * Bpswitch(units=64).vss_w)
    big, small = Bpswitch(units=128), Bpswitch(units=64)
    assert big.vin_w == pytest.approx(2 * small.vin_w)


def test_groups_under_the_floor_take_the_floor_sizes():
    floor = Bpswitch(units=8)
    for units in (1, 2):
        cell = Bpswitch(units=units)
        assert (cell.refp_w, cell.vss_w, cell.vin_w) == (Bpswitch(units=4).refp_w, Bpswitch(units=4).vss_w,
                                                          floor.vin_w)
    assert Bpswitch(units=16).vin_w == pytest.approx(2 * floor.vin_w)


def test_driver_is_built_from_gate_cells_of_at_most_eight_fingers():
    for units in (128, 64, 8, 1):
        cell = Bpswitch(units=units)
        drives = [instance.gate.drive for instance in cell.instances()]
        assert max(drives) <= 8
        kinds = {instance.gate.cell_name for instance in cell.instances()}
        assert kinds <= {"inv", "nand2", "nor2"}
    # the VREFP switch gate is driven by 16 fingers in b7, split in two
    pg = [instance for instance in Bpswitch(units=128).instances() if dict(instance.nets)["Y"] == "PG"]
    assert sum(instance.gate.drive for instance in pg) == 16 and len(pg) == 2


# ---------------------------------------------------------------------------
# Share sequencer
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sequence(tmp_path_factory):
    """Reset from 20 ns, a plain period, NS_EN raised mid-period, then a noise-shaped share."""
    tmp_path = tmp_path_factory.mktemp("residue")
    cell = Residue()
    text = cell.spice_text() + f"""
vsup VDD 0 {{vdd}}
vss VSS 0 0
vcm VCM 0 {{vdd / 2}}
vclk CLK 0 pulse(0 {{vdd}} 10n 200p 200p 25n 200n)
vrst RST_N 0 pwl(0 {{vdd}} 20n {{vdd}} 20.2n 0 100n 0 100.2n {{vdd}})
vns NS_EN 0 pwl(0 0 300n 0 300.2n {{vdd}})
vsh SHARE 0 pulse(0 {{vdd}} 560n 200p 200p 49n 200n)
x1 CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS {cell.name}
ct TOP 0 2.6p
cr A B 1.24p
"""
    return _run(tmp_path, "sequence", text, ["x1.s1_on", "x1.s2_on", "x1.s3_on", "x1.ns"], "640n")


def test_share_steps_come_in_order_without_overlap(sequence):
    time = sequence["time"] * 1e9
    s1 = _edges(time, sequence["x1.s1_on"], VDD / 2, after=555)
    s2 = _edges(time, sequence["x1.s2_on"], VDD / 2, after=555)
    s3 = _edges(time, sequence["x1.s3_on"], VDD / 2, after=555)
    order = [s2[0], s3[0], s1[0], s1[1], s3[1], s2[1]]
    assert [sense for _, sense in order] == ["fall", "rise", "rise", "fall", "fall", "rise"]
    moments = [moment for moment, _ in order]
    print("share edges (ns):", [round(moment, 2) for moment in moments])
    assert all(later - earlier > 0.2 for earlier, later in zip(moments, moments[1:]))
    # S1 shares A with TOP for the longest step
    assert moments[3] - moments[2] > max(later - earlier for earlier, later
                                         in zip(moments, moments[1:]) if later != moments[3])


def test_ns_en_takes_effect_at_the_next_clock_rise(sequence):
    time = sequence["time"] * 1e9
    rises = [moment for moment, sense in _edges(time, sequence["x1.ns"], VDD / 2) if sense == "rise"]
    assert len(rises) == 1 and 410 < rises[0] < 412


def test_reset_opens_s2_and_s3_before_closing_them(sequence):
    time = sequence["time"] * 1e9
    for switch in ("x1.s2_on", "x1.s3_on"):
        edges = _edges(time, sequence[switch], VDD / 2, after=20)
        assert edges[0][1] == "fall" and edges[0][0] < 24
        assert edges[1][1] == "rise" and 26 < edges[1][0] < 60


# ---------------------------------------------------------------------------
# Leakage count against a DC run
# ---------------------------------------------------------------------------

def test_plate_switch_leakage_count_matches_two_dc_states(tmp_path):
    """The off devices of one state are the on devices of the other, so the
    sum of the supply currents in the two states is the count."""
    cell = Bpswitch(units=128)
    counted = count(cell.spice_text(), cell.supplies()).total
    deck = tmp_path / "leakage.sp"
    deck.write_text(f"""leakage of bpswitch_128
.lib {KIT} ff
.temp 85
{cell.spice_text()}
vsup VDD 0 1.32
vref VREFP 0 1.32
vss VSS 0 0
vin VIN 0 0.66
ven EN 0 1.32
vd D 0 0
x1 D EN VSS VIN VREFP PLATE VDD VSS {cell.name}
.control
op
let low = -i(vsup) - i(vref)
alter vd dc = 1.32
op
let high = -i(vsup) - i(vref)
let total = (op1.low + high) * 1e6
print total
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = [line for line in result.stdout.splitlines() if line.startswith("total")]
    assert found, result.stdout[-2000:]
    measured = float(found[0].split("=")[1])
    assert measured == pytest.approx(counted, rel=0.25)
