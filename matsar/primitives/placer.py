# ---------------------------------------------------------------------------
# placer.py  gate rows, folded and routed over the cells
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from matsar import tech
from matsar.cell import Drawing, Mos
from matsar.primitives.gates import HEIGHT, PITCH, RAIL, SUPPLIES, Gate

# ---------------------------------------------------------------------------
# Routing layers (um)
# ---------------------------------------------------------------------------

M2_HALF       = 0.14     # met2 column from a pin to its track, as wide as its via pads
VIA1_PAD      = (0.14, 0.16)
VIA2_PAD_M2   = (0.14, 0.185)
VIA_HALF      = {"via1": 0.075, "via2": 0.10, "via3": 0.10}
M3_HALF       = 0.17     # met3 track
M3_FIRST      = 0.90     # first track centre above the row's lower edge
M3_PITCH      = 0.69
M3_END        = 0.20     # track beyond its outermost via
M3_SPACE      = 0.30
M3_MIN_LENGTH = 0.75     # a track of one via still meets the met3 area rule
M4_HALF       = 0.20     # met4 column joining a net's tracks in several rows
M4_PITCH      = 2        # grid pitches between met4 columns
STRAP_MARGIN  = 2.30     # left of the rows, for the supply straps
STRAP_X       = {"VSS": 0.60, "VDD": 1.50}
STRAP_HALF    = 0.30


class PlacementError(ValueError):
    """Gates that the placer cannot place or route."""


@dataclass(frozen=True)
class Instance:
    """One gate and the block nets on its ports (the supplies are implied)."""
    name:  str
    gate:  Gate
    nets:  tuple[tuple[str, str], ...]

    @staticmethod
    def of(name: str, gate: Gate, **nets: str) -> "Instance":
        return Instance(name, gate, tuple(sorted(nets.items())))

    def net(self, port: str) -> str:
        if port in SUPPLIES:
            return port
        found = dict(self.nets)
        if port not in found:
            raise PlacementError(f"{self.name}: port {port} of {self.gate.name} is not connected")
        return found[port]


@dataclass
class Track:
    net:   str
    row:   int
    index: int
    x0:    float
    x1:    float

    @property
    def y(self) -> float:
        return round(self.row * HEIGHT + M3_FIRST + self.index * M3_PITCH, 4)


@dataclass
class Placement:
    drawing: Drawing
    rows:    list[list[str]]                       # instance names per row
    places:  dict[str, tuple[float, int]]          # instance name to x and row
    pins:    dict[str, list[tuple[float, float, int]]] = field(default_factory=dict)
    tracks:  dict[str, list[Track]] = field(default_factory=dict)
    rails:   dict[str, list[float]] = field(default_factory=dict)   # rail centres per supply
    row_ends: list[float] = field(default_factory=list)
    width:   float = 0.0
    height:  float = 0.0


def devices(instances: list[Instance]) -> list[Mos]:
    """Flat device list of the block, each device named after its instance."""
    found = []
    for instance in instances:
        for device in instance.gate.devices():
            rename = {port: instance.net(port) for port in instance.gate.ports()}
            nets = [rename.get(net, f"{instance.name}_{net}") for net in (device.d, device.g, device.s, device.b)]
            found.append(Mos(f"{instance.name}_{device.name}", device.kind, *nets, device.w, device.l))
    return found


def fold(widths: list[float], rows: int | None = None, ratio: float = 3.0) -> list[list[int]]:
    """Split the gates, in order, into rows no longer than ratio times the block's height."""
    total = sum(widths)
    if rows is None:
        rows = max(1, math.ceil(math.sqrt(total / (ratio * HEIGHT)) - 1e-9))
        while total / rows > ratio * rows * HEIGHT:
            rows += 1
    target = total / rows
    found: list[list[int]] = [[]]
    length = 0.0
    for index, width in enumerate(widths):
        if found[-1] and length + width / 2 > target and len(found) < rows:
            found.append([])
            length = 0.0
        found[-1].append(index)
        length += width
    return found


def _transform(x: float, row: int) -> db.Trans:
    """Even rows stand upright, odd rows are mirrored so that rows share their rails."""
    if row % 2 == 0:
        return db.Trans(db.Trans.R0, tech.nm(x), tech.nm(row * HEIGHT))
    return db.Trans(db.Trans.M0, tech.nm(x), tech.nm((row + 1) * HEIGHT))


def _point(x: float, y: float, row: int) -> tuple[float, float]:
    if row % 2 == 0:
        return (round(x, 4), round(row * HEIGHT + y, 4))
    return (round(x, 4), round((row + 1) * HEIGHT - y, 4))


def stamp(drawing: Drawing, source: Drawing, trans: db.Trans) -> None:
    """Copy every shape of a drawing into another, moved by trans."""
    for name in source.layer_names():
        target = drawing.layer(name)
        drawing.cell.shapes(target).insert(source.cell.shapes(source.layer(name)), trans)


def arrange(instances: list[Instance], rows: int | list[int] | None = None,
            ratio: float = 3.0) -> tuple[list[list[int]], list[float]]:
    """Instance indices per row, and the right end of each row.

    Rows given as a list hold that many instances each, in order.
    """
    widths = [instance.gate.width for instance in instances]
    if isinstance(rows, list):
        if sum(rows) != len(instances) or min(rows, default=0) < 1:
            raise PlacementError(f"rows of {rows} instances do not hold the {len(instances)} given")
        starts = [sum(rows[:index]) for index in range(len(rows))]
        order = [list(range(start, start + count)) for start, count in zip(starts, rows)]
    else:
        order = fold(widths, rows, ratio)
    return order, [round(STRAP_MARGIN + sum(widths[index] for index in row), 4) for row in order]


def place(name: str, instances: list[Instance], ports: list[str], rows: int | list[int] | None = None,
          ratio: float = 3.0, anchors: dict[str, list[tuple[float, int]]] | None = None) -> Placement:
    """Place the gates in abutted rows and route every net over them.

    Anchors are extra points (x, row) that a net's track must reach, for
    wiring that the caller draws beyond the rows.
    """
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise PlacementError(f"{name}: instance names repeat")
    drawing = Drawing(name)
    shapes: dict[str, tuple[Drawing, dict]] = {}
    for instance in instances:
        if instance.gate.name not in shapes:
            part = Drawing(instance.gate.name)
            placed = instance.gate.draw(part, labels=False)
            shapes[instance.gate.name] = (part, placed)

    # rows
    order, _ = arrange(instances, rows, ratio)
    placement = Placement(drawing, [[names[index] for index in row] for row in order], {})
    for row, members in enumerate(order):
        x = STRAP_MARGIN
        for index in members:
            instance = instances[index]
            part, placed = shapes[instance.gate.name]
            stamp(drawing, part, _transform(x, row))
            placement.places[instance.name] = (x, row)
            for port, (pin_x, pin_y) in placed.pins.items():
                net = instance.net(port)
                placement.pins.setdefault(net, []).append((*_point(x + pin_x, pin_y, row), row))
            x += placed.width
        placement.row_ends.append(x)
        placement.width = max(placement.width, x)
    placement.height = len(order) * HEIGHT

    # nets to route
    unknown = [port for port in ports if port not in SUPPLIES and port not in placement.pins]
    if unknown:
        raise PlacementError(f"{name}: ports {unknown} reach no gate")
    for net, points in placement.pins.items():
        if len(points) == 1 and net not in ports and net not in (anchors or {}):
            raise PlacementError(f"{name}: net {net} has one pin and is no port")
    points = {net: [(x, row) for x, _, row in pins] for net, pins in placement.pins.items()}
    for net, extra in (anchors or {}).items():
        points.setdefault(net, []).extend(extra)

    _route(drawing, placement, points)
    _supplies(drawing, placement, len(order))
    _label_ports(drawing, placement, ports)
    return placement


def _route(drawing: Drawing, placement: Placement, points: dict[str, list[tuple[float, int]]]) -> None:
    rect = drawing.rect

    # met4 columns for nets in several rows
    columns: dict[str, float] = {}
    used: list[tuple[float, int, int]] = []
    for net in sorted(points, key=lambda name: (min(x for x, _ in points[name]), name)):
        rows = {row for _, row in points[net]}
        if len(rows) < 2:
            continue
        low, high = min(rows), max(rows)
        middle = sorted(x for x, _ in points[net])[len(points[net]) // 2]
        step = M4_PITCH * PITCH
        candidates = sorted((round(step * round(middle / step) + step * offset, 4) for offset in range(-40, 41)),
                            key=lambda x: (abs(x - middle), x))
        for x in candidates:
            if x < STRAP_MARGIN or any(abs(x - other) < step - 1e-6 and not (high < first or low > last)
                                       for other, first, last in used):
                continue
            break
        else:
            raise PlacementError(f"net {net} finds no free met4 column")
        columns[net] = x
        used.append((x, low, high))
        for row in rows:
            points[net].append((x, row))

    # met3 tracks per row, left edge first
    limit = int((HEIGHT - 2 * M3_FIRST) / M3_PITCH) + 1
    for row in sorted({row for spots in points.values() for _, row in spots}):
        spans = []
        for net, spots in points.items():
            xs = [x for x, spot_row in spots if spot_row == row]
            if xs:
                spans.append((min(xs), max(xs), net))
        ends: list[float] = []
        for low, high, net in sorted(spans):
            pad = max(0.0, (M3_MIN_LENGTH - (high - low) - 2 * M3_END) / 2)
            start, stop = low - M3_END - pad, high + M3_END + pad
            for index, end in enumerate(ends):
                if start - end >= M3_SPACE - 1e-6:
                    break
            else:
                index = len(ends)
                ends.append(-math.inf)
                if index >= limit:
                    raise PlacementError(f"row {row} needs more than {limit} met3 tracks")
            ends[index] = stop
            track = Track(net, row, index, low, high)
            placement.tracks.setdefault(net, []).append(track)
            rect("met3", start, track.y - M3_HALF, stop, track.y + M3_HALF)

    # pins up or down to their tracks
    for net, pins in placement.pins.items():
        for x, y, row in pins:
            track = next(track for track in placement.tracks[net] if track.row == row)
            via(drawing, "via1", x, y)
            rect("met2", x - VIA1_PAD[0], y - VIA1_PAD[1], x + VIA1_PAD[0], y + VIA1_PAD[1])
            if abs(y - track.y) > 1e-6:
                rect("met2", x - M2_HALF, min(y, track.y), x + M2_HALF, max(y, track.y))
            rect("met2", x - VIA2_PAD_M2[0], track.y - VIA2_PAD_M2[1], x + VIA2_PAD_M2[0], track.y + VIA2_PAD_M2[1])
            via(drawing, "via2", x, track.y)

    # met4 joins
    for net, x in columns.items():
        ys = [track.y for track in placement.tracks[net]]
        rect("met4", x - M4_HALF, min(ys) - M4_HALF, x + M4_HALF, max(ys) + M4_HALF)
        for y in ys:
            via(drawing, "via3", x, y)


def via(drawing: Drawing, layer: str, x: float, y: float) -> None:
    half = VIA_HALF[layer]
    drawing.rect(layer, x - half, y - half, x + half, y + half)


def _supplies(drawing: Drawing, placement: Placement, rows: int) -> None:
    """Rails run left to the supply straps, which join the rails of every row."""
    rect = drawing.rect
    rails: dict[str, list[float]] = {"VSS": [], "VDD": []}
    for edge in range(rows + 1):
        net = "VSS" if edge % 2 == 0 else "VDD"
        low = edge * HEIGHT - (RAIL if edge > 0 else 0)
        high = edge * HEIGHT + (RAIL if edge < rows else 0)
        rect("met1", 0, low, STRAP_MARGIN, high)
        rails[net].append((low + high) / 2)
    placement.rails = rails
    if rows == 1:
        return
    for net, ys in rails.items():
        x = STRAP_X[net]
        rect("met2", x - STRAP_HALF, min(ys) - 0.2, x + STRAP_HALF, max(ys) + 0.2)
        for y in ys:
            for offset in (-0.16, 0.16):
                via(drawing, "via1", x + offset, y)


def _label_ports(drawing: Drawing, placement: Placement, ports: list[str]) -> None:
    for port in ports:
        if port in SUPPLIES:
            y = placement.rails[port][0]
            drawing.rect("met1.pin", 0, y - 0.2, STRAP_MARGIN, y + 0.2)
            drawing.label("met1.label", port, STRAP_MARGIN / 2, y)
            continue
        track = placement.tracks[port][0]
        drawing.rect("met3.pin", track.x0 - M3_END, track.y - M3_HALF, track.x1 + M3_END, track.y + M3_HALF)
        drawing.label("met3.label", port, (track.x0 + track.x1) / 2, track.y)
