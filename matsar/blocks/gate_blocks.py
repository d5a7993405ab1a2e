# ---------------------------------------------------------------------------
# gate_blocks.py  gate row and the placer's test block
# ---------------------------------------------------------------------------

from __future__ import annotations

from pydantic import Field

from matsar.cell import Cell, Drawing, Mim, Port, Schematic
from matsar.primitives.gates import (HEIGHT, DelayCell, FlipFlop, FlipFlopSet, Gate, Inverter, Nand2,
                                     Nor2, TransmissionGate)
from matsar.primitives.mim import MimUnit
from matsar.primitives.placer import Instance, Placement, arrange, devices, place, via

# ---------------------------------------------------------------------------
# Gate row
# ---------------------------------------------------------------------------

ROW_GATES: list[Gate] = [Inverter(), Nand2(), Nor2(), TransmissionGate(), FlipFlop(), FlipFlopSet(),
                         DelayCell(), Inverter(drive=4)]


class GateRow(Cell):
    """Every gate once, abutted in one row, each pin a port of its own."""

    cell_name = "gate_row"

    def instances(self) -> list[Instance]:
        found = []
        for index, gate in enumerate(ROW_GATES):
            name = f"g{index}_{gate.name}"
            nets = {port: f"{name}_{port}" for port in gate.ports() if port not in ("VDD", "VSS")}
            found.append(Instance.of(name, gate, **nets))
        return found

    def ports(self) -> list[str]:
        return [net for instance in self.instances() for _, net in instance.nets] + ["VDD", "VSS"]

    def port_list(self) -> list[Port]:
        found = []
        for port in self.ports():
            if port in ("VDD", "VSS"):
                found.append(Port(port, "INOUT", "POWER" if port == "VDD" else "GROUND"))
            else:
                found.append(Port(port))
        return found

    def schematic(self) -> Schematic:
        sheet = Schematic(self.ports())
        sheet.add(devices(self.instances()))
        return sheet

    def layout(self) -> Drawing:
        return place(self.name, self.instances(), self.ports(), rows=1).drawing.to_origin()


# ---------------------------------------------------------------------------
# Placer test block
# ---------------------------------------------------------------------------

LOAD_SIDE = 7.0          # cap_mim_m3_1 of about 100 fF at tt
LOAD_GAP  = 2.0          # rows to the load's plate
LOAD_REACH = 1.6         # OUT's track ends this far from the plate (capm.2b, capm.11)
LOAD_LIFT = 1.2          # plate above the row's lower edge


class GateTest(Cell):
    """Tapered inverter chain on a MIM load, and a toggling flip-flop loop.

    The chain takes IN to OUT through inverters of drive 1, 2, 4 and 8, and
    OUT carries a 100 fF MIM to VSS. In the loop, Q goes through a NAND2
    with EN and the delay cell back to D, so Q toggles on every rising CLK
    while EN is high.
    """

    cell_name = "gate_test"

    load_side: float = Field(default=LOAD_SIDE, ge=2.0, le=20.0)

    def instances(self) -> list[Instance]:
        found = []
        stage = "IN"
        for index, drive in enumerate((1, 2, 4, 8)):
            out = "OUT" if index == 3 else f"c{index}"
            found.append(Instance.of(f"chain{index}", Inverter(drive=drive), A=stage, Y=out))
            stage = out
        found += [Instance.of("flop", FlipFlop(), D="dd", CK="CLK", RN="RN", Q="Q"),
                  Instance.of("gate", Nand2(), A="Q", B="EN", Y="nq"),
                  Instance.of("wait", DelayCell(), A="nq", Y="dd")]
        return found

    def ports(self) -> list[str]:
        return ["IN", "OUT", "CLK", "RN", "EN", "Q", "VDD", "VSS"]

    def port_list(self) -> list[Port]:
        return [Port("IN", "INPUT"), Port("OUT", "OUTPUT"), Port("CLK", "INPUT"), Port("RN", "INPUT"),
                Port("EN", "INPUT"), Port("Q", "OUTPUT"), Port("VDD", "INOUT", "POWER"),
                Port("VSS", "INOUT", "GROUND")]

    def load(self) -> Mim:
        return MimUnit(side=self.load_side).device("load", "OUT", "VSS")

    def schematic(self) -> Schematic:
        sheet = Schematic(self.ports())
        sheet.add(devices(self.instances()) + [self.load()])
        return sheet

    def layout(self) -> Drawing:
        instances = self.instances()
        order, ends = arrange(instances)
        row = next(number for number, members in enumerate(order)
                   if any(instances[index].name == "chain3" for index in members))
        x_load = max(ends) + LOAD_GAP
        placement = place(self.name, instances, self.ports(), anchors={"OUT": [(x_load - LOAD_REACH, row)]})
        self._draw_load(placement, x_load, row)
        return placement.drawing.to_origin()

    def _draw_load(self, placement: Placement, x: float, row: int) -> None:
        """MIM beside the rows: top plate to OUT's track, bottom plate to the row's VSS rail."""
        drawing = placement.drawing
        rect = drawing.rect
        side = self.load_side
        margin = 0.14
        bottom = row * HEIGHT + LOAD_LIFT
        MimUnit(side=side).draw(drawing, x + margin, bottom + margin)
        right = x + side + 2 * margin

        # top plate
        track = next(track for track in placement.tracks["OUT"] if track.row == row)
        rect("met4", x + margin, bottom + margin, right - margin, bottom + margin + side)
        rect("met4", track.x1 - 0.2, track.y - 0.2, x + margin + 0.6, max(track.y + 0.2, bottom + margin + 0.6))
        via(drawing, "via3", track.x1, track.y)

        # bottom plate, through a met3 tab on its right
        tab = right + 0.8
        foot = bottom + 0.4
        rect("met3", right - 0.2, bottom, tab + 0.4, bottom + 0.8)
        rect("met2", tab - 0.3, foot - 0.3, tab + 0.3, foot + 0.3)
        rect("met1", tab - 0.3, foot - 0.3, tab + 0.3, foot + 0.3)
        via(drawing, "via2", tab, foot)
        via(drawing, "via1", tab, foot)
        rail = row * HEIGHT if row % 2 == 0 else (row + 1) * HEIGHT
        rect("met1", tab - 0.3, min(rail, foot), tab + 0.3, max(rail, foot))
        rect("met1", placement.row_ends[row] - 0.5, rail - 0.24 if rail > 0 else 0, tab + 0.3, rail + 0.24)
