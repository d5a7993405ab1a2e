# ---------------------------------------------------------------------------
# stack.py  gate rows over a ringed device row
# ---------------------------------------------------------------------------

from __future__ import annotations

import klayout.db as db

from matsar import tech
from matsar.cell import Drawing, Mim
from matsar.primitives.bootstrap import CLEAR, draw_caps
from matsar.primitives.channel import TRACK, Track, label_ports, route
from matsar.primitives.gates import RAIL
from matsar.primitives.guard_ring import Group
from matsar.primitives.placer import M4_HALF, STRAP_HALF, STRAP_X, Instance, arrange, place, stamp, via
from matsar.primitives.row import merge_wells, place_row

# ---------------------------------------------------------------------------
# Spacing (um)
# ---------------------------------------------------------------------------

DEVICE_X    = 2.30     # clear of the supply columns
DEVICE_GAP  = 0.60     # highest device track to the lowest rail
GROUND_X    = STRAP_X["VSS"]
SUPPLY_X    = STRAP_X["VDD"]
JOIN_START  = 0.80     # gate rows' end to the first join column
JOIN_PITCH  = 0.90


def stack(name: str, instances: list[Instance], row_ports: list[str], groups: list[Group],
          device_ports: list[str], joins: list[str], caps: list[Mim] = (), rows: int | list[int] | None = None,
          order_up: list[str] = ("VSS",), order_down: list[str] = ("VSS",)) -> Drawing:
    """Gate rows above, the device groups in their rings below, nets between them joined on met4.

    The device row's VSS joins the lowest rail on met1 at the left, and its
    VDD, when it has one, the VDD strap on met2. Capacitors are drawn right
    of both, so no join column crosses them.
    """
    order, ends = arrange(instances, rows)
    columns = {net: round(max(ends) + JOIN_START + index * JOIN_PITCH, 3) for index, net in enumerate(joins)}
    levels = {net: min(row for row, members in enumerate(order)
                       if any(net in dict(instances[index].nets).values() for index in members))
              for net in joins}
    placement = place(name, instances, row_ports, rows=rows if isinstance(rows, list) else len(order),
                      anchors={net: [(x, levels[net])] for net, x in columns.items()})
    drawing = placement.drawing

    # devices and their channels
    part = Drawing("devices")
    row = place_row(part, groups, x=DEVICE_X)
    tracks = route(part, row.pins, row.bottom, row.top, row.x1 + 0.6, list(order_down), list(order_up),
                   slots=row.slots)
    label_ports(part, tracks, device_ports)
    if caps:
        right = max(part.bbox_um()[2], placement.width, max(columns.values(), default=0.0))
        draw_caps(part, list(caps), tracks, right + CLEAR)
    merge_wells(part)
    lift = -(part.bbox_um()[3] + DEVICE_GAP)
    stamp(drawing, part, db.Trans(0, tech.nm(lift)))

    # nets of both parts on met4 columns
    for net, x in columns.items():
        upper = next(track for track in placement.tracks[net] if track.row == levels[net]).y
        drop(drawing, x, upper, max(tracks[net], key=lambda track: track.y), lift)
    ground(drawing, max(tracks["VSS"], key=lambda track: track.y), lift)

    # supply to the VDD strap, which must pass above the ground track
    if "VDD" in tracks:
        lower = max(tracks["VDD"], key=lambda track: track.y)
        lowest = max(tracks["VSS"], key=lambda track: track.y)
        if lower.y < lowest.y:
            raise ValueError(f"{name}: the VDD track of the devices lies under their VSS track")
        y = round(lower.y + lift, 4)
        rail = min(placement.rails["VDD"])
        drawing.rect("met2", SUPPLY_X - 0.2, y - TRACK / 2, lower.x0 + 0.2, y + TRACK / 2)
        drawing.rect("met2", SUPPLY_X - STRAP_HALF, y - TRACK / 2, SUPPLY_X + STRAP_HALF, rail + 0.2)
        via(drawing, "via1", SUPPLY_X - 0.16, rail)
        via(drawing, "via1", SUPPLY_X + 0.16, rail)
    return drawing.to_origin()


def drop(drawing: Drawing, x: float, upper: float, lower: Track, lift: float) -> None:
    """A device track, moved down by lift, joined on met4 at x to a gate row's track at upper."""
    y = round(lower.y + lift, 4)
    drawing.rect("met2", lower.x0, y - TRACK / 2, x + 0.2, y + TRACK / 2)
    drawing.rect("met2", x - 0.2, y - 0.14, x + 0.2, y + 0.14)
    drawing.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    drawing.rect("met4", x - M4_HALF, y - M4_HALF, x + M4_HALF, upper + M4_HALF)
    via(drawing, "via2", x, y)
    via(drawing, "via3", x, y)
    via(drawing, "via3", x, upper)


def ground(drawing: Drawing, lower: Track, lift: float) -> None:
    """The devices' VSS track, moved down by lift, joined to the lowest rail on met1."""
    y = round(lower.y + lift, 4)
    drawing.rect("met2", GROUND_X - 0.2, y - TRACK / 2, lower.x0 + 0.2, y + TRACK / 2)
    drawing.rect("met2", GROUND_X - 0.2, y - 0.14, GROUND_X + 0.2, y + 0.14)
    drawing.rect("met1", GROUND_X - 0.2, y - 0.2, GROUND_X + 0.2, RAIL)
    via(drawing, "via1", GROUND_X, y)
