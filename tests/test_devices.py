# ---------------------------------------------------------------------------
# test_devices.py  device capacitance on TOP, A and B and its share of k2
# ---------------------------------------------------------------------------

import pytest

from matsar.analysis.devices import (BUDGET, DESIGN, TAPS, DevicesError, device_lines, main, measure,
                                     parse_log, pinned_gates, read, readings, share, tt_header)
from matsar.analysis.zero import predict
from tests.paths import ROOT

EXTRACTED = ROOT / "build/extracted"

FF = 1e-15
PF = 1e-12

# MIM at tt is 2 fF/um2 with 0.15 um added to each side
TOY = """\
* two plates and their wiring
.subckt toy TOP B CTL VSS
X1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 B VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X3 TOP B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
C1 TOP VSS 100f
C2 B CTL 40f
.ends toy
"""
TOY_BIAS = {"TOP": 0.5, "B": 0.5, "CTL": 0.0, "VSS": 0.0}

# NMOS switch whose gate a PMOS would pull on
SWITCH = """\
* switch on TOP
.subckt switch TOP VCM VDD VSS
X1 TOP g VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X2 g VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
.ends switch
"""
SWITCH_PORT = """\
* switch on TOP, gate as a port
.subckt switch TOP G VCM VDD VSS
X1 TOP G VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
.ends switch
"""
SWITCH_BIAS = {"TOP": 0.5, "VCM": 0.5, "VDD": 1.0, "VSS": 0.0}


def _write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return tt_header(tmp_path_factory.mktemp("header"))


# ---------------------------------------------------------------------------
# Share of k2
# ---------------------------------------------------------------------------

def test_comparator_gate_on_b():
    """C_T 1.6 pF, C_R 1.45 pF, C_A = C_B = 0, 25 fF on B.

    alpha falls from 1 to 1450 / 1475, so k2 falls by 25 / 1475 = 1.694915 %.
    """
    result = share(predict(1.6 * PF, 1.45 * PF, 0, 0), {"B": 25 * FF})
    assert result.percent["B"] == pytest.approx(1.694915, abs=1e-6)
    assert result.percent["TOP"] == 0
    assert result.percent["A"] == 0
    assert result.total == pytest.approx(1.694915, abs=1e-6)


def test_unequal_load_on_each_node():
    """As above with 25 fF on TOP, 10 fF on A and 40 fF on B.

    TOP: 25 / (1600 + 1450 + 25) = 0.813008 %.
    A:   10 / (1600 + 1450 + 10) = 0.326797 %.
    B:   40 / (1450 + 40)        = 2.684564 %.
    All: 1 - 3050 / 3085 x 1450 / 1490 = 3.788629 %, a little less than the sum.
    """
    result = share(predict(1.6 * PF, 1.45 * PF, 0, 0), {"TOP": 25 * FF, "A": 10 * FF, "B": 40 * FF})
    assert result.percent["TOP"] == pytest.approx(0.813008, abs=1e-6)
    assert result.percent["A"] == pytest.approx(0.326797, abs=1e-6)
    assert result.percent["B"] == pytest.approx(2.684564, abs=1e-6)
    assert result.total == pytest.approx(3.788629, abs=1e-6)


def test_plate_loads_enter_the_share():
    """C_A 0.1 pF and C_B 0.05 pF: 10 fF on A takes 10 / 3160, on B 10 / 1510."""
    result = share(predict(1.6 * PF, 1.45 * PF, 0.1 * PF, 0.05 * PF), {"A": 10 * FF, "B": 10 * FF})
    assert result.percent["A"] == pytest.approx(100 * 10 / 3160, abs=1e-6)
    assert result.percent["B"] == pytest.approx(100 * 10 / 1510, abs=1e-6)


@pytest.mark.parametrize("node", ["TOP", "A", "B"])
def test_negative_capacitance_is_refused(node):
    zero = predict(1.6 * PF, 1.45 * PF, 0, 0)
    assert share(zero, {node: 0.0}).percent[node] == 0
    with pytest.raises(DevicesError, match="not negative"):
        share(zero, {node: -1e-21})


@pytest.mark.parametrize("added, message", [
    ({"B": float("nan")}, "must be a number"),
    ({"B": float("inf")}, "must be a number"),
    ({"CR_B": 1 * FF},    "not one of"),
])
def test_impossible_load_is_refused(added, message):
    with pytest.raises(DevicesError, match=message):
        share(predict(1.6 * PF, 1.45 * PF, 0, 0), added)


@pytest.mark.parametrize("node", ["TOP", "A", "B"])
def test_node_budget_edge(node):
    """The capacitance that takes exactly the node's budget, just below and just above it."""
    zero = predict(1.6 * PF, 1.45 * PF, 0, 0)
    fraction = BUDGET[node] / 100
    against = 3.05 * PF if node != "B" else 1.45 * PF
    exact = fraction * against / (1 - fraction)
    assert share(zero, {node: exact * (1 - 1e-4)}).within(node)
    assert not share(zero, {node: exact * (1 + 1e-4)}).within(node)


def test_design_budget_edge():
    zero = predict(1.6 * PF, 1.45 * PF, 0, 0)
    exact = DESIGN / 100 * 1.45 * PF / (1 - DESIGN / 100)
    assert share(zero, {"B": exact * (1 - 1e-4)}).within_design
    assert not share(zero, {"B": exact * (1 + 1e-4)}).within_design


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def test_mim_plates_from_kit_values(tmp_path, header):
    """X1 2 x 10.15^2 = 206.045 fF, X2 2 x 5.15^2 = 53.045 fF, X3 2 x 2.15^2 = 9.245 fF.

    TOP reads X1 + X3 = 215.290 fF and B reads X2 + X3 = 62.290 fF, with
    9.245 fF between them. C1 and C2 are wiring and stay out, and with the
    wiring kept they add 100 fF on TOP and 40 fF on B.
    """
    netlist = _write(tmp_path, "toy.spice", TOY)
    found = measure(netlist, TOY_BIAS, ["TOP", "B"], tmp_path, header)
    assert found["TOP"].total == pytest.approx(215.290 * FF, rel=1e-6)
    assert found["B"].total == pytest.approx(62.290 * FF, rel=1e-6)
    assert found["TOP"].mutual["B"] == pytest.approx(9.245 * FF, rel=1e-6)
    assert found["B"].mutual["TOP"] == pytest.approx(9.245 * FF, rel=1e-6)

    wired = measure(netlist, TOY_BIAS, ["TOP", "B"], tmp_path, header, wiring=True)
    assert wired["TOP"].total == pytest.approx(315.290 * FF, rel=1e-6)
    assert wired["B"].total == pytest.approx(102.290 * FF, rel=1e-6)


def test_net_split_by_a_resistor_reads_as_one(tmp_path, header):
    """Magic's rc extraction puts X1 on a piece of TOP behind 10 ohm, which is kept."""
    text = TOY.replace("X1 TOP VSS", "X1 TOP.n1 VSS").replace("C1 TOP VSS 100f", "R1 TOP TOP.n1 10")
    found = measure(_write(tmp_path, "toy.spice", text), TOY_BIAS, ["TOP"], tmp_path, header)
    assert found["TOP"].total == pytest.approx(215.290 * FF, rel=1e-6)


def test_switch_gate_is_held_off(tmp_path, header):
    """The pull-up would close the switch, so its gate net is pinned at VSS.

    The switch then reads exactly as the same device with its gate port at
    VSS, and well under the 11.6 fF of its channel (8.3 fF/um2 x 4 um x 0.35 um).
    """
    assert pinned_gates(read(_write(tmp_path, "switch.spice", SWITCH)), ["TOP"]) == {"g": 0.0}
    pinned = measure(tmp_path / "switch.spice", SWITCH_BIAS, ["TOP"], tmp_path, header)["TOP"].total

    (tmp_path / "port").mkdir()
    port = _write(tmp_path / "port", "switch.spice", SWITCH_PORT)
    held = measure(port, {**SWITCH_BIAS, "G": 0.0}, ["TOP"], tmp_path / "port", header)["TOP"].total
    closed = measure(port, {**SWITCH_BIAS, "G": 1.0}, ["TOP"], tmp_path / "port", header)["TOP"].total
    assert pinned == pytest.approx(held, rel=1e-6)
    assert 0 < pinned < 0.5 * 11.6 * FF
    assert closed > pinned + 0.25 * 11.6 * FF


def test_pmos_switch_is_held_at_vdd(tmp_path):
    text = SWITCH.replace("X1 TOP g VCM VSS sky130_fd_pr__nfet_01v8_lvt",
                          "X1 TOP g VCM VDD sky130_fd_pr__pfet_01v8_lvt")
    assert pinned_gates(read(_write(tmp_path, "switch.spice", text)), ["TOP"]) == {"g": 1.0}


def test_gate_on_both_kinds_is_refused(tmp_path):
    text = SWITCH.replace("X2 g VSS VDD VDD", "X2 TOP g VCM VDD")
    with pytest.raises(DevicesError, match="both an NMOS and a PMOS"):
        pinned_gates(read(_write(tmp_path, "switch.spice", text)), ["TOP"])


def test_header_without_models_fails(tmp_path):
    empty = _write(tmp_path, "empty.spice", "* no models\n")
    with pytest.raises(DevicesError, match="ngspice"):
        measure(_write(tmp_path, "toy.spice", TOY), TOY_BIAS, ["TOP"], tmp_path, empty)


@pytest.mark.parametrize("netlist, bias, measured, message", [
    (None,   TOY_BIAS,                        ["TOP"], "cannot read"),
    (TOY,    TOY_BIAS,                        ["A"],   "has no port A"),
    (TOY,    {**TOY_BIAS, "VCM": 0.5},        ["TOP"], "has no port VCM"),
    (TOY,    {"TOP": 0.5, "B": 0.5, "VSS": 0}, ["TOP"], "port CTL of toy has no bias"),
    (TOY,    TOY_BIAS,                        ["CTL"], "no device of toy is on CTL"),
    (TOY,    TOY_BIAS,                        [],      "no port to measure"),
    (TOY.replace("C2 B CTL 40f", "R2 B CTL"), TOY_BIAS, ["TOP"], "needs two nodes and a value"),
    (TOY.replace("C2 B CTL 40f", "L2 B CTL 1n"), TOY_BIAS, ["TOP"], "is not a MOSFET"),
])
def test_unusable_input_fails(tmp_path, header, netlist, bias, measured, message):
    path = tmp_path / "toy.spice"
    if netlist is not None:
        path.write_text(netlist)
    with pytest.raises(DevicesError, match=message):
        measure(path, bias, measured, tmp_path, header)


def test_missing_header_fails(tmp_path):
    with pytest.raises(DevicesError, match="no such header"):
        measure(_write(tmp_path, "toy.spice", TOY), TOY_BIAS, ["TOP"], tmp_path, tmp_path / "none.spice")


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

PAIRS = {(0, 0), (0, 1), (1, 0), (1, 1)}
GOOD = ["cap_0_0 = -1.1e-07", "cap_0_1 = 1.4e-15", "cap_1_0 = 1.4e-15", "cap_1_1 = -1.1e-07"]


def test_good_output_is_read():
    currents = parse_log("\n".join(GOOD), PAIRS, "run.log")
    assert currents[0, 0] == -1.1e-07
    assert currents[1, 0] == 1.4e-15


@pytest.mark.parametrize("lines, message", [
    (GOOD[:3],                                   "no result for cap_1_1"),
    (GOOD[:3] + ["cap_1_1 = -1.1.0e-07"],        "unreadable"),
    (GOOD[:3] + ["cap_1_1 ="],                   "garbled"),
    (GOOD[:3] + ["cap_1_1 = nan"],               "non-finite"),
    (GOOD + ["cap_1_1 = -1.1e-07"],              "repeated"),
    (GOOD + ["cap_2_2 = -1.1e-07"],              "unexpected"),
    (GOOD + ["Error: unknown subckt: toy"],      "ngspice reported"),
])
def test_garbled_output_fails(lines, message):
    with pytest.raises(DevicesError, match=message):
        parse_log("\n".join(lines), PAIRS, "run.log")


def test_current_of_the_wrong_sign_fails():
    """A driven source that takes current in reads as a negative capacitance."""
    with pytest.raises(DevicesError, match="not a capacitance"):
        readings({(0, 0): 1.1e-07}, ["TOP"], [0], "run.log")
    with pytest.raises(DevicesError, match="not a capacitance"):
        readings({(0, 0): 0.0}, ["TOP"], [0], "run.log")


# ---------------------------------------------------------------------------
# Extracted cells
# ---------------------------------------------------------------------------

def _extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail("no build/extracted: make build extracts every cell")
    return path


@pytest.mark.parametrize("tap", TAPS, ids=[tap.cell for tap in TAPS])
def test_taps_place_every_port_of_the_extracted_cell(tap):
    netlist = read(_extracted(tap.cell))
    placed = {port.lower() for port in (*tap.bias, *tap.open)}
    assert placed == {port.lower() for port in netlist.ports}


def test_switches_on_the_nodes_are_held_off():
    """S0 on TOP; S1, S2 and S3 on TOP, A and B; no channel of the comparator."""
    expected = {"comparator": 0, "topswitch": 1, "residue": 3}
    for tap in TAPS:
        pins = pinned_gates(read(_extracted(tap.cell)), list(tap.nodes.values()))
        assert len(pins) == expected[tap.cell]
        assert set(pins.values()) <= {0.0}


def test_build_lines_of_the_extracted_cells(tmp_path):
    for cell in ("cdac", *(tap.cell for tap in TAPS)):
        _extracted(cell)
    lines = device_lines(EXTRACTED, tmp_path)
    assert [line.split()[0] for line in lines[1:]] == ["node", "TOP", "A", "B", "total"]
    top, plate, b = (line.split() for line in lines[2:5])

    # the comparator's inputs are one pair, each under its 25 fF with wiring
    assert float(top[1]) == pytest.approx(float(b[1]), rel=0.02)
    assert 5 < float(top[1]) < 25
    assert plate[1] == plate[2] == "-"


def test_missing_array_fails_without_figures(tmp_path, capsys):
    with pytest.raises(DevicesError, match="no such file"):
        device_lines(tmp_path, tmp_path)
    assert main(["--extracted", str(tmp_path), "--dir", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "no such file" in out.err
