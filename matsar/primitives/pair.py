# ---------------------------------------------------------------------------
# pair.py  common-centroid matched pair and latch pair
# ---------------------------------------------------------------------------

from __future__ import annotations

from typing import Literal

from pydantic import Field

from matsar.cell import Checked, Mos
from matsar.primitives.mosfet import Island, Length, Mosfet, Width, _rail_off


def centroid_order(units: int) -> str:
    """ABBA, ABBABAAB, ... for units of two fingers per device."""
    if units < 2 or units % 2:
        raise ValueError(f"units per device must be even and at least 2, got {units}")
    order = ""
    for index in range(units // 2):
        order += "ABBA" if index % 2 == 0 else "BAAB"
    return order


class MatchedPair(Checked):
    """Two devices with a shared source, common-centroid, a dummy at each end."""

    cell_name = "matched_pair"

    kind: Literal["n", "p"]
    w:    float = Width            # per finger
    l:    float = Length
    nf:   int   = Field(default=4, ge=4, le=32, multiple_of=4)

    def devices(self, name, d_a, g_a, d_b, g_b, s, vss, vdd) -> list[Mos]:
        body = _rail_off(self.kind, vss, vdd)
        found = []
        for label, drain, gate in (("a", d_a, g_a), ("b", d_b, g_b)):
            found += [Mos(f"{name}_{label}{index}", self.kind, drain, gate, s, body, self.w, self.l)
                      for index in range(self.nf)]
        found.append(Mos(f"{name}_dl", self.kind, s, body, s, body, self.w, self.l))
        found.append(Mos(f"{name}_dr", self.kind, s, body, s, body, self.w, self.l))
        return found

    def islands(self, d_a, g_a, d_b, g_b, s, vss, vdd) -> list[Island]:
        off = _rail_off(self.kind, vss, vdd)
        drains, gates_of = {"A": d_a, "B": d_b}, {"A": g_a, "B": g_b}
        strips, gates = [s, s], [off]
        for unit in centroid_order(self.nf // 2):
            strips += [drains[unit], s]
            gates += [gates_of[unit], gates_of[unit]]
        strips.append(s)
        gates.append(off)
        return [Island(self.kind, self.w, self.l, tuple(strips), tuple(gates))]


class LatchPair(Checked):
    """Cross-coupled pair as two mirrored islands, a dummy at each end of each."""

    cell_name = "latch_pair"

    kind: Literal["n", "p"]
    w:    float = Width
    l:    float = Length
    nf:   int   = Field(default=1, ge=1, le=32)

    def _half(self) -> Mosfet:
        return Mosfet(kind=self.kind, w=self.w, l=self.l, nf=self.nf, dummies=True)

    def devices(self, name, d_a, s_a, d_b, s_b, vss, vdd) -> list[Mos]:
        half = self._half()
        return (half.devices(f"{name}a", d_a, d_b, s_a, vss, vdd)
                + half.devices(f"{name}b", d_b, d_a, s_b, vss, vdd))

    def islands(self, d_a, s_a, d_b, s_b, vss, vdd) -> list[Island]:
        half = self._half()
        return (half.islands(d_a, d_b, s_a, vss, vdd)
                + half.islands(d_b, d_a, s_b, vss, vdd))
