# ---------------------------------------------------------------------------
# test_gates.py  gate cells, their row template and the placer
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from matsar import tech
from matsar.blocks.gate_blocks import GateRow, GateTest
from matsar.blocks.residue import Residue
from matsar.cell import Drawing, ParameterError
from matsar.primitives.gates import (DELAY_L_MAX, DELAY_L_MIN, HEIGHT, P_TOP, PITCH, RAIL, Columns, DelayCell,
                                     FlipFlop, FlipFlopSet, GateLayoutError, Inverter, Nand2, Nor2, Poly,
                                     Strip, TransmissionGate, assign_tracks, draw_columns, inverter_columns,
                                     join, span)
from matsar.primitives.placer import HEIGHT as ROW_HEIGHT, Instance, PlacementError, devices, fold, place

GATES = [Inverter(), Inverter(drive=2), Inverter(drive=8), Nand2(), Nand2(drive=3), Nor2(), Nor2(drive=2),
         TransmissionGate(), TransmissionGate(drive=2), FlipFlop(), FlipFlop(drive=2), FlipFlopSet(),
         DelayCell(), DelayCell(delay=1.2), DelayCell(delay=12.0)]

# half the spacing rule of each layer that must stay clear of the cell's sides
SIDE_CLEAR = {"diff": 0.135, "tap": 0.135, "poly": 0.105, "licon": 0.085, "mcon": 0.095, "npc": 0.135,
              "met1": 0.07, "li": 0.085}

# layers that span the whole width, so that neighbours continue them
FULL_WIDTH = ("nwell", "nsdm", "psdm", "lvtn")


def _drawn(gate):
    drawing = Drawing(gate.name)
    placed = gate.draw(drawing, labels=False)
    return drawing, placed


def _um(region: db.Region) -> list[tuple[float, float, float, float]]:
    return sorted((box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU)
                  for box in (polygon.bbox() for polygon in region.each()))


# ---------------------------------------------------------------------------
# Row template
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gate", GATES, ids=lambda gate: gate.name)
def test_gate_keeps_its_sides_clear(gate):
    """Any two gates abut without a DRC error when every side looks the same."""
    drawing, placed = _drawn(gate)
    width = placed.width
    assert gate.width == width
    assert round(width / PITCH, 6) == round(width / PITCH)
    for layer, clear in SIDE_CLEAR.items():
        region = drawing.region(layer)
        if layer in ("met1", "li"):
            rails = db.Region()
            for low, high in ((0.0, RAIL), (HEIGHT - RAIL, HEIGHT)):
                rails.insert(db.Box(0, tech.nm(low - 0.2), tech.nm(width), tech.nm(high + 0.2)))
            region = region - rails
        edges = db.Region()
        edges.insert(db.Box(tech.nm(-1), tech.nm(-1), tech.nm(clear) - 1, tech.nm(HEIGHT + 1)))
        edges.insert(db.Box(tech.nm(width - clear) + 1, tech.nm(-1), tech.nm(width + 1), tech.nm(HEIGHT + 1)))
        assert (region & edges).is_empty(), f"{layer} within {clear} um of a side"


@pytest.mark.parametrize("layer", FULL_WIDTH + ("met1",))
def test_bands_are_the_same_in_every_gate(layer):
    """Wells, implants and rails meet their neighbours' at the same heights."""
    bands = set()
    for gate in GATES:
        drawing, placed = _drawn(gate)
        side = db.Region(db.Box(0, tech.nm(-1), 1, tech.nm(HEIGHT + 1)))
        bands.add(tuple(round(box[3] - box[1], 3) for box in _um(drawing.region(layer) & side)))
        for box in _um(drawing.region(layer) & side):
            assert box[0] == 0.0
    assert len(bands) == 1


def test_every_gate_is_one_row_high():
    for gate in GATES:
        drawing = gate.layout()
        box = drawing.cell.bbox()
        assert box.bottom == 0 and box.top == tech.nm(HEIGHT), gate.name
    assert ROW_HEIGHT == HEIGHT


def test_pmos_lengths():
    """Every PMOS is at L 0.5 um or more; a shorter one would leak ten times as much."""
    for gate in GATES:
        for device in gate.devices():
            if device.kind == "p":
                assert device.l >= 0.5, (gate.name, device.name)


def _short_source_drain(drawing) -> db.Region:
    """Diffusion beside a gate that ends nearer than poly.7's 0.25 um, as the kit's KLayout deck finds it."""
    diff = drawing.region("diff")
    gate = diff & drawing.region("poly")
    pairs = diff.enclosing_check(gate, tech.nm(0.25), False, db.Metrics.Projection)
    return pairs.polygons().with_area(1, None, False)


def _poly_near_diff(drawing) -> db.Region:
    """Field poly nearer a diffusion than poly.4's 0.075 um."""
    diff = drawing.region("diff")
    field = drawing.region("poly") - diff
    pairs = field.separation_check(diff, tech.nm(0.075), False, db.Metrics.Projection)
    return pairs.polygons().with_area(1, None, False)


@pytest.mark.parametrize("gate", GATES + [GateRow(), GateTest(), Residue()], ids=lambda gate: gate.name)
def test_source_and_drain_reach_past_every_gate(gate):
    """A shared strip between fingers of unequal width keeps 0.25 um of diffusion beyond each gate,
    in every gate and in the blocks drawn from them."""
    drawing = gate.layout()
    assert not (drawing.region("diff") & drawing.region("poly")).is_empty(), "no gate to judge"
    assert _short_source_drain(drawing).is_empty()
    assert _poly_near_diff(drawing).is_empty()


@pytest.mark.parametrize("reach, short", [(0.24, True), (0.25, False)])
def test_short_source_is_found_just_past_the_rule(reach, short):
    """A diffusion 0.24 um beyond a gate is short and one of 0.25 um is not; so is poly 0.07 um from it."""
    drawing = Drawing("probe")
    drawing.rect("diff", 0, 0, 0.5 + reach, 1.0)
    drawing.rect("poly", 0.25, -0.13, 0.5, 1.13)
    gap = round(reach - 0.17, 3)        # 0.07 um and 0.08 um of field to a poly wire beside it
    drawing.rect("poly", 0.5 + reach + gap, 0.2, 0.65 + reach + gap, 0.8)
    assert _short_source_drain(drawing).is_empty() != short
    assert _poly_near_diff(drawing).is_empty() != short


def test_source_and_drain_reach_past_every_gate_at_every_drive_and_delay():
    """The drive forms of the datasheet and the delay cell from 1.2 ns to 12 ns in steps of 0.1 ns."""
    cells = [Inverter(drive=2), Inverter(drive=8), Nand2(drive=3), Nor2(drive=2), TransmissionGate(drive=2),
             FlipFlop(drive=2), FlipFlopSet(drive=4)]
    cells += [DelayCell(delay=round(1.2 + 0.1 * step, 1)) for step in range(109)]
    for cell in cells:
        drawing = cell.layout()
        assert _short_source_drain(drawing).is_empty(), cell.name
        assert _poly_near_diff(drawing).is_empty(), cell.name


# a PMOS of width 1.0 um beside one of 0.84 um, both at span 2, in either order
def _step(length_wide: float, length_narrow: float, wide_first: bool) -> Columns:
    wide = Poly(None, "A", 2, p_w=1.0, p_l=length_wide)
    narrow = Poly(None, "B", 2, p_w=0.84, p_l=length_narrow)
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    return Columns([Strip(None, "VDD"), first, Strip(None, "Y"), second, Strip(None, "VDD")])


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("length", [0.5, 0.59])
def test_wider_finger_runs_past_a_shared_strip(length, wide_first):
    """At L 0.5 the strip's centre lies 0.21 um from the gate; the wider finger runs on to 0.25 um."""
    drawing = Drawing("step")
    draw_columns(drawing, _step(length, length, wide_first), ["A", "B", "Y", "VDD"], labels=False)
    assert _short_source_drain(drawing).is_empty()
    assert _poly_near_diff(drawing).is_empty()
    assert len(_um(drawing.region("diff"))) == 1
    # the wide finger's diffusion, below the narrow one's, reaches past the shared strip's
    # centre by 0.25 - (0.46 - L/2)
    band = db.Box(tech.nm(-10), tech.nm(P_TOP - 1.0), tech.nm(100), tech.nm(P_TOP - 0.84))
    wide = drawing.region("diff") & db.Region(band)
    reach = round(0.25 - (PITCH - length / 2), 3)
    left, _, right, _ = _um(wide)[0]
    strip = 3 * PITCH
    if wide_first:
        assert right == pytest.approx(strip + reach, abs=0.003)
    else:
        assert left == pytest.approx(strip - reach, abs=0.003)


@pytest.mark.parametrize("wide_first", [True, False])
def test_wider_finger_too_near_the_next_poly_fails(wide_first):
    """At L 0.6 on both, the wider finger would end 0.07 um from the next poly, just inside poly.4's 0.075."""
    with pytest.raises(GateLayoutError, match="needs a longer span"):
        draw_columns(Drawing("step"), _step(0.6, 0.6, wide_first), ["A", "B", "Y", "VDD"], labels=False)


# ---------------------------------------------------------------------------
# Column compiler
# ---------------------------------------------------------------------------

def test_columns_share_a_strip_only_where_nets_agree():
    shared = join(inverter_columns("A", "Y").mirrored(), inverter_columns("B", "Z"))
    assert len(shared.items) == 5
    apart = join(inverter_columns("A", "Y"), inverter_columns("B", "Z"))
    assert len(apart.items) == 7
    assert apart.items[3] == Poly(None, None)


@pytest.mark.parametrize("columns, message", [
    (Columns([Poly("A", "A"), Strip("Y", "Y")]), "start and end with a strip"),
    (Columns([Strip("VSS", "VDD"), Strip("Y", "Y")]), "alternate"),
    (Columns([Strip("VSS", None), Poly("A", "A"), Strip("Y", "Y")]), "lacks a diffusion strip"),
    (Columns([Strip("VSS", "VDD"), Poly("A", None), Strip("Y", "Y")]), "no device beside it"),
    (Columns([Strip("VDD", "VDD"), Poly("A", "A"), Strip("Y", "Y")]), "VDD on an NMOS strip"),
    (Columns([Strip("VSS", "VDD"), Poly("A", "A", span=2, n_l=1.0, p_l=1.0), Strip("Y", "Y")]),
     "needs a span"),
    (Columns([Strip("VSS", "VDD"), Poly("A", "A", n_w=0.9), Strip("Y", "Y")]), "finger width"),
])
def test_columns_that_cannot_be_drawn_fail(columns, message):
    with pytest.raises(GateLayoutError, match=message):
        draw_columns(Drawing("bad"), columns, ["A", "Y", "VDD", "VSS"], labels=False)


def test_spans_fit_the_gate_length():
    assert span(0.35) == 2 and span(0.5) == 2 and span(0.64) == 2 and span(0.65) == 4 and span(1.0) == 4 and span(2.0) == 6


def test_nets_in_a_loop_of_orders_fail():
    """Two split gate columns whose NMOS and PMOS nets swap cannot be ordered."""
    columns = Columns([Strip("X", "X"), Poly("P", "Q"), Strip("Y", "Y"), Poly("Q", "P"), Strip("X", "X")])
    with pytest.raises(GateLayoutError, match="loop"):
        assign_tracks(columns, ["X", "Y", "P", "Q"])


def test_too_many_tracks_fail():
    """Seven nets that all span the cell need more than the row's six tracks."""
    items = [Strip("VSS", "VDD")]
    for index in range(7):
        items += [Poly(f"a{index}", f"a{index}"), Strip("VSS", "VDD")]
    for index in range(7):
        items += [Poly(f"a{index}", f"a{index}"), Strip("VSS", "VDD")]
    with pytest.raises(GateLayoutError, match="no free track"):
        assign_tracks(Columns(items), [])


def test_port_with_no_contact_fails():
    with pytest.raises(GateLayoutError, match="reaches no contact"):
        assign_tracks(inverter_columns("A", "Y"), ["A", "Y", "B"])


def test_pins_take_distinct_columns():
    for gate in GATES:
        _, placed = _drawn(gate)
        columns = [x for x, _ in placed.pins.values()]
        assert len(columns) == len(set(columns)), gate.name


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind, values, parameter", [
    (Inverter, dict(drive=0), "drive"),
    (Inverter, dict(drive=9), "drive"),
    (FlipFlop, dict(drive=5), "drive"),
    (DelayCell, dict(delay=1.15), "delay"),
    (DelayCell, dict(delay=12.5), "delay"),
])
def test_refused_gate_parameters(kind, values, parameter):
    with pytest.raises(ParameterError, match=parameter):
        kind(**values)


@pytest.mark.parametrize("delay", [1.2, 1.5, 2.0, 3.0, 5.0, 8.0, 12.0])
def test_delay_cell_stages_are_odd_and_lengths_in_range(delay):
    cell = DelayCell(delay=delay)
    assert cell.stages() % 2 == 1
    assert DELAY_L_MIN <= cell.length() <= DELAY_L_MAX


def test_longer_delays_take_more_stages_or_longer_gates():
    cells = [DelayCell(delay=delay) for delay in (1.2, 2.0, 4.0, 6.0, 8.0, 12.0)]
    keys = [(cell.stages(), cell.length()) for cell in cells]
    assert keys == sorted(keys) and len(set(keys)) == len(keys)


# ---------------------------------------------------------------------------
# Placer
# ---------------------------------------------------------------------------

def test_fold_keeps_rows_within_three_heights():
    widths = [2.76] * 40
    rows = fold(widths)
    assert sum(len(row) for row in rows) == 40
    assert [index for row in rows for index in row] == list(range(40))
    for row in rows:
        assert sum(widths[index] for index in row) <= 3 * len(rows) * HEIGHT + max(widths)
    assert fold(widths, rows=1) == [list(range(40))]


def test_fold_adds_a_row_just_past_the_ratio():
    """A row exactly three heights long stays one row; a little more makes two."""
    assert len(fold([3 * HEIGHT])) == 1
    assert len(fold([3 * HEIGHT / 2, 3 * HEIGHT / 2 + 0.1])) == 2


def test_block_devices_carry_instance_names():
    found = devices([Instance.of("first", Inverter(), A="IN", Y="mid"),
                     Instance.of("second", Nand2(), A="mid", B="EN", Y="OUT")])
    assert {device.name for device in found} >= {"first_n0", "second_g0na"}
    assert {device.g for device in found} == {"IN", "mid", "EN"}
    assert any(device.s == "second_m0" for device in found)


@pytest.mark.parametrize("instances, ports, message", [
    ([Instance.of("a", Inverter(), A="IN", Y="OUT"), Instance.of("a", Inverter(), A="OUT", Y="Z")],
     ["IN", "Z"], "repeat"),
    ([Instance.of("a", Inverter(), A="IN")], ["IN"], "not connected"),
    ([Instance.of("a", Inverter(), A="IN", Y="OUT")], ["IN", "OUT", "EXTRA"], "reach no gate"),
    ([Instance.of("a", Inverter(), A="IN", Y="dangling")], ["IN"], "one pin"),
])
def test_placer_refuses_bad_netlists(instances, ports, message):
    with pytest.raises(PlacementError, match=message):
        place("bad", instances, ports)


def test_placer_runs_out_of_met3_tracks():
    """Every net spans the whole row, so the row needs one track per net."""
    nets = [f"n{index}" for index in range(12)]
    left = [Instance.of(f"l{index}", Inverter(), A=f"in{index}", Y=net) for index, net in enumerate(nets)]
    right = [Instance.of(f"r{index}", Inverter(), A=net, Y=f"out{index}") for index, net in enumerate(nets)]
    ports = [f"in{index}" for index in range(12)] + [f"out{index}" for index in range(12)]
    with pytest.raises(PlacementError, match="met3 tracks"):
        place("crowded", left + right, ports, rows=1)


def test_rows_alternate_and_share_rails():
    placement = place("two", [Instance.of(f"i{index}", FlipFlop(), D=f"d{index}", CK="CK", RN="RN",
                                          Q=f"q{index}") for index in range(4)],
                      [f"d{index}" for index in range(4)] + [f"q{index}" for index in range(4)]
                      + ["CK", "RN", "VDD", "VSS"], rows=2)
    assert len(placement.rows) == 2
    assert placement.rails["VSS"] == [RAIL / 2, 2 * HEIGHT - RAIL / 2]
    assert placement.rails["VDD"] == [HEIGHT]
    assert {row for _, row in placement.places.values()} == {0, 1}
    # CK reaches both rows through one met4 column
    assert {track.row for track in placement.tracks["CK"]} == {0, 1}


def test_gate_row_and_test_block_port_lists_match_their_schematics():
    for cell in (GateRow(), GateTest()):
        assert [port.name for port in cell.port_list()] == cell.schematic().ports
        drawing = cell.layout()
        assert drawing.cell.bbox().height() % tech.nm(HEIGHT) == 0


def test_test_block_is_folded_within_three_heights():
    placement = place("gate_test", GateTest().instances(), GateTest().ports())
    height = len(placement.rows) * HEIGHT
    assert max(placement.row_ends) - 2.3 <= 3 * height
