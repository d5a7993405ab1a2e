# ---------------------------------------------------------------------------
# zero.py  NTF zero and pole predicted from extracted capacitance
# ---------------------------------------------------------------------------

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass

from matsar.analysis.capacitance import CapacitanceError, measure, read

# Print rounding leaves a few parts in 1e12 of C_R on a plate with nothing
# else on it, which may come out below zero.
ROUNDING = 1e-9


class ZeroError(Exception):
    """Capacitances from which no zero can be predicted."""


@dataclass(frozen=True)
class Zero:
    c_top:     float
    c_residue: float
    c_a:       float
    c_b:       float
    alpha:     float
    k1:        float
    k2:        float
    pole:      float

    def figures(self) -> dict[str, float]:
        return {
            "c_t_ff": self.c_top * 1e15,
            "c_r_ff": self.c_residue * 1e15,
            "c_a_ff": self.c_a * 1e15,
            "c_b_ff": self.c_b * 1e15,
            "alpha":  self.alpha,
            "k1":     self.k1,
            "k2":     self.k2,
            "pole":   self.pole,
        }


def predict(c_top: float, c_residue: float, c_a: float, c_b: float) -> Zero:
    """Coefficients of V_R(n) = k1 r(n) + k2 V_R(n-1) and the NTF pole.

    c_a and c_b are the capacitances of plates A and B to every node
    except each other.
    """
    values = {"C_T": c_top, "C_R": c_residue, "C_A": c_a, "C_B": c_b}
    for name, value in values.items():
        if not math.isfinite(value):
            raise ZeroError(f"{name} is not a number ({value})")
    if c_top <= 0 or c_residue <= 0:
        raise ZeroError(f"C_T and C_R must be positive (C_T {c_top:.6g} F, C_R {c_residue:.6g} F)")
    if c_a < 0 or c_b < 0:
        raise ZeroError(f"C_A and C_B must not be negative (C_A {c_a:.6g} F, C_B {c_b:.6g} F)")

    alpha = c_residue / (c_residue + c_b)
    shared = c_top + c_residue + c_a
    k1 = c_top / shared
    k2 = alpha * c_residue / shared
    return Zero(c_top, c_residue, c_a, c_b, alpha, k1, k2, -(alpha * k1 - k2))


def plate_load(own: float, residue: float, name: str) -> float:
    rest = own - residue
    if -ROUNDING * residue < rest < 0:
        return 0.0
    if rest < 0:
        raise ZeroError(f"plate {name} reads {own:.6g} F in all, less than C_R {residue:.6g} F")
    return rest


def from_netlist(netlist, header=None, folder=None, top="TOP", a="CR_A", b="CR_B", cell=None) -> Zero:
    """Predicted zero from a flat netlist, measured at the corner of the header.

    The three nodes are held at once, so that C_T takes in TOP's coupling
    to both plates. A node need not be a port.
    """
    subcircuit = read(netlist, cell)
    nodes = [subcircuit.node(name) for name in (top, a, b)]
    if len({node.lower() for node in nodes}) != 3:
        raise ZeroError(f"{netlist}: TOP, A and B must be three different nodes ({' '.join(nodes)})")

    if folder is None:
        with tempfile.TemporaryDirectory(prefix="zero.") as scratch:
            readings = measure(subcircuit, header, scratch, nodes, name="zero")
    else:
        readings = measure(subcircuit, header, folder, nodes, name="zero")
    top_reading, a_reading, b_reading = (readings[node] for node in nodes)

    c_residue = a_reading.mutual[nodes[2]]
    return predict(top_reading.total,
                   c_residue,
                   plate_load(a_reading.total, c_residue, nodes[1]),
                   plate_load(b_reading.total, c_residue, nodes[2]))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m matsar.analysis.zero",
        description="Predict the NTF zero and pole from the capacitance of TOP and the residue plates.")
    parser.add_argument("netlist")
    parser.add_argument("--header", help="model header of the corner (none for ideal capacitors)")
    parser.add_argument("--dir", help="work folder (default a temporary one)")
    parser.add_argument("--cell", help="subcircuit (default the only one in the file)")
    parser.add_argument("--top", default="TOP")
    parser.add_argument("--a", default="CR_A")
    parser.add_argument("--b", default="CR_B")
    arguments = parser.parse_args(argv)

    try:
        zero = from_netlist(arguments.netlist, arguments.header, arguments.dir,
                         arguments.top, arguments.a, arguments.b, arguments.cell)
    except (ZeroError, CapacitanceError) as error:
        print(f"zero prediction: error: {error}", file=sys.stderr)
        return 1

    for name, value in zero.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
