# ---------------------------------------------------------------------------
# build.py  every view of every cell into build/
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
from functools import partial
from pathlib import Path

from matsar.analysis.leakage import cell_leakage
from matsar.blocks.cdac import Cdac
from matsar.blocks.comparator import Comparator
from matsar.blocks.residue import Residue
from matsar.blocks.switches import GROUPS, BootstrapBus, Bpswitch, TopSwitch
from matsar.cell import Cell

CELLS = {"comparator": Comparator, "cdac": Cdac, "bootstrap": BootstrapBus, "topswitch": TopSwitch,
         "residue": Residue}
CELLS.update({f"bpswitch_{units}": partial(Bpswitch, units=units) for units in GROUPS})


def write_views(cell: Cell, out: Path) -> str:
    """Write SPICE, GDS and LEF of one cell; return a summary line."""
    name = cell.name
    cell.write_spice(out / "spice" / f"{name}.spice")
    drawing = cell.write_gds(out / "gds" / f"{name}.gds")
    cell.write_lef(out / "lef" / f"{name}.lef", drawing)
    left, bottom, right, top = drawing.bbox_um()
    leakage = cell_leakage(cell.spice_text(), cell.supplies())
    return (f"{name:12s} {right - left:7.2f} x {top - bottom:6.2f} um  "
            f"{len(cell.schematic().devices):4d} devices  {leakage:7.3f} uA leakage at ff, 85 C")


def main() -> None:
    parser = argparse.ArgumentParser(description="write SPICE, GDS and LEF views")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args()
    for kind in CELLS.values():
        print(write_views(kind(), args.out))


if __name__ == "__main__":
    main()
