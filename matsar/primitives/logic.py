# ---------------------------------------------------------------------------
# logic.py  static CMOS stages as devices and islands
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

from matsar.cell import Mos
from matsar.primitives.mosfet import Island

# ---------------------------------------------------------------------------
# Default sizes (um)
# ---------------------------------------------------------------------------

N_W       = 0.84
P_W       = 1.00
N_L       = 0.35
P_L       = 0.50   # a lone PMOS from VDD, kept off the shortest length for its leakage
STACK_L   = 0.35   # two PMOS in series leak little at the shortest length
DELAY_L   = 1.00   # delay stage NMOS
DELAY_N_W = 0.42
DELAY_P_W = 0.84
DELAY_P_L = 0.50
LOAD_L    = 1.50   # delay stage load capacitor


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


def inverter(name: str, a: str, y: str, n_w: float = N_W, p_w: float = P_W,
             n_l: float = N_L, p_l: float = P_L) -> Stages:
    return Stages([Mos(f"{name}_n", "n", y, a, "VSS", "VSS", n_w, n_l),
                   Mos(f"{name}_p", "p", y, a, "VDD", "VDD", p_w, p_l)],
                  [Island("n", n_w, n_l, ("VSS", y), (a,))],
                  [Island("p", p_w, p_l, ("VDD", y), (a,))])


def delay(name: str, a: str, y: str, stages: int = 2, l: float = DELAY_L,
          load_w: float = 0.0, p_l: float = DELAY_P_L) -> Stages:
    """Chain of slow inverters, each optionally loaded by an NMOS gate capacitor.

    A fast input edge kicks a long-channel stage's output beyond the rails
    through its gate-drain capacitance unless the node carries several
    times that capacitance, from its wiring or from the load. An even
    count keeps the sense.
    """
    found = Stages()
    net = a
    for index in range(stages):
        out = y if index == stages - 1 else f"{name}_{index}"
        found.add(inverter(f"{name}{index}", net, out, DELAY_N_W, DELAY_P_W, l, p_l))
        if load_w:
            found.devices.append(Mos(f"{name}{index}_c", "n", "VSS", out, "VSS", "VSS", load_w, LOAD_L))
            found.n.append(Island("n", load_w, LOAD_L, ("VSS", "VSS"), (out,)))
        net = out
    return found


def nand2(name: str, a: str, b: str, y: str, n_w: float = N_W, p_w: float = P_W,
          p_l: float = P_L) -> Stages:
    middle = f"{name}_m"
    return Stages([Mos(f"{name}_na", "n", y, a, middle, "VSS", n_w, N_L),
                   Mos(f"{name}_nb", "n", middle, b, "VSS", "VSS", n_w, N_L),
                   Mos(f"{name}_pa", "p", y, a, "VDD", "VDD", p_w, p_l),
                   Mos(f"{name}_pb", "p", y, b, "VDD", "VDD", p_w, p_l)],
                  [Island("n", n_w, N_L, (y, middle, "VSS"), (a, b))],
                  [Island("p", p_w, p_l, (y, "VDD", y), (a, b))])


def nor2(name: str, a: str, b: str, y: str, n_w: float = N_W, p_w: float = P_W) -> Stages:
    """NOR2 whose two PMOS in series take the shortest length."""
    middle = f"{name}_m"
    return Stages([Mos(f"{name}_na", "n", y, a, "VSS", "VSS", n_w, N_L),
                   Mos(f"{name}_nb", "n", y, b, "VSS", "VSS", n_w, N_L),
                   Mos(f"{name}_pa", "p", y, a, middle, "VDD", p_w, STACK_L),
                   Mos(f"{name}_pb", "p", middle, b, "VDD", "VDD", p_w, STACK_L)],
                  [Island("n", n_w, N_L, (y, "VSS", y), (a, b))],
                  [Island("p", p_w, STACK_L, (y, middle, "VDD"), (a, b))])


def transmission(name: str, a: str, y: str, on: str, off: str,
                 n_w: float = N_W, p_w: float = P_W) -> Stages:
    """Pass gate from a to y, on while `on` is high and `off` is low."""
    return Stages([Mos(f"{name}_n", "n", y, on, a, "VSS", n_w, N_L),
                   Mos(f"{name}_p", "p", y, off, a, "VDD", p_w, N_L)],
                  [Island("n", n_w, N_L, (a, y), (on,))],
                  [Island("p", p_w, N_L, (a, y), (off,))])


def flip_flop(name: str, d: str, clock: str, clear_n: str, clear: str, q: str) -> Stages:
    """Rising-edge master-slave flip-flop whose Q is held low while clear_n is low."""
    ckb, cki = f"{name}_ckb", f"{name}_cki"
    master, master_b, slave, slave_b = (f"{name}_m", f"{name}_mb", f"{name}_s", f"{name}_sb")
    found = Stages()

    # local clocks
    found.add(inverter(f"{name}_c1", clock, ckb))
    found.add(inverter(f"{name}_c2", ckb, cki))

    # master, open while the clock is low
    found.add(transmission(f"{name}_t1", d, master, ckb, cki))
    found.add(nand2(f"{name}_g1", master, clear_n, master_b))
    found.add(inverter(f"{name}_f1", master_b, f"{name}_mf"))
    found.add(transmission(f"{name}_t2", f"{name}_mf", master, cki, ckb))

    # slave, open while the clock is high
    found.add(transmission(f"{name}_t3", master_b, slave, cki, ckb))
    found.add(nor2(f"{name}_g2", slave, clear, q))
    found.add(inverter(f"{name}_f2", q, slave_b))
    found.add(transmission(f"{name}_t4", slave_b, slave, ckb, cki))
    return found
