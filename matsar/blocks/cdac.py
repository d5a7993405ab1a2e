# ---------------------------------------------------------------------------
# cdac.py  common-centroid MIM array with residue units
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Literal

from pydantic import Field

from matsar.cell import Cell, Drawing, Port, Schematic
from matsar.primitives.centroid import (BINARY, DUMMY, RESIDUE, TERMINATION, CentroidMap,
                                        MapError)
from matsar.primitives.guard_ring import IMPLANT, GuardRing
from matsar.primitives.mim import PLATE_MARGIN, STRAP, MimUnit

# ---------------------------------------------------------------------------
# Spacings (um)
# ---------------------------------------------------------------------------

PLATE_GAP   = 1.20     # met3 plates of different nets (capm.2b)
TRACK_CLEAR = 1.385    # plate edge to the nearest track centre
TRACK_PITCH = 0.42
TRACK       = 0.28     # met2 track width
STUB        = 0.40     # met3 stub height
STUB_OFFSET = 0.20     # stub edge from the unit's centre line
VIA2        = 0.20
VIA_END     = 0.085    # metal beyond a via at a wire end
BAND        = 1.00     # TOP bus on met4
B_BAND      = 1.60     # CR_B bus on met5
BAND_GAP    = 0.45     # strap end to the other net's bus
PAD_GAP     = 0.40     # met4 to a dummy's met4
VIA4        = 0.80
VIA4_M4     = 0.19     # met4 around via4
SHIELD      = 0.40     # VSS met4 between residue and DAC columns
COVER_GAP   = 0.60     # plate edge to the VSS met4 over a channel
BUS         = 0.50     # met3 bottom-plate buses
BUS_GAP     = 0.40
TAP_GAP     = 0.60     # tap ring to the nearest metal
VIA1        = 0.15

GROUP_NETS = {token: f"BP{token}" for token in BINARY} | {TERMINATION: "BPT", RESIDUE: "CR_A"}
TRACK_ORDER = ["7", "6", "5", "4", "3", "2", "1", "0", TERMINATION, RESIDUE]
BUS_ORDER = ["CR_A", "BPT", "BP0", "BP1", "BP2", "BP3", "BP4", "BP5", "BP6", "BP7"]

PORTS = ([Port("TOP"), Port("CR_A"), Port("CR_B")]
         + [Port(f"BP{bit}", "INPUT") for bit in range(7, -1, -1)]
         + [Port("BPT", "INPUT"), Port("VSS", "INOUT", "GROUND")])


@dataclass
class Geometry:
    """Places of the array in um, before the move to the origin."""
    plate:    float
    columns:  list[float] = field(default_factory=list)     # plate left edge per map column
    rows:     list[float] = field(default_factory=list)     # plate bottom per map row
    channels: list[tuple[float, list[str]]] = field(default_factory=list)  # left edge, slot tokens
    ring_x:   tuple[float, float] = (0.0, 0.0)
    ring_y:   tuple[float, float] = (0.0, 0.0)
    top_bus:  tuple[float, float] = (0.0, 0.0)
    b_bus:    tuple[float, float] = (0.0, 0.0)
    buses:    dict[str, float] = field(default_factory=dict)   # bus bottom per net


class Cdac(Cell):
    """Binary MIM array b7 to b0, termination and residue units, in a dummy ring."""

    cell_name = "cdac"
    name_keys = {"unit": "u", "residue_units": "r"}

    unit:          float = Field(default=1.5, ge=1.5, le=10.0)
    residue_units: Literal[32, 64, 128, 256] = 256

    def unit_cell(self) -> MimUnit:
        return MimUnit(side=self.unit)

    def centroid_map(self) -> CentroidMap:
        found = CentroidMap.load(self.residue_units)
        problems = found.column_problems()
        if problems:
            raise MapError("; ".join(problems))
        return found

    def port_list(self) -> list[Port]:
        return PORTS

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    def schematic(self) -> Schematic:
        grid = self.centroid_map()
        unit = self.unit_cell()
        kinds = grid.column_kinds()
        sheet = Schematic([port.name for port in PORTS])
        devices = []
        for row, text in enumerate(grid.rows):
            for column, token in enumerate(text):
                name = f"u{row}_{column}"
                if token == DUMMY:
                    strap = "CR_B" if kinds[column] == RESIDUE else "TOP"
                    devices.append(unit.dummy(name, strap))
                elif token == RESIDUE:
                    devices.append(unit.device(name, "CR_B", "CR_A"))
                else:
                    devices.append(unit.device(name, "TOP", GROUP_NETS[token]))
        ring = 2 * (grid.width + 2) + 2 * grid.height
        devices += [unit.dummy(f"ring{index}", "VSS") for index in range(ring)]
        sheet.add(devices)
        return sheet

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def geometry(self) -> Geometry:
        grid = self.centroid_map()
        kinds = grid.column_kinds()
        plate = self.unit_cell().plate
        shape = Geometry(plate)

        # tracks of each channel, mirrored in the right half
        pairs = grid.width // 2
        slot_count = 1
        present = []
        for pair in range(pairs):
            tokens = {grid.rows[row][column] for row in range(grid.height)
                      for column in (2 * pair, 2 * pair + 1)} - {DUMMY}
            ordered = [token for token in TRACK_ORDER if token in tokens]
            present.append(ordered)
            slot_count = max(slot_count, len(ordered))
        widths = {"D": 2 * TRACK_CLEAR + (slot_count - 1) * TRACK_PITCH, RESIDUE: 2 * TRACK_CLEAR}

        # columns, left to right, between the two ring columns
        x = plate + PLATE_GAP
        for pair in range(pairs):
            kind = kinds[2 * pair]
            width = widths[kind]
            slots = [""] * (slot_count if kind == "D" else 1)
            if pair < pairs // 2:
                slots[:len(present[pair])] = present[pair]
            else:
                slots[len(slots) - len(present[pair]):] = present[pair][::-1]
            shape.columns += [x, x + plate + width]
            shape.channels.append((x + plate, slots))
            x += 2 * plate + width + PLATE_GAP
        shape.ring_x = (0.0, x)

        # rows, top row of the map highest
        pitch = plate + PLATE_GAP
        shape.rows = [(grid.height - 1 - row) * pitch for row in range(grid.height)]
        top = shape.rows[0] + plate - PLATE_MARGIN            # capm top of the top row
        bottom = PLATE_MARGIN                                 # capm bottom of the bottom row
        shape.top_bus = (top + BAND_GAP, top + BAND_GAP + BAND)
        shape.b_bus = (bottom - BAND_GAP - B_BAND, bottom - BAND_GAP)
        ring_top = shape.top_bus[1] + PAD_GAP - PLATE_MARGIN
        strap_end = sum(shape.b_bus) / 2 - VIA4 / 2 - VIA4_M4
        ring_bottom = strap_end - PAD_GAP + PLATE_MARGIN - plate
        shape.ring_y = (ring_bottom, ring_top)

        # bottom-plate buses below the ring
        level = ring_bottom - PLATE_GAP
        for net in BUS_ORDER:
            shape.buses[net] = level - BUS
            level -= BUS + BUS_GAP
        return shape

    def unit_places(self) -> list[tuple[str, float, float]]:
        """Group token and capm centre of every place in the map, in cell um."""
        grid = self.centroid_map()
        shape = self.geometry()
        origin_x, origin_y = self.origin(shape)
        half = PLATE_MARGIN + self.unit / 2
        return [(token, shape.columns[column] + half - origin_x, shape.rows[row] + half - origin_y)
                for row, text in enumerate(grid.rows) for column, token in enumerate(text)]

    def origin(self, shape: Geometry) -> tuple[float, float]:
        outside = TAP_GAP + GuardRing(kind="n").width + IMPLANT
        return (shape.ring_x[0] - outside, min(shape.buses.values()) - outside)

    def layout(self) -> Drawing:
        grid = self.centroid_map()
        kinds = grid.column_kinds()
        unit = self.unit_cell()
        shape = self.geometry()
        plate, side = shape.plate, self.unit
        drawing = Drawing(self.name)
        tracks: dict[tuple[int, str], list[float]] = {}

        # units, dummies and stubs
        for row, text in enumerate(grid.rows):
            for column, token in enumerate(text):
                x = shape.columns[column] + PLATE_MARGIN
                y = shape.rows[row] + PLATE_MARGIN
                if token == DUMMY:
                    unit.draw_dummy(drawing, x, y, pad=False)
                    continue
                unit.draw(drawing, x, y)
                self._stub(drawing, shape, column, y + side / 2, token, tracks)

        # straps, TOP bus on met4 above, CR_B bus on met5 below
        left_pin = -TAP_GAP
        via_y = sum(shape.b_bus) / 2
        for column, kind in enumerate(kinds):
            middle = shape.columns[column] + plate / 2
            if kind == RESIDUE:
                drawing.rect("met4", middle - STRAP / 2, via_y, middle + STRAP / 2,
                             shape.rows[0] + plate - PLATE_MARGIN)
                landing = VIA4 / 2 + VIA4_M4
                drawing.rect("met4", middle - landing, via_y - landing, middle + landing, via_y + landing)
                drawing.rect("via4", middle - VIA4 / 2, via_y - VIA4 / 2,
                             middle + VIA4 / 2, via_y + VIA4 / 2)
            else:
                drawing.rect("met4", middle - STRAP / 2, PLATE_MARGIN, middle + STRAP / 2,
                             shape.top_bus[1])
        d_columns = [shape.columns[c] for c, kind in enumerate(kinds) if kind == "D"]
        r_columns = [shape.columns[c] for c, kind in enumerate(kinds) if kind == RESIDUE]
        drawing.rect("met4", left_pin, shape.top_bus[0],
                     max(d_columns) + (plate + STRAP) / 2, shape.top_bus[1])
        drawing.rect("met5", left_pin, shape.b_bus[0],
                     max(r_columns) + plate / 2 + VIA4 / 2 + 0.31, shape.b_bus[1])
        self._pin(drawing, "met4", "TOP", left_pin, shape.top_bus[0], left_pin + 0.5, shape.top_bus[1])
        self._pin(drawing, "met5", "CR_B", left_pin, shape.b_bus[0], left_pin + 0.5, shape.b_bus[1])
        self._shields(drawing, shape, kinds)

        # tracks down to the buses
        right_end = shape.ring_x[1] + plate
        spans: dict[str, list[float]] = {}
        for (channel, net), heights in tracks.items():
            left, slots = shape.channels[channel]
            token = next(token for token, name in GROUP_NETS.items() if name == net)
            x = left + TRACK_CLEAR + slots.index(token) * TRACK_PITCH
            bus = shape.buses[net]
            drawing.rect("met2", x - TRACK / 2, bus + BUS / 2 - VIA2 / 2 - VIA_END,
                         x + TRACK / 2, max(heights) + VIA2 / 2 + VIA_END)
            _via2(drawing, x, bus + BUS / 2)
            spans.setdefault(net, []).append(x)
        for net, bottom in shape.buses.items():
            drawing.rect("met3", min(spans[net]) - 0.25, bottom, right_end, bottom + BUS)
            self._pin(drawing, "met3", net, right_end - 1.0, bottom, right_end, bottom + BUS)

        self._ring(drawing, shape, grid)
        self._tap(drawing, shape)
        return drawing.to_origin()

    def _stub(self, drawing: Drawing, shape: Geometry, column: int, centre: float,
              token: str, tracks: dict) -> None:
        """met3 from the plate into its channel, via2 down to the group's track."""
        pair, right = divmod(column, 2)
        left, slots = shape.channels[pair]
        x = left + TRACK_CLEAR + slots.index(token) * TRACK_PITCH
        reach = VIA2 / 2 + VIA_END
        if right:
            y0 = centre - STUB_OFFSET - STUB
            drawing.rect("met3", x - reach, y0, shape.columns[column], y0 + STUB)
        else:
            y0 = centre + STUB_OFFSET
            drawing.rect("met3", left, y0, x + reach, y0 + STUB)
        _via2(drawing, x, y0 + STUB / 2)
        tracks.setdefault((pair, GROUP_NETS[token]), []).append(y0 + STUB / 2)

    def _shields(self, drawing: Drawing, shape: Geometry, kinds: list[str]) -> None:
        """VSS met4 between residue and DAC columns and over the DAC channels.

        Between the columns they take out about 20 fF from CR_B to TOP. Over a
        channel they keep the bottom-plate tracks from TOP's straps, whose
        coupling does not scale with a group's units and so sets the DNL. The
        shields end on the bottom ring's met4, below the TOP bus.
        """
        plate = shape.plate
        bottom = shape.ring_y[0] + PLATE_MARGIN
        top = shape.top_bus[0] - BAND_GAP
        for column in range(len(kinds) - 1):
            if kinds[column] == kinds[column + 1]:
                continue
            middle = (shape.columns[column] + plate + shape.columns[column + 1]) / 2
            drawing.rect("met4", middle - SHIELD / 2, bottom, middle + SHIELD / 2, top)
        for pair, (left, _) in enumerate(shape.channels):
            if kinds[2 * pair] != "D":
                continue
            right = shape.columns[2 * pair + 1]
            drawing.rect("met4", left + COVER_GAP, bottom, right - COVER_GAP, top)
        left, right = shape.ring_x
        drawing.rect("met4", left + PLATE_MARGIN, bottom, right + PLATE_MARGIN + self.unit,
                     bottom + self.unit)

    def _ring(self, drawing: Drawing, shape: Geometry, grid: CentroidMap) -> None:
        """Dummy ring on one met3 loop, tied to VSS."""
        unit = self.unit_cell()
        plate = shape.plate
        left, right = shape.ring_x
        bottom, top = shape.ring_y
        for y in (bottom, top):
            drawing.rect("met3", left, y, right + plate, y + plate)
            for x in [left] + shape.columns + [right]:
                unit.draw_dummy(drawing, x + PLATE_MARGIN, y + PLATE_MARGIN, pad=True)
        for x in (left, right):
            drawing.rect("met3", x, bottom, x + plate, top + plate)
            for y in shape.rows:
                unit.draw_dummy(drawing, x + PLATE_MARGIN, y + PLATE_MARGIN, pad=True)

        # VSS pin in the left column, between two dummies
        gap = shape.rows[grid.height // 2] + plate + PLATE_GAP / 2
        self._pin(drawing, "met3", "VSS", left, gap - 0.3, left + plate, gap + 0.3)

    def _tap(self, drawing: Drawing, shape: Geometry) -> None:
        """P+ substrate ring round the cell, joined to the dummy ring on the left."""
        ring = GuardRing(kind="n")
        plate = shape.plate
        x0 = shape.ring_x[0] - TAP_GAP
        x1 = shape.ring_x[1] + plate + TAP_GAP
        y0 = min(shape.buses.values()) - TAP_GAP
        y1 = shape.ring_y[1] + plate + TAP_GAP
        ring.draw(drawing, x0, y0, x1, y1)

        # met2 bridges from the ring's met1 to the dummy ring's met3
        for y in shape.rows:
            middle = y + plate + PLATE_GAP / 2
            if middle > shape.rows[0] + plate:
                continue
            drawing.rect("met2", x0 - ring.width, middle - 0.2, shape.ring_x[0] + plate / 2 + 0.2,
                         middle + 0.2)
            drawing.rect("via1", x0 - ring.width / 2 - VIA1 / 2, middle - VIA1 / 2,
                         x0 - ring.width / 2 + VIA1 / 2, middle + VIA1 / 2)
            _via2(drawing, shape.ring_x[0] + plate / 2, middle)

    @staticmethod
    def _pin(drawing: Drawing, layer: str, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        drawing.rect(f"{layer}.pin", x0, y0, x1, y1)
        drawing.label(f"{layer}.label", net, (x0 + x1) / 2, (y0 + y1) / 2)


def _via2(drawing: Drawing, x: float, y: float) -> None:
    drawing.rect("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
