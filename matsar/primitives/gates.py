# ---------------------------------------------------------------------------
# gates.py  logic gate cells of one row height
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import ClassVar

import klayout.db as db
from pydantic import Field

from matsar import tech
from matsar.cell import Cell, Drawing, Mos, Port, Schematic

# ---------------------------------------------------------------------------
# Row template (um)
# ---------------------------------------------------------------------------

PITCH        = 0.46     # routing grid, and half the poly pitch
TRACKS       = 6        # met1 tracks inside a cell
TRACK_PITCH  = 0.46
RAIL         = 0.48     # met1 rail width, inside the cell
TAP_LOW      = 0.18     # tap strip, from the rail edge of the cell
TAP_HIGH     = 0.45
IMPLANT_EDGE = 0.575    # tap implant, from the rail edge
TAP_INSET    = 0.18     # taps end short of the sides, inside the N-well of a lone cell
N_BOTTOM     = 0.72     # NMOS diffusion, from the VSS edge
N_MAX        = 0.84
P_MAX        = 1.26
BAND_GAP     = 0.32     # diffusion to the nearest track centre
TRACK_LOW    = N_BOTTOM + N_MAX + BAND_GAP
HEIGHT       = round(2 * N_BOTTOM + N_MAX + P_MAX + 2 * BAND_GAP + (TRACKS - 1) * TRACK_PITCH, 3)
P_TOP        = HEIGHT - N_BOTTOM
WELL_BOTTOM  = round(TRACK_LOW + (TRACKS - 1) * TRACK_PITCH / 2, 3)

# contacts and wires
CUT          = 0.17
CUT_PITCH    = 0.34
DIFF_END     = 0.145    # diffusion beyond an end strip's centre
ENDCAP       = 0.13
LI_HALF      = 0.085
LI_REACH     = 0.13     # li beyond a track centre at a strip
POLY_PAD     = 0.165    # poly and li beyond a gate contact's centre, along the poly
TRACK_HALF   = 0.115
TRACK_END    = 0.145
PIN_HALF_X   = 0.13     # met1 pad under a via1
PIN_HALF_Y   = 0.16
NPC_HALF     = 0.185
LVTN_MARGIN  = 0.18
LI_COVER     = 0.08     # li beyond a contact, along a strip
STRIP_CLEAR  = 0.28     # strip contact and its distance to the gate, both sides
SOURCE_DRAIN = tech.RULES["diff.gate_extension"]    # poly.7, diffusion beyond a gate
POLY_TO_DIFF = tech.RULES["poly.diff_space"]        # poly.4, poly on field to diffusion

# default sizes of one finger
N_W = 0.50
P_W = 1.00
N_L = 0.35
P_L = 0.50              # a lone PMOS from VDD is kept off the shortest length for its leakage

SUPPLIES = ("VSS", "VDD")


class GateLayoutError(ValueError):
    """A column description that the template cannot draw."""


# ---------------------------------------------------------------------------
# Column description
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Strip:
    """Source or drain column: its net in the NMOS and the PMOS diffusion."""
    n: str | None
    p: str | None


@dataclass(frozen=True)
class Poly:
    """Gate column: its net over each diffusion, and the device sizes."""
    n:    str | None
    p:    str | None
    span: int   = 2          # strip to strip, in grid pitches
    n_w:  float = N_W
    p_w:  float = P_W
    n_l:  float = N_L
    p_l:  float = P_L


@dataclass
class Columns:
    """Strips and gates left to right, starting and ending with a strip."""
    items: list[Strip | Poly] = field(default_factory=list)

    def then(self, other: "Columns") -> "Columns":
        """Append, sharing the joining strip where neither side holds another net, else a diffusion break."""
        if not self.items:
            return Columns(list(other.items))
        last, first = self.items[-1], other.items[0]
        if all(left is None or right is None or left == right
               for left, right in ((last.n, first.n), (last.p, first.p))):
            shared = Strip(last.n if last.n is not None else first.n,
                           last.p if last.p is not None else first.p)
            return Columns(self.items[:-1] + [shared] + other.items[1:])
        return Columns(self.items + [Poly(None, None)] + other.items)

    def mirrored(self) -> "Columns":
        return Columns(list(reversed(self.items)))


def join(*parts: Columns) -> Columns:
    found = Columns()
    for part in parts:
        found = found.then(part)
    return found


def alternate(parts: list[Columns]) -> Columns:
    """Join fingers, every second one mirrored, so that neighbours share a strip."""
    return join(*[part if index % 2 == 0 else part.mirrored() for index, part in enumerate(parts)])


def inverter_columns(a: str, y: str, drive: int = 1, n_w: float = N_W, p_w: float = P_W,
                     n_l: float = N_L, p_l: float = P_L) -> Columns:
    """Fingers alternate supply and output strips, so the output is shared."""
    items: list[Strip | Poly] = [Strip("VSS", "VDD")]
    for finger in range(drive):
        items.append(Poly(a, a, span(max(n_l, p_l)), n_w, p_w, n_l, p_l))
        items.append(Strip(y, y) if finger % 2 == 0 else Strip("VSS", "VDD"))
    return Columns(items)


def nand2_columns(a: str, b: str, y: str, middle: str, n_w: float = N_W, p_w: float = P_W) -> Columns:
    return Columns([Strip(y, "VDD"), Poly(a, a, 2, n_w, p_w), Strip(middle, y),
                    Poly(b, b, 2, n_w, p_w), Strip("VSS", "VDD")])


def nor2_columns(a: str, b: str, y: str, middle: str, n_w: float = N_W, p_w: float = P_W) -> Columns:
    return Columns([Strip(y, "VDD"), Poly(a, a, 2, n_w, p_w), Strip("VSS", middle),
                    Poly(b, b, 2, n_w, p_w), Strip(y, y)])


def transmission_columns(a: str, y: str, on: str, off: str, n_w: float = N_W,
                         p_w: float = P_W) -> Columns:
    """NMOS and PMOS on columns of their own, so no gate column carries two nets."""
    return Columns([Strip(a, None), Poly(on, None, 2, n_w, p_w), Strip(y, y),
                    Poly(None, off, 2, n_w, p_w), Strip(None, a)])


def span(length: float) -> int:
    """Strip-to-strip distance in grid pitches for a gate of this length, always even."""
    return 2 * math.ceil(round((length + STRIP_CLEAR) / (2 * PITCH), 6))


# ---------------------------------------------------------------------------
# Compiled layout
# ---------------------------------------------------------------------------

@dataclass
class Connection:
    x:    float
    kind: str           # "n", "p", "np" for strips, "g", "gn", "gp" for gate contacts


@dataclass
class GateLayout:
    """A drawn gate: its width and the met1 pin of each port."""
    width:  float
    pins:   dict[str, tuple[float, float]]
    tracks: dict[str, int]


def _positions(columns: Columns) -> list[float]:
    items = columns.items
    if not items or not isinstance(items[0], Strip) or not isinstance(items[-1], Strip):
        raise GateLayoutError("columns must start and end with a strip")
    for left, right in zip(items, items[1:]):
        if isinstance(left, Strip) == isinstance(right, Strip):
            raise GateLayoutError("strips and gates must alternate")
    places, x = [], PITCH
    for item in items:
        if isinstance(item, Strip):
            places.append(round(x, 4))
            continue
        places.append(round(x + item.span * PITCH / 2, 4))
        x += item.span * PITCH
    return places


def _contacted(columns: Columns, ports: list[str]) -> set[str]:
    """Nets that need a contact; a strip net seen once, and no port, is a series node."""
    count: dict[str, int] = {}
    for item in columns.items:
        for net in {item.n, item.p} if isinstance(item, Poly) and item.n == item.p else (item.n, item.p):
            if net is not None:
                count[net] = count.get(net, 0) + 1
    return {net for net, seen in count.items() if seen > 1 or net in SUPPLIES or net in ports}


def _check_devices(columns: Columns) -> None:
    items = columns.items
    for index, item in enumerate(items):
        if isinstance(item, Strip):
            beside = [items[other] for other in (index - 1, index + 1) if 0 <= other < len(items)]
            for side in ("n", "p"):
                if getattr(item, side) is not None and all(getattr(gate, side) is None for gate in beside):
                    raise GateLayoutError(f"{side} strip {getattr(item, side)} has no device beside it")
            continue
        left, right = items[index - 1], items[index + 1]
        for side, gate in (("n", item.n), ("p", item.p)):
            ends = (getattr(left, side), getattr(right, side))
            if gate is not None and None in ends:
                raise GateLayoutError(f"{side} gate {gate} lacks a diffusion strip on one side")
        if item.n_w > N_MAX or item.p_w > P_MAX:
            raise GateLayoutError(f"finger width over the row's {N_MAX} / {P_MAX} um")
        if item.span % 2 or item.span * PITCH < max(item.n_l, item.p_l) + STRIP_CLEAR - 1e-9:
            raise GateLayoutError(f"gate of length {max(item.n_l, item.p_l)} needs a span of "
                                  f"{span(max(item.n_l, item.p_l))} pitches")


def connections(columns: Columns, ports: list[str]) -> dict[str, list[Connection]]:
    """Contact points of every net that is not a supply, by column."""
    places = _positions(columns)
    seen = _contacted(columns, ports)
    found: dict[str, list[Connection]] = {}
    for item, x in zip(columns.items, places):
        if isinstance(item, Strip):
            n = item.n if item.n in seen else None
            p = item.p if item.p in seen else None
            if n is not None and n == p and n not in SUPPLIES:
                found.setdefault(n, []).append(Connection(x, "np"))
                continue
            if n is not None and n not in SUPPLIES:
                found.setdefault(n, []).append(Connection(x, "n"))
            if p is not None and p not in SUPPLIES:
                found.setdefault(p, []).append(Connection(x, "p"))
        else:
            if item.n is not None and item.n == item.p:
                found.setdefault(item.n, []).append(Connection(x, "g"))
                continue
            if item.n is not None:
                found.setdefault(item.n, []).append(Connection(x, "gn"))
            if item.p is not None:
                found.setdefault(item.p, []).append(Connection(x, "gp"))
    return found


def _order(columns: Columns, nets: dict[str, list[Connection]]) -> dict[str, dict[str, int]]:
    """Least track distance that each net must keep below another at a shared column."""
    above: dict[str, dict[str, int]] = {net: {} for net in nets}
    by_x: dict[float, dict[str, str]] = {}
    for net, points in nets.items():
        for point in points:
            by_x.setdefault(point.x, {})[point.kind] = net
    for kinds in by_x.values():
        for low, high, gap in (("n", "p", 1), ("gn", "gp", 2)):
            if low in kinds and high in kinds and kinds[low] != kinds[high]:
                below, over = kinds[low], kinds[high]
                above[below][over] = max(above[below].get(over, 0), gap)
    return above


def assign_tracks(columns: Columns, ports: list[str]) -> tuple[dict[str, int], dict[str, float],
                                                               dict[str, list[Connection]]]:
    """Track of every net, the pin column of every port, and the contacts of every net."""
    nets = connections(columns, ports)
    for port in ports:
        if port not in SUPPLIES and port not in nets:
            raise GateLayoutError(f"port {port} reaches no contact")
    above = _order(columns, nets)

    # pin columns, one per port, on its own contacts or else on a free column beside them
    pins: dict[str, float] = {}
    taken: set[float] = set()
    for port in ports:
        if port in SUPPLIES:
            continue
        own = [point.x for point in nets[port] if point.x not in taken]
        if own:
            pins[port] = own[len(own) // 2]
        else:
            middle = sum(point.x for point in nets[port]) / len(nets[port])
            spare = [x for x in columns_of(columns) if x not in taken]
            if not spare:
                raise GateLayoutError(f"port {port} has no free pin column")
            pins[port] = min(spare, key=lambda x: (abs(x - middle), x))
            nets[port].append(Connection(pins[port], "pin"))
        taken.add(pins[port])

    # lowest free track, predecessors first
    spans = {net: (min(point.x for point in points), max(point.x for point in points))
             for net, points in nets.items()}
    floor = {net: 0 for net in nets}
    pending = {net: sum(1 for other in nets if net in above[other]) for net in nets}
    ready = sorted((net for net, count in pending.items() if count == 0), key=lambda net: spans[net])
    tracks: dict[str, int] = {}
    used: list[list[tuple[float, float]]] = [[] for _ in range(TRACKS)]
    while ready:
        net = ready.pop(0)
        low, high = spans[net]
        for index in range(floor[net], TRACKS):
            if all(high < start or low > end for start, end in used[index]):
                break
        else:
            raise GateLayoutError(f"net {net} finds no free track of {TRACKS}")
        tracks[net] = index
        used[index].append((low, high))
        for over, gap in above[net].items():
            floor[over] = max(floor[over], index + gap)
            pending[over] -= 1
            if pending[over] == 0:
                ready.append(over)
        ready.sort(key=lambda name: (floor[name], spans[name]))
    if len(tracks) != len(nets):
        raise GateLayoutError(f"nets {sorted(set(nets) - set(tracks))} are ordered in a loop")
    return tracks, pins, nets


def columns_of(columns: Columns) -> list[float]:
    """Every grid column of the cell that a pin may take."""
    right = _positions(columns)[-1]
    return [round(PITCH * index, 4) for index in range(1, round(right / PITCH) + 1)]


def track_y(index: int) -> float:
    return round(TRACK_LOW + index * TRACK_PITCH, 4)


def draw_columns(drawing: Drawing, columns: Columns, ports: list[str], labels: bool) -> GateLayout:
    """Draw a gate from its columns at the origin, VSS rail at the bottom."""
    _check_devices(columns)
    places = _positions(columns)
    width = round(places[-1] + PITCH, 4)
    tracks, pins, nets = assign_tracks(columns, ports)
    seen = _contacted(columns, ports)
    rect = drawing.rect

    # rails, taps, wells and implants across the whole width
    for low, high in ((0.0, RAIL), (HEIGHT - RAIL, HEIGHT)):
        rect("met1", 0, low, width, high)
    for edge, sign, implant in ((0.0, 1, "psdm"), (HEIGHT, -1, "nsdm")):
        tap = sorted((edge + sign * TAP_LOW, edge + sign * TAP_HIGH))
        rect("tap", TAP_INSET, tap[0], width - TAP_INSET, tap[1])
        rect(implant, 0, min(edge, edge + sign * IMPLANT_EDGE), width, max(edge, edge + sign * IMPLANT_EDGE))
        middle = (tap[0] + tap[1]) / 2
        rect("li", 0, middle - 0.145, width, middle + 0.145)
        for column in columns_of(columns):
            rect("licon", column - CUT / 2, middle - CUT / 2, column + CUT / 2, middle + CUT / 2)
            rect("mcon", column - CUT / 2, middle - CUT / 2, column + CUT / 2, middle + CUT / 2)
    rect("nsdm", 0, IMPLANT_EDGE, width, WELL_BOTTOM)
    rect("psdm", 0, WELL_BOTTOM, width, HEIGHT - IMPLANT_EDGE)
    rect("nwell", 0, WELL_BOTTOM, width, HEIGHT)
    rect("lvtn", 0, N_BOTTOM - LVTN_MARGIN, width, P_TOP + LVTN_MARGIN)
    vss_li = TAP_LOW + (TAP_HIGH - TAP_LOW) / 2 - 0.145
    vdd_li = HEIGHT - vss_li

    # diffusion and gates
    items = columns.items
    for index, item in enumerate(items):
        if not isinstance(item, Poly):
            continue
        left, right, x = places[index - 1], places[index + 1], places[index]
        for side, low, high in (("n", N_BOTTOM, N_BOTTOM + item.n_w), ("p", P_TOP - item.p_w, P_TOP)):
            if getattr(item, side) is None:
                continue
            # A diffusion shared with the next gate stops at the strip's centre, or past it
            # where the neighbour is narrower and the centre is nearer than poly.7's 0.25 um.
            start = left - DIFF_END if _island_end(items, index - 2, side) else \
                _shared_end(item, items[index - 2], side, x, left, -1)
            stop = right + DIFF_END if _island_end(items, index + 2, side) else \
                _shared_end(item, items[index + 2], side, x, right, 1)
            rect("diff", start, low, stop, high)
        _draw_poly(drawing, item, x, tracks)

    # strips
    for index, item in enumerate(items):
        if not isinstance(item, Strip):
            continue
        x = places[index]
        neighbours = [items[other] for other in (index - 1, index + 1) if 0 <= other < len(items)]
        n_w = min((poly.n_w for poly in neighbours if poly.n is not None), default=None)
        p_w = min((poly.p_w for poly in neighbours if poly.p is not None), default=None)
        n = item.n if item.n in seen and n_w else None
        p = item.p if item.p in seen and p_w else None
        if n is not None and n == p and n not in SUPPLIES:
            _strip_cuts(drawing, x, N_BOTTOM, N_BOTTOM + n_w)
            _strip_cuts(drawing, x, P_TOP - p_w, P_TOP)
            rect("li", x - LI_HALF, N_BOTTOM + n_w / 2, x + LI_HALF, P_TOP - p_w / 2)
            _mcon(drawing, x, track_y(tracks[n]))
            continue
        if n is not None:
            _strip_cuts(drawing, x, N_BOTTOM, N_BOTTOM + n_w)
            if n == "VSS":
                rect("li", x - LI_HALF, vss_li, x + LI_HALF, N_BOTTOM + n_w / 2)
            elif n == "VDD":
                raise GateLayoutError("VDD on an NMOS strip")
            else:
                y = track_y(tracks[n])
                rect("li", x - LI_HALF, N_BOTTOM + n_w / 2, x + LI_HALF, y + LI_REACH)
                _mcon(drawing, x, y)
        if p is not None:
            _strip_cuts(drawing, x, P_TOP - p_w, P_TOP)
            if p == "VDD":
                rect("li", x - LI_HALF, P_TOP - p_w / 2, x + LI_HALF, vdd_li)
            elif p == "VSS":
                raise GateLayoutError("VSS on a PMOS strip")
            else:
                y = track_y(tracks[p])
                rect("li", x - LI_HALF, y - LI_REACH, x + LI_HALF, P_TOP - p_w / 2)
                _mcon(drawing, x, y)

    # met1 tracks and pins
    for net, points in nets.items():
        y = track_y(tracks[net])
        low = min(point.x for point in points) - TRACK_END
        high = max(point.x for point in points) + TRACK_END
        rect("met1", low, y - TRACK_HALF, high, y + TRACK_HALF)
    pin_places = {}
    for port, x in pins.items():
        y = track_y(tracks[port])
        rect("met1", x - PIN_HALF_X, y - PIN_HALF_Y, x + PIN_HALF_X, y + PIN_HALF_Y)
        pin_places[port] = (x, y)
        if labels:
            rect("met1.pin", x - PIN_HALF_X, y - PIN_HALF_Y, x + PIN_HALF_X, y + PIN_HALF_Y)
            drawing.label("met1.label", port, x, y)
    if labels:
        for net, low, high in (("VSS", 0.0, RAIL), ("VDD", HEIGHT - RAIL, HEIGHT)):
            if net in ports:
                rect("met1.pin", 0, low, width, high)
                drawing.label("met1.label", net, width / 2, (low + high) / 2)
    return GateLayout(width, pin_places, tracks)


def _island_end(items: list, index: int, side: str) -> bool:
    """Whether the gate column at index, beyond a strip, has no device on this side."""
    return index < 0 or index >= len(items) or getattr(items[index], side) is None


def _shared_end(item: Poly, other: Poly, side: str, x: float, strip: float, sign: int) -> float:
    """End of a gate's diffusion toward a shared strip and the next gate beyond it.

    It stops at the strip's centre unless the next gate is narrower and the centre
    lies nearer this gate than the least source and drain length; then it runs on to
    that length, which must keep the poly-to-diffusion space from the next gate.
    """
    width, length = (item.n_w, item.n_l) if side == "n" else (item.p_w, item.p_l)
    other_width, other_length = (other.n_w, other.n_l) if side == "n" else (other.p_w, other.p_l)
    if other_width >= width or sign * (strip - x) - length / 2 >= SOURCE_DRAIN - 1e-9:
        return strip
    grid = tech.GRID * tech.DBU
    end = x + sign * math.ceil(round((length / 2 + SOURCE_DRAIN) / grid, 6)) * grid
    other_edge = strip + sign * (other.span * PITCH / 2 - other_length / 2)
    if sign * (other_edge - end) < POLY_TO_DIFF - 1e-9:
        raise GateLayoutError(f"{side} gate of {width} um beside a narrower one needs a longer span "
                              f"for its {SOURCE_DRAIN} um source or drain")
    return round(end, 4)


def _strip_cuts(drawing: Drawing, x: float, low: float, high: float) -> None:
    """Contacts up a strip, 0.06 inside the diffusion, under li that covers them by 0.08."""
    count = max(1, int((high - low - 0.12 - CUT) / CUT_PITCH + 1e-9) + 1)
    span = CUT + (count - 1) * CUT_PITCH
    start = low + (high - low - span) / 2
    for index in range(count):
        bottom = round(start + index * CUT_PITCH, 4)
        drawing.rect("licon", x - CUT / 2, bottom, x + CUT / 2, bottom + CUT)
    drawing.rect("li", x - LI_HALF, start - LI_COVER, x + LI_HALF, start + span + LI_COVER)


def _mcon(drawing: Drawing, x: float, y: float) -> None:
    drawing.rect("mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def _draw_poly(drawing: Drawing, item: Poly, x: float, tracks: dict[str, int]) -> None:
    rect = drawing.rect
    n_top = N_BOTTOM + item.n_w
    p_bottom = P_TOP - item.p_w
    if item.n is not None and item.n == item.p:
        y = track_y(tracks[item.n])
        narrow = min(item.n_l, item.p_l) / 2
        rect("poly", x - item.n_l / 2, N_BOTTOM - ENDCAP, x + item.n_l / 2, n_top + ENDCAP)
        rect("poly", x - item.p_l / 2, p_bottom - ENDCAP, x + item.p_l / 2, P_TOP + ENDCAP)
        rect("poly", x - narrow, n_top, x + narrow, p_bottom)
        _gate_contact(drawing, x, y)
        return
    if item.n is not None:
        y = track_y(tracks[item.n])
        rect("poly", x - item.n_l / 2, N_BOTTOM - ENDCAP, x + item.n_l / 2, n_top + ENDCAP)
        rect("poly", x - min(item.n_l, 0.35) / 2, n_top, x + min(item.n_l, 0.35) / 2, y + POLY_PAD)
        _gate_contact(drawing, x, y)
    if item.p is not None:
        y = track_y(tracks[item.p])
        rect("poly", x - item.p_l / 2, p_bottom - ENDCAP, x + item.p_l / 2, P_TOP + ENDCAP)
        rect("poly", x - min(item.p_l, 0.35) / 2, y - POLY_PAD, x + min(item.p_l, 0.35) / 2, p_bottom)
        _gate_contact(drawing, x, y)


def _gate_contact(drawing: Drawing, x: float, y: float) -> None:
    rect = drawing.rect
    rect("licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    rect("li", x - LI_HALF, y - POLY_PAD, x + LI_HALF, y + POLY_PAD)
    rect("npc", x - NPC_HALF, y - NPC_HALF, x + NPC_HALF, y + NPC_HALF)
    _mcon(drawing, x, y)


# ---------------------------------------------------------------------------
# Gate cells
# ---------------------------------------------------------------------------

def _mos(name, kind, d, g, s, w, l) -> Mos:
    return Mos(name, kind, d, g, s, "VSS" if kind == "n" else "VDD", w, l)


def _nand2_devices(name: str, a: str, b: str, y: str, middle: str) -> list[Mos]:
    """NMOS stack from Y through A, then B, to VSS."""
    return [_mos(f"{name}na", "n", y, a, middle, N_W, N_L), _mos(f"{name}nb", "n", middle, b, "VSS", N_W, N_L),
            _mos(f"{name}pa", "p", y, a, "VDD", P_W, P_L), _mos(f"{name}pb", "p", y, b, "VDD", P_W, P_L)]


def _nor2_devices(name: str, a: str, b: str, y: str, middle: str) -> list[Mos]:
    """PMOS stack from VDD through A, then B, to Y."""
    return [_mos(f"{name}na", "n", y, a, "VSS", N_W, N_L), _mos(f"{name}nb", "n", y, b, "VSS", N_W, N_L),
            _mos(f"{name}pa", "p", middle, a, "VDD", P_W, P_L), _mos(f"{name}pb", "p", y, b, middle, P_W, P_L)]


class Gate(Cell):
    """A logic cell of one row height, drawn from columns, with its own schematic."""

    name_keys: ClassVar[dict[str, str]] = {"drive": "x"}

    drive: int = Field(default=1, ge=1, le=8)

    def ports(self) -> list[str]:
        raise NotImplementedError

    def columns(self) -> Columns:
        raise NotImplementedError

    def port_list(self) -> list[Port]:
        found = []
        for port in self.ports():
            if port == "VDD":
                found.append(Port("VDD", "INOUT", "POWER"))
            elif port == "VSS":
                found.append(Port("VSS", "INOUT", "GROUND"))
            else:
                found.append(Port(port, "OUTPUT" if port in self.outputs() else "INPUT"))
        return found

    def outputs(self) -> tuple[str, ...]:
        return ("Y",)

    def supplies(self) -> tuple[str, ...]:
        return ("VDD",)

    def devices(self) -> list[Mos]:
        raise NotImplementedError

    def schematic(self) -> Schematic:
        sheet = Schematic(self.ports())
        sheet.add(self.devices())
        return sheet

    @property
    def width(self) -> float:
        return round(_positions(self.columns())[-1] + PITCH, 4)

    def draw(self, drawing: Drawing, labels: bool = True) -> GateLayout:
        return draw_columns(drawing, self.columns(), self.ports(), labels)

    def layout(self) -> Drawing:
        drawing = Drawing(self.name)
        placed = self.draw(drawing)
        drawing.cell.shapes(drawing.layer("prbndry")).insert(
            db.Box(0, 0, tech.nm(placed.width), tech.nm(HEIGHT)))
        return drawing


class Inverter(Gate):
    cell_name = "inv"

    def ports(self) -> list[str]:
        return ["A", "Y", "VDD", "VSS"]

    def columns(self) -> Columns:
        return inverter_columns("A", "Y", self.drive)

    def devices(self) -> list[Mos]:
        found = []
        for finger in range(self.drive):
            found += [_mos(f"n{finger}", "n", "Y", "A", "VSS", N_W, N_L),
                      _mos(f"p{finger}", "p", "Y", "A", "VDD", P_W, P_L)]
        return found


class _TwoInput(Gate):
    """NAND2 or NOR2, its fingers side by side, each mirrored from the last."""

    def ports(self) -> list[str]:
        return ["A", "B", "Y", "VDD", "VSS"]

    def stage(self):
        """Column and device writers of one finger."""
        raise NotImplementedError

    def columns(self) -> Columns:
        columns_of, _ = self.stage()
        return alternate([columns_of("A", "B", "Y", f"m{finger}") for finger in range(self.drive)])

    def devices(self) -> list[Mos]:
        _, devices_of = self.stage()
        return [device for finger in range(self.drive)
                for device in devices_of(f"g{finger}", "A", "B", "Y", f"m{finger}")]


class Nand2(_TwoInput):
    cell_name = "nand2"

    def stage(self):
        return nand2_columns, _nand2_devices


class Nor2(_TwoInput):
    cell_name = "nor2"

    def stage(self):
        return nor2_columns, _nor2_devices


class TransmissionGate(Gate):
    """Pass gate from A to Y, on while EN is high and ENB low."""

    cell_name = "tgate"

    def ports(self) -> list[str]:
        return ["A", "EN", "ENB", "Y", "VDD", "VSS"]

    def columns(self) -> Columns:
        return alternate([transmission_columns("A", "Y", "EN", "ENB") for _ in range(self.drive)])

    def devices(self) -> list[Mos]:
        found = []
        for finger in range(self.drive):
            found += [_mos(f"n{finger}", "n", "Y", "EN", "A", N_W, N_L),
                      _mos(f"p{finger}", "p", "Y", "ENB", "A", P_W, P_L)]
        return found


class FlipFlop(Gate):
    """Rising-edge master-slave flip-flop; RN low clears Q at once.

    The drive sets the fingers of the slave gate that drives Q.
    """

    cell_name = "dffr"

    drive: int = Field(default=1, ge=1, le=4)

    def ports(self) -> list[str]:
        return ["D", "CK", "RN", "Q", "VDD", "VSS"]

    def outputs(self) -> tuple[str, ...]:
        return ("Q",)

    # master and slave gates as (kind, data input, forcing input, output)
    def master(self) -> tuple[str, str, str, str]:
        return ("nand2", "m", "RN", "mb")

    def slave(self) -> tuple[str, str, str, str]:
        return ("nor2", "s", "clr", "Q")

    def force(self) -> tuple[str, str]:
        """Forcing port and its inverse."""
        return ("RN", "clr")

    def columns(self) -> Columns:
        stage = {"nand2": nand2_columns, "nor2": nor2_columns}
        kind, data, forcing, out = self.master()
        master = stage[kind](data, forcing, out, "g1_m").mirrored()
        kind, data, forcing, out = self.slave()
        slave = alternate([stage[kind](forcing, data, out, f"g2_m{finger}") for finger in range(self.drive)])
        force_in, force_out = self.force()
        return join(
            transmission_columns("D", "m", "ckb", "cki"),
            transmission_columns("m", "mf", "cki", "ckb"),
            inverter_columns("mb", "mf").mirrored(),
            master,
            inverter_columns("CK", "ckb").mirrored(),
            inverter_columns("ckb", "cki"),
            transmission_columns("mb", "s", "cki", "ckb"),
            transmission_columns("s", "sb", "ckb", "cki"),
            inverter_columns("Q", "sb").mirrored(),
            slave,
            inverter_columns(force_in, force_out).mirrored(),
        )

    def devices(self) -> list[Mos]:
        found = []
        for name, a, y in (("c1", "CK", "ckb"), ("c2", "ckb", "cki"), ("f1", "mb", "mf"),
                           ("f2", "Q", "sb"), ("fc",) + self.force()):
            found += [_mos(f"{name}n", "n", y, a, "VSS", N_W, N_L), _mos(f"{name}p", "p", y, a, "VDD", P_W, P_L)]
        for name, a, y, on, off in (("t1", "D", "m", "ckb", "cki"), ("t2", "mf", "m", "cki", "ckb"),
                                    ("t3", "mb", "s", "cki", "ckb"), ("t4", "sb", "s", "ckb", "cki")):
            found += [_mos(f"{name}n", "n", y, on, a, N_W, N_L), _mos(f"{name}p", "p", y, off, a, P_W, P_L)]
        stage = {"nand2": _nand2_devices, "nor2": _nor2_devices}
        kind, data, forcing, out = self.master()
        found += stage[kind]("g1", data, forcing, out, "g1_m")
        kind, data, forcing, out = self.slave()
        for finger in range(self.drive):
            found += stage[kind](f"g2{finger}", forcing, data, out, f"g2_m{finger}")
        return found


class FlipFlopSet(FlipFlop):
    """Rising-edge master-slave flip-flop; SN low sets Q at once."""

    cell_name = "dffs"

    def ports(self) -> list[str]:
        return ["D", "CK", "SN", "Q", "VDD", "VSS"]

    def master(self) -> tuple[str, str, str, str]:
        return ("nor2", "m", "st", "mb")

    def slave(self) -> tuple[str, str, str, str]:
        return ("nand2", "s", "SN", "Q")

    def force(self) -> tuple[str, str]:
        return ("SN", "st")


# ---------------------------------------------------------------------------
# Delay cell
# ---------------------------------------------------------------------------

DELAY_L_MAX = 2.00      # slow stage devices, loaded by the next slow stage's gate
DELAY_L_MIN = 0.50
DELAY_N_W   = 0.42
DELAY_P_W   = 0.84
# Delay model t = DELAY_FIXED + L^2 (STAGE_K n - FIRST_K) in ns, L in um, fitted
# within 0.08 ns to extracted cells of one to seven slow stages at tt and 1.2 V,
# driven by an inverter and loaded by four.
DELAY_FIXED = 1.03
STAGE_K     = 0.714
FIRST_K     = 0.536     # the first stage sees a fast edge


class DelayCell(Gate):
    """Odd chain of slow stages and an output inverter, so Y follows A.

    The delay is the nominal mean of the rising and falling delays at tt and
    1.2 V after extraction. It sets the number of slow stages, the fewest
    that reach it at the longest gate, and then their gate length.
    """

    cell_name = "delay"
    name_keys = {"drive": "x", "delay": "d"}

    delay: float = Field(default=2.0, ge=1.2, le=12.0)      # ns

    def stages(self) -> int:
        needed = ((self.delay - DELAY_FIXED) / DELAY_L_MAX ** 2 + FIRST_K) / STAGE_K
        count = max(1, math.ceil(needed - 1e-9))
        return count if count % 2 == 1 else count + 1

    def length(self) -> float:
        ideal = math.sqrt((self.delay - DELAY_FIXED) / (STAGE_K * self.stages() - FIRST_K))
        return round(round(min(DELAY_L_MAX, max(DELAY_L_MIN, ideal)) / 0.05) * 0.05, 2)

    def ports(self) -> list[str]:
        return ["A", "Y", "VDD", "VSS"]

    def _nets(self) -> list[str]:
        count = self.stages()
        return ["A"] + [f"d{index}" for index in range(count)]

    def columns(self) -> Columns:
        nets = self._nets()
        length = self.length()
        parts = [inverter_columns(a, y, 1, DELAY_N_W, DELAY_P_W, length, length)
                 for a, y in zip(nets, nets[1:])]
        parts.append(inverter_columns(nets[-1], "Y", self.drive))
        return alternate([part.mirrored() for part in parts])

    def devices(self) -> list[Mos]:
        nets = self._nets()
        found = []
        length = self.length()
        for index, (a, y) in enumerate(zip(nets, nets[1:])):
            found += [_mos(f"s{index}n", "n", y, a, "VSS", DELAY_N_W, length),
                      _mos(f"s{index}p", "p", y, a, "VDD", DELAY_P_W, length)]
        for finger in range(self.drive):
            found += [_mos(f"on{finger}", "n", "Y", nets[-1], "VSS", N_W, N_L),
                      _mos(f"op{finger}", "p", "Y", nets[-1], "VDD", P_W, P_L)]
        return found
