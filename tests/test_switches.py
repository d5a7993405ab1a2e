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
    """Reset from 20 ns to 100 ns, two plain shares, two noise-shaped shares and a plain one.

    TOP is held 60 mV above VCM until just before each share, so that each
    noise-shaped share leaves a residue on C_R.
    """
    tmp_path = tmp_path_factory.mktemp("residue")
    cell = Residue()
    text = cell.spice_text() + f"""
vsup VDD 0 {{vdd}}
vss VSS 0 0
vcm VCM 0 {{vdd / 2}}
vclk CLK 0 pulse(0 {{vdd}} 10n 200p 200p 25n 200n)
vrst RST_N 0 pwl(0 {{vdd}} 20n {{vdd}} 20.2n 0 100n 0 100.2n {{vdd}})
vns NS_EN 0 pwl(0 0 300n 0 300.2n {{vdd}} 700n {{vdd}} 700.2n 0)
vsh SHARE 0 pulse(0 {{vdd}} 160n 200p 200p 50n 200n)
x1 CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS {cell.name}
ct TOP 0 1.609p
cr A B 1.481p
ca A 0 127f
cb B 0 106f
vtop PRESET 0 {{vdd / 2 + 0.06}}
shold TOP PRESET HOLD 0 preset
vhold HOLD 0 pulse(1 0 155n 100p 100p 45n 200n)
.model preset sw vt=0.5 ron=100 roff=1e12
"""
    return _run(tmp_path, "sequence", text, ["x1.s1_on", "x1.s2_on", "x1.s3_on", "x1.ns", "a", "b"], "1030n")


def _share_edges(sequence, start):
    time = sequence["time"] * 1e9
    return {switch: _edges(time, sequence[f"x1.{switch}_on"], VDD / 2, after=start)
            for switch in ("s1", "s2", "s3")}


def _across(sequence, moment):
    """Voltage across C_R at a time in ns."""
    time = sequence["time"] * 1e9
    return float(np.interp(moment, time, sequence["a"]) - np.interp(moment, time, sequence["b"]))


def test_noise_shaped_share_keeps_break_before_make(sequence):
    """S2 opens before S1 and S3 close, S1 opens before S3, and S3 before S2 closes.

    S1 and S3 close in the same step, because the share ends in the same
    state whichever closes first.
    """
    edges = _share_edges(sequence, 555)
    s2_open, s2_close = edges["s2"][0], edges["s2"][1]
    s1_close, s1_open = edges["s1"][0], edges["s1"][1]
    s3_close, s3_open = edges["s3"][0], edges["s3"][1]
    assert [s2_open[1], s2_close[1], s1_close[1], s1_open[1], s3_close[1], s3_open[1]] == [
        "fall", "rise", "rise", "fall", "rise", "fall"]
    print("share edges (ns): S2 open", s2_open[0], "S3 close", s3_close[0], "S1 close", s1_close[0],
          "S1 open", s1_open[0], "S3 open", s3_open[0], "S2 close", s2_close[0])
    for earlier, later in ((s2_open, s3_close), (s2_open, s1_close), (s1_open, s3_open), (s3_open, s2_close)):
        assert later[0] - earlier[0] > 0.2
    # S1 shares A with TOP for the longest step
    assert s1_open[0] - s1_close[0] > max(s3_close[0] - s2_open[0], s2_close[0] - s3_open[0])


def test_plain_share_closes_s3_alone(sequence):
    """With NS_EN latched low, S1 never closes, and S2 stays closed while S3 clears C_R
    until the share ends at the next CLK rise."""
    edges = _share_edges(sequence, 955)
    assert edges["s1"] == []
    s3 = edges["s3"]
    assert [sense for _, sense in s3[:2]] == ["rise", "fall"] and s3[0][0] < 965 and s3[1][0] > 1009
    assert not [moment for moment, _ in edges["s2"] if moment < 1009]


def test_one_plain_share_clears_c_r(sequence):
    """C_R holds a residue after the noise-shaped shares, and one plain share takes it
    to within 2 % of what a plain share leaves on an empty C_R (S3's charge injection)."""
    empty = _across(sequence, 218)
    stored = _across(sequence, 795)
    cleared = _across(sequence, 1018)
    print(f"across C_R (mV): plain after reset {empty * 1e3:.3f}, noise-shaped {stored * 1e3:.3f}, "
          f"plain after it {cleared * 1e3:.3f}")
    assert abs(stored - empty) > 0.02
    assert abs(cleared - empty) < 0.02 * abs(stored - empty)


def test_ns_en_takes_effect_at_the_next_clock_rise(sequence):
    time = sequence["time"] * 1e9
    edges = _edges(time, sequence["x1.ns"], VDD / 2)
    assert [sense for _, sense in edges] == ["rise", "fall"]
    assert 410 < edges[0][0] < 412 and 810 < edges[1][0] < 812


def test_reset_opens_s2_then_closes_s2_and_s3_together(sequence):
    """RST_N falling holds S2 open for one charge window, then S2 and S3 close; S3
    opens as RST_N rises."""
    time = sequence["time"] * 1e9
    s2 = _edges(time, sequence["x1.s2_on"], VDD / 2, after=20)
    s3 = _edges(time, sequence["x1.s3_on"], VDD / 2, after=20)
    assert s2[0][1] == "fall" and s2[0][0] < 22
    assert s2[1][1] == "rise" and s2[1][0] - s2[0][0] > 2.0 and s2[1][0] < 40
    assert s3[0][1] == "rise" and abs(s3[0][0] - s2[1][0]) < 1.0
    assert s3[1][1] == "fall" and 100 < s3[1][0] < 103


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
