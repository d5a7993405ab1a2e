# ---------------------------------------------------------------------------
# bootstrap.py  bootstrapped NMOS gate driver and its MIM capacitor
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from pydantic import Field

from matsar import tech
from matsar.cell import Checked, Drawing, Mim, ParameterError
from matsar.primitives.channel import TRACK, Track
from matsar.primitives.gates import Inverter, Nor2
from matsar.primitives.logic import Stages
from matsar.primitives.mosfet import Island, width
from matsar.primitives.placer import Instance
from matsar.cell import Mos

# ---------------------------------------------------------------------------
# Estimates for the capacitor check
# ---------------------------------------------------------------------------

GATE_AREA_CAP = 9.0      # fF/um2, thin oxide with margin
GATE_EDGE_CAP = 0.5      # fF/um of width, both overlaps
MIM_AREA_CAP  = 1.78     # fF/um2, low-capacitance corner
MIM_GROWTH    = 0.055    # um added to each side by the model, low corner
BOOST_RATIO   = 10.0

CHARGE_L  = 1.0          # CT to VDD, off while the gate is boosted
BOOST_L   = 0.5          # CT to the gate, on while the gate is boosted
RELEASE_L = 0.5          # P never rises above VDD


def gate_cap(w: float, l: float) -> float:
    """Gate capacitance estimate in fF of one device."""
    return w * l * GATE_AREA_CAP + w * GATE_EDGE_CAP


class Bootstrap(Checked):
    """Gate driver that holds a capacitor charged to VDD between source and gate.

    Off, the capacitor's bottom plate (CB) sits at VSS and its top plate (CT)
    at VDD, and the gate is pulled to VSS through a cascode. On, CB follows
    the reference input and CT drives the gate, so the gate sits at the
    reference plus nearly VDD. The two PMOS on CT sit in their own N-well
    tied to CT. The cascode is wider than the device below it, so that
    its source stays near VDD less a threshold while the gate falls from
    its boosted level. The order logic is drawn with the gate cells.
    """

    cell_name = "bootstrap"

    cap_w:     float = Field(default=10.0, ge=2.0, le=30.0)   # MIM, um
    cap_l:     float = Field(default=10.0, ge=2.0, le=30.0)
    charge_w:  float = width(1.0)      # CT to VDD, L 1 um
    gate_w:    float = width(4.0)      # CT to the gate, L 0.5 um
    input_w:   float = width(2.0)      # CB to the reference, gate boosted
    hold_w:    float = width(1.0)      # CB to the reference from PON, narrower than the release
    pull_w:    float = width(1.0)      # gate and CB to VSS
    cascode_w: float = width(4.0)      # gate to the pull-down, gate at VDD
    release_w: float = width(2.0)      # P to CB, and P to VDD at L 0.5 um
    order_drive:   int = Field(default=2, ge=1, le=8)  # fingers of the inverter and the GD gate
    release_drive: int = Field(default=2, ge=1, le=8)  # fingers of the PON gate, which rises through two PMOS

    def capacitance(self) -> float:
        """MIM capacitance in fF at the low corner."""
        return MIM_AREA_CAP * (self.cap_w + MIM_GROWTH) * (self.cap_l + MIM_GROWTH)

    def own_gate_cap(self) -> float:
        """Gates of the driver's own devices that sit on the boosted gate net."""
        return gate_cap(self.charge_w, CHARGE_L) + gate_cap(self.input_w, tech.MOS_L_MIN)

    def check_load(self, load_ff: float, owner: str) -> None:
        """Refuse a capacitor under ten times the switch gates that it drives.

        The driver's own gates on the boosted net are left out of the ratio;
        they lower the boost, which the on-resistance bench measures.
        """
        if self.capacitance() < BOOST_RATIO * load_ff:
            raise ParameterError(
                f"{owner}: bootstrap capacitor {self.capacitance():.0f} fF is under "
                f"{BOOST_RATIO:.0f} times the {load_ff:.1f} fF of switch gate it drives")

    def nets(self, name: str) -> dict[str, str]:
        return {part: f"{name}_{part}" for part in ("CT", "CB", "P", "XC", "ONB", "PON", "PONB", "GD")}

    def gates(self, name: str, on: str) -> list[Instance]:
        """Order logic as gate cells.

        Two cross-coupled NOR2 keep the path from CT to the gate (PON) and
        the gate's pull-down (GD) from ever being on together, so the top
        plate never drains into VSS and keeps its charge for the next boost.
        """
        net = self.nets(name)
        drive = self.order_drive
        return [Instance.of(f"{name}_i", Inverter(drive=drive), A=on, Y=net["ONB"]),
                Instance.of(f"{name}_r", Nor2(drive=self.release_drive), A=net["ONB"], B=net["GD"],
                            Y=net["PON"]),
                Instance.of(f"{name}_q", Nor2(drive=drive), A=on, B=net["PON"], Y=net["GD"]),
                Instance.of(f"{name}_h", Inverter(), A=net["PON"], Y=net["PONB"])]

    def stages(self, name: str, reference: str, gate: str) -> tuple[Stages, list[Island]]:
        """Devices outside the gate cells: NMOS and VDD-well PMOS islands, and the CT-well PMOS."""
        net = self.nets(name)
        ct, cb, p, xc = net["CT"], net["CB"], net["P"], net["XC"]
        release, pull = net["PON"], net["GD"]
        l_n = tech.MOS_L_MIN

        # CB is held at the reference by a plain NMOS as well, because the
        # two plates together have almost no capacitance to ground and
        # would be dragged below VSS while the gate charges. CB is held at
        # VSS until one gate after PON rises, so that P falls while PON
        # still has a full VDD above CB; above a CB at VCM, PON is under a
        # threshold at the slow corner.
        found = Stages()
        found.devices += [
            Mos(f"{name}_cb", "n", cb, net["PONB"], "VSS", "VSS", self.pull_w, l_n),
            Mos(f"{name}_gc", "n", gate, "VDD", xc, "VSS", self.cascode_w, l_n),
            Mos(f"{name}_gd", "n", xc, pull, "VSS", "VSS", self.pull_w, l_n),
            Mos(f"{name}_in", "n", cb, gate, reference, "VSS", self.input_w, l_n),
            Mos(f"{name}_hd", "n", cb, release, reference, "VSS", self.hold_w, l_n),
            Mos(f"{name}_pn", "n", p, release, cb, "VSS", self.release_w, l_n),
            Mos(f"{name}_pp", "p", p, release, "VDD", "VDD", self.release_w, RELEASE_L),
        ]
        found.n += [Island("n", self.pull_w, l_n, (cb, "VSS", xc), (net["PONB"], pull)),
                    Island("n", self.cascode_w, l_n, (xc, gate), ("VDD",)),
                    Island("n", self.input_w, l_n, (reference, cb), (gate,)),
                    Island("n", self.hold_w, l_n, (cb, reference), (release,)),
                    Island("n", self.release_w, l_n, (cb, p), (release,))]
        found.p += [Island("p", self.release_w, RELEASE_L, ("VDD", p), (release,))]

        # CT well
        boosted = [Mos(f"{name}_ct", "p", "VDD", gate, ct, ct, self.charge_w, CHARGE_L),
                   Mos(f"{name}_tg", "p", gate, p, ct, ct, self.gate_w, BOOST_L)]
        found.devices += boosted
        well = [Island("p", self.charge_w, CHARGE_L, ("VDD", ct), (gate,)),
                Island("p", self.gate_w, BOOST_L, (ct, gate), (p,))]
        return found, well

    def mim(self, name: str) -> Mim:
        net = self.nets(name)
        return Mim(f"{name}_c", net["CT"], net["CB"], self.cap_w, self.cap_l)


# ---------------------------------------------------------------------------
# Capacitor drawing
# ---------------------------------------------------------------------------

PLATE   = 0.14     # met3 around capm
VIA     = 0.20     # via2 and via3
INSET   = 0.14     # capm around via3, and the pitch gap
CLEAR   = 1.40     # capm to met3 of another net
ISLAND  = 0.60     # met3 landing of the top-plate connection
TAB     = 0.60     # met3 tab of the bottom plate


@dataclass
class CapPlace:
    top:    str
    bottom: str
    x:      float      # capm left edge
    y:      float      # capm bottom edge
    w:      float
    l:      float


def draw_caps(drawing: Drawing, caps: list[Mim], tracks: dict[str, list[Track]], x0: float) -> float:
    """Draw each MIM right of x0 and join its plates to their met2 tracks.

    Each capm is centred on its bottom plate's track, which ends on the
    plate with a via2. The top plate's track ends on a met3 landing left of
    the plate, with via2 and via3 up to the met4 over the capm. Returns the
    right edge.
    """
    x = x0 + CLEAR + ISLAND
    for device in caps:
        top, bottom = device.top, device.bottom
        y = _track(tracks, bottom).y - device.l / 2
        x_cap = x + CLEAR
        drawing.rect("met3", x_cap - PLATE, y - PLATE, x_cap + device.w + PLATE, y + device.l + PLATE)
        drawing.rect("capm", x_cap, y, x_cap + device.w, y + device.l)
        drawing.rect("met4", x_cap, y, x_cap + device.w, y + device.l)
        _via_grid(drawing, "via3", x_cap + INSET, y + INSET, x_cap + device.w - INSET, y + device.l - INSET)

        # bottom plate down to its track, on a tab left of the capm
        track = _track(tracks, bottom)
        tab = x_cap - PLATE - TAB / 2
        drawing.rect("met2", track.x1 - 0.1, track.y - TRACK / 2, tab, track.y + TRACK / 2)
        drawing.rect("met3", tab - TAB / 2, track.y - TAB / 2, x_cap, track.y + TAB / 2)
        _via(drawing, "via2", tab, track.y)

        # top plate through a landing left of the plate
        track = _track(tracks, top)
        land = x - ISLAND / 2
        drawing.rect("met2", track.x1 - 0.1, track.y - TRACK / 2, land, track.y + TRACK / 2)
        drawing.rect("met3", land - ISLAND / 2, track.y - ISLAND / 2, land + ISLAND / 2, track.y + ISLAND / 2)
        _via(drawing, "via2", land, track.y)
        _via(drawing, "via3", land, track.y)
        drawing.rect("met4", land - ISLAND / 2, track.y - ISLAND / 2, x_cap + 1.0, track.y + ISLAND / 2)
        x = x_cap + device.w + CLEAR + ISLAND
    return x - ISLAND


def _track(tracks: dict[str, list[Track]], net: str) -> Track:
    if net not in tracks:
        raise ValueError(f"capacitor net {net} has no track")
    return max(tracks[net], key=lambda track: track.x1)


def _via(drawing: Drawing, layer: str, x: float, y: float) -> None:
    drawing.rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    if layer == "via2":
        pad = VIA / 2 + 0.085
        drawing.rect("met2", x - pad, y - pad, x + pad, y + pad)


def _via_grid(drawing: Drawing, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
    pitch = 2 * VIA
    columns = int((x1 - x0 - VIA) / pitch) + 1
    rows = int((y1 - y0 - VIA) / pitch) + 1
    left = x0 + (x1 - x0 - VIA - (columns - 1) * pitch) / 2
    bottom = y0 + (y1 - y0 - VIA - (rows - 1) * pitch) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            drawing.rect(layer, x, y, x + VIA, y + VIA)
