# ---------------------------------------------------------------------------
# residue.py  S1 to S3 with their boosted gates and the share sequencer
# ---------------------------------------------------------------------------

from __future__ import annotations

from pydantic import Field

from matsar import tech
from matsar.blocks.switches import _cap, device
from matsar.cell import Cell, Drawing, Port, Schematic
from matsar.primitives.bootstrap import Bootstrap, gate_cap
from matsar.primitives.gates import DelayCell, FlipFlop, Inverter, Nand2, Nor2
from matsar.primitives.guard_ring import Group
from matsar.primitives.placer import Instance, devices
from matsar.primitives.stack import stack

PORTS = [Port("CLK", "INPUT"), Port("RST_N", "INPUT"), Port("NS_EN", "INPUT"), Port("SHARE", "INPUT"),
         Port("TOP", "INOUT"), Port("A", "INOUT"), Port("B", "INOUT"), Port("VCM", "INPUT"),
         Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

ROW_PORTS    = ["CLK", "RST_N", "NS_EN", "SHARE", "VDD", "VSS"]
DEVICE_PORTS = ["TOP", "A", "B", "VCM"]

# switch, terminals
SWITCHES = (("s1", "A", "TOP"), ("s2", "A", "VCM"), ("s3", "B", "VCM"))

# boost capacitor against the switch and the driver's own gates; S2's is
# larger, so that the charge its gate takes in the short re-arm leaves its
# top plate within a junction's forward bias of VDD
CAP_RATIO = 11.0
S2_RATIO  = 16.0


class Residue(Cell):
    """Residue network switches, each boosted from VCM, and their sequencer.

    With the latched NS_EN high, SHARE rising starts five steps: S2 opens,
    S1 and S3 close, S1 opens, S3 opens, and S2 closes. The steps that only
    keep an order are a few gates apart, and S1's step is a delay cell. With
    NS_EN low, S1 stays open and S2 closed, and S3 clears C_R until SHARE
    falls. S3 closes only in the share and while RST_N is low, so B floats
    in both modes through the conversion. Every CLK rise opens S2 and S3
    for one charge window to top up their boost capacitors, and RST_N
    falling holds both open for one window before they close.
    """

    cell_name = "residue"

    s1_w:      float = Field(default=10.0, ge=1.0, le=32.0)
    s2_w:      float = Field(default=2.0, ge=tech.MOS_W_MIN, le=16.0)
    s3_w:      float = Field(default=10.0, ge=tech.MOS_W_MIN, le=16.0)
    window_ns: float = Field(default=4.0, ge=1.2, le=12.0)    # S1 closed, nominal at tt
    charge_ns: float = Field(default=4.0, ge=1.2, le=12.0)    # charge window after CLK rises
    tail:      int   = Field(default=4, ge=2, le=8, multiple_of=2)   # inverters from S1 opening to S2 closing

    def supplies(self) -> tuple[str, ...]:
        return ("VDD",) + tuple(booster.nets(f"{name}b")["CT"] for name, booster in self.boosters().items())

    def port_list(self) -> list[Port]:
        return list(PORTS)

    def widths(self) -> dict[str, float]:
        return {"s1": self.s1_w, "s2": self.s2_w, "s3": self.s3_w}

    def boosters(self) -> dict[str, Bootstrap]:
        """Drivers with each capacitor eleven times the gates on its net.

        S2 is opened twice per period for a few ns each, so its capacitor
        is recharged through a wider PMOS than those of S1 and S3, which
        stay open for most of the period.
        """
        found = {}
        for name, width in self.widths().items():
            sizes = dict(charge_w=4.0 if name == "s2" else 1.0, gate_w=4.0, input_w=2.0, hold_w=1.0,
                         pull_w=2.0 if name == "s2" else 1.0, cascode_w=4.0, release_w=3.0,
                         order_drive=2, release_drive=4)
            load = gate_cap(width, tech.MOS_L_MIN)
            own = Bootstrap(**sizes).own_gate_cap()
            side = _cap(load + own, S2_RATIO if name == "s2" else CAP_RATIO)
            found[name] = Bootstrap(cap_w=side, cap_l=side, **sizes)
            found[name].check_load(load, self.cell_name)
        return found

    def rows(self) -> list[list[Instance]]:
        """Gate rows from the devices up: each switch's steps end in its driver's gates."""
        boosters = self.boosters()
        tail = []
        previous = "SH3"
        for index in range(self.tail):
            net = "SH4" if index == self.tail - 1 else f"SHT{index}"
            tail.append(Instance.of(f"sh4{index}", Inverter(), A=previous, Y=net))
            previous = net

        # S2 open from SHARE until the last step, in noise-shaped mode; in
        # plain mode it stays closed, so that S3 clears C_R
        first = [Instance.of("shb", Nand2(), A="SHARE", B="RST_N", Y="SHB"),
                 Instance.of("sh0", Inverter(), A="SHB", Y="SH0"),
                 *tail,
                 Instance.of("shn", Nand2(), A="SHARE", B="NS", Y="SHNB"),
                 Instance.of("w2", Nor2(), A="SHNB", B="SH4", Y="W2"),
                 Instance.of("s2", Nor2(drive=2), A="W2", B="KEEPB", Y="S2_ON"),
                 *boosters["s2"].gates("s2b", "S2_ON")]

        # S1 closed from SH0 to SH3, in noise-shaped mode
        second = [Instance.of("sh3d", DelayCell(delay=self.window_ns), A="SH0", Y="SH3"),
                  Instance.of("s1m", Nand2(), A="SH0", B="NS", Y="S1B"),
                  Instance.of("s1", Nor2(drive=2), A="S1B", B="SH3", Y="S1_ON"),
                  *boosters["s1"].gates("s1b", "S1_ON")]

        # S3 closed from SHARE until after S1 opens; in plain mode until SHARE
        # falls, since S2 holds A and the whole share clears C_R; in reset
        # after its hold-off
        third = [Instance.of("rsa", Inverter(), A="RST_N", Y="RSTA"),
                 Instance.of("rsd", DelayCell(delay=self.charge_ns), A="RSTA", Y="RSTD"),
                 Instance.of("rsb", Inverter(), A="RSTD", Y="RSTDB"),
                 Instance.of("hold", Nand2(), A="RSTA", B="RSTDB", Y="HOLDB"),
                 Instance.of("nsb", Inverter(), A="NS", Y="NSB"),
                 Instance.of("pb", Nand2(), A="NSB", B="SH0", Y="PB"),
                 Instance.of("rq", Nand2(), A="RST_N", B="PB", Y="RQ"),
                 Instance.of("w3", Nor2(), A="SHB", B="SH3", Y="W3"),
                 Instance.of("r3", Nor2(), A="W3", B="RQ", Y="X3"),
                 Instance.of("s3", Nor2(drive=2), A="X3", B="KEEPB", Y="S3_ON"),
                 *boosters["s3"].gates("s3b", "S3_ON")]

        # mode latch and the charge window after each CLK rise. S2 is
        # re-armed in the window in both modes, because a share alone does
        # not recharge its capacitor before the next turn-off, which then
        # forward biases the top plate's well. CLK reaches the delay cell through two inverters, because a port's
        # sharp edge kicks the first slow stage's output 0.35 V above VDD.
        fourth = [Instance.of("ns", FlipFlop(), D="NS_EN", CK="CLK", RN="RST_N", Q="NS"),
                  Instance.of("cka", Inverter(), A="CLK", Y="CLKB"),
                  Instance.of("ckc", Inverter(), A="CLKB", Y="CLKI"),
                  Instance.of("ckd", DelayCell(delay=self.charge_ns), A="CLKI", Y="CKD"),
                  Instance.of("ckb", Inverter(), A="CKD", Y="CKDB"),
                  Instance.of("arm", Nand2(), A="CLK", B="CKDB", Y="ARMB"),
                  Instance.of("keep", Nand2(drive=2), A="ARMB", B="HOLDB", Y="KEEPB")]
        return [first, second, third, fourth]

    def instances(self) -> list[Instance]:
        return [instance for row in self.rows() for instance in row]

    def _boosted(self):
        """Per switch: its devices with the switch NMOS, its CT-well islands, its MIM and its nets."""
        found = []
        for name, a, b in SWITCHES:
            booster = self.boosters()[name]
            gate = f"G{name[1]}"
            stages, boosted = booster.stages(f"{name}b", "VCM", gate)
            stages.add(device(name, "n", a, gate, b, "VSS", self.widths()[name], tech.MOS_L_MIN))
            found.append((booster.nets(f"{name}b"), stages, boosted, booster.mim(f"{name}b")))
        return found

    def schematic(self) -> Schematic:
        sheet = Schematic([port.name for port in PORTS])
        sheet.add(devices(self.instances()))
        for _, stages, _, mim in self._boosted():
            sheet.add(stages.devices + [mim])
        return sheet

    def layout(self) -> Drawing:
        """Gate rows over one row of rings: the release PMOS, then per switch its NMOS and its CT well."""
        boosted = self._boosted()
        groups = [Group("p", [island for _, stages, _, _ in boosted for island in stages.p], "VDD")]
        joins, caps = [], []
        for nets, stages, well, mim in boosted:
            groups += [Group("n", stages.n, "VSS"), Group("p", well, nets["CT"])]
            joins += [nets["PON"], nets["PONB"], nets["GD"]]
            caps.append(mim)
        return stack(self.name, self.instances(), ROW_PORTS, groups, DEVICE_PORTS, joins, caps,
                     rows=[len(row) for row in self.rows()], order_up=["VSS", "VDD"])
