# ---------------------------------------------------------------------------
# switches.py  input bootstrap, top-plate switch and bottom-plate switches
# ---------------------------------------------------------------------------

from __future__ import annotations

import math

import klayout.db as db
from pydantic import Field, model_validator

from matsar import tech
from matsar.cell import Cell, Drawing, Mos, Port, Schematic
from matsar.primitives.bootstrap import Bootstrap, gate_cap
from matsar.primitives.channel import label_ports, route
from matsar.primitives.guard_ring import Group
from matsar.primitives.gates import Inverter, Nand2, Nor2
from matsar.primitives.logic import Stages
from matsar.primitives.placer import Instance, arrange, devices, place, stamp
from matsar.primitives.mosfet import Island
from matsar.primitives.row import merge_wells, place_row
from matsar.primitives.stack import DEVICE_GAP, DEVICE_X, JOIN_PITCH, JOIN_START, drop, ground, stack

FINGER    = 4.0      # widest finger, um
FLOOR     = 8        # least group size the switches are sized for
GROUPS    = (128, 64, 32, 16, 8, 4, 2, 1)


def fingers(total: float) -> tuple[float, int]:
    """Finger width and count for a total width, no finger over FINGER."""
    count = max(1, math.ceil(total / FINGER - 1e-9))
    return round(max(tech.MOS_W_MIN, total / count), 2), count


def device(name: str, kind: str, d: str, g: str, s: str, b: str, total: float, l: float) -> Stages:
    """One device of several fingers on one island, drain strips shared."""
    w, count = fingers(total)
    found = [Mos(f"{name}_{index}", kind, d, g, s, b, w, l) for index in range(count)]
    strips = tuple(s if index % 2 == 0 else d for index in range(count + 1))
    island = Island(kind, w, l, strips, (g,) * count)
    return Stages(found, [island] if kind == "n" else [], [island] if kind == "p" else [])


# ---------------------------------------------------------------------------
# Bottom-plate switch
# ---------------------------------------------------------------------------

BP_PORTS = [Port("D", "INPUT"), Port("EN", "INPUT"), Port("BST", "INPUT"), Port("VIN", "INPUT"),
            Port("VREFP", "INOUT", "POWER"), Port("PLATE", "OUTPUT"),
            Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

# Switch widths at drive 1 (um). The VREFP switch grows faster than the
# group below b7, because each plate's wiring and coupling to the other
# plates add about 100 fF to 250 fF to what its switch must charge.
REFP_WIDTH    = {128: 64.0, 64: 40.0, 32: 24.0, 16: 14.0, 8: 8.0, 4: 4.0, 2: 4.0, 1: 4.0}
VSS_RATIO     = 0.30     # VSS NMOS at L 0.35 um to VREFP PMOS at L 0.5 um
VIN_PER_UNIT  = 0.06     # input NMOS on the boosted bus
REFP_L        = 0.50

# Driver sizing: each gate drives about 2.5 times its own input
STAGE_EFFORT  = 2.5
FANOUT_NAND   = 4 / 3 / STAGE_EFFORT     # fingers per finger of a NAND2 driven
VSS_GATE      = 0.52                     # inverter inputs per um of VSS switch width



def _fingers(value: float) -> int:
    return max(1, math.ceil(value - 1e-9))


def _instances(name: str, kind, fingers: int, **nets: str) -> list[Instance]:
    """One gate of a given finger count, as parallel instances of at most eight fingers."""
    fingers = max(1, fingers)
    count = math.ceil(fingers / 8)
    found = []
    for index in range(count):
        drive = fingers // count + (1 if index < fingers % count else 0)
        label = name if count == 1 else f"{name}{index}"
        found.append(Instance.of(label, kind(drive=drive), **nets))
    return found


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
    @property
    def size(self) -> float:
        return max(self.units, FLOOR) * self.drive

    @property
    def refp_w(self) -> float:
        return round(REFP_WIDTH[self.units] * self.drive, 2)

    @property
    def vss_w(self) -> float:
        return round(max(tech.MOS_W_MIN, VSS_RATIO * self.refp_w), 2)

    @property
    def vin_w(self) -> float:
        return round(max(tech.MOS_W_MIN, VIN_PER_UNIT * self.size), 2)

    def port_list(self) -> list[Port]:
        return list(BP_PORTS)

    def instances(self) -> list[Instance]:
        """The non-overlapping driver, from the gate cells.

        PG, the VREFP switch's gate, is an inverter of NOR2(UPB, NG), so it
        falls only once NG is low; NG, the VSS switch's gate, is an inverter
        of NAND2(DN, PG), so it rises only once PG is high. Each path from D
        to a switch gate is five gates, and turning a switch off waits for
        no read-back. In each NOR2 and NAND2 the input that arrives last
        drives the device next to the output.
        """
        pg = _fingers(self.refp_w / 4.0)
        pgb = _fingers(2 * pg / STAGE_EFFORT)
        ub = _fingers(pgb * FANOUT_NAND)
        ng = _fingers((VSS_GATE * self.vss_w + pgb) / STAGE_EFFORT)
        ngb = _fingers(ng / STAGE_EFFORT)
        dn = 2 * ngb
        found = []
        found += _instances("enb", Inverter, _fingers(dn / 2), A="EN", Y="ENB")
        found += _instances("ub", Nand2, ub, A="D", B="EN", Y="UPB")
        found += _instances("pgb", Nor2, pgb, A="UPB", B="NG", Y="PGB")
        found += _instances("pg", Inverter, pg, A="PGB", Y="PG")
        found += _instances("dn", Nor2, dn, A="D", B="ENB", Y="DN")
        found += _instances("ngb", Nand2, ngb, A="DN", B="PG", Y="NGB")
        found += _instances("ng", Inverter, ng, A="NGB", Y="NG")
        return found

    def switches(self) -> Stages:
        found = Stages()
        found.add(device("sp", "p", "PLATE", "PG", "VREFP", "VREFP", self.refp_w, REFP_L))
        found.add(device("sn", "n", "PLATE", "NG", "VSS", "VSS", self.vss_w, tech.MOS_L_MIN))
        found.add(device("si", "n", "PLATE", "BST", "VIN", "VSS", self.vin_w, tech.MOS_L_MIN))
        return found

    def schematic(self) -> Schematic:
        sheet = Schematic([port.name for port in BP_PORTS])
        sheet.add(devices(self.instances()) + self.switches().devices)
        return sheet

    def layout(self) -> Drawing:
        """Driver rows above, the switches in their rings below, gates joined on met4."""
        instances = self.instances()
        _, ends = arrange(instances)
        joins = {net: round(max(ends) + JOIN_START + index * JOIN_PITCH, 3)
                 for index, net in enumerate(("PG", "NG"))}
        placement = place(self.name, instances, ["D", "EN", "VDD", "VSS"],
                          anchors={net: [(x, 0)] for net, x in joins.items()})
        drawing = placement.drawing

        # switches, with their channels, below the rows
        part = Drawing("switches")
        stages = self.switches()
        row = place_row(part, [Group("p", stages.p, "VREFP"), Group("n", stages.n, "VSS")],
                        x=DEVICE_X)
        tracks = route(part, row.pins, row.bottom, row.top, row.x1 + 0.6, ["VSS"], ["VSS"],
                       slots=row.slots)
        label_ports(part, tracks, ["PLATE", "BST", "VIN", "VREFP"])
        merge_wells(part)
        lift = -(part.bbox_um()[3] + DEVICE_GAP)
        stamp(drawing, part, db.Trans(0, tech.nm(lift)))

        # switch gates up to the driver's tracks, and ground to the lowest rail
        for net, x in joins.items():
            upper = next(track for track in placement.tracks[net] if track.row == 0).y
            drop(drawing, x, upper, max(tracks[net], key=lambda track: track.y), lift)
        ground(drawing, max(tracks["VSS"], key=lambda track: track.y), lift)
        return drawing.to_origin()


# ---------------------------------------------------------------------------
# Bootstrapped switches
# ---------------------------------------------------------------------------

def _cap(load_ff: float, ratio: float = 11.0) -> float:
    """Square MIM side for ratio times the load, by default ten times with 10 % to spare."""
    side = math.sqrt(ratio * load_ff / 1.78) - 0.055
    return round(max(2.0, side), 1)


class _Boosted(Cell):
    """A bootstrap driver, its order logic in a gate row and its MIM beside the devices."""

    def booster(self) -> Bootstrap:
        raise NotImplementedError

    def _stages(self) -> tuple[Stages, list[Island]]:
        raise NotImplementedError

    def device_ports(self) -> list[str]:
        raise NotImplementedError

    def supplies(self) -> tuple[str, ...]:
        return ("VDD", self.booster().nets("b")["CT"])

    def instances(self) -> list[Instance]:
        return self.booster().gates("b", "ON")

    def schematic(self) -> Schematic:
        stages, _ = self._stages()
        sheet = Schematic([port.name for port in self.port_list()])
        sheet.add(devices(self.instances()) + stages.devices + [self.booster().mim("b")])
        return sheet

    def layout(self) -> Drawing:
        stages, boosted = self._stages()
        booster = self.booster()
        net = booster.nets("b")
        groups = [Group("p", stages.p, "VDD"), Group("n", stages.n, "VSS"), Group("p", boosted, net["CT"])]
        return stack(self.name, self.instances(), ["ON", "VDD", "VSS"], groups, self.device_ports(),
                     [net["PON"], net["PONB"], net["GD"]], [booster.mim("b")], order_up=["VSS", "VDD"])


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

    def device_ports(self) -> list[str]:
        return ["VIN", "BST"]

    def _stages(self) -> tuple[Stages, list[Island]]:
        return self.booster().stages("b", "VIN", "BST")


class TopSwitch(_Boosted):
    """S0, the bootstrapped switch from TOP to VCM."""

    cell_name = "topswitch"
    name_keys = {"switch_w": "w"}

    switch_w: float = Field(default=10.0, ge=1.0, le=32.0)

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

    def device_ports(self) -> list[str]:
        return ["TOP", "VCM"]

    def _stages(self) -> tuple[Stages, list[Island]]:
        stages, boosted = self.booster().stages("b", "VCM", "G")
        stages.add(device("s0", "n", "TOP", "G", "VCM", "VSS", self.switch_w, tech.MOS_L_MIN))
        return stages, boosted
