# ---------------------------------------------------------------------------
# leakage.py  PMOS off current counted from a cell's devices
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from matsar import tech
from matsar.analysis.capacitance import SPICE_ERROR, parse_value
from matsar.analysis.spice import one_subcircuit

ROOT        = Path(__file__).resolve().parents[2]
TABLE       = ROOT / "matsar/data/leakage_ff85.toml"
DECK        = ROOT / "benches/leakage_per_um.sp"
LIBRARY     = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SUPPLIES    = ("VDD", "VREFP")
GROUNDS     = ("VSS", "0")
MOS_KEYS    = {"w", "l", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}
MIM_KEYS    = {"w", "l"}
REFUSED     = {"m", "mult", "nf"}
TOLERANCE   = 1e-6      # relative, for a size on a table entry
ROW         = re.compile(r"^leakage\s+(\S+)\s+(\S+)(?:\s+(\S+)\s+(\S+))?\s*$")
DONE        = "leakage done"


class LeakageError(ValueError):
    """A netlist, table or measurement that the count cannot use."""


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    """Off current in uA per um of width, one row per length (um)."""
    kind:    str
    lengths: tuple[float, ...]
    widths:  tuple[float, ...]
    values:  tuple[tuple[float, ...], ...]

    def per_um(self, length: float, width: float) -> float:
        """Entry at the next shorter length and, between widths, the larger neighbour.

        The current falls with length, so the shorter entry overstates it.
        Width has an entry in every model bin, yet the larger neighbour can
        still read 2 % low just past a bin edge (W 1.01 um at L 0.35 um).
        """
        if not (math.isfinite(length) and math.isfinite(width)):
            raise LeakageError(f"L {length} um, W {width} um is not a size")
        if length < self.lengths[0] * (1 - TOLERANCE) or length > self.lengths[-1] * (1 + TOLERANCE):
            raise LeakageError(f"L {length:g} um is outside the {self.kind} table "
                               f"({self.lengths[0]:g} to {self.lengths[-1]:g} um)")
        if width < self.widths[0] * (1 - TOLERANCE) or width > self.widths[-1] * (1 + TOLERANCE):
            raise LeakageError(f"W {width:g} um is outside the {self.kind} table "
                               f"({self.widths[0]:g} to {self.widths[-1]:g} um)")

        row = max(index for index, tabulated in enumerate(self.lengths)
                  if tabulated <= length * (1 + TOLERANCE))
        values = self.values[row]
        for index, tabulated in enumerate(self.widths):
            if abs(tabulated - width) <= TOLERANCE * width:
                return values[index]
        above = next(index for index, tabulated in enumerate(self.widths) if tabulated > width)
        return max(values[above - 1], values[above])


@dataclass(frozen=True)
class Table:
    path:        Path
    corner:      str
    temperature: float
    vdd:         float
    single:      Grid
    stack:       Grid


def _ascending(values, name, where) -> tuple[float, ...]:
    try:
        numbers = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise LeakageError(f"{where}: {name} must be a list of numbers") from None
    if not numbers or not all(math.isfinite(value) and value > 0 for value in numbers):
        raise LeakageError(f"{where}: {name} must be positive numbers")
    if any(low >= high for low, high in zip(numbers, numbers[1:])):
        raise LeakageError(f"{where}: {name} must rise from entry to entry")
    return numbers


def _grid(data, kind, widths, where) -> Grid:
    section = data.get(kind)
    if not isinstance(section, dict):
        raise LeakageError(f"{where}: no [{kind}] table")
    lengths = _ascending(section.get("lengths", ()), f"{kind}.lengths", where)
    rows = section.get("ua_per_um")
    if not isinstance(rows, list) or len(rows) != len(lengths):
        raise LeakageError(f"{where}: {kind}.ua_per_um needs one row for each of the {len(lengths)} lengths")

    values = []
    for length, row in zip(lengths, rows):
        if not isinstance(row, list) or len(row) != len(widths):
            raise LeakageError(f"{where}: {kind} row of L {length:g} um needs {len(widths)} values")
        try:
            numbers = tuple(float(value) for value in row)
        except (TypeError, ValueError):
            raise LeakageError(f"{where}: {kind} row of L {length:g} um holds a non-number") from None
        if not all(math.isfinite(value) and value > 0 for value in numbers):
            raise LeakageError(f"{where}: {kind} row of L {length:g} um must be positive numbers")
        values.append(numbers)

    # the next shorter length is conservative only if the current falls with length
    for column, width in enumerate(widths):
        for shorter, longer in zip(values, values[1:]):
            if longer[column] > shorter[column]:
                raise LeakageError(f"{where}: {kind} current at W {width:g} um rises with length")
    return Grid(kind, lengths, widths, tuple(values))


def load_table(path=TABLE) -> Table:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise LeakageError(f"{path}: cannot read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise LeakageError(f"{path}: not TOML ({error})") from None

    widths = _ascending(data.get("widths", ()), "widths", path)
    try:
        corner = str(data["corner"])
        temperature = float(data["temperature"])
        vdd = float(data["vdd"])
    except (KeyError, TypeError, ValueError):
        raise LeakageError(f"{path}: corner, temperature and vdd must be given") from None
    return Table(path, corner, temperature, vdd,
                 _grid(data, "single", widths, path), _grid(data, "stack", widths, path))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:  str
    kind:  str                  # "p", "n" or "capacitor"
    nodes: tuple[str, ...]      # d g s b for a MOSFET
    w:     float = 0.0          # um, 0 for a capacitor
    l:     float = 0.0          # um, 0 for a capacitor


@dataclass(frozen=True)
class Cell:
    name:    str
    ports:   tuple[str, ...]
    devices: tuple[Device, ...]


def _number(text, key, name, where) -> float:
    try:
        value = parse_value(text)
    except ValueError:
        raise LeakageError(f"{where}: {name} has no readable {key} ({text})") from None
    if not math.isfinite(value) or value <= 0:
        raise LeakageError(f"{where}: {name} has a {key} that is not positive ({text})")
    return value


def _instance(tokens, where) -> Device:
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    if any("=" not in token for token in tokens[len(positional) + 1:]):
        raise LeakageError(f"{where}: instance {name} has a node after its parameters")
    if not positional:
        raise LeakageError(f"{where}: instance {name} names no model")
    model, nodes = positional[-1], tuple(positional[:-1])

    parameters: dict[str, str] = {}
    for token in tokens[len(positional) + 1:]:
        key, _, value = token.partition("=")
        key = key.lower()
        if not key or not value:
            raise LeakageError(f"{where}: instance {name} has a broken parameter ({token})")
        if key in parameters:
            raise LeakageError(f"{where}: instance {name} gives {key} twice")
        parameters[key] = value

    refused = sorted(REFUSED & set(parameters))
    if refused:
        raise LeakageError(f"{where}: instance {name} carries {refused[0]}=, "
                           "but every finger must be its own line")

    # model
    if model.lower() == tech.MIM.lower():
        kind, allowed, terminals = "capacitor", MIM_KEYS, 2
    elif model.lower() in (tech.PFET.lower(), tech.NFET.lower()):
        kind, allowed, terminals = ("p" if model.lower() == tech.PFET.lower() else "n"), MOS_KEYS, 4
    else:
        raise LeakageError(f"{where}: instance {name} of model {model} is not understood")
    if len(nodes) != terminals:
        raise LeakageError(f"{where}: {model} {name} needs {terminals} nodes, found {len(nodes)}")
    unknown = sorted(set(parameters) - allowed)
    if unknown:
        raise LeakageError(f"{where}: {model} {name} has unknown parameters {', '.join(unknown)}")
    if kind == "capacitor":
        return Device(name, kind, nodes)

    # size
    for key in ("w", "l"):
        if key not in parameters:
            raise LeakageError(f"{where}: {model} {name} gives no {key}=")
    return Device(name, kind, nodes,
                  _number(parameters["w"], "w", name, where),
                  _number(parameters["l"], "l", name, where))


def _element(tokens, where) -> Device:
    letter = tokens[0][0].lower()
    if letter == "x":
        return _instance(tokens, where)
    if letter == "c":
        name = tokens[0]
        if len(tokens) != 4:
            raise LeakageError(f"{where}: capacitor {name} needs two nodes and a value")
        try:
            parse_value(tokens[3])
        except ValueError:
            raise LeakageError(f"{where}: capacitor {name} has no readable value ({tokens[3]})") from None
        return Device(name, "capacitor", tuple(tokens[1:3]))
    raise LeakageError(f"{where}: element {tokens[0]} is not a MOSFET, MIM or capacitor")


def read(text: str, source: str = "netlist") -> Cell:
    """The one subcircuit of a netlist, with its MOSFETs and capacitors."""
    found, ports, elements = one_subcircuit(text, source, LeakageError)
    devices = [_element(tokens, where) for where, tokens in elements]
    if not devices:
        raise LeakageError(f"{source}: subcircuit {found} holds no device")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        repeated = next(name for name in names if names.count(name) > 1)
        raise LeakageError(f"{source}: device {repeated} is named twice")
    return Cell(found, ports, tuple(devices))


# ---------------------------------------------------------------------------
# Count
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    """One counted path from a supply: a single PMOS or a stack."""
    devices: tuple[str, ...]
    length:  float          # um, shortest in the path
    width:   float          # um, the width whose figure is taken
    per_um:  float          # uA/um
    current: float          # uA


@dataclass(frozen=True)
class Leakage:
    cell:    str
    entries: tuple[Entry, ...]

    @property
    def total(self) -> float:
        return sum(entry.current for entry in self.entries)

    @property
    def by_device(self) -> dict[str, float]:
        return {"+".join(entry.devices): entry.current for entry in self.entries}


def _stack_nodes(cell: Cell) -> set[str]:
    """Internal nodes joined to nothing but the source or drain of exactly two PMOS.

    Capacitors are passed over, because they carry no current at DC.
    """
    ports = {port.lower() for port in cell.ports}
    terminals: dict[str, list[tuple[Device, str]]] = {}
    for device in cell.devices:
        if device.kind == "capacitor":
            continue
        for role, node in zip("dgsb", device.nodes):
            terminals.setdefault(node.lower(), []).append((device, role))

    found = set()
    for node, joined in terminals.items():
        if node in ports or len(joined) != 2:
            continue
        distinct = joined[0][0] is not joined[1][0]
        if distinct and all(device.kind == "p" and role in "ds" for device, role in joined):
            found.add(node)
    return found


def _far(device: Device, node: str) -> str:
    drain, source = device.nodes[0].lower(), device.nodes[2].lower()
    return source if drain == node else drain


def count(netlist_text: str, supplies=SUPPLIES, grounds=GROUNDS, table: Table | None = None,
          source: str = "netlist") -> Leakage:
    """Off current of every PMOS path from a supply that can sit off, in uA.

    A PMOS is counted when one end is on a supply and the other end is not
    on the same supply, unless its gate is on a ground, which holds it on.
    Stacks are followed through their internal nodes and counted once.
    """
    table = table or load_table()
    cell = read(netlist_text, source)
    supply_names = {name.lower() for name in supplies}
    ground_names = {name.lower() for name in grounds}
    if not supply_names:
        raise LeakageError(f"{source}: no supply named")
    if supply_names & ground_names:
        raise LeakageError(f"{source}: {', '.join(sorted(supply_names & ground_names))} "
                           "cannot be a supply and a ground")

    # supplies must reach the PMOS
    # A misspelt supply would otherwise leave every device uncounted.
    pmos = [device for device in cell.devices if device.kind == "p"]
    if not pmos:
        return Leakage(cell.name, ())
    if not any(node.lower() in supply_names for device in pmos
               for node in device.nodes[:1] + device.nodes[2:]):
        raise LeakageError(f"{source}: no PMOS of {cell.name} touches the supplies "
                           f"{', '.join(supplies)}")

    stack_nodes = _stack_nodes(cell)
    on_node: dict[str, list[Device]] = {}
    for device in pmos:
        for node in (device.nodes[0], device.nodes[2]):
            on_node.setdefault(node.lower(), []).append(device)

    entries: list[Entry] = []
    counted: set[frozenset[str]] = set()
    for first in pmos:
        for supply in (first.nodes[0].lower(), first.nodes[2].lower()):
            if supply not in supply_names:
                continue

            # path from the supply through any stack nodes
            path = [first]
            far = _far(first, supply)
            while far in stack_nodes:
                following = next(device for device in on_node[far] if device is not path[-1])
                if following in path:
                    raise LeakageError(f"{source}: stack through {far} closes on itself")
                path.append(following)
                far = _far(following, far)
            if far == supply:
                continue
            key = frozenset(device.name.lower() for device in path)
            if key in counted:
                continue
            counted.add(key)

            # devices that can sit off
            off = [device for device in path if device.nodes[1].lower() not in ground_names]
            if not off:
                continue
            entries.append(_entry(off, table))

    return Leakage(cell.name, tuple(entries))


def _entry(off: list[Device], table: Table) -> Entry:
    names = tuple(device.name for device in off)
    length = min(device.l for device in off)
    if len(off) == 1:
        per_um = table.single.per_um(length, off[0].w)
        return Entry(names, length, off[0].w, per_um, per_um * off[0].w)

    # stack
    # Each width is taken as an equal stack and the larger current kept,
    # because the equal stack at the narrower width reads as little as half
    # the current of an unequal one. Three or more in series are taken as
    # two, which overstates them.
    figures = [(table.stack.per_um(length, device.w) * device.w, device.w) for device in off]
    current, width = max(figures)
    return Entry(names, length, width, current / width, current)


def cell_leakage(cell_spice_text: str, supplies=SUPPLIES, table: Table | None = None) -> float:
    """Counted off current of one cell in uA, for the build's figures."""
    return count(cell_spice_text, supplies, table=table).total


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def _condition(pattern, text, name, deck) -> str:
    match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise LeakageError(f"{deck}: the deck sets no {name}")
    return match[1]


def parse_log(text: str, log) -> dict[tuple[float, float], tuple[float, float]]:
    """Single and stack figures in uA/um by (length, width), from a full sweep."""
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise LeakageError(f"{log}: ngspice reported: {errors[0]}")
    lines = [line.strip() for line in text.splitlines()]
    if DONE not in lines:
        raise LeakageError(f"{log}: the sweep did not finish ({DONE!r} missing)")

    figures: dict[tuple[float, float], tuple[float, float]] = {}
    for line in lines:
        match = ROW.match(line)
        if match is None or line == DONE:
            continue
        if match[3] is None:
            raise LeakageError(f"{log}: no figures in {line!r}")
        try:
            length, width, single, stack = (float(value) for value in match.groups())
        except ValueError:
            raise LeakageError(f"{log}: unreadable row {line!r}") from None
        if (length, width) in figures:
            raise LeakageError(f"{log}: L {length:g} um, W {width:g} um measured twice")
        if not all(math.isfinite(value) and value > 0 for value in (single, stack)):
            raise LeakageError(f"{log}: no positive current in {line!r}")
        figures[length, width] = (single, stack)

    if not figures:
        raise LeakageError(f"{log}: no leakage rows")
    lengths = sorted({length for length, _ in figures})
    widths = sorted({width for _, width in figures})
    missing = [(length, width) for length in lengths for width in widths if (length, width) not in figures]
    if missing:
        raise LeakageError(f"{log}: no row for L {missing[0][0]:g} um, W {missing[0][1]:g} um "
                           f"({len(missing)} missing)")
    return figures


def _toml(figures, corner, temperature, vdd, deck) -> str:
    lengths = sorted({length for length, _ in figures})
    widths = sorted({width for _, width in figures})
    lines = [
        f"# Written by python -m matsar.analysis.leakage --measure from {deck}.",
        f"# Off current of {tech.PFET} in uA per um of width at {corner},",
        f"# {temperature:g} C and VDD {vdd:g} V, gates at VDD and the far drain at 0,",
        "# one row per length (um), one column per width (um).",
        "",
        f'model       = "{tech.PFET}"',
        f'corner      = "{corner}"',
        f"temperature = {float(temperature)!r}",
        f"vdd         = {float(vdd)!r}",
        f"widths      = [{', '.join(repr(float(width)) for width in widths)}]",
    ]
    for index, kind in enumerate(("single", "stack")):
        lines += ["", f"[{kind}]",
                  f"lengths   = [{', '.join(repr(float(length)) for length in lengths)}]",
                  "ua_per_um = ["]
        for length in lengths:
            row = ", ".join(f"{figures[length, width][index]:.4e}" for width in widths)
            lines.append(f"    [{row}],  # L {length:g}")
        lines.append("]")
    return "\n".join(lines) + "\n"


def measure(folder, out=TABLE, deck=DECK, library=None) -> Table:
    """Run the sweep deck by DC and write the per-um table."""
    deck = Path(deck)
    if library is None:
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY.removeprefix("$PDK_ROOT/")
    library = Path(library)
    if not library.is_file():
        raise LeakageError(f"{library}: no such model library")
    if shutil.which("ngspice") is None:
        raise LeakageError("ngspice is not on PATH")
    try:
        text = deck.read_text()
    except OSError as error:
        raise LeakageError(f"{deck}: cannot read ({error})") from None
    if LIBRARY not in text:
        raise LeakageError(f"{deck}: no {LIBRARY} line to point at the kit")

    corner = _condition(r"^\.lib\s+\S+\s+(\w+)\s*$", text, "corner", deck)
    temperature = float(_condition(r"^\.temp\s+(\S+)", text, "temperature", deck))
    vdd = float(_condition(r"^\.param\s+vdd\s*=\s*(\S+)", text, "vdd", deck))

    # run
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / deck.name
    log = run.with_suffix(".log")
    run.write_text(text.replace(LIBRARY, str(library)))
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + "\n" + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise LeakageError(f"{log}: ngspice exited with {done.returncode}")
    figures = parse_log(output, log)

    # table
    try:
        name = deck.resolve().relative_to(ROOT)
    except ValueError:
        name = deck
    out = Path(out)
    out.write_text(_toml(figures, corner, temperature, vdd, name))
    return load_table(out)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m matsar.analysis.leakage",
        description="Count the PMOS off current of cells at ff, 85 C, or measure its per-um table.")
    parser.add_argument("netlists", nargs="*", metavar="FILE.spice")
    parser.add_argument("--supply", action="append", default=[],
                        help="a further supply net, such as a boosted gate bus (repeatable)")
    parser.add_argument("--table", default=str(TABLE), help="per-um table (default the committed one)")
    parser.add_argument("--measure", action="store_true", help="run the sweep deck and write the table")
    parser.add_argument("--out", default=str(TABLE), help="table written by --measure")
    parser.add_argument("--dir", help="work folder of --measure (default a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.measure:
            if arguments.netlists:
                raise LeakageError("--measure takes no netlist")
            if arguments.dir:
                measure(arguments.dir, arguments.out)
            else:
                with tempfile.TemporaryDirectory(prefix="leakage.") as scratch:
                    measure(scratch, arguments.out)
            print(f"leakage table: wrote {arguments.out}")
            return 0

        if not arguments.netlists:
            raise LeakageError("no netlist given")
        table = load_table(arguments.table)
        supplies = (*SUPPLIES, *arguments.supply)
        totals: dict[str, float] = {}
        for netlist in arguments.netlists:
            try:
                text = Path(netlist).read_text()
            except OSError as error:
                raise LeakageError(f"{netlist}: cannot read ({error.strerror or error})") from None
            leakage = count(text, supplies, table=table, source=netlist)
            if leakage.cell in totals:
                raise LeakageError(f"{netlist}: cell {leakage.cell} is given twice")
            totals[leakage.cell] = leakage.total
    except LeakageError as error:
        print(f"leakage count: error: {error}", file=sys.stderr)
        return 1

    for cell, total in totals.items():
        print(f"{cell}_ua = {total:.6g}")
    print(f"total_ua = {sum(totals.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
