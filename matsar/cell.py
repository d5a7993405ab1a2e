# ---------------------------------------------------------------------------
# cell.py  cell base class and its netlist, GDS, LEF writers
# ---------------------------------------------------------------------------

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import ClassVar

import klayout.db as db
from pydantic import BaseModel, ConfigDict, ValidationError

from matsar import tech


class ParameterError(ValueError):
    """A cell parameter outside its allowed range."""


# ---------------------------------------------------------------------------
# Schematic records
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    name:  str
    kind:  str          # "n" or "p"
    d:     str
    g:     str
    s:     str
    b:     str
    w:     float        # um, one finger
    l:     float        # um

    def spice(self) -> str:
        model = tech.DEVICE[self.kind]
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {model} "
                f"w={_num(self.w)} l={_num(self.l)}")

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Mim:
    name:   str
    top:    str         # capm plate
    bottom: str         # met3 plate
    w:      float       # um
    l:      float       # um

    def spice(self) -> str:
        return (f"X{self.name} {self.top} {self.bottom} {tech.MIM} "
                f"w={_num(self.w)} l={_num(self.l)}")

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.top, self.bottom)


@dataclass(frozen=True)
class Port:
    name:      str
    direction: str = "INOUT"      # INPUT, OUTPUT, INOUT
    use:       str = "SIGNAL"     # SIGNAL, POWER, GROUND


@dataclass
class Schematic:
    """Flat device list of one cell, with its port order."""
    ports:   list[str]
    devices: list[Mos | Mim] = field(default_factory=list)

    def add(self, devices: list[Mos | Mim]) -> None:
        names = {device.name for device in self.devices}
        for device in devices:
            if device.name in names:
                raise ValueError(f"device name {device.name} used twice")
            names.add(device.name)
            self.devices.append(device)

    def nets(self) -> set[str]:
        found = set()
        for device in self.devices:
            found.update(device.nets)
        return found


def _num(value: float) -> str:
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text else "0"


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing:
    """Rectangles and labels in um on one flat klayout cell."""

    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def layer(self, name: str) -> int:
        if name not in self._index:
            number, datatype = tech.LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def rect(self, name: str, x0: float, y0: float, x1: float, y1: float) -> db.Box:
        box = db.Box(tech.nm(min(x0, x1)), tech.nm(min(y0, y1)),
                     tech.nm(max(x0, x1)), tech.nm(max(y0, y1)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name} rectangle at ({x0}, {y0})")
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def label(self, name: str, text: str, x: float, y: float) -> None:
        self.cell.shapes(self.layer(name)).insert(db.Text(text, tech.nm(x), tech.nm(y)))

    def layer_names(self) -> list[str]:
        """Names of the layers drawn so far."""
        return list(self._index)

    def region(self, name: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.layer(name))).merged()

    def to_origin(self) -> "Drawing":
        """Move the cell so that its boundary starts at (0, 0), and draw the boundary."""
        box = self.cell.bbox()
        self.cell.transform(db.Trans(-box.left, -box.bottom))
        self.cell.shapes(self.layer("prbndry")).insert(self.cell.bbox())
        return self

    def bbox_um(self) -> tuple[float, float, float, float]:
        box = self.cell.bbox()
        return (box.left * tech.DBU, box.bottom * tech.DBU,
                box.right * tech.DBU, box.top * tech.DBU)


# ---------------------------------------------------------------------------
# Cell base
# ---------------------------------------------------------------------------

class Checked(BaseModel):
    """Frozen parameter set whose range errors name parameter, value and range."""

    model_config = ConfigDict(frozen=True, extra="forbid")

    cell_name: ClassVar[str] = "part"

    def __init__(self, **values):
        try:
            super().__init__(**values)
        except ValidationError as error:
            raise ParameterError(_explain(type(self), error)) from None


class Cell(Checked):
    """A cell with checked parameters and separate schematic and layout."""

    cell_name: ClassVar[str] = "cell"

    # Short keys of the parameters in a variant's name; a parameter not
    # listed is spelled out without its underscores.
    name_keys: ClassVar[dict[str, str]] = {}

    # parameters that the base name already spells
    base_fields: ClassVar[tuple[str, ...]] = ()

    @property
    def base_name(self) -> str:
        return self.cell_name

    @property
    def name(self) -> str:
        """Cell name in every view: the base name, then each parameter away from its default."""
        keys = parameter_keys(type(self))
        tokens = [self.base_name]
        for parameter, info in type(self).model_fields.items():
            value = getattr(self, parameter)
            if parameter in self.base_fields or (not info.is_required() and value == info.default):
                continue
            tokens.append(keys[parameter] + name_value(parameter, value))
        return "_".join(tokens)

    def supplies(self) -> tuple[str, ...]:
        """Nets from which an off PMOS leaks, for the leakage count."""
        return ("VDD", "VREFP")

    # interface for subclasses
    def port_list(self) -> list[Port]:
        raise NotImplementedError

    def schematic(self) -> Schematic:
        raise NotImplementedError

    def layout(self) -> Drawing:
        raise NotImplementedError

    # writers
    def spice_text(self) -> str:
        schematic = self.schematic()
        names = [port.name for port in self.port_list()]
        if schematic.ports != names:
            raise ValueError(f"{self.name}: schematic ports {schematic.ports} differ from {names}")
        lines = [f"* {self.name}: written by matsar from the cell's schematic",
                 f".subckt {self.name} {' '.join(names)}"]
        lines += [device.spice() for device in schematic.devices]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def write_spice(self, path: str | os.PathLike) -> None:
        text = self.spice_text()
        _folder(path).write_text(text)

    def write_gds(self, path: str | os.PathLike) -> Drawing:
        drawing = self.layout()
        target = _folder(path)
        try:
            drawing.layout.write(str(target))
        except RuntimeError as error:
            raise WriteError(f"cannot write {target}: {error}") from None
        return drawing

    def write_lef(self, path: str | os.PathLike, drawing: Drawing | None = None) -> None:
        drawing = drawing or self.layout()
        _folder(path).write_text(lef_text(self.name, self.port_list(), drawing))


class WriteError(OSError):
    """A view that cannot be written where it was asked for."""


def _folder(path: str | os.PathLike) -> Path:
    """The path as a Path, with its folder made."""
    try:
        target = Path(os.fspath(path))
    except TypeError:
        raise WriteError(f"{path!r} is not a path") from None
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise WriteError(f"cannot write {target}: its folder {target.parent} cannot be made "
                         f"({error.strerror or error})") from None
    return target


# ---------------------------------------------------------------------------
# Variant names
# ---------------------------------------------------------------------------

def parameter_keys(kind: type) -> dict[str, str]:
    """Name key of every parameter of a cell class.

    Keys must be distinct and none may begin another, so that a name reads
    back into one parameter set.
    """
    keys = {parameter: kind.name_keys.get(parameter, parameter.replace("_", ""))
            for parameter in kind.model_fields}
    for parameter, key in keys.items():
        if not re.fullmatch(r"[a-z][a-z0-9]*", key):
            raise ValueError(f"{kind.cell_name}: name key {key!r} of {parameter} is not lower-case letters and digits")
        for other, other_key in keys.items():
            if other != parameter and other_key.startswith(key):
                raise ValueError(f"{kind.cell_name}: name key {key!r} of {parameter} begins "
                                 f"{other_key!r} of {other}")
    return keys


def name_value(parameter: str, value) -> str:
    """A parameter value spelled for a cell name (1.5 as 1p5, -2 as m2, True as 1)."""
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, int):
        return str(value).replace("-", "m")
    if isinstance(value, float):
        text = repr(value)
        if text.endswith(".0"):
            text = text[:-2]
        if not re.fullmatch(r"-?[0-9.e+-]+", text):
            raise ValueError(f"{parameter} = {value!r} cannot be spelled in a cell name")
        return text.replace(".", "p").replace("-", "m").replace("+", "")
    if isinstance(value, str) and re.fullmatch(r"[a-z0-9]+", value):
        return value
    raise ValueError(f"{parameter} = {value!r} cannot be spelled in a cell name")


def _explain(kind: type, error: ValidationError) -> str:
    lines = []
    for item in error.errors():
        parameter = ".".join(str(part) for part in item["loc"]) or "(model)"
        value = item.get("input")
        info = kind.model_fields.get(str(item["loc"][0])) if item["loc"] else None
        bounds = _bounds(info) if info is not None else ""
        lines.append(f"{kind.cell_name}.{parameter} = {value!r} is not allowed"
                     f"{bounds}: {item['msg']}")
    return "; ".join(lines)


def _bounds(info) -> str:
    low = high = None
    for rule in info.metadata:
        low = getattr(rule, "ge", None) if getattr(rule, "ge", None) is not None else low
        high = getattr(rule, "le", None) if getattr(rule, "le", None) is not None else high
    if low is None and high is None:
        return ""
    return f" (range {low if low is not None else '-inf'} to {high if high is not None else 'inf'})"


# ---------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------

PIN_LAYERS = ("met1", "met2", "met3", "met4", "met5")
OBS_LAYERS = ("li", "met1", "met2", "met3", "met4", "met5")


def _rects(region: db.Region) -> list[db.Box]:
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        boxes.append(polygon.bbox())
    return boxes


def _fmt(value_dbu: int) -> str:
    return f"{value_dbu * tech.DBU:.3f}"


def lef_text(name: str, ports: list[Port], drawing: Drawing) -> str:
    """LEF abstract: size from the boundary, pins from pin shapes, OBS from the rest."""
    box = drawing.cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{name}: layout origin must be its lower left corner")

    pins: dict[str, list[tuple[str, db.Box]]] = {port.name: [] for port in ports}
    pin_area: dict[str, db.Region] = {layer: db.Region() for layer in PIN_LAYERS}
    for layer in PIN_LAYERS:
        shapes = drawing.region(f"{layer}.pin")
        labels = drawing.cell.begin_shapes_rec(drawing.layer(f"{layer}.label"))
        texts = []
        while not labels.at_end():
            shape = labels.shape()
            if shape.is_text():
                texts.append((shape.text.string, shape.text.trans.disp))
            labels.next()
        for polygon in shapes.each():
            owners = {text for text, point in texts if polygon.inside(db.Point(point.x, point.y))}
            if len(owners) != 1:
                raise ValueError(f"{name}: {layer} pin shape at {polygon.bbox()} has labels {sorted(owners)}")
            owner = owners.pop()
            if owner not in pins:
                raise ValueError(f"{name}: label {owner} is not a port")
            for rect in _rects(db.Region(polygon)):
                pins[owner].append((layer, rect))
            pin_area[layer].insert(polygon)
    missing = [port for port, shapes in pins.items() if not shapes]
    if missing:
        raise ValueError(f"{name}: ports without a pin shape: {missing}")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_fmt(box.width())} BY {_fmt(box.height())} ;"]
    for port in ports:
        lines += [f"  PIN {port.name}",
                  f"    DIRECTION {port.direction} ;",
                  f"    USE {port.use} ;",
                  "    PORT"]
        for layer, rect in pins[port.name]:
            lines += [f"      LAYER {tech.LEF_LAYER[layer]} ;",
                      f"        RECT {_fmt(rect.left)} {_fmt(rect.bottom)} "
                      f"{_fmt(rect.right)} {_fmt(rect.top)} ;"]
        lines += ["    END", f"  END {port.name}"]
    lines.append("  OBS")
    for layer in OBS_LAYERS:
        rest = drawing.region(layer)
        if layer in pin_area:
            rest = rest - pin_area[layer]
        rects = _rects(rest)
        if not rects:
            continue
        lines.append(f"    LAYER {tech.LEF_LAYER[layer]} ;")
        for rect in rects:
            lines.append(f"      RECT {_fmt(rect.left)} {_fmt(rect.bottom)} "
                         f"{_fmt(rect.right)} {_fmt(rect.top)} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

