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


def route(drawing: Drawing, pins: list[Pin], row_bottom: float, row_top: float,
          join_x: float, order: list[str] | None = None,
          pairs: list[tuple[str, str]] = ()) -> dict[str, list[Track]]:
    """Route every pin to its net's track; join nets that use both channels.

    The tracks of each net pair in one channel are given the same span, so that
    a differential pair sees the same wiring capacitance.
    """
    down = sorted({pin.net for pin in pins if pin.side == "down"}, key=_ranker(order))
    up = sorted({pin.net for pin in pins if pin.side == "up"}, key=_ranker(order))
    y_down = {net: row_bottom - CLEARANCE - index * TRACK_PITCH for index, net in enumerate(down)}
    y_up = {net: row_top + CLEARANCE + index * TRACK_PITCH for index, net in enumerate(up)}

    # stubs and vias
    spans: dict[tuple[str, str], list[float]] = {}
    for pin in pins:
        y = y_down[pin.net] if pin.side == "down" else y_up[pin.net]
        end = y - VIA_REACH if pin.side == "down" else y + VIA_REACH
        drawing.rect("met1", pin.x - STUB / 2, min(pin.y, end), pin.x + STUB / 2, max(pin.y, end))
        _via(drawing, pin.x, y)
        spans.setdefault((pin.net, pin.side), []).append(pin.x)

    # nets on both sides, unless a column already spans the row
    joined = []
    for net in down:
        if net not in y_up:
            continue
        bottoms = {pin.x for pin in pins if pin.net == net and pin.side == "down"}
        tops = {pin.x for pin in pins if pin.net == net and pin.side == "up"}
        if bottoms & tops:
            continue
        x = join_x + len(joined) * JOIN_PITCH
        drawing.rect("met1", x - STUB / 2, y_down[net] - VIA_REACH, x + STUB / 2, y_up[net] + VIA_REACH)
        _via(drawing, x, y_down[net])
        _via(drawing, x, y_up[net])
        spans[(net, "down")].append(x)
        spans[(net, "up")].append(x)
        joined.append(net)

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
        y = y_down[net] if side == "down" else y_up[net]
        track = Track(net, y, min(xs) - VIA_REACH, max(xs) + VIA_REACH)
        drawing.rect("met2", track.x0, y - TRACK / 2, track.x1, y + TRACK / 2)
        tracks.setdefault(net, []).append(track)
    return tracks


def _ranker(order: list[str] | None):
    order = order or []

    def rank(net: str):
        return (order.index(net) if net in order else len(order), net)
    return rank


def label_ports(drawing: Drawing, tracks: dict[str, list[Track]], ports: list[str]) -> None:
    """Pin shape and label on one track of each port net."""
    for port in ports:
        if port not in tracks:
            raise ValueError(f"port {port} has no track")
        track = max(tracks[port], key=lambda item: item.y)
        drawing.rect("met2.pin", track.x0, track.y - TRACK / 2, track.x1, track.y + TRACK / 2)
        drawing.label("met2.label", port, (track.x0 + track.x1) / 2, track.y)
