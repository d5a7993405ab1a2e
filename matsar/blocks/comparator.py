# ---------------------------------------------------------------------------
# comparator.py  double-tail latch with SR latch and ready gate
# ---------------------------------------------------------------------------

from __future__ import annotations

from pydantic import Field, model_validator

from matsar import tech
from matsar.cell import Cell, Drawing, Port, Schematic
from matsar.primitives.channel import label_ports, route
from matsar.primitives.guard_ring import Group
from matsar.primitives.mosfet import Mosfet, SeriesPair, SharedPair, length, width
from matsar.primitives.pair import LatchPair, MatchedPair
from matsar.primitives.row import merge_wells, place_row

INPUT_AREA    = 8.0      # um2 per input device, for the offset budget
INPUT_L_MIN   = 0.5

PORTS = [Port("INP", "INPUT"), Port("INN", "INPUT"), Port("CLK", "INPUT"),
         Port("Q", "OUTPUT"), Port("QB", "OUTPUT"), Port("RDY", "OUTPUT"),
         Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

# Tracks nearest the row get the shortest stubs, so the first-stage nodes,
# whose capacitance sets the integration time, come first.
ORDER_DOWN = ["VSS", "DN", "VDD", "DP", "VSS", "OUTP", "VDD", "OUTN", "VSS", "SP", "SN", "SETP", "SETN",
              "TOP", "Q", "", "QB", "TAIL"]
ORDER_UP   = ["VSS", "DN", "VDD", "DP", "VSS", "OUTP", "VDD", "OUTN", "VSS", "CLK", "CLKB",
              "SP", "SN", "SETP", "SETN", "Q", "", "QB", "INP", "", "INN"]


class Comparator(Cell):
    """Double-tail comparator: NMOS input stage, latch with its own tail, NOR SR latch."""

    cell_name = "comparator"

    # first stage
    input_w:   float = Field(default=4.0, ge=tech.MOS_W_MIN, le=tech.MOS_W_MAX)
    input_l:   float = Field(default=0.5, ge=INPUT_L_MIN, le=tech.MOS_L_MAX)
    input_nf:  int   = Field(default=4, ge=4, le=16, multiple_of=4)
    tail_w:    float = width(2.0)
    tail_l:    float = length(0.35)
    tail_nf:   int   = Field(default=4, ge=1, le=16)
    reset_w:   float = width(4.0)       # on DN and DP
    reset_l:   float = length(0.5)
    equal_w:   float = width(1.0)       # DN to DP during reset
    charge_w:  float = width(2.0)       # TAIL to VDD during reset
    charge_l:  float = length(0.5)
    charge_nf: int   = Field(default=2, ge=1, le=8)

    # second stage
    gate_w:    float = width(2.0)       # DN and DP release OUTP and OUTN
    gate_l:    float = length(0.35)
    latch_n_w: float = width(0.84)
    latch_n_l: float = length(0.35)
    latch_p_w: float = width(1.68)
    latch_p_l: float = length(0.35)
    latch_nf:  int   = Field(default=1, ge=1, le=16)
    top_w:     float = width(2.0)       # second-stage tail, one finger
    top_l:     float = length(0.35)
    top_nf:    int   = Field(default=4, ge=1, le=16)
    clock_n_w: float = width(2.0)
    clock_p_w: float = width(1.68)
    clock_p_l: float = length(1.0)

    # output buffers, two inverters on each latch output
    buffer_n_w: float = width(1.26)
    buffer_p_w: float = width(1.68)
    drive_n_w:  float = width(1.68)
    drive_p_w:  float = width(2.52)

    # SR latch and ready gate
    logic_n_w: float = width(0.84)
    logic_n_l: float = length(0.35)
    logic_p_w: float = width(1.26)      # series pair of each NOR
    logic_p_l: float = length(0.35)
    ready_n_w: float = width(0.84)
    ready_p_w: float = width(2.0)
    ready_p_l: float = length(1.0)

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
            reset=SharedPair(kind="p", w=self.reset_w, l=self.reset_l),
            equal=Mosfet(kind="p", w=self.equal_w, l=self.reset_l),
            charge=Mosfet(kind="p", w=self.charge_w, l=self.charge_l, nf=self.charge_nf),
            buffer_n=SharedPair(kind="n", w=self.buffer_n_w, l=self.logic_n_l),
            buffer_p=SharedPair(kind="p", w=self.buffer_p_w, l=self.logic_p_l),
            drive_n=SharedPair(kind="n", w=self.drive_n_w, l=self.logic_n_l),
            drive_p=SharedPair(kind="p", w=self.drive_p_w, l=self.logic_p_l),
            gates=SharedPair(kind="n", w=self.gate_w, l=self.gate_l),
            latch_n=LatchPair(kind="n", w=self.latch_n_w, l=self.latch_n_l, nf=self.latch_nf),
            latch_p=LatchPair(kind="p", w=self.latch_p_w, l=self.latch_p_l, nf=self.latch_nf),
            top=Mosfet(kind="p", w=self.top_w, l=self.top_l, nf=self.top_nf),
            clock_n=Mosfet(kind="n", w=self.clock_n_w, l=self.logic_n_l),
            clock_p=Mosfet(kind="p", w=self.clock_p_w, l=self.clock_p_l),
            nor_n=SharedPair(kind="n", w=self.logic_n_w, l=self.logic_n_l),
            nor_p=SeriesPair(kind="p", w=self.logic_p_w, l=self.logic_p_l),
            ready_nor_n=SharedPair(kind="n", w=self.ready_n_w, l=self.logic_n_l),
            ready_nor_p=SeriesPair(kind="p", w=self.ready_p_w, l=self.logic_p_l),
            ready_n=Mosfet(kind="n", w=self.ready_n_w, l=self.logic_n_l),
            ready_p=Mosfet(kind="p", w=self.ready_p_w, l=self.ready_p_l),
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

        # first stage
        sheet.add(part["tail"].devices("tail", d="TAIL", g="CLK", s="VSS", **rails))
        sheet.add(part["pair"].devices("in", d_a="DN", g_a="INP", d_b="DP", g_b="INN", s="TAIL", **rails))
        sheet.add(part["reset"].devices("rd", "DN", "CLK", "VDD", "CLK", "DP", **rails))
        sheet.add(part["equal"].devices("eq", d="DN", g="CLK", s="DP", **rails))
        sheet.add(part["charge"].devices("tc", d="TAIL", g="CLK", s="VDD", **rails))

        # second stage, DN falling first releases OUTP
        sheet.add(part["gates"].devices("rel", "OUTP", "DN", "VSS", "DP", "OUTN", **rails))
        sheet.add(part["latch_n"].devices("ln", d_a="OUTP", s_a="VSS", d_b="OUTN", s_b="VSS", **rails))
        sheet.add(part["latch_p"].devices("lp", d_a="OUTP", s_a="TOP", d_b="OUTN", s_b="TOP", **rails))
        sheet.add(part["top"].devices("top", d="TOP", g="CLKB", s="VDD", **rails))
        sheet.add(part["clock_n"].devices("ckn", d="CLKB", g="CLK", s="VSS", **rails))
        sheet.add(part["clock_p"].devices("ckp", d="CLKB", g="CLK", s="VDD", **rails))

        # output buffers
        # The latch outputs see only inverters that are reset with them, so
        # their load does not depend on the last decision.
        sheet.add(part["buffer_n"].devices("bn", "SP", "OUTP", "VSS", "OUTN", "SN", **rails))
        sheet.add(part["buffer_p"].devices("bp", "SP", "OUTP", "VDD", "OUTN", "SN", **rails))
        sheet.add(part["drive_n"].devices("dvn", "SETP", "SP", "VSS", "SN", "SETN", **rails))
        sheet.add(part["drive_p"].devices("dvp", "SETP", "SP", "VDD", "SN", "SETN", **rails))

        # SR latch, Q = NOR(SETN, QB) and QB = NOR(SETP, Q)
        for name, out, a, b in (("q", "Q", "SETN", "QB"), ("qb", "QB", "SETP", "Q")):
            sheet.add(part["nor_n"].devices(f"{name}n", out, a, "VSS", b, out, **rails))
            sheet.add(part["nor_p"].devices(f"{name}p", out, a, b, f"{out}_M", "VDD", **rails))

        # ready, RDY = OR(SETP, SETN)
        sheet.add(part["ready_nor_n"].devices("rnn", "RN", "SETP", "VSS", "SETN", "RN", **rails))
        sheet.add(part["ready_nor_p"].devices("rnp", "RN", "SETP", "SETN", "RN_M", "VDD", **rails))
        sheet.add(part["ready_n"].devices("rdn", d="RDY", g="RN", s="VSS", **rails))
        sheet.add(part["ready_p"].devices("rdp", d="RDY", g="RN", s="VDD", **rails))
        return sheet

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def groups(self) -> list[Group]:
        part = self._parts()
        rails = dict(vss="VSS", vdd="VDD")

        # output logic, the buffers of both kinds meeting at the well edge
        logic_n = (part["buffer_n"].islands("SP", "OUTP", "VSS", "OUTN", "SN", **rails)
                   + part["drive_n"].islands("SETP", "SP", "VSS", "SN", "SETN", **rails))
        logic_p = (part["buffer_p"].islands("SP", "OUTP", "VDD", "OUTN", "SN", **rails)
                   + part["drive_p"].islands("SETP", "SP", "VDD", "SN", "SETN", **rails))
        for out, a, b in (("Q", "SETN", "QB"), ("QB", "SETP", "Q")):
            logic_n += part["nor_n"].islands(out, a, "VSS", b, out, **rails)
            logic_p += part["nor_p"].islands(out, a, b, f"{out}_M", "VDD", **rails)
        logic_n += part["ready_nor_n"].islands("RN", "SETP", "VSS", "SETN", "RN", **rails)
        logic_p += part["ready_nor_p"].islands("RN", "SETP", "SETN", "RN_M", "VDD", **rails)
        logic_n += part["ready_n"].islands("RDY", "RN", "VSS", **rails)
        logic_p += part["ready_p"].islands("RDY", "RN", "VDD", **rails)
        logic_p.reverse()

        # second stage, the clock inverter beside the tail that it drives
        halves = part["latch_p"].islands("OUTP", "TOP", "OUTN", "TOP", **rails)
        latch_p = (halves[:1] + part["top"].islands("TOP", "CLKB", "VDD", **rails) + halves[1:]
                   + part["clock_p"].islands("CLKB", "CLK", "VDD", **rails))
        halves = part["latch_n"].islands("OUTP", "VSS", "OUTN", "VSS", **rails)
        latch_n = (part["clock_n"].islands("CLKB", "CLK", "VSS", **rails)
                   + halves[:1] + part["gates"].islands("OUTP", "DN", "VSS", "DP", "OUTN", **rails)
                   + halves[1:])

        # first stage and its reset devices
        inputs = (part["pair"].islands("DN", "INP", "DP", "INN", "TAIL", **rails)
                  + part["tail"].islands("TAIL", "CLK", "VSS", **rails))
        supply_p = (part["charge"].islands("TAIL", "CLK", "VDD", **rails)
                    + part["reset"].islands("DN", "CLK", "VDD", "CLK", "DP", **rails)
                    + part["equal"].islands("DN", "CLK", "DP", **rails))
        return [Group("p", logic_p, "VDD"), Group("n", logic_n, "VSS"), Group("p", latch_p, "VDD"),
                Group("n", latch_n, "VSS"), Group("n", inputs, "VSS"), Group("p", supply_p, "VDD")]

    def layout(self) -> Drawing:
        drawing = Drawing(self.name)
        row = place_row(drawing, self.groups())
        tracks = route(drawing, row.pins, row.bottom, row.top, row.x1 + 0.6, ORDER_DOWN, ORDER_UP,
                       pairs=[("DN", "DP"), ("OUTP", "OUTN"), ("INP", "INN"), ("Q", "QB"),
                              ("SP", "SN"), ("SETP", "SETN")],
                       slots=row.slots)
        label_ports(drawing, tracks, [port.name for port in PORTS])
        merge_wells(drawing)
        return drawing.to_origin()
