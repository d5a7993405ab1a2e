# ---------------------------------------------------------------------------
# guard_ring.py  closed tap ring around every device
# ---------------------------------------------------------------------------

import argparse
import gzip
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from matsar.tech import LAYERS

# SKY130 layers
NWELL = LAYERS["nwell"]
DIFF  = LAYERS["diff"]
TAP   = LAYERS["tap"]
POLY  = LAYERS["poly"]
LICON = LAYERS["licon"]
NSDM  = LAYERS["nsdm"]
PSDM  = LAYERS["psdm"]

GDS_HEADER  = b"\x00\x06\x00\x02"
GZIP_HEADER = b"\x1f\x8b"


class GuardRingError(Exception):
    """Input that the guard ring rule cannot read."""


@dataclass
class Result:
    cell:       str
    nmos_count: int = 0
    pmos_count: int = 0
    violations: list[str] = field(default_factory=list)


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def _check_header(path):
    if not os.path.isfile(path):
        raise GuardRingError(f"{path}: no such file")

    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head[:2] == GZIP_HEADER:
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
    except (OSError, EOFError) as error:
        raise GuardRingError(f"{path}: cannot read ({error})") from error

    if head != GDS_HEADER:
        raise GuardRingError(f"{path}: not a GDSII stream (no HEADER record)")


def _load(path, cell):
    _check_header(path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GuardRingError(f"{path}: unreadable GDS ({error})") from error

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise GuardRingError(
                f"{path}: expected a single top cell, found {len(tops)} ({names}); name one with --cell")
        return layout, tops[0]

    top = layout.cell(cell)
    if top is None:
        raise GuardRingError(f"{path}: no cell named {cell}")
    return layout, top


def _flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# ---------------------------------------------------------------------------
# Rule
# ---------------------------------------------------------------------------

def _closed_holes(ring, licon):
    # Kissing corners are kept apart, so a ring joined only at a point has no hole.
    merged    = ring.merged(True, 0)
    contacted = merged.covering(licon)
    return contacted.holes().merged()


def _unringed(gates, diff, holes):
    device_diff = diff.interacting(gates)
    stray_diff  = device_diff.not_inside(holes)
    return gates.not_inside(holes) | gates.interacting(stray_diff)


def _centre(polygon, dbu):
    box = polygon.bbox()
    return (box.left + box.right) * dbu / 2, (box.bottom + box.top) * dbu / 2


def _report(region, dbu, message):
    lines = []
    for polygon in region.each():
        x, y = _centre(polygon, dbu)
        lines.append((y, x, message.format(x=x, y=y)))
    return [line for _, _, line in sorted(lines)]


def evaluate(path, cell=None):
    layout, top = _load(os.fspath(path), cell)
    dbu = layout.dbu

    nwell = _flat(layout, top, NWELL).merged()
    diff  = _flat(layout, top, DIFF).merged()
    tap   = _flat(layout, top, TAP)
    poly  = _flat(layout, top, POLY)
    licon = _flat(layout, top, LICON)
    nsdm  = _flat(layout, top, NSDM)
    psdm  = _flat(layout, top, PSDM)

    # gates by well
    gates      = (poly & diff).merged()
    nmos       = gates.outside(nwell)
    pmos       = gates.inside(nwell)
    straddling = gates.not_outside(nwell).not_inside(nwell)

    result = Result(top.name, nmos.count(), pmos.count())
    if gates.is_empty():
        result.violations.append(f"no MOS gate (poly 66/20 over diff 65/20) in cell {top.name}")
        return result

    # rings by well
    p_ring  = (tap & psdm) - nwell
    n_ring  = (tap & nsdm) & nwell
    p_holes = _closed_holes(p_ring, licon)
    n_holes = _closed_holes(n_ring, licon)

    # devices outside their ring
    result.violations += _report(
        _unringed(nmos, diff, p_holes), dbu,
        "nmos gate at ({x:.3f}, {y:.3f}) um not inside a closed P+ ring")
    result.violations += _report(
        _unringed(pmos, diff, n_holes), dbu,
        "pmos gate at ({x:.3f}, {y:.3f}) um not inside a closed N+ ring")
    result.violations += _report(
        straddling, dbu,
        "gate at ({x:.3f}, {y:.3f}) um straddles the nwell edge")
    return result


def check(path, cell=None) -> list[str]:
    return evaluate(path, cell).violations


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m matsar.analysis.guard_ring",
        description="Check that every MOS gate lies inside a closed, contacted tap ring of its well type.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None, help="top cell (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        result = evaluate(arguments.gds, arguments.cell)
    except GuardRingError as error:
        print(f"guard ring rule: error: {error}", file=sys.stderr)
        print("guard ring rule: FAIL")
        return 2

    if result.violations:
        for line in result.violations:
            print(f"guard ring rule: {line}")
        print("guard ring rule: FAIL")
        return 1

    print(f"guard ring rule: pass ({result.nmos_count} nmos, "
          f"{result.pmos_count} pmos devices in closed rings)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
