# ---------------------------------------------------------------------------
# logic.py  devices and the islands that draw them
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

from matsar.cell import Mos
from matsar.primitives.mosfet import Island


@dataclass
class Stages:
    """Devices and the islands that draw them, split by kind."""
    devices: list[Mos] = field(default_factory=list)
    n:       list[Island] = field(default_factory=list)
    p:       list[Island] = field(default_factory=list)

    def add(self, other: "Stages") -> "Stages":
        self.devices += other.devices
        self.n += other.n
        self.p += other.p
        return self
