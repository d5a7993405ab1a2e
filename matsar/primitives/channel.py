# ---------------------------------------------------------------------------
# channel.py  met2 track channels above and below a row of groups
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from matsar.cell import Drawing
from matsar.primitives.mosfet import STUB, Pin

TRACK       = 0.26     # met2 track width
TRACK_PITCH = 0.46
VIA         = 0.15
VIA_REACH   = 0.16     # via centre to the end of a stub or track
CLEARANCE   = 0.45     # row edge to the first track centre
JOIN_PITCH  = 0.60


@dataclass
class Track:
    net: str
    y:   float
    x0:  float
    x1:  float


def _via(drawing: Drawing, x: float, y: float) -> None:
    half = VIA / 2
    drawing.rect("via1", x - half, y - half, x + half, y + half)


def _levels(nets: set[str], order: list[str], base: float, step: float) -> dict[str, list[float]]:
    """Track heights per net; a net listed twice gets two tracks, and an empty
    name leaves its slot free to keep neighbours away from a sensitive net."""
    listed = [net for net in order if net in nets or net == ""]
    rest = sorted(net for net in nets if net not in order)
    levels: dict[str, list[float]] = {}
    for index, net in enumerate(listed + rest):
        if net:
            levels.setdefault(net, []).append(round(base + step * index, 4))
    return levels


def route(drawing: Drawing, pins: list[Pin], row_bottom: float, row_top: float,
          join_x: float, order_down: list[str] = (), order_up: list[str] = (),
          pairs: list[tuple[str, str]] = (), slots: list[float] = ()) -> dict[str, list[Track]]:
    """Route every pin to its net's tracks; join nets that use both channels.

    A net in both channels is joined by a met1 column in the free slot (a gap
    between groups or islands) nearest the middle of its pins, or past join_x
    when no slot is left. The tracks of each net pair in one channel are given
    the same span, so that a differential pair sees the same wiring capacitance.
    """
    levels = {
        "down": _levels({pin.net for pin in pins if pin.side == "down"}, list(order_down),
                        row_bottom - CLEARANCE, -TRACK_PITCH),
        "up":   _levels({pin.net for pin in pins if pin.side == "up"}, list(order_up),
                        row_top + CLEARANCE, TRACK_PITCH),
    }

    # stubs and vias
    spans: dict[tuple[str, str], list[float]] = {}
    for pin in pins:
        heights = levels[pin.side][pin.net]
        end = min(heights) - VIA_REACH if pin.side == "down" else max(heights) + VIA_REACH
        drawing.rect("met1", pin.x - STUB / 2, min(pin.y, end), pin.x + STUB / 2, max(pin.y, end))
        for y in heights:
            _via(drawing, pin.x, y)
        spans.setdefault((pin.net, pin.side), []).append(pin.x)

    # nets on both sides, unless a column already spans the row
    joined_at = []
    for net in sorted(levels["down"]):
        if net not in levels["up"]:
            continue
        bottoms = {pin.x for pin in pins if pin.net == net and pin.side == "down"}
        tops = {pin.x for pin in pins if pin.net == net and pin.side == "up"}
        if bottoms & tops:
            continue
        free = [slot for slot in slots if slot not in joined_at]
        if free:
            middle = (min(bottoms | tops) + max(bottoms | tops)) / 2
            x = min(free, key=lambda slot: abs(slot - middle))
        else:
            x = join_x + sum(1 for at in joined_at if at >= join_x) * JOIN_PITCH
        joined_at.append(x)
        low, high = min(levels["down"][net]), max(levels["up"][net])
        drawing.rect("met1", x - STUB / 2, low - VIA_REACH, x + STUB / 2, high + VIA_REACH)
        for y in levels["down"][net] + levels["up"][net]:
            _via(drawing, x, y)
        spans[(net, "down")].append(x)
        spans[(net, "up")].append(x)

    # equal spans for pairs
    for first, second in pairs:
        for side in ("down", "up"):
            if (first, side) in spans and (second, side) in spans:
                both = spans[(first, side)] + spans[(second, side)]
                spans[(first, side)] = [min(both), max(both)]
                spans[(second, side)] = [min(both), max(both)]

    # tracks
    tracks: dict[str, list[Track]] = {}
    for (net, side), xs in spans.items():
        for y in levels[side][net]:
            track = Track(net, y, min(xs) - VIA_REACH, max(xs) + VIA_REACH)
            drawing.rect("met2", track.x0, y - TRACK / 2, track.x1, y + TRACK / 2)
            tracks.setdefault(net, []).append(track)
    return tracks


def label_ports(drawing: Drawing, tracks: dict[str, list[Track]], ports: list[str]) -> None:
    """Pin shape and label on one track of each port net."""
    for port in ports:
        if port not in tracks:
            raise ValueError(f"port {port} has no track")
        track = max(tracks[port], key=lambda item: item.y)
        drawing.rect("met2.pin", track.x0, track.y - TRACK / 2, track.x1, track.y + TRACK / 2)
        drawing.label("met2.label", port, (track.x0 + track.x1) / 2, track.y)
