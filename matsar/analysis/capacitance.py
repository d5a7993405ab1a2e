# ---------------------------------------------------------------------------
# capacitance.py  node capacitances of a flat netlist through ngspice
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from matsar.analysis.spice import logical_lines

MIM_MODEL   = "sky130_fd_pr__cap_mim_m3_1"
MOS_MODEL   = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
MIM_KEYS    = {"w", "l", "m", "mult"}
VALUE       = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpf])?", re.IGNORECASE)
SCALE       = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FREQUENCY   = 1e6
SHUNT       = "1e15"
SPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|aborted|interrupted due to error|unable to open|could not find|"
    r"is not a valid|no such (command|vector)|undefined|unknown subckt|singular matrix|"
    r"too (few|many) parameters|timestep too small",
    re.IGNORECASE)
RESULT      = re.compile(r"^\s*cap_(\d+)_(\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class CapacitanceError(Exception):
    """A netlist or a measurement that cannot be trusted."""


@dataclass(frozen=True)
class Capacitor:
    name:  str
    nodes: tuple[str, str]
    text:  str
    line:  int


@dataclass(frozen=True)
class Subcircuit:
    path:       Path
    name:       str
    ports:      tuple[str, ...]
    capacitors: tuple[Capacitor, ...]
    mosfets:    int
    nodes:      frozenset[str] = field(repr=False)

    def node(self, name: str) -> str:
        """The netlist's own spelling of a node, found without regard to case."""
        for known in self.ports:
            if known.lower() == name.lower():
                return known
        for known in self.nodes:
            if known.lower() == name.lower():
                return known
        raise CapacitanceError(f"{self.path}: subcircuit {self.name} has no node {name}")

    def port(self, name: str) -> str:
        for known in self.ports:
            if known.lower() == name.lower():
                return known
        raise CapacitanceError(
            f"{self.path}: subcircuit {self.name} has no port {name} (ports: {' '.join(self.ports)})")

    def passive_netlist(self, extra: tuple[str, ...] = ()) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports + extra)}"]
        lines += [capacitor.text for capacitor in self.capacitors]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Reading:
    """Capacitances seen from one driven node, in farads.

    total is the self capacitance, to every other held node at once.
    """
    node:   str
    total:  float
    mutual: dict[str, float]


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def parse_value(text: str) -> float:
    match = VALUE.fullmatch(text)
    if match is None:
        raise ValueError(text)
    number = float(text[:match.start(3)] if match[3] else text)
    return number * SCALE[match[3].lower()] if match[3] else number


def _logical_lines(path: Path):
    """Lines with their continuations joined, each with the number of its first line."""
    try:
        raw = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CapacitanceError(f"{path}: cannot read ({error})") from error
    return logical_lines(raw, str(path), CapacitanceError)


def _element(path, number, tokens):
    where = f"{path}:{number}"
    name = tokens[0]
    letter = name[0].lower()

    if letter == "c":
        if len(tokens) != 4:
            raise CapacitanceError(
                f"{where}: capacitor {name} needs two nodes and a value, found {len(tokens) - 1} fields")
        try:
            value = parse_value(tokens[3])
        except ValueError:
            raise CapacitanceError(f"{where}: capacitor {name} has no readable value ({tokens[3]})") from None
        if value < 0 or not math.isfinite(value):
            raise CapacitanceError(f"{where}: capacitor {name} has a negative or infinite value ({tokens[3]})")
        return "capacitor", tuple(tokens[1:3])

    if letter == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        keys = [token.split("=", 1)[0].lower() for token in tokens[1:] if "=" in token]
        if not positional:
            raise CapacitanceError(f"{where}: instance {name} names no model")
        if any("=" not in token for token in tokens[len(positional) + 1:]):
            raise CapacitanceError(f"{where}: instance {name} has a node after its parameters")
        model, nodes = positional[-1], tuple(positional[:-1])

        if model.lower() == MIM_MODEL:
            if len(nodes) != 2:
                raise CapacitanceError(f"{where}: {MIM_MODEL} {name} needs 2 nodes, found {len(nodes)}")
            unknown = sorted(set(keys) - MIM_KEYS)
            if unknown:
                raise CapacitanceError(f"{where}: {MIM_MODEL} {name} has unknown parameters {', '.join(unknown)}")
            if "w" not in keys or "l" not in keys:
                raise CapacitanceError(f"{where}: {MIM_MODEL} {name} must give both w and l")
            return "capacitor", nodes

        if MOS_MODEL.match(model):
            if len(nodes) != 4:
                raise CapacitanceError(f"{where}: MOSFET {name} ({model}) needs 4 nodes, found {len(nodes)}")
            return "mosfet", nodes

        raise CapacitanceError(f"{where}: instance {name} of model {model} is not understood")

    raise CapacitanceError(f"{where}: element {name} is not a capacitor or a MIM or MOS instance")


def read(path, cell: str | None = None) -> Subcircuit:
    """One subcircuit of a flat netlist: its ports, capacitors and MOSFET count.

    With no cell named the file must hold exactly one subcircuit. Other
    subcircuits in the file are passed over whole.
    """
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path}: no such file")

    found: list[str] = []
    chosen = None
    inside = None
    ended = False
    for number, text in _logical_lines(path):
        tokens = text.split()
        keyword = tokens[0].lower()
        if ended:
            raise CapacitanceError(f"{path}:{number}: text after .end")

        # outside any subcircuit
        if inside is None:
            if keyword == ".subckt":
                if len(tokens) < 2:
                    raise CapacitanceError(f"{path}:{number}: .subckt without a name")
                inside = tokens[1]
                found.append(inside)
                if cell is None and len(found) > 1:
                    raise CapacitanceError(
                        f"{path}:{number}: more than one subcircuit ({', '.join(found)}); name the cell")
                if cell is None or inside.lower() == cell.lower():
                    if chosen is not None:
                        raise CapacitanceError(f"{path}:{number}: subcircuit {inside} is defined twice")
                    ports = tuple(tokens[2:])
                    if any("=" in port or ":" in port for port in ports):
                        raise CapacitanceError(f"{path}:{number}: parameters on the .subckt line are not understood")
                    if len({port.lower() for port in ports}) != len(ports):
                        raise CapacitanceError(f"{path}:{number}: subcircuit {inside} repeats a port")
                    chosen = {"name": inside, "ports": ports, "line": number,
                              "capacitors": [], "mosfets": 0, "nodes": set()}
                continue
            if keyword == ".end":
                ended = True
                continue
            raise CapacitanceError(f"{path}:{number}: line outside a subcircuit is not understood ({tokens[0]})")

        # end of a subcircuit
        if keyword == ".ends":
            if len(tokens) > 1 and tokens[1].lower() != inside.lower():
                raise CapacitanceError(f"{path}:{number}: .ends {tokens[1]} closes subcircuit {inside}")
            inside = None
            continue
        if keyword.startswith("."):
            raise CapacitanceError(f"{path}:{number}: {tokens[0]} inside subcircuit {inside} is not understood")

        # body of another subcircuit
        if chosen is None or chosen["name"] != inside:
            continue

        kind, nodes = _element(path, number, tokens)
        if kind == "mosfet":
            chosen["mosfets"] += 1
        else:
            chosen["nodes"].update(nodes)
            chosen["capacitors"].append(Capacitor(tokens[0], nodes, " ".join(tokens), number))

    if inside is not None:
        raise CapacitanceError(f"{path}: subcircuit {inside} has no .ends")
    if chosen is None:
        if cell is None:
            raise CapacitanceError(f"{path}: no .subckt line")
        names = ", ".join(found) or "none"
        raise CapacitanceError(f"{path}: no subcircuit {cell} (found {names})")
    if not chosen["capacitors"]:
        raise CapacitanceError(f"{path}:{chosen['line']}: subcircuit {chosen['name']} holds no capacitor")

    return Subcircuit(path, chosen["name"], chosen["ports"], tuple(chosen["capacitors"]),
                      chosen["mosfets"], frozenset(chosen["nodes"]))


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def _deck(subcircuit, header, terminals, extra, driven):
    lines = [f"* capacitance of {subcircuit.name}"]
    if header is not None:
        lines.append(f".include {header}")
    lines.append(subcircuit.passive_netlist(extra))
    lines.append(f".option rshunt={SHUNT}")
    lines.append(f"xdut {' '.join(f'n{index}' for index in range(len(terminals)))} {subcircuit.name}")
    lines += [f"vterm{index} n{index} 0 dc 0 ac 0" for index in range(len(terminals))]

    lines += [".control", "set num_threads=1", "set numdgt=12"]
    for drive in driven:
        lines.append(f"alter @vterm{drive}[acmag] = 1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for index in range(len(terminals)):
            lines.append(f"let cap_{drive}_{index} = imag(vterm{index}#branch)")
            lines.append(f"print cap_{drive}_{index}")
        lines.append(f"alter @vterm{drive}[acmag] = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_log(text: str, terminals, driven, log) -> dict[tuple[int, int], float]:
    """Imaginary source currents by (driven, terminal) index, in amperes."""
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise CapacitanceError(f"{log}: ngspice reported: {errors[0]}")

    currents: dict[tuple[int, int], float] = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match is None:
            continue
        key = (int(match[1]), int(match[2]))
        try:
            value = float(match[3])
        except ValueError:
            raise CapacitanceError(f"{log}: unreadable result {line.strip()}") from None
        if key in currents or not math.isfinite(value):
            raise CapacitanceError(f"{log}: repeated or non-finite result {line.strip()}")
        currents[key] = value

    expected = {(drive, index) for drive in driven for index in range(len(terminals))}
    missing = sorted(expected - set(currents))
    if missing:
        drive, index = missing[0]
        raise CapacitanceError(
            f"{log}: no result for {terminals[index]} with {terminals[drive]} driven "
            f"({len(missing)} of {len(expected)} missing)")
    return currents


def measure(subcircuit: Subcircuit, header, folder, nodes, name: str = "capacitance") -> dict[str, Reading]:
    """Self and mutual capacitance of each named node at the corner of the header.

    Every port, and every named node that is not a port, is held by its own
    0 V source. Each named node is driven in turn with 1 V AC while the rest
    stay at AC ground. Only the passives are simulated, so that no MOSFET
    capacitance enters.
    """
    if shutil.which("ngspice") is None:
        raise CapacitanceError("ngspice is not on PATH")
    if header is not None:
        header = Path(header).resolve()
        if not header.is_file():
            raise CapacitanceError(f"{header}: no such header file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    wanted = [subcircuit.node(node) for node in nodes]
    if not wanted:
        raise CapacitanceError("no node to measure")
    if any(node == "0" for node in wanted):
        raise CapacitanceError("ground (0) cannot be driven")
    extra = tuple(dict.fromkeys(node for node in wanted if node not in subcircuit.ports))
    terminals = list(subcircuit.ports + extra)
    driven = list(dict.fromkeys(terminals.index(node) for node in wanted))

    # deck and run
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(_deck(subcircuit, header, terminals, extra, driven))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        reason = next((line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)), "no message")
        raise CapacitanceError(f"{log}: ngspice exited with {done.returncode} ({reason})")
    currents = parse_log(text, terminals, driven, log)

    # source currents to capacitance
    # ngspice counts a source's current positive into its positive terminal,
    # so the driven source reads -jwC_self and each held source +jwC_mutual.
    omega = 2 * math.pi * FREQUENCY
    readings = {}
    for drive in driven:
        node = terminals[drive]
        mutual = {terminals[index]: currents[drive, index] / omega
                  for index in range(len(terminals)) if index != drive}
        readings[node] = Reading(node, -currents[drive, drive] / omega, mutual)
    return readings
