# ---------------------------------------------------------------------------
# soa.py  safe operating area of every MOS device in a run
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from matsar.analysis.spice import logical_lines

TERMINAL_LIMIT = 1.8
FORWARD_LIMIT  = 0.3
MOS_MODEL      = re.compile(r"sky130_fd_pr__([np])fet_[\w.]+$", re.IGNORECASE)
KIT_FET        = re.compile(r"sky130_fd_pr__\w*fet", re.IGNORECASE)
KIT_DEVICE     = re.compile(r"sky130_fd_pr__[\w.]+$", re.IGNORECASE)
GROUND         = frozenset({"0", "gnd"})
TOKEN          = re.compile(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s={'\"])+|=")
VOLTAGE        = re.compile(r"v\(([^,()]+)\)")
HEADER_LINES   = 10000
LINE_LIMIT     = 1 << 16
CHUNK          = 1 << 22


class SoaError(ValueError):
    """A deck or raw file that the check cannot trust."""


@dataclass(frozen=True)
class Device:
    """A MOS device of the flattened deck, kind n or p, nodes in the order d g s b."""
    name:  str
    kind:  str
    nodes: tuple[str, str, str, str]


@dataclass(frozen=True)
class Worst:
    """Largest value of one figure, with its device and time in seconds."""
    value:  float
    device: str
    time:   float


@dataclass(frozen=True)
class Soa:
    """Worst of each figure over every device and time point."""
    vgs:     Worst
    vgd:     Worst
    vds:     Worst
    forward: Worst
    devices: int

    @property
    def passed(self) -> bool:
        """True only when all four figures are within their limits."""
        return (max(self.vgs.value, self.vgd.value, self.vds.value) <= TERMINAL_LIMIT
                and self.forward.value <= FORWARD_LIMIT)

    def worst(self) -> dict[str, Worst]:
        return {"vgs_v": self.vgs, "vgd_v": self.vgd, "vds_v": self.vds, "forward_v": self.forward}

    def figures(self) -> dict[str, float]:
        # A junction that is never forward biased reads 0 rather than its
        # reverse voltage, because the sign-off fails a max figure that
        # passes only by being negative.
        return {
            "vgs_v":     self.vgs.value,
            "vgd_v":     self.vgd.value,
            "vds_v":     self.vds.value,
            "forward_v": self.forward.value if self.forward.value > 0 else 0.0,
            "devices":   self.devices,
            "soa_ok":    int(self.passed),
        }


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def _bare(name: str) -> str:
    """Lowercase vector name, with the v( ) of a node voltage removed."""
    name = name.lower()
    match = VOLTAGE.fullmatch(name)
    return match[1] if match else name


def _header(stream, path: Path):
    """Flags, point count, variable names and data format of the one plot."""
    if not stream.readline(LINE_LIMIT).startswith(b"Title:"):
        raise SoaError(f"{path}: not an ngspice raw file (no Title line)")

    fields: dict[str, str] = {}
    names: list[str] = []
    for _ in range(HEADER_LINES):
        line = stream.readline(LINE_LIMIT)
        if not line:
            raise SoaError(f"{path}: the header ends before the data")
        try:
            text = line.decode().strip()
        except UnicodeDecodeError:
            raise SoaError(f"{path}: unreadable header line") from None
        key, colon, value = text.partition(":")
        if not colon:
            raise SoaError(f"{path}: header line not understood ({text[:60]})")
        key = key.strip().lower()

        if key in ("values", "binary"):
            break
        if key != "variables":
            fields[key] = value.strip()
            continue

        # variable list
        try:
            count = int(fields["no. variables"])
        except (KeyError, ValueError):
            raise SoaError(f"{path}: no variable count ahead of the variable list") from None
        if count < 1:
            raise SoaError(f"{path}: no variables")
        entries = [value] if value.strip() else []
        while len(entries) < count:
            entry = stream.readline(LINE_LIMIT)
            if not entry:
                raise SoaError(f"{path}: the variable list ends early")
            entries.append(entry.decode(errors="replace"))
        for index, entry in enumerate(entries):
            parts = entry.split()
            if len(parts) < 3 or parts[0] != str(index):
                raise SoaError(f"{path}: variable {index} not understood ({entry.strip()[:60]})")
            names.append(parts[1])
    else:
        raise SoaError(f"{path}: no data section")

    if "complex" in fields.get("flags", "").lower():
        raise SoaError(f"{path}: complex data ({fields.get('plotname', 'no plot name')}), not a transient")
    if not names:
        raise SoaError(f"{path}: no variable list")
    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise SoaError(f"{path}: no point count") from None
    if points < 1:
        raise SoaError(f"{path}: no points")
    return names, points, key == "binary"


def _binary(stream, path: Path, points: int, count: int) -> np.ndarray:
    """Vectors as rows, from doubles stored point by point."""
    size = points * count * 8
    data = stream.read(size)
    if len(data) < size:
        raise SoaError(f"{path}: truncated ({len(data)} of {size} data bytes)")
    if stream.read(1):
        raise SoaError(f"{path}: more data than the header gives (a second plot?)")
    return np.frombuffer(data, dtype="<f8").reshape(points, count).T.copy()


def _ascii(stream, path: Path, points: int, count: int) -> np.ndarray:
    """Vectors as rows, from text holding each point's number and then its values."""
    flat = np.empty(points * (count + 1))
    filled = 0
    last = b""
    while lines := stream.readlines(CHUNK):
        last = lines[-1]
        tokens = b" ".join(lines).split()
        if filled + len(tokens) > flat.size:
            raise SoaError(f"{path}: more data than the header gives (a second plot?)")
        try:
            flat[filled:filled + len(tokens)] = np.array(tokens, dtype=float)
        except ValueError as error:
            raise SoaError(f"{path}: a value is not a number ({error})") from None
        filled += len(tokens)

    # A file cut inside its last number still parses, so it must end a line.
    if filled < flat.size or not last.endswith(b"\n"):
        raise SoaError(f"{path}: truncated ({filled} of {flat.size} numbers)")

    table = flat.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SoaError(f"{path}: point numbers out of sequence")
    return table[:, 1:].T.copy()


def read_raw(path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice transient raw file, ASCII or binary, by bare lowercase name."""
    path = Path(path)
    if not path.is_file():
        raise SoaError(f"{path}: no such file")

    with path.open("rb") as stream:
        names, points, binary = _header(stream, path)
        if binary:
            columns = _binary(stream, path, points, len(names))
        else:
            columns = _ascii(stream, path, points, len(names))

    waves: dict[str, np.ndarray] = {}
    for name, column in zip(names, columns):
        bare = _bare(name)
        if bare in waves:
            raise SoaError(f"{path}: vector {bare} appears twice")
        if not np.isfinite(column).all():
            raise SoaError(f"{path}: vector {name} holds a value that is not finite")
        waves[bare] = column

    if "time" not in waves:
        raise SoaError(f"{path}: no time vector, so not a transient")
    if (np.diff(waves["time"]) < 0).any():
        raise SoaError(f"{path}: time runs backwards")
    return waves


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

@dataclass
class _Subcircuit:
    name:  str
    ports: tuple[str, ...]
    where: str
    body:  list = field(default_factory=list)


def _tokens(text: str) -> list[str]:
    """Fields of a line, with braces and quotes kept whole and key = value joined."""
    tokens: list[str] = []
    for token in TOKEN.findall(text):
        if tokens and (token == "=" or tokens[-1].endswith("=")):
            tokens[-1] += token
        else:
            tokens.append(token)
    return tokens


def _logical_lines(path: Path, title: bool) -> list[tuple[str, str]]:
    """Lines of one file with comments dropped and continuations joined."""
    try:
        raw = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SoaError(f"{path}: cannot read ({error})") from error
    return [(f"{path}:{number}", text)
            for number, text in logical_lines(raw, str(path), SoaError, skip_title=title, inline=True)]


def _included(text: str, where: str, current: Path, folder: Path) -> Path | None:
    """File named by an .include line, or None for a model file that is not read."""
    parts = text.split(None, 1)
    if len(parts) < 2:
        raise SoaError(f"{where}: .include without a file")
    target = Path(os.path.expanduser(os.path.expandvars(parts[1].strip().strip("'\""))))

    if target.is_absolute():
        if target.resolve().parent != folder:
            return None
    else:
        target = current.parent / target
    target = target.resolve()

    kit = os.environ.get("PDK_ROOT")
    if kit and target.is_relative_to(Path(kit).resolve()):
        return None
    if not target.is_file():
        raise SoaError(f"{where}: included file {target} not found")
    return target


def _gather(path: Path, folder: Path, seen: set, title: bool) -> list[list[str]]:
    """Lines of a file with its includes in place, control blocks left out."""
    seen.add(path)
    lines: list[list[str]] = []
    control = False
    for where, text in _logical_lines(path, title):
        keyword = text.split()[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
            continue
        if keyword == ".end":
            break
        if keyword in (".include", ".inc"):
            target = _included(text, where, path, folder)
            if target is not None and target not in seen:
                lines += _gather(target, folder, seen, False)
            continue
        lines.append([where, text])
    if control:
        raise SoaError(f"{path}: .control without .endc")
    return lines


def _net(name: str, prefix: str, ports: dict[str, str], shared: set[str]) -> str:
    """Flat name of a net seen inside the instance with the given prefix."""
    name = name.lower()
    if name in ports:
        return ports[name]
    if name in GROUND:
        return "0"
    if not prefix or name in shared:
        return name
    return prefix + name


def read_deck(path) -> list[Device]:
    """Every MOS device of a simulated deck, flattened from the top level."""
    path = Path(path)
    if not path.is_file():
        raise SoaError(f"{path}: no such file")
    path = path.resolve()

    # subcircuits and top level
    subcircuits: dict[str, _Subcircuit] = {}
    top: list = []
    shared: set[str] = set()
    current = None
    for where, text in _gather(path, path.parent, set(), True):
        tokens = _tokens(text)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SoaError(f"{where}: subcircuit inside subcircuit {current.name} is not understood")
            if len(tokens) < 2:
                raise SoaError(f"{where}: .subckt without a name")
            name = tokens[1].lower()
            if name in subcircuits:
                raise SoaError(f"{where}: subcircuit {name} is defined twice (first at {subcircuits[name].where})")
            ports = tuple(token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:")
            current = subcircuits[name] = _Subcircuit(name, ports, where)
        elif keyword == ".ends":
            if current is None:
                raise SoaError(f"{where}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1].lower() != current.name:
                raise SoaError(f"{where}: .ends {tokens[1]} closes subcircuit {current.name}")
            current = None
        elif keyword == ".global":
            shared.update(token.lower() for token in tokens[1:])
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current.body.append((where, tokens))
        else:
            top.append((where, tokens))
    if current is not None:
        raise SoaError(f"{current.where}: subcircuit {current.name} has no .ends")

    devices: list[Device] = []
    _flatten(top, "", {}, (), subcircuits, shared, devices)
    if not devices:
        raise SoaError(f"{path}: no MOS device in the deck")
    return devices


def _flatten(body, prefix, ports, stack, subcircuits, shared, devices):
    """Add the MOS devices of body and of every subcircuit instance in it."""
    for where, tokens in body:
        name = tokens[0].lower()
        letter = name[0]
        if letter not in "xm":
            continue
        positional = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
        if not positional:
            raise SoaError(f"{where}: instance {tokens[0]} names no model")
        model = positional[-1].lower()
        nodes = [_net(node, prefix, ports, shared) for node in positional[:-1]]
        instance = prefix + name
        mos = MOS_MODEL.match(model)

        # MOS device
        if mos:
            if len(nodes) != 4:
                raise SoaError(f"{where}: MOS device {tokens[0]} ({model}) needs 4 nodes, found {len(nodes)}")
            devices.append(Device(instance, mos[1].lower(), tuple(nodes)))
            continue
        if letter == "m":
            raise SoaError(f"{where}: MOS device {tokens[0]} of model {model} is not understood")

        # subcircuit of the deck
        if model in subcircuits:
            if model in stack:
                raise SoaError(f"{where}: subcircuit {model} contains itself")
            inner = subcircuits[model]
            if len(nodes) != len(inner.ports):
                raise SoaError(f"{where}: instance {tokens[0]} gives {len(nodes)} nodes "
                               f"to subcircuit {model} of {len(inner.ports)} ports")
            _flatten(inner.body, instance + ".", dict(zip(inner.ports, nodes)), stack + (model,),
                     subcircuits, shared, devices)
            continue

        # kit devices without a channel to judge
        if KIT_FET.match(model):
            raise SoaError(f"{where}: transistor {tokens[0]} of model {model} is not understood")
        if KIT_DEVICE.match(model):
            continue
        raise SoaError(f"{where}: subcircuit {model} of instance {tokens[0]} is not defined in the deck or its includes")


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check(devices, waves: dict[str, np.ndarray]) -> Soa:
    """Largest |Vgs|, |Vgd|, |Vds| and bulk forward bias over all devices and times.

    Ties keep the device and time met first.
    """
    if not devices:
        raise SoaError("no MOS device to check")
    if "time" not in waves:
        raise SoaError("the waveforms have no time vector")
    time = np.asarray(waves["time"], dtype=float)
    ground = np.zeros_like(time)

    worst: dict[str, Worst] = {}
    for device in devices:
        drain, gate, source, bulk = (_voltage(waves, node, device, terminal, ground)
                                     for node, terminal in zip(device.nodes, ("drain", "gate", "source", "bulk")))
        if device.kind == "n":
            forward = np.maximum(bulk - source, bulk - drain)
        else:
            forward = np.maximum(source - bulk, drain - bulk)
        quantities = {
            "vgs":     np.abs(gate - source),
            "vgd":     np.abs(gate - drain),
            "vds":     np.abs(drain - source),
            "forward": forward,
        }
        for name, values in quantities.items():
            index = int(np.argmax(values))
            value = float(values[index])
            if name not in worst or value > worst[name].value:
                worst[name] = Worst(value, device.name, float(time[index]))

    return Soa(worst["vgs"], worst["vgd"], worst["vds"], worst["forward"], len(devices))


def _voltage(waves, node: str, device: Device, terminal: str, ground: np.ndarray) -> np.ndarray:
    """Waveform of one terminal, ground read as zero."""
    if node == "0":
        return ground
    if node not in waves:
        raise SoaError(f"device {device.name}: {terminal} node {node} is not in the waveforms")
    values = np.asarray(waves[node], dtype=float)
    if values.shape != ground.shape:
        raise SoaError(f"node {node} has {values.size} points, time has {ground.size}")
    if not np.isfinite(values).all():
        raise SoaError(f"node {node} holds a value that is not finite")
    return values


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _setting(value, name: str, option: str) -> Path:
    """Path given as an option, or the named file in $SIGNOFF_DIR."""
    if value:
        return Path(value)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    raise SoaError(f"no {option.removeprefix('--')} given ({option} or $SIGNOFF_DIR)")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m matsar.analysis.soa",
        description="Largest terminal voltages and bulk forward bias of every MOS device of a transient run.")
    parser.add_argument("--deck", help="simulated deck (default $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--raw", help="raw file written by the run (default $SIGNOFF_DIR/soa.raw)")
    arguments = parser.parse_args(argv)

    try:
        deck = _setting(arguments.deck, "run.sp", "--deck")
        raw = _setting(arguments.raw, "soa.raw", "--raw")
        result = check(read_deck(deck), read_raw(raw))
    except SoaError as error:
        print(f"soa check: error: {error}", file=sys.stderr)
        return 1

    for name, worst in result.worst().items():
        print(f"* {name} {worst.value:.6g} V at {worst.device}, {worst.time * 1e9:.6g} ns")

    # Voltages are printed in fixed point, because the sign-off takes a tiny
    # figure in exponent form (3e-07) for one that lacks its unit's prefix.
    for name, value in result.figures().items():
        print(f"{name} = {value:.6f}" if name.endswith("_v") else f"{name} = {value:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
