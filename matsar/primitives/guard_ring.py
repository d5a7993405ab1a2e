# ---------------------------------------------------------------------------
# guard_ring.py  tap rings and the device groups inside them
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from typing import Literal

from pydantic import Field

from matsar.cell import Checked, Drawing
from matsar.primitives.mosfet import HEAD_CUT, HEAD_RISE, Island, Pin, _cuts, draw_island

# ---------------------------------------------------------------------------
# Spacings inside a ring (um)
# ---------------------------------------------------------------------------

INNER_SIDE   = 0.40    # ring to the first diffusion
INNER_BOTTOM = 0.40
INNER_TOP    = 0.46    # gate contact to ring
ISLAND_GAP   = 0.60
IMPLANT      = 0.125


class GuardRing(Checked):
    """P+ ring for NMOS or N+ ring in N-well for PMOS, contacted all round."""

    cell_name = "guard_ring"

    kind:  Literal["n", "p"]                 # the kind of device it guards
    width: float = Field(default=0.41, ge=0.41, le=2.0)
    pitch: float = Field(default=0.50, ge=0.34, le=2.0)

    def draw(self, drawing: Drawing, x0: float, y0: float, x1: float, y1: float) -> list[tuple]:
        """Draw the ring around the inner box; return its four tap rectangles."""
        w = self.width
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        implant = "psdm" if self.kind == "n" else "nsdm"
        for side in sides:
            drawing.rect("tap", *side)
            drawing.rect("li", *side)
        drawing.rect(implant, x0 - w - IMPLANT, y0 - w - IMPLANT, x1 + w + IMPLANT, y0 + IMPLANT)
        drawing.rect(implant, x0 - w - IMPLANT, y1 - IMPLANT, x1 + w + IMPLANT, y1 + w + IMPLANT)
        drawing.rect(implant, x0 - w - IMPLANT, y0 + IMPLANT, x0 + IMPLANT, y1 - IMPLANT)
        drawing.rect(implant, x1 - IMPLANT, y0 + IMPLANT, x1 + w + IMPLANT, y1 - IMPLANT)

        # contacts along every side
        half = w / 2
        for y_mid in (y0 - half, y1 + half):
            for cut in _cuts(x0 - w + 0.12, x1 + w - 0.12, 0.17, self.pitch):
                drawing.rect("licon", cut, y_mid - 0.085, cut + 0.17, y_mid + 0.085)
        for x_mid in (x0 - half, x1 + half):
            for cut in _cuts(y0 + 0.2, y1 - 0.2, 0.17, self.pitch):
                drawing.rect("licon", x_mid - 0.085, cut, x_mid + 0.085, cut + 0.17)

        # rail column on the left side
        for cut in _cuts(y0 - w + 0.05, y1 + w - 0.05, 0.17, 0.36):
            drawing.rect("mcon", x0 - half - 0.085, cut, x0 - half + 0.085, cut + 0.17)
        drawing.rect("met1", x0 - w, y0 - w, x0, y1 + w)
        return sides


@dataclass
class Group:
    """Islands of one device kind inside one guard ring."""
    kind:    str
    islands: list[Island]
    rail:    str                      # ring net: VSS for NMOS, VDD for PMOS

    def inner_width(self) -> float:
        return (2 * INNER_SIDE + sum(island.width for island in self.islands)
                + ISLAND_GAP * (len(self.islands) - 1))

    def head_level(self) -> float:
        return max(island.w for island in self.islands)


@dataclass
class Placed:
    """A drawn group: its pins and its inner box, the ring not yet drawn."""
    group:   Group
    pins:    list[Pin]
    x0:      float
    y0:      float
    x1:      float
    y1:      float
    gaps:    list[float]              # centres of the gaps between islands


def draw_group(drawing: Drawing, group: Group, x0: float, diff_y: float,
               ring: GuardRing) -> Placed:
    """Draw a group whose ring's left edge will be at x0, diffusions at diff_y."""
    inner_x0 = x0 + ring.width
    inner_x1 = inner_x0 + group.inner_width()
    inner_y0 = diff_y - INNER_BOTTOM
    level = diff_y + group.head_level()
    head_y = level + HEAD_RISE
    inner_y1 = head_y + HEAD_CUT + 0.09 + INNER_TOP

    pins, gaps = [], []
    x = inner_x0 + INNER_SIDE
    for island in group.islands:
        pins += draw_island(drawing, island, x, diff_y, head_y)
        x += island.width + ISLAND_GAP
        gaps.append(round(x - ISLAND_GAP / 2, 4))

    # implant, threshold and gate contact layers
    if group.kind == "n":
        drawing.rect("nsdm", inner_x0 + IMPLANT, inner_y0 + IMPLANT, inner_x1 - IMPLANT, inner_y1 - IMPLANT)
    else:
        drawing.rect("psdm", inner_x0 + IMPLANT, inner_y0 + IMPLANT, inner_x1 - IMPLANT, level + IMPLANT)
    drawing.rect("lvtn", inner_x0 + 0.1, inner_y0 + 0.1, inner_x1 - 0.1, level + 0.2)
    heads = [pin.x for pin in pins if pin.side == "up"]
    drawing.rect("npc", min(heads) - 0.185, head_y - 0.1, max(heads) + 0.185, head_y + HEAD_CUT + 0.1)
    return Placed(group, pins, inner_x0, inner_y0, inner_x1, inner_y1, gaps[:-1])


def draw_ring(drawing: Drawing, placed: Placed, ring: GuardRing) -> list[Pin]:
    """Draw the group's ring and return the pins of its rail column."""
    ring.draw(drawing, placed.x0, placed.y0, placed.x1, placed.y1)
    column = round(placed.x0 - ring.width / 2, 4)
    rail = placed.group.rail
    return [Pin(rail, column, round(placed.y0 - ring.width, 4), "down"),
            Pin(rail, column, round(placed.y1 + ring.width, 4), "up")]


def well(drawing: Drawing, placed: Placed, ring: GuardRing) -> None:
    """N-well under a PMOS group and its ring."""
    if placed.group.kind == "p":
        margin = ring.width + 0.18
        drawing.rect("nwell", placed.x0 - margin, placed.y0 - margin,
                     placed.x1 + margin, placed.y1 + margin)
