# ---------------------------------------------------------------------------
# residue.py  S1 to S3 with their boosted gates and the share sequencer
# ---------------------------------------------------------------------------

from __future__ import annotations

from pydantic import Field

from matsar import tech
from matsar.blocks.switches import _cap, device, row_layout
from matsar.cell import Cell, Drawing, Port, Schematic
from matsar.primitives.bootstrap import Bootstrap, gate_cap
from matsar.primitives.guard_ring import Group
from matsar.primitives.logic import Stages, delay, flip_flop, inverter, nand2, nor2

PORTS = [Port("CLK", "INPUT"), Port("RST_N", "INPUT"), Port("NS_EN", "INPUT"), Port("SHARE", "INPUT"),
         Port("TOP", "INOUT"), Port("A", "INOUT"), Port("B", "INOUT"), Port("VCM", "INPUT"),
         Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

# delay loads, um of NMOS gate at L 1.5 um
WINDOW_LOAD = 2.0
CHARGE_LOAD = 4.0

# switch, terminals, gate net
SWITCHES = (("s1", "A", "TOP"), ("s2", "A", "VCM"), ("s3", "B", "VCM"))


class Residue(Cell):
    """Residue network switches, each boosted from VCM, and their sequencer.

    SHARE rising starts five steps: S2 opens, S3 closes, S1 closes, S1
    opens one window delay later, then S3 opens and S2 closes a short delay
    after it. Every CLK rise opens S2 and S3 for one charge delay, so that
    their boost capacitors are topped up while A and B sit at VCM. With
    the latched NS_EN low, or while RST_N is low, S3 stays closed. Reset
    first holds S2 and S3 open for one charge delay.
    """

    cell_name = "residue"

    s1_w:         float = Field(default=10.0, ge=1.0, le=32.0)
    s2_w:         float = Field(default=2.0, ge=tech.MOS_W_MIN, le=16.0)
    s3_w:         float = Field(default=10.0, ge=tech.MOS_W_MIN, le=16.0)
    step_l:       float = Field(default=0.35, ge=0.35, le=8.0)  # NMOS length, order-keeping steps
    window_l:     float = Field(default=1.0, ge=0.35, le=8.0)   # length of the window stages
    window_count: int   = Field(default=2, ge=2, le=8, multiple_of=2)
    charge_count: int   = Field(default=2, ge=2, le=16, multiple_of=2)

    def supplies(self) -> tuple[str, ...]:
        return ("VDD",) + tuple(booster.nets(f"{name}b")["CT"] for name, booster in self.boosters().items())

    def port_list(self) -> list[Port]:
        return list(PORTS)

    def widths(self) -> dict[str, float]:
        return {"s1": self.s1_w, "s2": self.s2_w, "s3": self.s3_w}

    def boosters(self) -> dict[str, Bootstrap]:
        """Boost capacitors sized for the switch and the driver's own gates.

        Their capacitors are recharged in the short window after each CLK
        rise, so the precharge device is wide and its gate is counted in
        the capacitor's load.
        """
        found = {}
        for name, width in self.widths().items():
            small = width < 3.0
            sizes = dict(charge_w=2.0 if small else 4.0, gate_w=2.0 if small else 8.0,
                         input_w=1.0 if small else 2.0)
            load = gate_cap(width, tech.MOS_L_MIN)
            own = Bootstrap(**sizes).own_gate_cap()
            side = _cap(load + own, 16.0)
            found[name] = Bootstrap(cap_w=side, cap_l=side, **sizes)
            found[name].check_load(load, self.cell_name)
        return found

    def clusters(self) -> list[Stages]:
        """Sequencer gates in groups that are drawn side by side."""
        mode, reset, clock, steps, tail, switches = (Stages() for _ in range(6))

        # mode and reset
        mode.add(inverter("rsa", "RST_N", "RSTA"))
        mode.add(flip_flop("ns", "NS_EN", "CLK", "RST_N", "RSTA", "NS"))
        reset.add(delay("rsd", "RSTA", "RSTD", self.charge_count, self.window_l, CHARGE_LOAD,
                        p_l=self.window_l))
        reset.add(inverter("rsb", "RSTD", "RSTDB"))
        reset.add(nand2("hold", "RSTA", "RSTDB", "HOLDB"))

        # charge window after each CLK rise
        clock.add(delay("ckd", "CLK", "CKD", self.charge_count, self.window_l, CHARGE_LOAD,
                        p_l=self.window_l))
        clock.add(inverter("ckb", "CKD", "CKDB"))
        clock.add(nand2("arm", "CLK", "CKDB", "ARMB"))
        clock.add(nand2("keep", "ARMB", "HOLDB", "KEEPB"))

        # share steps
        # Only the third step, while S1 shares A with TOP, needs time of its
        # own; the others only keep the order, so their taps are two plain
        # inverters apart.
        steps.add(nand2("sh0", "SHARE", "RST_N", "SH0B"))
        steps.add(inverter("sh0i", "SH0B", "SH0"))
        previous = "SH0"
        for step in range(1, 5):
            cluster = steps if step < 3 else tail
            if step == 3:
                cluster.add(delay(f"sh{step}d", previous, f"SH{step}", self.window_count,
                                  self.window_l, WINDOW_LOAD, p_l=self.window_l))
            else:
                cluster.add(delay(f"sh{step}d", previous, f"SH{step}", 2, self.step_l))
            previous = f"SH{step}"
        tail.add(delay("sh5d", "SH4", "SH4D", 2, self.step_l))
        tail.add(inverter("sh4i", "SH4", "SH4B"))
        tail.add(inverter("sh4di", "SH4D", "SH4DB"))
        tail.add(inverter("sh3i", "SH3", "SH3B"))

        # Each switch's control is as many gates from its delay tap as the
        # others', so that the steps are set by the delays alone.

        # S1 from the third step to the fourth
        switches.add(nand2("s1a", "SH2", "SH3B", "S1B"))
        switches.add(inverter("s1i", "S1B", "S1X"))
        switches.add(inverter("s1j", "S1X", "S1Y"))
        switches.add(inverter("s1k", "S1Y", "S1_ON"))

        # S2 open from the first step until just after the fifth; SH0 is
        # low in reset, so the window needs no reset term
        switches.add(nand2("s2w", "SH0", "SH4DB", "W2B"))
        switches.add(inverter("s2i", "W2B", "W2"))
        switches.add(nor2("s2n", "KEEPB", "W2", "S2_ON"))

        # S3 closed from the second step to the fifth, in plain mode or reset
        switches.add(nand2("s3w", "SH1", "SH4B", "W3B"))
        switches.add(nand2("s3m", "RST_N", "NS", "MODE"))
        switches.add(inverter("s3mi", "MODE", "MODEB"))
        switches.add(nand2("s3o", "MODEB", "W3B", "O3"))
        switches.add(inverter("s3b", "O3", "O3B"))
        switches.add(nor2("s3n", "KEEPB", "O3B", "S3_ON"))
        return [mode, reset, clock, steps, tail, switches]

    def _boosted(self):
        """Per switch: its driver logic, its CT-well islands and NMOS, and its MIM."""
        found = []
        for name, a, b in SWITCHES:
            booster = self.boosters()[name]
            gate = f"G{name[1]}"
            stages, boosted = booster.stages(f"{name}b", f"{name.upper()}_ON", "VCM", gate)
            stages.add(device(name, "n", a, gate, b, "VSS", self.widths()[name], tech.MOS_L_MIN))
            found.append((booster.nets(f"{name}b")["CT"], stages, boosted, booster.mim(f"{name}b")))
        return found

    def schematic(self) -> Schematic:
        sheet = Schematic([port.name for port in PORTS])
        for cluster in self.clusters():
            sheet.add(cluster.devices)
        for _, stages, _, mim in self._boosted():
            sheet.add(stages.devices + [mim])
        return sheet

    def layout(self) -> Drawing:
        """Each cluster of gates as a PMOS group and an NMOS group, so that its
        nets stay short; each switch as its driver, its CT well and its NMOS.
        Kinds alternate along the row, so no two wells meet."""
        groups = []
        for cluster in self.clusters():
            groups += [Group("p", list(reversed(cluster.p)), "VDD"), Group("n", cluster.n, "VSS")]
        caps = []
        for ct, stages, boosted, mim in self._boosted():
            logic_n = stages.n[:-1]
            groups += [Group("p", list(reversed(stages.p)), "VDD"), Group("n", logic_n, "VSS"),
                       Group("p", boosted, ct), Group("n", stages.n[-1:], "VSS")]
            caps.append(mim)
        return row_layout(self.name, groups, PORTS, caps)
