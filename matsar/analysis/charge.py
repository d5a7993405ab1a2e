# ---------------------------------------------------------------------------
# charge.py  hand counts of array and switch driver current
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from matsar.analysis.capacitance import CapacitanceError, parse_value, read
from matsar.blocks.switches import GROUPS, Bpswitch
from matsar.cell import Mos
from matsar.primitives.bootstrap import gate_cap
from matsar.primitives.gates import SUPPLIES
from matsar.primitives.placer import Instance, PlacementError, devices
from matsar.stimulus import (BUS_OFF, BUS_ON, CYCLE, FIRST_CYCLE, PERIOD, PRECHARGE, S0_OFF, S0_ON,
                             SET_B7, SET_DATA, SET_OTHERS, TRACK)

# ---------------------------------------------------------------------------
# Conversion and defaults
# ---------------------------------------------------------------------------

BITS       = 8
CODES      = (0, 128, 255)

TOTAL_FF        = 1608.8    # C_T, extracted array at tt
DAC_FF          = 1476.2    # C_DAC, 256 units and the termination
BOTTOM_FRACTION = 0.0       # plate to ground, as a share of the plate's C_k
WIRING_FF       = 1.0       # each block net of a driver
GATE_SHARE      = 1.0       # of gate_cap moved by one swing of the gate
VDD             = 1.2

# Drain or source junction per um of width, averaged over a swing from 0 to
# 1.2 V. From the kit's tt lvt models (bottom 1.21 and 0.77 fF/um2, gate-edge
# sidewall 0.18 and 0.24 fF/um) over half the diffusion between two fingers
# of a gate cell, 0.29 um for NMOS at L 0.35 um and 0.21 um for PMOS at L 0.5 um.
JUNCTION_FF = {"n": 0.40, "p": 0.31}

SETTLE_PASSES = 64
STEADY_PERIODS = 4


class ChargeError(ValueError):
    """A code, capacitance or driver that the count cannot use."""


def _check(name: str, value: float, positive: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChargeError(f"{name} is not a number ({value!r})")
    if value < 0 or (positive and value == 0):
        raise ChargeError(f"{name} must be {'positive' if positive else 'at least 0'} ({value:g})")
    return float(value)


def _code(code: int) -> int:
    if isinstance(code, bool) or not isinstance(code, int):
        raise ChargeError(f"code {code!r} is not an integer")
    if not 0 <= code < 2 ** BITS:
        raise ChargeError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    return code


# ---------------------------------------------------------------------------
# Sequence
# ---------------------------------------------------------------------------

def group_names() -> list[str]:
    return [f"b{units.bit_length() - 1}" for units in GROUPS] + ["t"]


def signals(group: str) -> tuple[str, str]:
    """Data and enable sources of a group; b7 has an enable of its own."""
    if group == "t":
        return "DT", "EN"
    bit = int(group[1:])
    return f"D{bit}", "EN7" if bit == BITS - 1 else "EN"


def sequence(code: int) -> list[tuple[float, dict[str, bool]]]:
    """Source changes over one period of a repeated code, in time order."""
    code = _code(code)
    data = [f"D{bit}" for bit in range(BITS)] + ["DT"]
    found = [
        (S0_ON,      {"S0": True}),
        (PRECHARGE,  dict.fromkeys(data, True)),
        (TRACK,      {"EN": False, "EN7": False}),
        (BUS_ON,     {"BUS": True}),
        (SET_DATA,   dict.fromkeys(data[:BITS - 1] + ["DT"], False)),
        (S0_OFF,     {"S0": False}),
        (BUS_OFF,    {"BUS": False}),
        (SET_B7,     {"EN7": True}),
        (SET_OTHERS, {"EN": True}),
    ]
    for step in range(BITS):
        bit = BITS - 1 - step
        changes = {f"D{bit}": bool(code >> bit & 1)}
        if bit > 0:
            changes[f"D{bit - 1}"] = True
        found.append((FIRST_CYCLE + CYCLE * step, changes))
    return found


def _periodic_start(steps: list[dict[str, bool]]) -> dict[str, bool]:
    """Levels at the start of a period, which are those the period ends with."""
    levels: dict[str, bool] = {}
    for step in steps:
        levels.update(step)
    return levels


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class ArrayCharge:
    code:       int
    returned:   float     # fC, TOP back to VCM under the plates left at VREFP
    precharge:  float
    conversion: float     # set phase and bit cycles

    @property
    def total(self) -> float:
        return self.returned + self.precharge + self.conversion

    def current_ua(self, period: float = PERIOD) -> float:
        return self.total / period


@dataclass(frozen=True)
class Array:
    """Plates (group, C_k to TOP, C_bk to ground), TOP's C_p to ground and
    any coupling between two plates, in fF."""
    plates:   tuple[tuple[str, float, float], ...]
    top_ff:   float
    coupling: tuple[tuple[str, str, float], ...] = ()

    def __post_init__(self):
        known = set(group_names())
        seen = set()
        for group, plate, bottom in self.plates:
            if group not in known:
                raise ChargeError(f"plate {group!r} is not a group {sorted(known)}")
            if group in seen:
                raise ChargeError(f"plate {group} is given twice")
            seen.add(group)
            _check(f"C of {group}", plate, positive=True)
            _check(f"bottom-plate C of {group}", bottom)
        if not self.plates:
            raise ChargeError("the array has no plate")
        _check("C_p", self.top_ff)
        pairs = set()
        for first, second, value in self.coupling:
            if first not in seen or second not in seen or first == second:
                raise ChargeError(f"coupling {first} to {second} does not join two plates of the array")
            if frozenset((first, second)) in pairs:
                raise ChargeError(f"coupling {first} to {second} is given twice")
            pairs.add(frozenset((first, second)))
            _check(f"coupling {first} to {second}", value)

    @classmethod
    def extracted(cls, total_ff: float = TOTAL_FF, dac_ff: float = DAC_FF,
                  bottom_fraction: float = BOTTOM_FRACTION,
                  bottom_ff: list[float] | None = None,
                  coupling: list[tuple[str, str, float]] = ()) -> "Array":
        """Binary array of 257 equal units, C_p taking what C_DAC leaves of C_T."""
        total = _check("C_T", total_ff, positive=True)
        dac = _check("C_DAC", dac_ff, positive=True)
        fraction = _check("bottom-plate fraction", bottom_fraction)
        if dac > total:
            raise ChargeError(f"C_DAC {dac:g} fF is more than C_T {total:g} fF")
        names = group_names()
        units = list(GROUPS) + [1]
        unit = dac / sum(units)
        if bottom_ff is None:
            bottom = [fraction * count * unit for count in units]
        else:
            if len(bottom_ff) != len(names):
                raise ChargeError(f"bottom-plate C needs {len(names)} values (b7 to b0, t), "
                                  f"not {len(bottom_ff)}")
            bottom = list(bottom_ff)
        plates = tuple((name, count * unit, extra) for name, count, extra in zip(names, units, bottom))
        return cls(plates, total - dac, tuple(tuple(pair) for pair in coupling))

    @property
    def total_ff(self) -> float:
        return self.top_ff + sum(plate for _, plate, _ in self.plates)

    def matrix(self) -> np.ndarray:
        """Charge per node from node voltages, plates first and TOP last."""
        size = len(self.plates) + 1
        found = np.zeros((size, size))
        for index, (_, plate, bottom) in enumerate(self.plates):
            found[index, index] = plate + bottom
            found[index, -1] = found[-1, index] = -plate
            found[-1, -1] += plate
        found[-1, -1] += self.top_ff
        place = {group: index for index, (group, _, _) in enumerate(self.plates)}
        for first, second, value in self.coupling:
            one, two = place[first], place[second]
            found[one, one] += value
            found[two, two] += value
            found[one, two] -= value
            found[two, one] -= value
        return found

    def charge(self, code: int, vrefp: float = VDD, vcm: float | None = None) -> ArrayCharge:
        """Charge drawn from VREFP over one period of a repeated code, in fC."""
        code = _code(code)
        vrefp = _check("VREFP", vrefp, positive=True)
        vcm = vrefp / 2 if vcm is None else _check("VCM", vcm)
        vin = (code + 0.5) / 2 ** BITS * vrefp
        matrix = self.matrix()
        events = sequence(code)
        levels = _periodic_start([changes for _, changes in events])
        groups = [(index, *signals(group)) for index, (group, _, _) in enumerate(self.plates)]

        def driven() -> tuple[dict[int, float], list[int]]:
            found, refp = {}, []
            for index, data, enable in groups:
                if levels[enable]:
                    found[index] = vrefp if levels[data] else 0.0
                    if levels[data]:
                        refp.append(index)
                elif levels["BUS"]:
                    found[index] = vin
            if levels["S0"]:
                found[len(groups)] = vcm
            return found, refp

        # the period is run twice and the second is counted
        voltages = np.full(len(groups) + 1, vcm)
        parts = {"returned": 0.0, "precharge": 0.0, "conversion": 0.0}
        for _ in range(2):
            start = voltages.copy()
            for part in parts:
                parts[part] = 0.0
            for time, changes in events:
                levels.update(changes)
                nodes, refp = driven()
                after = _settle(matrix, voltages, nodes)
                drawn = matrix @ after - matrix @ voltages
                part = "returned" if time < PRECHARGE else "precharge" if time < S0_OFF else "conversion"
                parts[part] += float(sum(drawn[index] for index in refp))
                voltages = after
        if not np.allclose(voltages, start, atol=1e-9 * vrefp):
            raise ChargeError(f"code {code}: the array does not repeat from one period to the next")
        return ArrayCharge(code, **parts)


def _settle(matrix: np.ndarray, voltages: np.ndarray, driven: dict[int, float]) -> np.ndarray:
    """Node voltages after an event, floating nodes keeping their charge.

    A floating group with no capacitance to a driven node has no defined
    level, so the least change from the last voltages is taken.
    """
    found = voltages.copy()
    for index, value in driven.items():
        found[index] = value
    floating = [index for index in range(len(voltages)) if index not in driven]
    if not floating:
        return found
    held = matrix[floating] @ voltages
    own = matrix[np.ix_(floating, floating)]
    step, *_ = np.linalg.lstsq(own, held - matrix[floating] @ found, rcond=None)
    found[floating] += step
    scale = np.abs(matrix).max() * max(1.0, np.abs(voltages).max())
    if not np.allclose(matrix[floating] @ found, held, atol=1e-9 * scale):
        raise ChargeError("floating nodes cannot keep their charge")
    return found


# ---------------------------------------------------------------------------
# Driver logic
# ---------------------------------------------------------------------------

LOGIC = {
    "inv":   (("A",),     lambda a: not a),
    "nand2": (("A", "B"), lambda a, b: not (a and b)),
    "nor2":  (("A", "B"), lambda a, b: not (a or b)),
}


@dataclass(frozen=True)
class GateLogic:
    instance: str
    inputs:   tuple[str, ...]    # block nets, in the order of the logic's ports
    output:   str
    logic:    object


class Network:
    """Gate-level driver with its loads, evaluated to a fixed point after each step."""

    def __init__(self, instances: list[Instance], loads: list[Mos] = (), inputs=("D", "EN"),
                 wiring_ff: float = WIRING_FF, gate_share: float = GATE_SHARE):
        self.inputs = tuple(inputs)
        self.wiring_ff = _check("wiring allowance", wiring_ff)
        self.gate_share = _check("gate share", gate_share, positive=True)
        self.gates = [self._gate(instance) for instance in instances]
        self.drivers: dict[str, list[GateLogic]] = {}
        for gate in self.gates:
            self.drivers.setdefault(gate.output, []).append(gate)
        self.outputs = sorted(self.drivers)
        self.flat = devices(list(instances))
        self.loads = list(loads)

        for net in self.outputs:
            if net in self.inputs or net in SUPPLIES:
                raise ChargeError(f"net {net} is driven by a gate and is also a source")
        for gate in self.gates:
            for net in gate.inputs:
                if net not in self.outputs and net not in self.inputs and net not in SUPPLIES:
                    raise ChargeError(f"{gate.instance}: input net {net} is never driven")

        # series nodes inside the gates
        outside = set(self.outputs) | set(self.inputs) | set(SUPPLIES)
        self.inner = sorted({net for device in self.flat for net in (device.d, device.s)
                             if net not in outside})
        self.nodes = self.outputs + self.inner

    @staticmethod
    def _gate(instance: Instance) -> GateLogic:
        kind = instance.gate.cell_name
        if kind not in LOGIC:
            raise ChargeError(f"{instance.name}: gate {kind} has no logic in the count")
        ports, logic = LOGIC[kind]
        outputs = tuple(instance.gate.outputs())
        given = tuple(port for port in instance.gate.ports() if port not in SUPPLIES and port not in outputs)
        if sorted(given) != sorted(ports) or outputs != ("Y",):
            raise ChargeError(f"{instance.name}: gate {kind} has ports {given + outputs}")
        try:
            return GateLogic(instance.name, tuple(instance.net(port) for port in ports), instance.net("Y"), logic)
        except PlacementError as error:
            raise ChargeError(str(error)) from None

    def capacitance(self) -> dict[str, float]:
        """fF on each node: gates, junctions and, on block nets, the wiring."""
        found = {node: 0.0 for node in self.nodes}
        for device in self.flat + self.loads:
            if device.g in found:
                found[device.g] += self.gate_share * gate_cap(device.w, device.l)
            for net in (device.d, device.s):
                if net in found:
                    found[net] += JUNCTION_FF[device.kind] * device.w
        for node in self.outputs:
            found[node] += self.wiring_ff
        return found

    def settle(self, levels: dict[str, bool], inputs: dict[str, bool]) -> dict[str, bool]:
        """Levels after the sources change, from the levels before."""
        found = dict(levels)
        known = {"VDD": True, "VSS": False, **inputs}

        def level(net: str) -> bool:
            return known[net] if net in known else found[net]

        for _ in range(SETTLE_PASSES):
            changed = False
            for net, gates in self.drivers.items():
                values = {gate.logic(*(level(name) for name in gate.inputs)) for gate in gates}
                if len(values) > 1:
                    raise ChargeError(f"net {net} is driven both high and low")
                value = values.pop()
                if found[net] != value:
                    found[net] = value
                    changed = True
            if not changed:
                break
        else:
            raise ChargeError(f"the driver does not settle within {SETTLE_PASSES} passes")

        # A series node follows whatever conducting device reaches it and
        # otherwise keeps its charge.
        for _ in range(SETTLE_PASSES):
            changed = False
            for node in self.inner:
                reached = set()
                for device in self.flat:
                    if node not in (device.d, device.s):
                        continue
                    on = level(device.g) if device.kind == "n" else not level(device.g)
                    if on:
                        reached.add(level(device.s if device.d == node else device.d))
                if len(reached) > 1:
                    raise ChargeError(f"node {node} is driven both high and low")
                if reached and found[node] not in reached:
                    found[node] = reached.pop()
                    changed = True
            if not changed:
                return found
        raise ChargeError(f"series nodes do not settle within {SETTLE_PASSES} passes")

    def rises(self, steps: list[dict[str, bool]]) -> dict[str, int]:
        """Rising edges of each node over one period of a repeated sequence."""
        inputs = _periodic_start(steps)
        missing = sorted(set(self.inputs) - set(inputs))
        if missing:
            raise ChargeError(f"sources {missing} are never given a level")
        stray = sorted(set(inputs) - set(self.inputs))
        if stray:
            raise ChargeError(f"sources {stray} are unknown to the driver")

        levels = self.settle({node: False for node in self.nodes}, inputs)
        for _ in range(STEADY_PERIODS):
            start = dict(levels)
            counts = {node: 0 for node in self.nodes}
            for step in steps:
                inputs.update(step)
                after = self.settle(levels, inputs)
                for node in self.nodes:
                    counts[node] += after[node] and not levels[node]
                levels = after
            if levels == start:
                return counts
        raise ChargeError(f"the driver reaches no steady state within {STEADY_PERIODS} periods")


# ---------------------------------------------------------------------------
# Plate switch drivers
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class DriverCharge:
    group:       str
    rises:       dict[str, int]
    capacitance: dict[str, float]     # fF
    switch_ff:   float                # switch gate charged per period, rises included

    @property
    def charged_ff(self) -> float:
        return sum(self.rises[node] * self.capacitance[node] for node in self.rises)


def group_cell(group: str) -> Bpswitch:
    return Bpswitch(units=1 if group == "t" else 2 ** int(group[1:]))


def driver_charge(group: str, code: int, wiring_ff: float = WIRING_FF,
                  gate_share: float = GATE_SHARE) -> DriverCharge:
    """Driver nodes charged from VDD over one period of a repeated code."""
    cell = group_cell(group)
    switches = cell.switches().devices
    network = Network(cell.instances(), switches, ("D", "EN"), wiring_ff, gate_share)
    data, enable = signals(group)
    rename = {data: "D", enable: "EN"}
    steps = [{rename[name]: level for name, level in changes.items() if name in rename}
             for _, changes in sequence(code)]
    rises = network.rises([step for step in steps if step])
    switch_ff = sum(network.gate_share * gate_cap(device.w, device.l) * rises.get(device.g, 0)
                    for device in switches)
    return DriverCharge(group, rises, network.capacitance(), switch_ff)


@dataclass(frozen=True)
class CodeCurrent:
    code:       int
    array:      ArrayCharge
    drivers:    list[DriverCharge]
    vdd:        float

    @property
    def array_ua(self) -> float:
        return self.array.current_ua()

    @property
    def drivers_ua(self) -> float:
        return sum(driver.charged_ff for driver in self.drivers) * self.vdd / PERIOD

    @property
    def switch_gate_ua(self) -> float:
        return sum(driver.switch_ff for driver in self.drivers) * self.vdd / PERIOD


def count(code: int, vdd: float = VDD, array: Array | None = None,
          wiring_ff: float = WIRING_FF, gate_share: float = GATE_SHARE) -> CodeCurrent:
    """Array current from VREFP and driver current from VDD, with VREFP at VDD."""
    vdd = _check("VDD", vdd, positive=True)
    array = Array.extracted() if array is None else array
    drivers = [driver_charge(group, code, wiring_ff, gate_share) for group in group_names()]
    return CodeCurrent(code, array.charge(code, vdd), drivers, vdd)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Plate parasitics of the extracted array
# ---------------------------------------------------------------------------

PLATE_NETS = {f"BP{7 - index}": name for index, name in enumerate(group_names()[:-1])} | {"BPT": "t"}


def plate_parasitics(netlist: str | Path, switches: bool = True) -> tuple[list[float], list[tuple[str, str, float]]]:
    """Each plate's capacitance to every net but TOP and the other plates,
    and the coupling between plates, in fF, from the wiring capacitors of
    the extracted array; with switches, the drain junctions of the plate
    switch cells are added to each plate."""
    try:
        array = read(netlist)
    except CapacitanceError as error:
        raise ChargeError(str(error)) from None
    missing = [net for net in [*PLATE_NETS, "TOP"] if net not in array.ports]
    if missing:
        raise ChargeError(f"{netlist}: the array has no port {' '.join(missing)}")
    bottom = dict.fromkeys(PLATE_NETS.values(), 0.0)
    coupling: dict[tuple[str, str], float] = {}
    for capacitor in array.capacitors:
        tokens = capacitor.text.split()
        if not tokens[0].lower().startswith("c"):
            continue
        value = parse_value(tokens[3]) * 1e15
        first, second = (PLATE_NETS.get(node) for node in capacitor.nodes)
        if first and second:
            key = tuple(sorted((first, second)))
            coupling[key] = coupling.get(key, 0.0) + value
        elif (first or second) and "TOP" not in capacitor.nodes:
            bottom[first or second] += value
    if switches:
        for name in bottom:
            cell = group_cell(name)
            bottom[name] += sum(JUNCTION_FF[device.kind] * device.w for device in cell.switches().devices
                                if device.d == "PLATE" or device.s == "PLATE")
    return ([bottom[name] for name in group_names()],
            [(first, second, value) for (first, second), value in sorted(coupling.items())])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m matsar.analysis.charge",
        description="Count the array's VREFP current and the plate switch drivers' VDD current per code.")
    parser.add_argument("--corner-vdd", type=float, default=VDD, help="VDD and VREFP (V)")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    parser.add_argument("--total-ff", type=float, default=TOTAL_FF, help="C_T, all of TOP (fF)")
    parser.add_argument("--dac-ff", type=float, default=DAC_FF, help="C_DAC, the groups and termination (fF)")
    parser.add_argument("--bottom-fraction", type=float, default=BOTTOM_FRACTION,
                        help="plate to ground as a share of C_k")
    parser.add_argument("--bottom-ff", type=float, nargs=len(group_names()), metavar="FF",
                        help="plate to ground per group, b7 to b0 and t (fF), in place of the fraction")
    parser.add_argument("--coupling", nargs=3, action="append", default=[], metavar=("GROUP", "GROUP", "FF"),
                        help="capacitance between two plates, such as b7 b6 75 (repeatable)")
    parser.add_argument("--netlist", help="extracted array whose plate parasitics replace the bottom-plate "
                                          "and coupling options, with the plate switches' junctions added")
    parser.add_argument("--wiring-ff", type=float, default=WIRING_FF, help="per block net of a driver (fF)")
    parser.add_argument("--gate-share", type=float, default=GATE_SHARE,
                        help="share of the gate capacitance estimate moved by one swing")
    arguments = parser.parse_args(argv)

    try:
        coupling = []
        for first, second, value in arguments.coupling:
            try:
                coupling.append((first, second, float(value)))
            except ValueError:
                raise ChargeError(f"coupling {first} to {second} is not a number ({value})") from None
        bottom = arguments.bottom_ff
        if arguments.netlist:
            bottom, coupling = plate_parasitics(arguments.netlist)
        array = Array.extracted(arguments.total_ff, arguments.dac_ff, arguments.bottom_fraction,
                                bottom, coupling)
        found = [count(code, arguments.corner_vdd, array, arguments.wiring_ff, arguments.gate_share)
                 for code in arguments.codes]
    except ChargeError as error:
        print(f"charge count: error: {error}", file=sys.stderr)
        return 1

    scale = array.total_ff * arguments.corner_vdd
    print(f"C_T {array.total_ff:.1f} fF, C_p {array.top_ff:.1f} fF, VDD {arguments.corner_vdd:g} V, "
          f"junction n {JUNCTION_FF['n']:g} p {JUNCTION_FF['p']:g} fF/um, wiring {arguments.wiring_ff:g} fF, "
          f"gate share {arguments.gate_share:g}")
    for current in found:
        print(f"code {current.code}: array_ua = {current.array_ua:.2f}, drivers_ua = {current.drivers_ua:.2f}, "
              f"switch_gate_ua = {current.switch_gate_ua:.2f}")
        charge = current.array
        print(f"  array charge / C_T VREFP: return {charge.returned / scale:.3f}, "
              f"precharge {charge.precharge / scale:.3f}, set and bits {charge.conversion / scale:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
