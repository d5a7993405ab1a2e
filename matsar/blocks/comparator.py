# ---------------------------------------------------------------------------
# comparator.py  StrongARM latch with SR latch and ready gate
# ---------------------------------------------------------------------------

from __future__ import annotations

from pydantic import Field, model_validator

from matsar import tech
from matsar.cell import Cell, Drawing, Port, Schematic
from matsar.primitives.channel import label_ports, route
from matsar.primitives.guard_ring import GuardRing, Group, draw_group, draw_ring, well
from matsar.primitives.mosfet import Mosfet, SeriesPair, SharedPair, length, width
from matsar.primitives.pair import LatchPair, MatchedPair

GROUP_GAP     = 0.66     # ring to ring, same kind
WELL_GAP      = 0.90     # N-well ring to P+ ring
INPUT_AREA    = 8.0      # um2 per input device, for the offset budget
INPUT_L_MIN   = 0.5

PORTS = [Port("INP", "INPUT"), Port("INN", "INPUT"), Port("CLK", "INPUT"),
         Port("Q", "OUTPUT"), Port("QB", "OUTPUT"), Port("RDY", "OUTPUT"),
         Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

# Each differential net lies between one VSS and one VDD track, so that both
# halves couple to the same quiet neighbours.
ORDER_DOWN = ["VSS", "DN", "VDD", "DP", "VSS", "OUTN", "VDD", "OUTP", "VSS", "TAIL"]
ORDER_UP   = ["VSS", "OUTN", "VDD", "OUTP", "VSS", "INP", "VDD", "INN", "VSS", "CLK"]


class Comparator(Cell):
    """StrongARM comparator, NMOS input pair, NAND SR latch and ready NAND."""

    cell_name = "comparator"

    input_w:   float = Field(default=4.0, ge=tech.MOS_W_MIN, le=tech.MOS_W_MAX)
    input_l:   float = Field(default=0.5, ge=INPUT_L_MIN, le=tech.MOS_L_MAX)
    input_nf:  int   = Field(default=4, ge=4, le=16, multiple_of=4)
    tail_w:    float = width(2.0)
    tail_l:    float = length(0.35)
    tail_nf:   int   = Field(default=2, ge=1, le=16)
    latch_n_w: float = width(1.0)
    latch_n_l: float = length(0.35)
    latch_p_w: float = width(1.0)
    latch_p_l: float = length(0.35)
    latch_nf:  int   = Field(default=2, ge=2, le=16, multiple_of=2)
    reset_w:   float = width(0.84)
    reset_l:   float = length(1.0)
    logic_n_w: float = width(0.84)
    logic_n_l: float = length(0.35)
    logic_p_w: float = width(0.84)
    logic_p_l: float = length(1.0)

    @model_validator(mode="after")
    def _input_area(self):
        area = self.input_w * self.input_nf * self.input_l
        if area < INPUT_AREA - 1e-9:
            raise ValueError(f"input device area W x L = {area:.2f} um2 is below {INPUT_AREA} um2")
        return self

    # primitives
    def _parts(self):
        return dict(
            pair=MatchedPair(kind="n", w=self.input_w, l=self.input_l, nf=self.input_nf),
            tail=Mosfet(kind="n", w=self.tail_w, l=self.tail_l, nf=self.tail_nf),
            latch_n=LatchPair(kind="n", w=self.latch_n_w, l=self.latch_n_l, nf=self.latch_nf),
            latch_p=LatchPair(kind="p", w=self.latch_p_w, l=self.latch_p_l, nf=self.latch_nf),
            reset=SharedPair(kind="p", w=self.reset_w, l=self.reset_l),
            pull_down=SeriesPair(kind="n", w=self.logic_n_w, l=self.logic_n_l),
            pull_up=SharedPair(kind="p", w=self.logic_p_w, l=self.logic_p_l),
        )

    def port_list(self) -> list[Port]:
        return list(PORTS)

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    def schematic(self) -> Schematic:
        part = self._parts()
        rails = dict(vss="VSS", vdd="VDD")
        sheet = Schematic([port.name for port in PORTS])

        # StrongARM
        sheet.add(part["tail"].devices("tail", d="TAIL", g="CLK", s="VSS", **rails))
        sheet.add(part["pair"].devices("in", d_a="DN", g_a="INP", d_b="DP", g_b="INN", s="TAIL", **rails))
        sheet.add(part["latch_n"].devices("ln", d_a="OUTN", s_a="DN", d_b="OUTP", s_b="DP", **rails))
        sheet.add(part["latch_p"].devices("lp", d_a="OUTN", s_a="VDD", d_b="OUTP", s_b="VDD", **rails))
        sheet.add(part["reset"].devices("ro", "OUTN", "CLK", "VDD", "CLK", "OUTP", **rails))
        sheet.add(part["reset"].devices("rd", "DN", "CLK", "VDD", "CLK", "DP", **rails))

        # SR latch and ready gate
        for name, out, a, b in (("q", "Q", "OUTN", "QB"), ("qb", "QB", "OUTP", "Q"),
                                ("rdy", "RDY", "OUTP", "OUTN")):
            sheet.add(part["pull_down"].devices(f"{name}n", out, a, b, f"{out}_X", "VSS", **rails))
            sheet.add(part["pull_up"].devices(f"{name}p", out, a, "VDD", b, out, **rails))
        return sheet

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def groups(self) -> list[Group]:
        part = self._parts()
        rails = dict(vss="VSS", vdd="VDD")
        logic_p, logic_n = [], []
        for out, a, b in (("Q", "OUTN", "QB"), ("QB", "OUTP", "Q"), ("RDY", "OUTP", "OUTN")):
            logic_n += part["pull_down"].islands(out, a, b, f"{out}_X", "VSS", **rails)
            logic_p += part["pull_up"].islands(out, a, "VDD", b, out, **rails)
        reset = (part["reset"].islands("OUTN", "CLK", "VDD", "CLK", "OUTP", **rails)
                 + part["reset"].islands("DN", "CLK", "VDD", "CLK", "DP", **rails))
        latch_p = part["latch_p"].islands("OUTN", "VDD", "OUTP", "VDD", **rails)
        latch_n = part["latch_n"].islands("OUTN", "DN", "OUTP", "DP", **rails)
        inputs = (part["pair"].islands("DN", "INP", "DP", "INN", "TAIL", **rails)
                  + part["tail"].islands("TAIL", "CLK", "VSS", **rails))
        return [Group("p", logic_p, "VDD"), Group("p", reset, "VDD"), Group("p", latch_p, "VDD"),
                Group("n", latch_n, "VSS"), Group("n", inputs, "VSS"), Group("n", logic_n, "VSS")]

    def layout(self) -> Drawing:
        drawing = Drawing(self.cell_name)
        placed, pins = [], []
        x = 0.0
        previous = None
        for group in self.groups():
            ring = GuardRing(kind=group.kind)
            if previous is not None:
                x += WELL_GAP if previous != group.kind else GROUP_GAP
            item = draw_group(drawing, group, x, 0.0, ring)
            pins += item.pins
            pins += draw_ring(drawing, item, ring)
            well(drawing, item, ring)
            placed.append(item)
            x = item.x1 + ring.width
            previous = group.kind

        bottom = min(item.y0 for item in placed) - GuardRing(kind="n").width
        top = max(item.y1 for item in placed) + GuardRing(kind="n").width
        tracks = route(drawing, pins, bottom, top, x + 0.6, ORDER_DOWN, ORDER_UP,
                       pairs=[("DN", "DP"), ("OUTN", "OUTP"), ("INP", "INN"), ("Q", "QB")])
        label_ports(drawing, tracks, [port.name for port in PORTS])
        _merge_wells(drawing)
        return _to_origin(drawing)


def _merge_wells(drawing: Drawing) -> None:
    """Fill N-well gaps narrower than the well spacing rule."""
    layer = drawing.layer("nwell")
    wells = drawing.region("nwell")
    gap = tech.nm(tech.RULES["nwell.space"])
    filled = wells.sized(gap // 2).sized(-(gap // 2)).merged()
    drawing.cell.shapes(layer).clear()
    drawing.cell.shapes(layer).insert(filled)


def _to_origin(drawing: Drawing) -> Drawing:
    """Move the cell so that its boundary starts at (0, 0)."""
    import klayout.db as db
    box = drawing.cell.bbox()
    drawing.cell.transform(db.Trans(-box.left, -box.bottom))
    box = drawing.cell.bbox()
    drawing.cell.shapes(drawing.layer("prbndry")).insert(box)
    return drawing
