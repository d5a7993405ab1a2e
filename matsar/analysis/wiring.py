# ---------------------------------------------------------------------------
# wiring.py  extracted wiring capacitance of a cell's control nets
# ---------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from matsar import tech
from matsar.analysis.capacitance import MOS_MODEL, parse_value
from matsar.analysis.spice import one_subcircuit

SUPPLIES = ("VDD", "VSS", "VREFP", "VCM")
FF       = 1e-15
PIECE    = re.compile(r"(.+)\.[nt]\d+")     # Magic's name for a piece of a net split by rc


class WiringError(ValueError):
    """An extracted netlist that the measurement cannot use."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Extraction:
    """One extracted cell, nets joined through its parasitic resistors."""
    source:      str
    cell:        str
    ports:       tuple[str, ...]
    capacitance: dict[str, float]       # fF on every net
    gates:       frozenset[str]         # nets on a transistor gate
    members:     dict[str, frozenset[str]]   # pieces of each net
    transistors: int


class Nodes:
    """Union of nodes that parasitic resistors join, without regard to case."""

    def __init__(self):
        self.parent: dict[str, str] = {}
        self.spelling: dict[str, str] = {}

    def add(self, node: str) -> str:
        key = node.lower()
        if key not in self.parent:
            self.parent[key] = key
            self.spelling[key] = node
        return key

    def find(self, node: str) -> str:
        key = self.add(node)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first: str, second: str):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def _value(text, kind, name, where) -> float:
    try:
        value = parse_value(text)
    except ValueError:
        raise WiringError(f"{where}: {kind} {name} has no readable value ({text})") from None
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{where}: {kind} {name} has a negative or infinite value ({text})")
    return value


def _instance(tokens, where) -> tuple[str, tuple[str, ...]]:
    """Kind ("mos" or "mim") and nodes of a kit instance."""
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    if not positional:
        raise WiringError(f"{where}: instance {name} names no model")
    if any("=" not in token for token in tokens[len(positional) + 1:]):
        raise WiringError(f"{where}: instance {name} has a node after its parameters")
    model, nodes = positional[-1], tuple(positional[:-1])

    parameters = {}
    for token in tokens[len(positional) + 1:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise WiringError(f"{where}: instance {name} has a broken parameter ({token})")
        parameters[key.lower()] = value

    if model.lower() == tech.MIM.lower():
        kind, terminals = "mim", 2
    elif MOS_MODEL.match(model):
        kind, terminals = "mos", 4
    else:
        raise WiringError(f"{where}: instance {name} of model {model} is not understood")
    if len(nodes) != terminals:
        raise WiringError(f"{where}: {model} {name} needs {terminals} nodes, found {len(nodes)}")
    for key in ("w", "l"):
        if key not in parameters:
            raise WiringError(f"{where}: {model} {name} gives no {key}=")
        try:
            size = parse_value(parameters[key])
        except ValueError:
            raise WiringError(f"{where}: {model} {name} has no readable {key} ({parameters[key]})") from None
        if not math.isfinite(size) or size <= 0:
            raise WiringError(f"{where}: {model} {name} has a {key} that is not positive")
    return kind, nodes


def _net_name(spellings: list[str]) -> str:
    """The base that every piece shares, else the shortest piece."""
    if len(spellings) == 1:
        return spellings[0]
    bases = set()
    for spelling in spellings:
        piece = PIECE.fullmatch(spelling)
        bases.add(piece[1] if piece else spelling)
    if len(bases) == 1:
        return bases.pop()
    return min(spellings, key=lambda spelling: (len(spelling), spelling))


def parse(text: str, source: str = "netlist") -> Extraction:
    """The one subcircuit of a flat extracted netlist, in fF per net.

    Nodes joined by an R element are taken as one net, because Magic's
    resistance extraction splits a net into pieces (ON, ON.n1, ON.t2) and
    puts the gate on one piece and the capacitance on others. The net
    takes the name its pieces share, or else its shortest one.
    """
    names: set[str] = set()
    capacitors: list[tuple[str, str, float]] = []
    gate_nodes: list[str] = []
    nodes = Nodes()
    transistors = 0

    cell, ports, elements = one_subcircuit(text, source, WiringError, inline=True, what="a flat netlist")
    for port in ports:
        nodes.add(port)
    for where, tokens in elements:
        name = tokens[0]
        if name.lower() in names:
            raise WiringError(f"{where}: element {name} is named twice")
        names.add(name.lower())
        letter = name[0].lower()
        if letter == "c":
            if len(tokens) != 4:
                raise WiringError(f"{where}: capacitor {name} needs two nodes and a value, "
                                  f"found {len(tokens) - 1} fields")
            capacitors.append((tokens[1], tokens[2], _value(tokens[3], "capacitor", name, where) / FF))
            nodes.add(tokens[1])
            nodes.add(tokens[2])
        elif letter == "r":
            if len(tokens) != 4:
                raise WiringError(f"{where}: resistor {name} needs two nodes and a value, "
                                  f"found {len(tokens) - 1} fields")
            _value(tokens[3], "resistor", name, where)
            nodes.join(tokens[1], tokens[2])
        elif letter == "x":
            kind, terminals = _instance(tokens, where)
            for node in terminals:
                nodes.add(node)
            if kind == "mos":
                transistors += 1
                gate_nodes.append(terminals[1])
        else:
            raise WiringError(f"{where}: element {name} is not a transistor, MIM, capacitor or resistor")

    if not names:
        raise WiringError(f"{source}: subcircuit {cell} holds no element")

    # nets and their names
    groups: dict[str, list[str]] = {}
    for key in nodes.parent:
        groups.setdefault(nodes.find(key), []).append(nodes.spelling[key])
    label = {root: _net_name(spellings) for root, spellings in groups.items()}
    taken = [name.lower() for name in label.values()]
    for root, name in label.items():
        if taken.count(name.lower()) > 1:
            label[root] = min(groups[root], key=lambda spelling: (len(spelling), spelling))

    # capacitance per net
    capacitance = {net: 0.0 for net in label.values()}
    for first, second, value in capacitors:
        touched = {label[nodes.find(first)], label[nodes.find(second)]}
        for net in touched:
            capacitance[net] += value

    return Extraction(
        source=source,
        cell=cell,
        ports=ports,
        capacitance=capacitance,
        gates=frozenset(label[nodes.find(node)] for node in gate_nodes),
        members={label[root]: frozenset(spellings) for root, spellings in groups.items()},
        transistors=transistors,
    )


def read(path) -> Extraction:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    return parse(text, str(path))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance of the control nets, in fF.

    median, largest and largest_net are None for a cell with no control net.
    """
    cell:        str
    control:     dict[str, float]
    median:      float | None
    largest:     float | None
    largest_net: str | None

    @property
    def count(self) -> int:
        return len(self.control)


def figures(extraction: Extraction, supplies=SUPPLIES) -> Wiring:
    """Median and largest wiring capacitance over the nets on a transistor gate.

    A net is a supply when any of its pieces carries a supply's name. Ties
    on the largest go to the first name in sorted order.
    """
    supply_names = {name.lower() for name in supplies}
    control = {}
    for net in sorted(extraction.gates):
        if any(member.lower() in supply_names for member in extraction.members[net]):
            continue
        control[net] = extraction.capacitance[net]

    if not control:
        return Wiring(extraction.cell, control, None, None, None)
    largest_net = max(control, key=lambda net: control[net])
    return Wiring(extraction.cell, control, statistics.median(control.values()),
                  control[largest_net], largest_net)


def measure(path, supplies=SUPPLIES) -> Wiring:
    return figures(read(path), supplies)


def summary(wiring: Wiring, width: int = 14) -> str:
    if wiring.count == 0:
        return f"{wiring.cell:<{width}} no control nets"
    return (f"{wiring.cell:<{width}} control nets {wiring.count:3d}   "
            f"median {wiring.median:7.2f} fF   largest {wiring.largest:7.2f} fF ({wiring.largest_net})")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m matsar.analysis.wiring",
        description="Median and largest extracted wiring capacitance of each cell's control nets.")
    parser.add_argument("netlists", nargs="+", metavar="FILE",
                        help="flat netlist from signoff extract (build/extracted/CELL.spice)")
    parser.add_argument("--supplies", default=",".join(SUPPLIES),
                        help=f"nets left out as supplies, comma separated (default {','.join(SUPPLIES)})")
    arguments = parser.parse_args(argv)
    supplies = tuple(name for name in arguments.supplies.split(",") if name)

    results: list[Wiring] = []
    try:
        for netlist in arguments.netlists:
            wiring = measure(netlist, supplies)
            if any(known.cell.lower() == wiring.cell.lower() for known in results):
                raise WiringError(f"{netlist}: cell {wiring.cell} is given twice")
            results.append(wiring)
    except WiringError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1

    width = max(14, *(len(wiring.cell) + 1 for wiring in results))
    for wiring in results:
        print(summary(wiring, width))
    return 0


if __name__ == "__main__":
    sys.exit(main())
