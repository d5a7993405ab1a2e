# ---------------------------------------------------------------------------
# switches.py  input bootstrap, top-plate switch and bottom-plate switches
# ---------------------------------------------------------------------------

from __future__ import annotations

import math

from pydantic import Field, model_validator

from matsar import tech
from matsar.cell import Cell, Drawing, Mim, Mos, Port, Schematic
from matsar.primitives.bootstrap import Bootstrap, draw_caps, gate_cap
from matsar.primitives.channel import label_ports, route
from matsar.primitives.guard_ring import Group
from matsar.primitives.logic import Stages, inverter, nand2
from matsar.primitives.mosfet import Island
from matsar.primitives.row import merge_wells, place_row

FINGER    = 4.0      # widest finger, um
FLOOR     = 8        # least group size the switches are sized for
GROUPS    = (128, 64, 32, 16, 8, 4, 2, 1)
DRIVER_L  = 0.5      # PMOS of the switch drivers


def fingers(total: float) -> tuple[float, int]:
    """Finger width and count for a total width, no finger over FINGER."""
    count = max(1, math.ceil(total / FINGER - 1e-9))
    return round(max(tech.MOS_W_MIN, total / count), 2), count


def device(name: str, kind: str, d: str, g: str, s: str, b: str, total: float, l: float) -> Stages:
    """One device of several fingers on one island, drain strips shared."""
    w, count = fingers(total)
    devices = [Mos(f"{name}_{index}", kind, d, g, s, b, w, l) for index in range(count)]
    strips = tuple(s if index % 2 == 0 else d for index in range(count + 1))
    island = Island(kind, w, l, strips, (g,) * count)
    return Stages(devices, [island] if kind == "n" else [], [island] if kind == "p" else [])


def row_layout(name: str, groups: list[Group], ports: list[Port], caps: list[Mim]) -> Drawing:
    """One row of ringed groups, met2 channels, and the MIM beside them."""
    drawing = Drawing(name)
    row = place_row(drawing, groups)
    tracks = route(drawing, row.pins, row.bottom, row.top, row.x1 + 0.6, ["VSS"], ["VDD"],
                   slots=row.slots)
    label_ports(drawing, tracks, [port.name for port in ports])
    if caps:
        draw_caps(drawing, caps, tracks, drawing.bbox_um()[2])
    merge_wells(drawing)
    return drawing.to_origin()


# ---------------------------------------------------------------------------
# Bottom-plate switch
# ---------------------------------------------------------------------------

BP_PORTS = [Port("D", "INPUT"), Port("EN", "INPUT"), Port("BST", "INPUT"), Port("VIN", "INPUT"),
            Port("VREFP", "INOUT", "POWER"), Port("PLATE", "OUTPUT"),
            Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]


class Bpswitch(Cell):
    """Plate switch of one group: VIN on the boosted bus, VREFP, VSS.

    EN low opens the VREFP and VSS switches, and with EN high D picks VREFP
    (high) or VSS (low).
    """

    cell_name   = "bpswitch"
    name_keys   = {"drive": "d"}
    base_fields = ("units",)

    units: int   = Field(default=128, ge=1, le=128)
    drive: float = Field(default=1.0, ge=0.5, le=4.0)

    @model_validator(mode="after")
    def _binary(self):
        if self.units not in GROUPS:
            raise ValueError(f"units = {self.units} is not a group size {GROUPS}")
        return self

    @property
    def base_name(self) -> str:
        return f"bpswitch_{self.units}"

    # switch widths
    # Groups under FLOOR units are sized as FLOOR units, because their
    # plates carry more wiring and coupling to the neighbouring groups'
    # plates than MIM capacitance.
    @property
    def refp_w(self) -> float:
        return 1.0 * max(self.units, FLOOR) * self.drive

    @property
    def vss_w(self) -> float:
        return max(tech.MOS_W_MIN, self.refp_w / 5)

    @property
    def vin_w(self) -> float:
        return max(tech.MOS_W_MIN, 0.1 * max(self.units, FLOOR) * self.drive)

    def port_list(self) -> list[Port]:
        return list(BP_PORTS)

    def _stages(self) -> tuple[Stages, Stages]:
        """Driver and NMOS switches, and the VREFP switch alone.

        The last stage of each gate driver is an inverter with a second,
        series device that holds it until the other switch's gate has
        crossed (read back through a small inverter), so the VREFP and VSS
        switches never conduct together. Turning a switch off is never held.
        """
        refp, vss = self.refp_w, self.vss_w
        logic = Stages()

        # requests
        logic.add(inverter("db", "D", "DB", max(1.26, vss / 3), max(2.0, vss / 2), p_l=DRIVER_L))
        logic.add(nand2("ua", "D", "EN", "UPB", max(1.26, refp / 20), max(1.68, refp / 10),
                        p_l=DRIVER_L))
        logic.add(_buffer("ub", "UPB", "UP", max(0.84, refp / 8), max(1.68, refp / 4)))
        logic.add(nand2("da", "DB", "EN", "DOWNB", max(1.26, vss / 2), max(1.68, vss / 2),
                        p_l=DRIVER_L))

        # read-back of each switch gate
        logic.add(inverter("ngb", "NG", "NGB", max(1.26, refp / 20), max(2.0, refp / 12),
                           p_l=DRIVER_L))
        # PGB switches low, with a strong NMOS against a weak PMOS, so that NG
        # may rise as soon as the VREFP switch is off rather than when PG
        # crosses VDD/2; a plate returning to VSS then floats for less time
        # while the next trial group moves TOP.
        logic.add(inverter("pgb", "PG", "PGB", max(2.0, vss / 2), 0.84, p_l=1.0))

        # PMOS gate falls only once NG is low
        logic.add(device("pgu", "p", "PG", "UP", "VDD", "VDD", max(0.84, refp / 4.5), DRIVER_L))
        logic.add(_series("pgd", "n", "PG", "UP", "NGB", "VSS", max(0.84, refp / 4)))

        # NMOS gate rises only once PG is high
        logic.add(device("ngd", "n", "NG", "DOWNB", "VSS", "VSS", max(0.84, vss / 1.5), tech.MOS_L_MIN))
        logic.add(_series("ngu", "p", "NG", "DOWNB", "PGB", "VDD", max(1.26, vss / 0.8)))

        # NMOS switches
        logic.add(device("sn", "n", "PLATE", "NG", "VSS", "VSS", self.vss_w, tech.MOS_L_MIN))
        logic.add(device("si", "n", "PLATE", "BST", "VIN", "VSS", self.vin_w, tech.MOS_L_MIN))
        switch = device("sp", "p", "PLATE", "PG", "VREFP", "VREFP", self.refp_w, 1.0)
        return logic, switch

    def schematic(self) -> Schematic:
        logic, refp = self._stages()
        sheet = Schematic([port.name for port in BP_PORTS])
        sheet.add(logic.devices + refp.devices)
        return sheet

    def layout(self) -> Drawing:
        logic, refp = self._stages()
        groups = [Group("p", logic.p, "VDD"), Group("n", logic.n, "VSS"), Group("p", refp.p, "VREFP")]
        return row_layout(self.name, groups, BP_PORTS, [])


def _series(name: str, kind: str, y: str, a: str, lock: str, rail: str, total: float) -> Stages:
    """Two devices in series from y to a rail, fingers on one island each.

    The lock device sits at y. The node between the two then follows y
    while the lock is on, and its fall does not kick that node beyond the
    rail. A PMOS pair takes the shortest length, since two in series leak
    little.
    """
    l = tech.MOS_L_MIN
    w, count = fingers(total)
    devices = []
    for index in range(count):
        middle = f"{name}_m{index}"
        devices += [Mos(f"{name}_l{index}", kind, y, lock, middle, rail, w, l),
                    Mos(f"{name}_a{index}", kind, middle, a, rail, rail, w, l)]
    islands = [Island(kind, w, l, (y, f"{name}_m{index}", rail), (lock, a)) for index in range(count)]
    return Stages(devices, islands if kind == "n" else [], islands if kind == "p" else [])


def _buffer(name: str, a: str, y: str, n_w: float, p_w: float) -> Stages:
    """Inverter whose devices may need several fingers."""
    found = Stages()
    found.add(device(f"{name}_n", "n", y, a, "VSS", "VSS", n_w, tech.MOS_L_MIN))
    found.add(device(f"{name}_p", "p", y, a, "VDD", "VDD", p_w, DRIVER_L))
    return found


# ---------------------------------------------------------------------------
# Bootstrapped switches
# ---------------------------------------------------------------------------

def _cap(load_ff: float, ratio: float = 11.0) -> float:
    """Square MIM side for ratio times the load, by default ten times with 10 % to spare."""
    side = math.sqrt(ratio * load_ff / 1.78) - 0.055
    return round(max(2.0, side), 1)


class _Boosted(Cell):
    """A bootstrap driver and its MIM in one row, beside what it drives."""

    def booster(self) -> Bootstrap:
        raise NotImplementedError

    def _stages(self) -> tuple[Stages, list[Island]]:
        raise NotImplementedError

    def supplies(self) -> tuple[str, ...]:
        return ("VDD", self.booster().nets("b")["CT"])

    def schematic(self) -> Schematic:
        stages, _ = self._stages()
        sheet = Schematic([port.name for port in self.port_list()])
        sheet.add(stages.devices + [self.booster().mim("b")])
        return sheet

    def layout(self) -> Drawing:
        stages, boosted = self._stages()
        booster = self.booster()
        groups = [Group("p", stages.p, "VDD"), Group("n", stages.n, "VSS"),
                  Group("p", boosted, booster.nets("b")["CT"])]
        return row_layout(self.name, groups, self.port_list(), [booster.mim("b")])


class BootstrapBus(_Boosted):
    """Boosted gate bus of every input switch, referred to VIN."""

    cell_name = "bootstrap"
    name_keys = {"drive": "d"}

    drive: float = Field(default=1.0, ge=0.5, le=4.0)      # of the plate switches it drives

    def load(self) -> float:
        plates = [Bpswitch(units=units, drive=self.drive) for units in GROUPS] + [
            Bpswitch(units=1, drive=self.drive)]
        return sum(gate_cap(plate.vin_w, tech.MOS_L_MIN) for plate in plates)

    def booster(self) -> Bootstrap:
        side = _cap(self.load())
        return Bootstrap(cap_w=side, cap_l=side, cascode_w=8.0)

    @model_validator(mode="after")
    def _capacitor(self):
        self.booster().check_load(self.load(), self.cell_name)
        return self

    def port_list(self) -> list[Port]:
        return [Port("ON", "INPUT"), Port("VIN", "INPUT"), Port("BST", "OUTPUT"),
                Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

    def _stages(self) -> tuple[Stages, list[Island]]:
        return self.booster().stages("b", "ON", "VIN", "BST")


class TopSwitch(_Boosted):
    """S0, the bootstrapped switch from TOP to VCM."""

    cell_name = "topswitch"
    name_keys = {"switch_w": "w"}

    switch_w: float = Field(default=16.0, ge=1.0, le=32.0)

    def booster(self) -> Bootstrap:
        side = _cap(gate_cap(self.switch_w, tech.MOS_L_MIN))
        return Bootstrap(cap_w=side, cap_l=side)

    @model_validator(mode="after")
    def _capacitor(self):
        self.booster().check_load(gate_cap(self.switch_w, tech.MOS_L_MIN), self.cell_name)
        return self

    def port_list(self) -> list[Port]:
        return [Port("ON", "INPUT"), Port("TOP", "INOUT"), Port("VCM", "INPUT"),
                Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

    def _stages(self) -> tuple[Stages, list[Island]]:
        stages, boosted = self.booster().stages("b", "ON", "VCM", "G")
        stages.add(device("s0", "n", "TOP", "G", "VCM", "VSS", self.switch_w, tech.MOS_L_MIN))
        return stages, boosted
