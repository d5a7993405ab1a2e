# ---------------------------------------------------------------------------
# test_charge.py  hand counts of array and switch driver current
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from matsar.analysis.charge import (JUNCTION_FF, Array, ChargeError, Network, count, driver_charge,
                                    main, plate_parasitics, sequence)
from matsar.blocks.switches import Bpswitch
from matsar.cell import Mos
from matsar.primitives.gates import Inverter, Nand2, Nor2, TransmissionGate
from matsar.primitives.placer import Instance

TOY = Array((("b7", 2.0, 0.0), ("b6", 1.0, 0.0)), 0.0)


def _steps(*levels):
    return [{"D": level} for level in levels]


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def test_toy_array_at_code_0():
    """b7 2 fF and b6 1 fF to TOP, nothing to ground, VREFP 1.2 V, VCM 0.6 V.

    Both plates start at VSS, so S0 closing draws nothing and the precharge
    draws 3 x 1.2 = 3.6 fC. Setting b7 moves TOP to 1.4 - VIN, and b7 draws
    2 (1.2 - 1.4 + VIN) - 2 (VIN - 0.6) = 0.8 fC. At 42 ns b7 falls as b6
    rises, TOP goes to 1.0 - VIN, and b6 draws (0.2 + VIN) - (VIN - 1.4) =
    1.6 fC. The failed b6 then returns to VSS. 6.0 fC in 200 ns is 0.03 uA.
    """
    charge = TOY.charge(0)
    assert charge.returned == pytest.approx(0.0, abs=1e-9)
    assert charge.precharge == pytest.approx(3.6, rel=1e-9)
    assert charge.conversion == pytest.approx(2.4, rel=1e-9)
    assert charge.current_ua() == pytest.approx(0.03, rel=1e-9)


def test_toy_array_at_code_192_returns_top():
    """Both trials kept, so both plates end at VREFP with TOP at 1.8 - VIN.

    S0 closing brings TOP to 0.6 V and the plates draw 3 (1.2 - VIN). The
    precharge draws nothing, setting b7 draws 0.8 fC as at code 0, and at
    42 ns b6 draws 0.8 fC while b7 gives back 0.8 fC. With VIN = 192.5/256
    x 1.2 the total is 4.4 - 3 VIN = 1.69296875 fC.
    """
    vin = 192.5 / 256 * 1.2
    charge = TOY.charge(192)
    assert charge.returned == pytest.approx(3 * (1.2 - vin), rel=1e-9)
    assert charge.precharge == pytest.approx(0.0, abs=1e-9)
    assert charge.conversion == pytest.approx(0.8, rel=1e-9)
    assert charge.total == pytest.approx(1.69296875, rel=1e-9)


def test_bottom_plate_of_the_toy():
    """0.5 fF from b7 to ground adds 0.5 x 1.2 fC to the precharge and
    0.5 (1.2 - VIN) to setting b7, VIN being 0.5/256 x 1.2 at code 0."""
    vin = 0.5 / 256 * 1.2
    charge = Array((("b7", 2.0, 0.5), ("b6", 1.0, 0.0)), 0.0).charge(0)
    assert charge.precharge == pytest.approx(3.6 + 0.6, rel=1e-9)
    assert charge.conversion == pytest.approx(2.4 + 0.5 * (1.2 - vin), rel=1e-9)


def test_coupling_between_the_toy_plates():
    """0.5 fF from b7 to b6. The precharge lifts both plates together and
    draws no more. After the set phase b7 sits 1.2 V above b6, which adds
    0.5 x 1.2 fC, and at 42 ns b6 rises as b7 falls, so b6 adds
    0.5 x 2.4 fC. The total is 6.0 + 0.6 + 1.2 = 7.8 fC."""
    array = Array(TOY.plates, 0.0, (("b7", "b6", 0.5),))
    charge = array.charge(0)
    assert charge.precharge == pytest.approx(3.6, rel=1e-9)
    assert charge.conversion == pytest.approx(2.4 + 1.8, rel=1e-9)
    assert charge.total == pytest.approx(7.8, rel=1e-9)


def test_plan_ratio():
    """With C_DAC = 0.97 C_T, the plan's ratio, the precharge at code 0 is
    exactly 0.97 C_T VREFP and codes 128 and 255 come near the plan's 1.16
    and 0.34 C_T VREFP."""
    total = 1608.8
    array = Array.extracted(total, 0.97 * total)
    scale = total * 1.2
    assert array.charge(0).precharge / scale == pytest.approx(0.97, rel=1e-9)
    assert array.charge(128).total / scale == pytest.approx(1.16, rel=0.02)
    assert array.charge(255).total / scale == pytest.approx(0.34, rel=0.05)

    # The plan's 0.66 C_T VREFP for the set phase and bit cycles at code 0
    # counts each failed trial as returned to VSS before the next trial
    # starts. Both switch at once in the sequence, so the next plate also
    # takes the step that the failed one gives TOP, and the count is 0.81.
    assert array.charge(0).conversion / scale == pytest.approx(0.81, abs=0.01)


def test_plate_order_does_not_matter():
    forward = Array(TOY.plates, TOY.top_ff, (("b7", "b6", 0.5),))
    turned = Array(tuple(reversed(TOY.plates)), TOY.top_ff, (("b6", "b7", 0.5),))
    for code in (0, 128, 192, 255):
        assert turned.charge(code).total == pytest.approx(forward.charge(code).total, rel=1e-12)


# ---------------------------------------------------------------------------
# Drivers
# ---------------------------------------------------------------------------

def test_inverter_driving_a_known_load():
    """A 2 um x 0.5 um gate is 2 x 0.5 x 9 + 2 x 0.5 = 10 fF. The inverter's
    drains add 0.5 x 0.40 + 1.0 x 0.31 = 0.51 fF and the wiring 1 fF, and
    the node rises once a period, 11.51 fF in all. Half the gate share
    leaves 6.51 fF."""
    load = Mos("load", "n", "VSS", "OUT", "VSS", "VSS", 2.0, 0.5)
    network = Network([Instance.of("inv", Inverter(), A="D", Y="OUT")], [load], ("D",), wiring_ff=1.0)
    assert network.capacitance()["OUT"] == pytest.approx(11.51, rel=1e-9)
    assert network.rises(_steps(True, False)) == {"OUT": 1}
    assert network.rises(_steps(True, False, True, False))["OUT"] == 2

    half = Network([Instance.of("inv", Inverter(), A="D", Y="OUT")], [load], ("D",), 1.0, gate_share=0.5)
    assert half.capacitance()["OUT"] == pytest.approx(6.51, rel=1e-9)


def test_switch_gates_charge_per_code():
    """At code 0 every VREFP and VSS gate of b6 rises twice (the precharge
    and the failed trial); b7 starts at VREFP, so its VSS gate rises once.
    At code 255 each rises once, and b7's VSS gate never."""
    def edges(group, code):
        rises = driver_charge(group, code).rises
        return rises["PG"], rises["NG"]

    assert edges("b6", 0) == (2, 2)
    assert edges("b7", 0) == (2, 1)
    assert edges("b6", 255) == (1, 1)
    assert edges("b7", 255) == (1, 0)
    assert edges("t", 0) == edges("t", 255) == (1, 1)


def test_instance_order_does_not_matter():
    cell = Bpswitch(units=128)
    steps = [{"D": True}, {"EN": False}, {"EN": True, "D": False}, {"D": True}, {"D": False}]
    forward = Network(cell.instances(), cell.switches().devices)
    backward = Network(list(reversed(cell.instances())), cell.switches().devices)
    assert forward.rises(steps) == backward.rises(steps)
    assert forward.capacitance() == pytest.approx(backward.capacitance(), rel=1e-12)


def test_code_0_is_the_largest():
    figures = {code: count(code) for code in (0, 128, 255)}
    assert figures[0].array_ua > figures[128].array_ua > figures[255].array_ua > 0
    assert figures[0].drivers_ua > figures[128].drivers_ua > figures[255].drivers_ua > 0
    assert 0 < figures[0].switch_gate_ua < figures[0].drivers_ua


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", [-1, 256, True, 1.0])
def test_code_outside_the_range(code):
    with pytest.raises(ChargeError):
        sequence(code)
    with pytest.raises(ChargeError):
        TOY.charge(code)
    with pytest.raises(ChargeError):
        driver_charge("b0", code)


def test_capacitances_past_their_limits():
    Array.extracted(1000.0, 1000.0)
    with pytest.raises(ChargeError, match="more than C_T"):
        Array.extracted(1000.0, 1000.001)
    with pytest.raises(ChargeError):
        Array.extracted(1000.0, 900.0, bottom_fraction=-0.001)
    with pytest.raises(ChargeError):
        Array.extracted(1000.0, 900.0, bottom_ff=[1.0] * 8 + [-0.001])
    with pytest.raises(ChargeError, match="9 values"):
        Array.extracted(1000.0, 900.0, bottom_ff=[1.0] * 8)
    with pytest.raises(ChargeError):
        Array((("b7", 0.0, 0.0),), 1.0)
    with pytest.raises(ChargeError):
        Array((("b7", 1.0, 0.0),), -0.001)
    with pytest.raises(ChargeError):
        Array((("b7", float("nan"), 0.0),), 1.0)
    with pytest.raises(ChargeError):
        Array(TOY.plates, 0.0, (("b7", "b6", -0.001),))
    with pytest.raises(ChargeError, match="two plates"):
        Array(TOY.plates, 0.0, (("b7", "b5", 1.0),))
    with pytest.raises(ChargeError, match="twice"):
        Array(TOY.plates, 0.0, (("b7", "b6", 1.0), ("b6", "b7", 1.0)))
    with pytest.raises(ChargeError):
        count(0, vdd=0.0)
    with pytest.raises(ChargeError):
        count(0, wiring_ff=-0.001)
    with pytest.raises(ChargeError):
        count(0, gate_share=0.0)


# ---------------------------------------------------------------------------
# Garbled inputs
# ---------------------------------------------------------------------------

def test_gate_without_logic():
    with pytest.raises(ChargeError, match="no logic"):
        Network([Instance.of("tg", TransmissionGate(), A="D", EN="EN", ENB="EN", Y="OUT")])


def test_net_never_driven():
    with pytest.raises(ChargeError, match="never driven"):
        Network([Instance.of("x", Nand2(), A="D", B="FLOAT", Y="OUT")])


def test_port_left_open():
    with pytest.raises(ChargeError, match="not connected"):
        Network([Instance.of("x", Nand2(), A="D", Y="OUT")])


def test_ring_never_settles():
    ring = [Instance.of("r0", Nand2(), A="D", B="C", Y="A"),
            Instance.of("r1", Inverter(), A="A", Y="B"),
            Instance.of("r2", Inverter(), A="B", Y="C")]
    network = Network(ring, inputs=("D",))
    with pytest.raises(ChargeError, match="does not settle"):
        network.rises(_steps(True, False))


def test_gates_fighting():
    network = Network([Instance.of("a", Inverter(), A="D", Y="OUT"),
                       Instance.of("b", Nor2(), A="D", B="VDD", Y="OUT")], inputs=("D",))
    with pytest.raises(ChargeError, match="both high and low"):
        network.rises(_steps(True, False))


def test_sources_missing_or_unknown():
    network = Network([Instance.of("n", Nand2(), A="D", B="EN", Y="OUT")])
    with pytest.raises(ChargeError, match="never given"):
        network.rises(_steps(True, False))
    with pytest.raises(ChargeError, match="unknown to the driver"):
        network.rises([{"D": True, "EN": True, "CLK": True}])


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command(capsys):
    assert main(["--corner-vdd", "1.2"]) == 0
    lines = re.findall(r"^code (\d+): array_ua = (\S+), drivers_ua = (\S+), switch_gate_ua = (\S+)$",
                       capsys.readouterr().out, re.MULTILINE)
    assert [int(code) for code, *_ in lines] == [0, 128, 255]
    assert all(float(value) > 0 for _, *values in lines for value in values)

    assert main(["--codes", "256"]) == 1
    assert "outside 0 to 255" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Plate parasitics of an extracted array
# ---------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_plate_parasitics_split_ground_and_coupling():
    """b7 has 10 fF to VSS and 5 fF to b6 (3 + 2, both orders of the nodes);
    b6's 7 fF to TOP is part of C_T, not of its bottom plate; b0 takes 1.5 fF
    to CR_A and the termination 0.25 fF; TOP to VSS is no plate's."""
    bottom, coupling = plate_parasitics(CASES / "charge_plates.spice", switches=False)
    assert bottom == pytest.approx([10.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.5, 0.25])
    assert coupling == [("b6", "b7", pytest.approx(5.0))]


def test_plate_parasitics_add_the_switch_junctions():
    bare, _ = plate_parasitics(CASES / "charge_plates.spice", switches=False)
    with_switches, _ = plate_parasitics(CASES / "charge_plates.spice")
    cell = Bpswitch(units=128)
    junction = sum(JUNCTION_FF[device.kind] * device.w for device in cell.switches().devices)
    assert with_switches[0] - bare[0] == pytest.approx(junction)
    assert all(later > earlier for earlier, later in zip(bare, with_switches))


@pytest.mark.parametrize("case, message", [("charge_plates_garbled.spice", "no readable value"),
                                           ("charge_plates_no_bpt.spice", "no port BPT"),
                                           ("charge_plates_missing.spice", "no such file")])
def test_plate_parasitics_refuse_a_bad_netlist(case, message):
    with pytest.raises(ChargeError, match=message):
        plate_parasitics(CASES / case)
