# ---------------------------------------------------------------------------
# row.py  guard-ringed device groups placed side by side
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from matsar import tech
from matsar.cell import Drawing
from matsar.primitives.guard_ring import GuardRing, Group, Placed, draw_group, draw_ring, well
from matsar.primitives.mosfet import Pin

GROUP_GAP = 0.66     # ring to ring, same kind
WELL_GAP  = 0.90     # N-well ring to P+ ring


@dataclass
class Row:
    placed: list[Placed]
    pins:   list[Pin]
    slots:  list[float]       # free x positions for met1 join columns
    x1:     float             # right edge of the last ring
    bottom: float             # lowest ring edge
    top:    float             # highest ring edge


def place_row(drawing: Drawing, groups: list[Group], x: float = 0.0) -> Row:
    """Draw each group in its ring, left to right, diffusions on one line."""
    placed, pins, slots = [], [], []
    previous = None
    for group in groups:
        ring = GuardRing(kind=group.kind)
        if previous is not None:
            gap = WELL_GAP if previous != group.kind else GROUP_GAP
            slots.append(round(x + gap / 2, 3))
            x += gap
        item = draw_group(drawing, group, x, 0.0, ring)
        slots += item.gaps
        pins += item.pins
        pins += draw_ring(drawing, item, ring)
        well(drawing, item, ring)
        placed.append(item)
        x = item.x1 + ring.width
        previous = group.kind

    width = GuardRing(kind="n").width
    bottom = min(item.y0 for item in placed) - width
    top = max(item.y1 for item in placed) + width
    return Row(placed, pins, slots, x, bottom, top)


def merge_wells(drawing: Drawing) -> None:
    """Fill N-well gaps narrower than the well spacing rule."""
    layer = drawing.layer("nwell")
    wells = drawing.region("nwell")
    gap = tech.nm(tech.RULES["nwell.space"])
    filled = wells.sized(gap // 2).sized(-(gap // 2)).merged()
    drawing.cell.shapes(layer).clear()
    drawing.cell.shapes(layer).insert(filled)
