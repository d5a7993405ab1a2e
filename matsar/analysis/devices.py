# ---------------------------------------------------------------------------
# devices.py  device capacitance on TOP, A and B
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from matsar.analysis.capacitance import MIM_MODEL, MOS_MODEL, SPICE_ERROR, CapacitanceError
from matsar.analysis.spice import one_subcircuit
from matsar.analysis.wiring import Nodes
from matsar.analysis.zero import Zero, ZeroError, from_netlist, predict

NODES     = ("TOP", "A", "B")
BUDGET    = {"TOP": 1.0, "A": 0.3, "B": 1.5}     # percent of k2
DESIGN    = 3.0                                  # percent of k2, all devices
VDD       = 1.2
FREQUENCY = 1e6
FF        = 1e-15
RESULT    = re.compile(r"^\s*cap_(\d+)_(\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
KIT       = "sky130A/libs.tech/combined"
TT_FILES  = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice")


class DevicesError(Exception):
    """A netlist, run or figure from which no device capacitance can be given."""


# ---------------------------------------------------------------------------
# Cells on the residue nodes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Tap:
    """A cell that loads TOP, A or B, with its ports at their bias in VDD.

    Ports in open are outputs and are left to the cell. nodes maps each
    array node to the port that joins it.
    """
    cell:  str
    bias:  dict[str, float]
    open:  tuple[str, ...]
    nodes: dict[str, str]


# The comparator is in reset (CLK low) and every switch is open. The residue
# cell is held with RST_N high, SHARE low and NS_EN high, which at DC leaves
# S2 closed as in the bit cycles, so the deck pins the switch gates off as
# they are between the share steps.
TAPS = (
    Tap("comparator",
        {"INP": 0.5, "INN": 0.5, "CLK": 0.0, "VDD": 1.0, "VSS": 0.0},
        ("Q", "QB", "RDY"),
        {"TOP": "INP", "B": "INN"}),
    Tap("topswitch",
        {"ON": 0.0, "TOP": 0.5, "VCM": 0.5, "VDD": 1.0, "VSS": 0.0},
        (),
        {"TOP": "TOP"}),
    Tap("residue",
        {"CLK": 0.0, "RST_N": 1.0, "NS_EN": 1.0, "SHARE": 0.0, "TOP": 0.5, "A": 0.5, "B": 0.5,
         "VCM": 0.5, "VDD": 1.0, "VSS": 0.0},
        (),
        {"TOP": "TOP", "A": "A", "B": "B"}),
)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Mosfet:
    name:  str
    kind:  str                     # "n" or "p"
    nodes: tuple[str, ...]         # d g s b


@dataclass(frozen=True)
class Netlist:
    source:  str
    cell:    str
    ports:   tuple[str, ...]
    devices: tuple[str, ...]       # instance lines, MOSFET and MIM
    wiring:  tuple[str, ...]       # capacitor lines
    joins:   tuple[str, ...]       # resistor lines, kept so that net pieces stay joined
    mosfets: tuple[Mosfet, ...]
    touched: dict[str, frozenset[str]]   # each net on a device, lower case, with the nets joined to it

    def port(self, name: str) -> str:
        for port in self.ports:
            if port.lower() == name.lower():
                return port
        raise DevicesError(f"{self.source}: subcircuit {self.cell} has no port {name} "
                           f"(ports: {' '.join(self.ports)})")

    def body(self, wiring: bool, extra: tuple[str, ...] = ()) -> str:
        lines = [f".subckt {self.cell} {' '.join(self.ports + extra)}",
                 *self.devices, *self.joins, *(self.wiring if wiring else ()),
                 f".ends {self.cell}"]
        return "\n".join(lines) + "\n"


def read(path) -> Netlist:
    """The one subcircuit of an extracted netlist, its devices apart from its wiring."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DevicesError(f"{path}: cannot read ({error})") from None
    cell, ports, elements = one_subcircuit(text, str(path), DevicesError)

    devices, wiring, joins, mosfets = [], [], [], []
    nodes = Nodes()
    for port in ports:
        nodes.add(port)
    on_device: set[str] = set()
    for where, tokens in elements:
        name, letter = tokens[0], tokens[0][0].lower()
        if letter == "c":
            if len(tokens) != 4:
                raise DevicesError(f"{where}: capacitor {name} needs two nodes and a value")
            wiring.append(" ".join(tokens))
            nodes.add(tokens[1])
            nodes.add(tokens[2])
            continue
        if letter == "r":
            if len(tokens) != 4:
                raise DevicesError(f"{where}: resistor {name} needs two nodes and a value")
            joins.append(" ".join(tokens))
            nodes.join(tokens[1], tokens[2])
            continue
        if letter != "x":
            raise DevicesError(f"{where}: element {name} is not a MOSFET, MIM, capacitor or resistor")

        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2 or any("=" not in token for token in tokens[len(positional) + 1:]):
            raise DevicesError(f"{where}: instance {name} is not understood")
        model, terminals = positional[-1], tuple(positional[:-1])
        if MOS_MODEL.match(model):
            if len(terminals) != 4:
                raise DevicesError(f"{where}: MOSFET {name} needs 4 nodes, found {len(terminals)}")
            kind = "p" if "pfet" in model.lower() else "n"
            mosfets.append(Mosfet(name, kind, terminals))
        elif model.lower() == MIM_MODEL:
            if len(terminals) != 2:
                raise DevicesError(f"{where}: {MIM_MODEL} {name} needs 2 nodes, found {len(terminals)}")
        else:
            raise DevicesError(f"{where}: instance {name} of model {model} is not understood")
        devices.append(" ".join(tokens))
        for node in terminals:
            nodes.add(node)
        on_device.update(node.lower() for node in terminals)

    if not devices:
        raise DevicesError(f"{path}: subcircuit {cell} holds no device")
    groups: dict[str, set[str]] = {}
    for key in nodes.parent:
        groups.setdefault(nodes.find(key), set()).add(key)
    touched = {key: frozenset(groups[nodes.find(key)]) for key in nodes.parent
               if groups[nodes.find(key)] & on_device}
    return Netlist(str(path), cell, tuple(ports), tuple(devices), tuple(wiring), tuple(joins),
                   tuple(mosfets), touched)


def pinned_gates(netlist: Netlist, measured: list[str]) -> dict[str, float]:
    """Gate nets to hold off, in VDD, for every channel that reaches a measured port.

    A switch gate inside the cell is held at its off level by a source, so
    that the switch is open whatever the cell's own logic settles to at DC.
    """
    ports = {port.lower() for port in netlist.ports}
    reached: set[str] = set()
    for port in measured:
        reached |= netlist.touched.get(port.lower(), frozenset({port.lower()}))

    found: dict[str, tuple[str, float]] = {}
    for mosfet in netlist.mosfets:
        drain, gate, source, _ = (node.lower() for node in mosfet.nodes)
        if not ({drain, source} & reached) or gate in ports:
            continue
        level = 0.0 if mosfet.kind == "n" else 1.0
        spelling, known = found.setdefault(gate, (mosfet.nodes[1], level))
        if known != level:
            raise DevicesError(f"{netlist.source}: gate {spelling} switches both an NMOS and a PMOS "
                               "on a measured node")
    return dict(found.values())


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Reading:
    """Capacitance of one port with every other port and pinned gate held, in farads."""
    port:   str
    total:  float
    mutual: dict[str, float]


def tt_header(folder) -> Path:
    """Model header of the typical corner (tt, nominal res and cap, 27 C)."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    missing = [name for name in TT_FILES if not (kit / name).is_file()]
    if missing:
        raise DevicesError(f"{kit / missing[0]}: no such model file")
    lines = ["* tt",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             *(f".include {kit / name}" for name in TT_FILES),
             ".temp 27"]
    path = Path(folder) / "header_tt.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(netlist: Netlist, bias: dict[str, float], measured: list[str], pins: dict[str, float],
         header, vdd: float, wiring: bool) -> str:
    """AC deck that drives each measured port in turn with 1 V and holds the rest."""
    held = [*bias, *pins]
    extra = tuple(pins)
    terminals = list(netlist.ports) + list(extra)
    lines = [f"* device capacitance of {netlist.cell}", f".include {Path(header).resolve()}",
             netlist.body(wiring, extra),
             f"xdut {' '.join(f't{index}' for index in range(len(terminals)))} {netlist.cell}"]
    levels = {**bias, **pins}
    for index, terminal in enumerate(terminals):
        if terminal in held:
            lines.append(f"vterm{index} t{index} 0 dc {levels[terminal] * vdd:.6g} ac 0")

    lines += [".control", "set num_threads=1", "set numdgt=12"]
    indices = [terminals.index(port) for port in measured]
    for drive in indices:
        lines.append(f"alter @vterm{drive}[acmag] = 1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for index in indices:
            lines.append(f"let cap_{drive}_{index} = imag(vterm{index}#branch)")
            lines.append(f"print cap_{drive}_{index}")
        lines.append(f"alter @vterm{drive}[acmag] = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_log(text: str, pairs: set[tuple[int, int]], log) -> dict[tuple[int, int], float]:
    """Imaginary source currents by (driven, held) terminal index, in amperes."""
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise DevicesError(f"{log}: ngspice reported: {errors[0]}")

    currents: dict[tuple[int, int], float] = {}
    for line in text.splitlines():
        if not line.strip().lower().startswith("cap_"):
            continue
        match = RESULT.match(line)
        if match is None:
            raise DevicesError(f"{log}: garbled result {line.strip()!r}")
        key = (int(match[1]), int(match[2]))
        try:
            value = float(match[3])
        except ValueError:
            raise DevicesError(f"{log}: unreadable result {line.strip()!r}") from None
        if key not in pairs or key in currents or not math.isfinite(value):
            raise DevicesError(f"{log}: unexpected, repeated or non-finite result {line.strip()!r}")
        currents[key] = value

    missing = sorted(pairs - set(currents))
    if missing:
        raise DevicesError(f"{log}: no result for cap_{missing[0][0]}_{missing[0][1]} "
                           f"({len(missing)} of {len(pairs)} missing)")
    return currents


def measure(path, bias: dict[str, float], measured, folder, header, vdd: float = VDD,
            open_ports=(), wiring: bool = False) -> dict[str, Reading]:
    """Capacitance of each measured port at the bias, from the devices alone.

    bias gives every held port in VDD, and open_ports lists the outputs.
    The extracted capacitors are left out unless wiring is set, so that
    only the junction, gate and MIM capacitance of the models remains.
    """
    netlist = read(path)
    if not math.isfinite(vdd) or vdd <= 0:
        raise DevicesError(f"VDD {vdd} V is not a supply")
    bias = {netlist.port(port): level for port, level in bias.items()}
    open_ports = [netlist.port(port) for port in open_ports]
    unplaced = [port for port in netlist.ports if port not in bias and port not in open_ports]
    if unplaced:
        raise DevicesError(f"{path}: port {unplaced[0]} of {netlist.cell} has no bias")
    if set(bias) & set(open_ports):
        raise DevicesError(f"{path}: port {sorted(set(bias) & set(open_ports))[0]} is both held and open")

    measured = [netlist.port(port) for port in measured]
    if not measured:
        raise DevicesError(f"{path}: no port to measure")
    for port in measured:
        if port not in bias:
            raise DevicesError(f"{path}: port {port} is measured but has no bias")
        if not wiring and port.lower() not in netlist.touched:
            raise DevicesError(f"{path}: no device of {netlist.cell} is on {port}")

    # deck and run
    if shutil.which("ngspice") is None:
        raise DevicesError("ngspice is not on PATH")
    header = Path(header)
    if not header.is_file():
        raise DevicesError(f"{header}: no such header file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pins = pinned_gates(netlist, measured)
    text = deck(netlist, bias, measured, pins, header, vdd, wiring)
    name = f"{netlist.cell}_wiring" if wiring else netlist.cell
    run, log = folder / f"{name}.sp", folder / f"{name}.log"
    run.write_text(text)
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = done.stdout + "\n" + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        reason = next((line.strip() for line in output.splitlines() if SPICE_ERROR.search(line)),
                      "no message")
        raise DevicesError(f"{log}: ngspice exited with {done.returncode} ({reason})")
    terminals = list(netlist.ports) + list(pins)
    indices = [terminals.index(port) for port in measured]
    currents = parse_log(output, {(drive, index) for drive in indices for index in indices}, log)
    return readings(currents, terminals, indices, f"{log}: {netlist.cell}")


def readings(currents, terminals, indices, where) -> dict[str, Reading]:
    """Source currents to capacitance.

    ngspice counts a source's current positive into its positive terminal,
    so the driven source reads -jwC of its own port and each held one
    +jwC_mutual.
    """
    omega = 2 * math.pi * FREQUENCY
    found = {}
    for drive in indices:
        port = terminals[drive]
        total = -currents[drive, drive] / omega
        if not total > 0:
            raise DevicesError(f"{where}: {port} reads {total / FF:.4g} fF, not a capacitance")
        mutual = {terminals[index]: currents[drive, index] / omega for index in indices if index != drive}
        found[port] = Reading(port, total, mutual)
    return found


def measure_taps(extracted, folder, header, vdd: float = VDD, taps=TAPS,
                 wiring: bool = False) -> dict[str, dict[str, float]]:
    """Capacitance in farads that each cell adds on TOP, A and B, by cell and node."""
    found: dict[str, dict[str, float]] = {}
    for tap in taps:
        ports = measure(Path(extracted) / f"{tap.cell}.spice", tap.bias, list(tap.nodes.values()),
                        folder, header, vdd, tap.open, wiring)
        by_port = {port.lower(): reading for port, reading in ports.items()}
        found[tap.cell] = {node: by_port[port.lower()].total for node, port in tap.nodes.items()}
    return found


# ---------------------------------------------------------------------------
# Share of k2
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Share:
    zero:    Zero
    added:   dict[str, float]      # farads on each of TOP, A and B
    percent: dict[str, float]      # drop of k2 with that node's capacitance alone
    total:   float                 # drop of k2 with all of it

    def within(self, node: str) -> bool:
        return self.percent[node] <= BUDGET[node]

    @property
    def within_design(self) -> bool:
        return self.total <= DESIGN


def _loaded(zero: Zero, added: dict[str, float]) -> Zero:
    return predict(zero.c_top + added.get("TOP", 0.0), zero.c_residue,
                   zero.c_a + added.get("A", 0.0), zero.c_b + added.get("B", 0.0))


def share(zero: Zero, added: dict[str, float]) -> Share:
    """Relative drop of k2, in percent, when device capacitance joins the array's nodes.

    A capacitance on TOP or A adds to C_T + C_R + C_A, one on B to C_R + C_B
    through alpha.
    """
    unknown = sorted(set(added) - set(NODES))
    if unknown:
        raise DevicesError(f"node {unknown[0]} is not one of {', '.join(NODES)}")
    for node, value in added.items():
        if not math.isfinite(value) or value < 0:
            raise DevicesError(f"device capacitance on {node} must be a number, not negative "
                               f"({value:.6g} F)")
    added = {node: added.get(node, 0.0) for node in NODES}
    try:
        percent = {node: 100 * (1 - _loaded(zero, {node: added[node]}).k2 / zero.k2) for node in NODES}
        total = 100 * (1 - _loaded(zero, added).k2 / zero.k2)
    except ZeroError as error:
        raise DevicesError(str(error)) from None
    return Share(zero, added, percent, total)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(by_cell: dict[str, dict[str, float]], result: Share, vdd: float = VDD) -> list[str]:
    zero = result.zero
    cells = list(by_cell)
    lines = [f"C_T {zero.c_top / FF:7.1f} fF  C_R {zero.c_residue / FF:7.1f} fF  "
             f"C_A {zero.c_a / FF:6.1f} fF  C_B {zero.c_b / FF:6.1f} fF  k2 {zero.k2:.4f}  "
             f"nodes at {vdd / 2:.2f} V",
             f"{'node':5s}" + "".join(f"{cell:>12s}" for cell in cells)
             + f"{'devices':>10s}{'share':>9s}{'budget':>9s}"]
    for node in NODES:
        columns = "".join(f"{by_cell[cell][node] / FF:9.2f} fF" if node in by_cell[cell] else f"{'-':>12s}"
                          for cell in cells)
        verdict = "within" if result.within(node) else "OVER"
        lines.append(f"{node:5s}{columns}{result.added[node] / FF:7.2f} fF{result.percent[node]:7.2f} %"
                     f"{BUDGET[node]:7.2f} %  {verdict}")
    verdict = "within" if result.within_design else "OVER"
    lines.append(f"{'total':5s}{'':{12 * len(cells)}s}{sum(result.added.values()) / FF:7.2f} fF"
                 f"{result.total:7.2f} %{DESIGN:7.2f} %  {verdict}")
    return lines


def device_lines(extracted, folder, header=None, vdd: float = VDD, cdac: str = "cdac") -> list[str]:
    """Device capacitance of TOP, A and B and its share of k2, for the build's figures."""
    folder = Path(folder)
    header = Path(header) if header is not None else tt_header(folder)
    try:
        zero = from_netlist(Path(extracted) / f"{cdac}.spice", header, folder / "zero")
    except (ZeroError, CapacitanceError) as error:
        raise DevicesError(str(error)) from None
    by_cell = measure_taps(extracted, folder, header, vdd)
    added = {node: sum(found.get(node, 0.0) for found in by_cell.values()) for node in NODES}
    return report(by_cell, share(zero, added), vdd)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m matsar.analysis.devices",
        description="Device capacitance that the comparator and switches add on TOP, A and B, "
                    "and its share of the NTF zero k2.")
    parser.add_argument("--extracted", default="build/extracted",
                        help="folder of the extracted cdac, comparator, topswitch and residue")
    parser.add_argument("--header", help="model header of the corner, which sets its own temperature "
                                         "(default tt from $PDK_ROOT)")
    parser.add_argument("--vdd", type=float, default=VDD, help="supply of the corner in V")
    parser.add_argument("--dir", help="work folder (default a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.dir:
            lines = device_lines(arguments.extracted, arguments.dir, arguments.header, arguments.vdd)
        else:
            with tempfile.TemporaryDirectory(prefix="devices.") as scratch:
                lines = device_lines(arguments.extracted, scratch, arguments.header, arguments.vdd)
    except DevicesError as error:
        print(f"device capacitance: error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
