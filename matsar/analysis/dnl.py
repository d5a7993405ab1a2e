# ---------------------------------------------------------------------------
# dnl.py  DNL and INL of the extracted capacitor array
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from matsar.analysis.capacitance import CapacitanceError, measure, read

CELL        = "cdac"
GROUPS      = ("BP7", "BP6", "BP5", "BP4", "BP3", "BP2", "BP1", "BP0")
TERMINATION = "BPT"
TOP         = "TOP"
RESIDUE     = ("CR_A", "CR_B")
PORTS       = (TOP, *RESIDUE, *GROUPS, TERMINATION, "VSS")
BITS        = len(GROUPS)
CODES       = 1 << BITS
VREFP       = 1.2
VCM         = VREFP / 2


class DnlError(Exception):
    """Weights or a netlist that the DNL loop cannot use."""


@dataclass(frozen=True)
class Weights:
    """Array capacitances, groups from b7 down to b0."""
    groups:      tuple[float, ...]
    termination: float
    top:         float
    residue:     float = float("nan")

    @property
    def dac(self) -> float:
        return sum(self.groups) + self.termination

    @property
    def gain(self) -> float:
        return self.dac / self.top


@dataclass(frozen=True)
class Linearity:
    """Transfer of the SAR loop over VIN from 0 to VREFP.

    transitions[k] is the lowest VIN that gives a code of k or more
    (index 0 unused), widths[k] the total VIN span of code k, dnl and inl
    are indexed by code (nan where undefined).
    """
    transitions: np.ndarray
    widths:      np.ndarray
    lsb:         float
    dnl:         np.ndarray
    inl:         np.ndarray


# ---------------------------------------------------------------------------
# SAR loop
# ---------------------------------------------------------------------------

def _check(weights: Weights):
    values = (*weights.groups, weights.termination, weights.top)
    if len(weights.groups) != BITS:
        raise DnlError(f"expected {BITS} group weights, found {len(weights.groups)}")
    if not all(np.isfinite(values)):
        raise DnlError(f"weights must be finite: {values}")
    if min(values) < 0 or weights.dac <= 0:
        raise DnlError(f"weights must not be negative and must not all be zero: {values}")
    if weights.top < weights.dac * (1 - 1e-9):
        raise DnlError(f"top plate capacitance {weights.top:.6g} is below the DAC's {weights.dac:.6g}")


def top_plate(vin: float, levels, weights: Weights) -> float:
    """TOP after sampling VIN at VCM and switching the groups to levels.

    Charge on TOP is conserved from the sample, so
    C_T (V_TOP - VCM) = sum of C_g (V_g - VIN) over the groups and the
    termination unit, which sits at VSS.
    """
    moved = sum(weight * (level - vin) for weight, level in zip(weights.groups, levels))
    moved += weights.termination * (0.0 - vin)
    return VCM + moved / weights.top


def convert(vin: float, weights: Weights) -> int:
    levels = [0.0] * BITS
    code = 0
    for bit in range(BITS):
        levels[bit] = VREFP
        if top_plate(vin, levels, weights) <= VCM:
            code |= 1 << (BITS - 1 - bit)
        else:
            levels[bit] = 0.0
    return code


def trial_levels(weights: Weights) -> np.ndarray:
    """VIN at which TOP returns to VCM for the trial that ends in each code from 1 to 255."""
    levels = np.empty(CODES - 1)
    for code in range(1, CODES):
        charge = sum(weight for bit, weight in enumerate(weights.groups) if code >> (BITS - 1 - bit) & 1)
        levels[code - 1] = VREFP * charge / weights.dac
    return levels


def linearity(weights: Weights) -> Linearity:
    _check(weights)

    # codes between consecutive trial levels
    # Every decision changes only where a trial level is crossed, so the code
    # is constant between neighbouring levels and one conversion at the middle
    # of each interval gives the whole transfer, missing and wide codes too.
    edges = np.unique(np.concatenate(([0.0, VREFP], trial_levels(weights))))
    widths = np.zeros(CODES)
    transitions = np.full(CODES, np.nan)
    for low, high in zip(edges[:-1], edges[1:]):
        code = convert((low + high) / 2, weights)
        widths[code] += high - low
        unset = np.isnan(transitions[1:code + 1])
        transitions[1:code + 1][unset] = low

    if np.isnan(transitions[1:]).any():
        missing = [code for code in range(1, CODES) if np.isnan(transitions[code])]
        raise DnlError(f"no input reaches code {missing[0]}")

    # end-point line
    span = transitions[CODES - 1] - transitions[1]
    if span <= 0:
        raise DnlError("the first and last transitions coincide")
    lsb = span / (CODES - 2)

    dnl = np.full(CODES, np.nan)
    dnl[1:CODES - 1] = widths[1:CODES - 1] / lsb - 1
    inl = np.full(CODES, np.nan)
    codes = np.arange(1, CODES)
    inl[1:] = (transitions[1:] - transitions[1] - (codes - 1) * lsb) / lsb
    return Linearity(transitions, widths, lsb, dnl, inl)


def largest(values) -> tuple[int, float]:
    """Index and magnitude of the largest |value|, nan entries excluded.

    Fails when no entry is a number, to avoid a worst case of nothing.
    """
    values = np.asarray(values, dtype=float)
    valid = ~np.isnan(values)
    if not valid.any():
        raise DnlError("no value to judge")
    magnitude = np.where(valid, np.abs(values), -1.0)
    index = int(np.argmax(magnitude))
    return index, float(magnitude[index])


# ---------------------------------------------------------------------------
# Extracted weights
# ---------------------------------------------------------------------------

def extracted(netlist, header, folder, cell: str = CELL) -> Weights:
    subcircuit = read(netlist, cell)
    missing = [port for port in PORTS if port.lower() not in {name.lower() for name in subcircuit.ports}]
    if missing:
        raise DnlError(f"{netlist}: subcircuit {subcircuit.name} lacks the ports {' '.join(missing)}")

    readings = measure(subcircuit, header, folder, [TOP, RESIDUE[0]], name="dnl")
    top = readings[subcircuit.port(TOP)]
    residue = readings[subcircuit.port(RESIDUE[0])]
    return Weights(groups=tuple(top.mutual[subcircuit.port(group)] for group in GROUPS),
                   termination=top.mutual[subcircuit.port(TERMINATION)],
                   top=top.total,
                   residue=residue.mutual[subcircuit.port(RESIDUE[1])])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _setting(value, variable):
    if value:
        return value
    if os.environ.get(variable):
        return os.environ[variable]
    raise DnlError(f"no {variable.removeprefix('SIGNOFF_').lower()} given (option or ${variable})")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m matsar.analysis.dnl",
        description="DNL and INL of the capacitor array through a behavioural SAR loop.")
    parser.add_argument("--netlist", help="extracted netlist of cdac (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="model header of the corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cell", default=CELL)
    arguments = parser.parse_args(argv)

    try:
        netlist = Path(_setting(arguments.netlist, "SIGNOFF_NETLIST"))
        header = Path(_setting(arguments.header, "SIGNOFF_HEADER"))
        folder = Path(_setting(arguments.dir, "SIGNOFF_DIR"))
        weights = extracted(netlist, header, folder, arguments.cell)
        result = linearity(weights)
        dnl_code, dnl_lsb = largest(result.dnl)
        inl_code, inl_lsb = largest(result.inl)
    except (DnlError, CapacitanceError) as error:
        print(f"dnl bench: error: {error}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER", "none")
    print(f"dnl bench: {netlist} at corner {corner}, worst DNL at code {dnl_code}, worst INL at code {inl_code}")
    figures = {
        "dnl_lsb":  dnl_lsb,
        "inl_lsb":  inl_lsb,
        "c_top_ff": weights.top * 1e15,
        "c_dac_ff": weights.dac * 1e15,
        "c_r_ff":   weights.residue * 1e15,
        "gain":     weights.gain,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
