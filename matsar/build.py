# ---------------------------------------------------------------------------
# build.py  every view of every cell into build/
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from functools import partial
from pathlib import Path

from matsar.analysis.devices import DevicesError, device_lines
from matsar.analysis.leakage import cell_leakage
from matsar.analysis.wiring import WiringError, measure
from matsar.blocks.cdac import Cdac
from matsar.blocks.comparator import Comparator
from matsar.blocks.gate_blocks import GateRow, GateTest
from matsar.blocks.residue import Residue
from matsar.blocks.switches import GROUPS, BootstrapBus, Bpswitch, TopSwitch
from matsar.cell import Cell
from matsar.primitives.gates import (DelayCell, FlipFlop, FlipFlopSet, Inverter, Nand2, Nor2,
                                     TransmissionGate)

CELLS = {"comparator": Comparator, "cdac": Cdac, "bootstrap": BootstrapBus, "topswitch": TopSwitch,
         "residue": Residue}
CELLS.update({f"bpswitch_{units}": partial(Bpswitch, units=units) for units in GROUPS})
CELLS.update({kind.cell_name: kind for kind in (Inverter, Nand2, Nor2, TransmissionGate, FlipFlop,
                                                FlipFlopSet, DelayCell, GateRow, GateTest)})


def write_views(cell: Cell, out: Path) -> str:
    """Write SPICE, GDS and LEF of one cell; return a summary line."""
    name = cell.name
    cell.write_spice(out / "spice" / f"{name}.spice")
    drawing = cell.write_gds(out / "gds" / f"{name}.gds")
    cell.write_lef(out / "lef" / f"{name}.lef", drawing)
    left, bottom, right, top = drawing.bbox_um()
    width, height = right - left, top - bottom
    leakage = cell_leakage(cell.spice_text(), cell.supplies())
    return (f"{name:12s} {width:7.2f} x {height:6.2f} um  {width * height:9.1f} um2  "
            f"{len(cell.schematic().devices):4d} devices  {leakage:7.3f} uA leakage at ff, 85 C")


def wiring_lines(names: list[str], extracted: Path) -> list[str]:
    """Median and largest wiring capacitance of each cell's control nets."""
    found = []
    for name in names:
        wiring = measure(extracted / f"{name}.spice")
        if wiring.count == 0:
            found.append(f"{name:12s} no control nets")
            continue
        found.append(f"{name:12s} {wiring.count:4d} control nets  median {wiring.median:6.2f} fF  "
                     f"largest {wiring.largest:6.2f} fF ({wiring.largest_net})")
    return found


def main() -> None:
    parser = argparse.ArgumentParser(description="write SPICE, GDS and LEF views, then the wiring figures")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--config", default="signoff/nssar.toml",
                        help="sign-off configuration whose extraction gives the wiring figures")
    parser.add_argument("--views", action="store_true", help="write the views only, without extraction")
    args = parser.parse_args()
    for kind in CELLS.values():
        print(write_views(kind(), args.out))
    if args.views:
        return

    # wiring from signoff's extraction of the built views
    if shutil.which("signoff") is None:
        sys.exit("build: signoff is not on PATH, so the wiring figures cannot be extracted")
    done = subprocess.run(["signoff", "extract", args.config], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"build: signoff extract failed:\n{done.stdout}{done.stderr}")
    print("\nwiring capacitance of the control nets, extracted")
    try:
        for line in wiring_lines(list(CELLS), Path("build/extracted")):
            print(line)
    except WiringError as error:
        sys.exit(f"build: {error}")

    # device capacitance on the residue nodes
    print("\ndevice capacitance on TOP, A and B at tt, and its share of k2")
    try:
        for line in device_lines(Path("build/extracted"), args.out / "sim_devices"):
            print(line)
    except DevicesError as error:
        sys.exit(f"build: {error}")


if __name__ == "__main__":
    main()
