# ---------------------------------------------------------------------------
# gradient.py  array DNL under a linear gradient and MIM mismatch
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import tempfile
from dataclasses import replace
from pathlib import Path

import numpy as np

from matsar.analysis.capacitance import measure, read
from matsar.analysis.dnl import Weights, extracted, linearity
from matsar.blocks.cdac import Cdac
from matsar.primitives.centroid import BINARY, TERMINATION

GROUPS = list(BINARY)                  # b7 first, as in Weights
MISMATCH = 0.0047                      # kit's sw_mm_cmim, relative, um
MIM_DW = 0.15                          # kit's sw_cap_mim_dw at the typical corner, um


def _header(folder: Path) -> Path:
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    path = folder / "header.spice"
    path.write_text(f".lib {kit} tt\n")
    return path


def unit_capacitance(folder: Path, header: Path, side: float) -> float:
    """One unit at the corner of the header, read by the same AC run as the DNL bench."""
    netlist = folder / "unit.spice"
    netlist.write_text(".subckt unit A B\n"
                       f"X1 A B sky130_fd_pr__cap_mim_m3_1 w={side} l={side}\n"
                       ".ends unit\n")
    reading = measure(read(netlist), header, folder, ["A"], name="unit")
    return next(iter(reading.values())).total


def shifted(weights: Weights, places, unit: float, relative) -> Weights:
    """Weights with every unit's capacitance scaled by 1 + relative(place)."""
    change = dict.fromkeys(GROUPS + [TERMINATION], 0.0)
    for index, (token, x, y) in enumerate(places):
        if token in change:
            change[token] += unit * relative(index, x, y)
    groups = tuple(weight + change[token] for weight, token in zip(weights.groups, GROUPS))
    termination = weights.termination + change[TERMINATION]
    top = weights.top + sum(change.values())
    return replace(weights, groups=groups, termination=termination, top=top)


def raster(places) -> list:
    """The same places filled b7 first, row by row: a placement with no centroid."""
    tokens = [token for token, _, _ in places]
    order = [token for token in GROUPS + [TERMINATION] for _ in range(tokens.count(token))]
    filled, index = [], 0
    for token, x, y in places:
        if token in order and index < len(order):
            filled.append((order[index], x, y))
            index += 1
        else:
            filled.append((token, x, y))
    return filled


def figures(weights: Weights) -> tuple[float, float]:
    found = linearity(weights)
    return float(np.nanmax(np.abs(found.dnl))), float(np.nanmax(np.abs(found.inl)))


def main() -> None:
    parser = argparse.ArgumentParser(prog="python -m matsar.analysis.gradient",
                                     description="array DNL under a gradient and under mismatch")
    parser.add_argument("--netlist", default="build/extracted/cdac.spice")
    parser.add_argument("--gradient", type=float, default=1.0, help="percent per 100 um")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    cell = Cdac()
    places = cell.unit_places()
    centre_x = float(np.mean([x for _, x, _ in places]))
    centre_y = float(np.mean([y for _, _, y in places]))
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        header = _header(folder)
        nominal = extracted(args.netlist, header, folder)
        unit = unit_capacitance(folder, header, cell.unit)
    dnl, inl = figures(nominal)
    print(f"unit {unit * 1e15:.3f} fF, extracted tt: dnl {dnl:.4f} LSB, inl {inl:.4f} LSB")

    # linear gradient in every direction
    slope = args.gradient / 100 / 100
    print(f"\ngradient {args.gradient:g} %/100 um    centroid map       raster fill")
    print("angle (deg)        dnl     inl        dnl     inl")
    for angle in range(0, 180, 15):
        cos, sin = math.cos(math.radians(angle)), math.sin(math.radians(angle))

        def relative(index, x, y):
            return slope * ((x - centre_x) * cos + (y - centre_y) * sin)

        ours = figures(shifted(nominal, places, unit, relative))
        plain = figures(shifted(nominal, raster(places), unit, relative))
        print(f"{angle:11d}    {ours[0]:7.4f} {ours[1]:7.4f}    {plain[0]:7.4f} {plain[1]:7.4f}")

    # mismatch of each unit, kit's area law
    sigma = MISMATCH / (cell.unit + MIM_DW)
    generator = np.random.default_rng(args.seed)
    results = []
    for _ in range(args.samples):
        draws = generator.standard_normal(len(places))
        results.append(figures(shifted(nominal, places, unit, lambda index, x, y: sigma * draws[index])))
    results = np.array(results)
    print(f"\nmismatch {sigma * 100:.3f} % per unit, {args.samples} samples, seed {args.seed}")
    for label, column in (("dnl", 0), ("inl", 1)):
        values = results[:, column]
        print(f"{label}: mean {values.mean():.4f}  sigma {values.std():.4f}  "
              f"99th percentile {np.percentile(values, 99):.4f}  largest {values.max():.4f} LSB")
    print(f"samples over 0.5 LSB of dnl: {int((results[:, 0] > 0.5).sum())}")


if __name__ == "__main__":
    main()
