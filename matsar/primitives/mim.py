# ---------------------------------------------------------------------------
# mim.py  MIM unit capacitor and its shorted dummy
# ---------------------------------------------------------------------------

from __future__ import annotations

from pydantic import Field

from matsar.cell import Checked, Drawing, Mim
from matsar.primitives.mosfet import _cuts

# ---------------------------------------------------------------------------
# Rules (um)
# ---------------------------------------------------------------------------

PLATE_MARGIN = 0.14     # met3 around capm
VIA3         = 0.20
VIA3_PITCH   = 0.40
VIA3_INSET   = 0.14     # capm around via3, and capm to a via3 outside it
DUMMY_CUT    = 0.50     # capm given up on a dummy for its plate contact
STRAP        = 1.00     # met4 strap over a column of units
STRAP_INSET  = 0.10     # strap edge to its via3


class MimUnit(Checked):
    """Square cap_mim_m3_1 unit: capm on a met3 plate, via3 up to met4."""

    cell_name = "mim_unit"

    side: float = Field(default=2.0, ge=1.5, le=10.0)

    @property
    def plate(self) -> float:
        return self.side + 2 * PLATE_MARGIN

    def device(self, name: str, top: str, bottom: str) -> Mim:
        return Mim(name, top, bottom, self.side, self.side)

    def dummy(self, name: str, net: str) -> Mim:
        """A dummy with both plates on one net, so it adds no capacitance."""
        return Mim(name, net, net, self.side, self.side - DUMMY_CUT)

    def draw(self, drawing: Drawing, x: float, y: float) -> None:
        """Unit with its capm's lower left corner at (x, y); met4 is the caller's.

        The via3 lie under a strap of STRAP width on the unit's centre line. A
        strap narrower than the capm keeps TOP's edges over the plate, which
        shields them from the bottom-plate wiring beside the column.
        """
        side = self.side
        drawing.rect("met3", x - PLATE_MARGIN, y - PLATE_MARGIN,
                     x + side + PLATE_MARGIN, y + side + PLATE_MARGIN)
        drawing.rect("capm", x, y, x + side, y + side)
        _via_array(drawing, x + side / 2, y, y + side)

    def draw_dummy(self, drawing: Drawing, x: float, y: float, pad: bool) -> None:
        """Shorted dummy: a shorter capm and one via3 from met4 down to the plate.

        The plate keeps the unit's outline, so that its neighbours see the
        same edges as inside the array. With pad, the dummy gets its own met4;
        otherwise a strap of the caller's covers it.
        """
        side = self.side
        middle = x + side / 2
        drawing.rect("met3", x - PLATE_MARGIN, y - PLATE_MARGIN,
                     x + side + PLATE_MARGIN, y + side + PLATE_MARGIN)
        drawing.rect("capm", x, y, x + side, y + side - DUMMY_CUT)
        _via_array(drawing, middle, y, y + side - DUMMY_CUT)
        via_y = y + side - DUMMY_CUT + VIA3_INSET
        drawing.rect("via3", middle - VIA3 / 2, via_y, middle + VIA3 / 2, via_y + VIA3)
        if pad:
            drawing.rect("met4", x, y, x + side, y + side)


def _via_array(drawing: Drawing, middle: float, y0: float, y1: float) -> None:
    half = STRAP / 2 - STRAP_INSET
    columns = _cuts(middle - half, middle + half, VIA3, VIA3_PITCH)
    rows = _cuts(y0 + VIA3_INSET, y1 - VIA3_INSET, VIA3, VIA3_PITCH)
    for left in columns:
        for bottom in rows:
            drawing.rect("via3", left, bottom, left + VIA3, bottom + VIA3)

