# ---------------------------------------------------------------------------
# mosfet.py  lvt MOSFET fingers, diffusion islands and small stacks
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from typing import Literal

from pydantic import Field

from matsar import tech
from matsar.cell import Checked, Drawing, Mos

# ---------------------------------------------------------------------------
# Finger geometry (um)
# ---------------------------------------------------------------------------

STRIP      = 0.29    # source or drain strip between gates
HEAD_RISE  = 0.27    # diffusion top to gate contact, common to a group
HEAD_CUT   = 0.17
STUB       = 0.26    # met1 stub width, wide enough for a via1
CUT_PITCH  = 0.34
MCON_PITCH = 0.36

Width  = Field(ge=tech.MOS_W_MIN, le=tech.MOS_W_MAX)
Length = Field(ge=tech.MOS_L_MIN, le=tech.MOS_L_MAX)


def width(default: float):
    return Field(default=default, ge=tech.MOS_W_MIN, le=tech.MOS_W_MAX)


def length(default: float):
    return Field(default=default, ge=tech.MOS_L_MIN, le=tech.MOS_L_MAX)


@dataclass(frozen=True)
class Island:
    """One diffusion with its strips (nets) and gates (nets), left to right."""
    kind:   str
    w:      float
    l:      float
    strips: tuple[str, ...]
    gates:  tuple[str, ...]

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError(f"island needs one strip more than gates: {self.strips} {self.gates}")

    @property
    def width(self) -> float:
        return len(self.strips) * STRIP + len(self.gates) * self.l


@dataclass(frozen=True)
class Pin:
    """A met1 stub end that the channel router connects."""
    net:  str
    x:    float       # stub centre
    y:    float       # stub end inside the device
    side: str         # "down" for strips, "up" for gates


def _cuts(low: float, high: float, size: float, pitch: float) -> list[float]:
    """Lower edges of as many cuts as fit between low and high, centred."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    span = size + (count - 1) * pitch
    start = low + (high - low - span) / 2
    return [round(start + index * pitch, 4) for index in range(count)]


def draw_island(drawing: Drawing, island: Island, x0: float, y0: float,
                head_y: float) -> list[Pin]:
    """Draw diff, gates, contacts and met1 of one island; return its pins."""
    w, l = island.w, island.l
    drawing.rect("diff", x0, y0, x0 + island.width, y0 + w)
    pins = []

    # source and drain strips
    for index, net in enumerate(island.strips):
        left = x0 + index * (STRIP + l)
        centre = left + STRIP / 2
        cuts = _cuts(y0 + 0.08, y0 + w - 0.08, HEAD_CUT, CUT_PITCH)
        for cut in cuts:
            drawing.rect("licon", centre - 0.085, cut, centre + 0.085, cut + HEAD_CUT)
        extend = min(0.12, (w - (cuts[-1] + HEAD_CUT - cuts[0])) / 2)
        li_low, li_high = cuts[0] - extend, cuts[-1] + HEAD_CUT + extend
        drawing.rect("li", centre - 0.085, li_low, centre + 0.085, li_high)
        vias = _cuts(li_low, li_high, 0.17, MCON_PITCH)
        for cut in vias:
            drawing.rect("mcon", centre - 0.085, cut, centre + 0.085, cut + 0.17)
        top = vias[-1] + 0.17 + 0.06
        drawing.rect("met1", centre - STUB / 2, li_low, centre + STUB / 2, top)
        pins.append(Pin(net, round(centre, 4), round(li_low, 4), "down"))

    # gates with their contact heads
    for index, net in enumerate(island.gates):
        left = x0 + STRIP + index * (STRIP + l)
        centre = left + l / 2
        drawing.rect("poly", left, y0 - 0.13, left + l, head_y + HEAD_CUT + 0.08)
        drawing.rect("licon", centre - 0.085, head_y, centre + 0.085, head_y + HEAD_CUT)
        drawing.rect("li", centre - 0.085, head_y - 0.09, centre + 0.085, head_y + HEAD_CUT + 0.09)
        drawing.rect("mcon", centre - 0.085, head_y, centre + 0.085, head_y + HEAD_CUT)
        drawing.rect("met1", centre - STUB / 2, head_y - 0.06, centre + STUB / 2, head_y + HEAD_CUT + 0.06)
        pins.append(Pin(net, round(centre, 4), round(head_y + HEAD_CUT + 0.06, 4), "up"))
    return pins


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

def _rail_off(kind: str, vss: str, vdd: str) -> str:
    return vss if kind == "n" else vdd


class Mosfet(Checked):
    """One lvt device of nf fingers, optionally with a dummy finger at each end."""

    cell_name = "mosfet"

    kind:    Literal["n", "p"]
    w:       float = Width          # per finger
    l:       float = Length
    nf:      int   = Field(default=1, ge=1, le=64)
    dummies: bool  = False

    def devices(self, name: str, d: str, g: str, s: str, vss: str, vdd: str) -> list[Mos]:
        body = _rail_off(self.kind, vss, vdd)
        found = [Mos(f"{name}_{index}", self.kind, d, g, s, body, self.w, self.l)
                 for index in range(self.nf)]
        if self.dummies:
            right = s if self.nf % 2 == 0 else d
            found.append(Mos(f"{name}_dl", self.kind, s, body, s, body, self.w, self.l))
            found.append(Mos(f"{name}_dr", self.kind, right, body, right, body, self.w, self.l))
        return found

    def islands(self, d: str, g: str, s: str, vss: str, vdd: str) -> list[Island]:
        strips = [s if index % 2 == 0 else d for index in range(self.nf + 1)]
        gates = [g] * self.nf
        if self.dummies:
            off = _rail_off(self.kind, vss, vdd)
            strips = [strips[0]] + strips + [strips[-1]]
            gates = [off] + gates + [off]
        return [Island(self.kind, self.w, self.l, tuple(strips), tuple(gates))]


class SeriesPair(Checked):
    """Two devices in series on one diffusion (a NAND pull-down)."""

    cell_name = "series_pair"

    kind: Literal["n", "p"]
    w:    float = Width
    l:    float = Length

    def devices(self, name, d, g_top, g_bottom, mid, s, vss, vdd) -> list[Mos]:
        body = _rail_off(self.kind, vss, vdd)
        return [Mos(f"{name}_t", self.kind, d, g_top, mid, body, self.w, self.l),
                Mos(f"{name}_b", self.kind, mid, g_bottom, s, body, self.w, self.l)]

    def islands(self, d, g_top, g_bottom, mid, s, vss, vdd) -> list[Island]:
        return [Island(self.kind, self.w, self.l, (d, mid, s), (g_top, g_bottom))]


class SharedPair(Checked):
    """Two devices sharing their source strip (pull-ups, reset devices)."""

    cell_name = "shared_pair"

    kind: Literal["n", "p"]
    w:    float = Width
    l:    float = Length

    def devices(self, name, d_left, g_left, s, g_right, d_right, vss, vdd) -> list[Mos]:
        body = _rail_off(self.kind, vss, vdd)
        return [Mos(f"{name}_l", self.kind, d_left, g_left, s, body, self.w, self.l),
                Mos(f"{name}_r", self.kind, d_right, g_right, s, body, self.w, self.l)]

    def islands(self, d_left, g_left, s, g_right, d_right, vss, vdd) -> list[Island]:
        return [Island(self.kind, self.w, self.l, (d_left, s, d_right), (g_left, g_right))]
