# ---------------------------------------------------------------------------
# test_gate_leakage.py  gate leakage count against DC runs
# ---------------------------------------------------------------------------

import itertools
from pathlib import Path

import pytest

from matsar.analysis.leakage import count, load_table, read
from tests import bench
from tests.paths import KIT, ROOT

SPICE     = ROOT / "build/spice"
TABLE     = load_table()
MARGIN    = 0.25
FLOOR     = 1e-3        # uA, below which a count of zero agrees
SETTLED   = 0.1         # of VDD, from the rail

# gates and their driven inputs
LOGIC     = {"inv": ("A",), "nand2": ("A", "B"), "nor2": ("A", "B"), "delay": ("A",), "tgate": ("A", "EN")}
FLOPS     = {"dffr": "RN", "dffs": "SN"}
GATES     = (*LOGIC, *FLOPS)

# row instances, their gate and its copies
ROW       = {"g0_inv":   ("inv", 1),   "g1_nand2": ("nand2", 1), "g2_nor2":  ("nor2", 1),
             "g3_tgate": ("tgate", 1), "g4_dffr":  ("dffr", 1),  "g5_dffs":  ("dffs", 1),
             "g6_delay": ("delay", 1), "g7_inv_x4": ("inv", 4)}

# state of largest current, from the per-gate runs
WORST     = {"inv": "1", "nand2": "11", "nor2": "01", "delay": "0", "tgate": "01",
             "dffr": "d1_ck1_flipped", "dffs": "d0_ck0_flipped"}

# known miss
NOR2_MISS = ("nor2 counts 0.012 uA as a stack of two off PMOS, but with A low and B high the top "
             "device is on and the lower one leaks alone with the full supply across it, 0.051 uA "
             "in the DC run, so the count is 0.24 of the run")
DELAY_MISS = ("delay counts every PMOS of its chain of four inverters as off, 0.183 uA, but in a "
              "chain only every other PMOS can be off at once, and the worst held state draws "
              "0.059 uA, so the count is 3.1 times the run")
MISSES = {"nor2": NOR2_MISS, "delay": DELAY_MISS}


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def _netlist(cell: str) -> Path:
    path = SPICE / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make build first")
    return path


def _cell(cell: str):
    return read(_netlist(cell).read_text(), str(_netlist(cell)))


def _instance(name: str, cell: str, pins: dict[str, str]) -> list[str]:
    """Own supply v<name>, the given pins, and a node <name>_<port> on every other port."""
    nodes = {"VDD": f"vdd_{name}", "VSS": "VSS", **pins}
    line = " ".join(nodes.get(port, f"{name}_{port}") for port in _cell(cell).ports)
    return [f"v{name} vdd_{name} 0 {TABLE.vdd}", f"x{name} {line} {cell}"]


def _level(bit: int) -> str:
    return "HIGH" if bit else "LOW"


# ---------------------------------------------------------------------------
# States
# ---------------------------------------------------------------------------

def logic_states(cell: str) -> dict[str, dict[str, str]]:
    """Every input state, named by its bits in input order, ENB the inverse of EN."""
    inputs = LOGIC[cell]
    states = {}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        pins = {pin: _level(bit) for pin, bit in zip(inputs, bits)}
        if cell == "tgate":
            pins["ENB"] = _level(1 - bits[inputs.index("EN")])
        states["".join(map(str, bits))] = pins
    return states


def flop_states() -> dict[str, tuple[int, int, bool]]:
    """D clocked in, CK at the read, and whether D has changed since the edge.

    With the set or reset input inactive these eight are every static state.
    """
    return {f"d{data}_ck{clock}_{'flipped' if flipped else 'held'}": (data, clock, flipped)
            for data, clock, flipped in itertools.product((0, 1), (0, 1), (False, True))}


def flop_levels(data: int, clock: int, flipped: bool) -> dict[str, int]:
    """Logic level of each latch and clock node after D was clocked in."""
    present = 1 - data if flipped else data
    master = data if clock else present
    return {"cki": clock, "ckb": 1 - clock, "m": master, "mf": master, "mb": 1 - master,
            "s": 1 - data, "sb": 1 - data, "Q": data}


def flop_nodes(name: str, cell: str, prefix: str = "") -> dict[str, str]:
    """Deck name of each latch and clock node of a flop in instance x<name>."""
    ports = {port.lower() for port in _cell(cell).ports}
    return {node: f"{name}_{prefix}{node}" if node.lower() in ports else f"x{name}.{prefix}{node}"
            for node in flop_levels(0, 0, False)}


def _flop(name: str, cell: str, state: str, prefix: str = "") -> tuple[list[str], dict[str, str]]:
    """Input levels and nodesets that hold one flop in the named state.

    The latches are bistable, so op is given a nodeset on every latch and
    clock node. A clocked transient gives the same currents, but in the dffs
    with Q high the node inside the NMOS stack of the output NAND creeps up
    through a device near cut-off and takes some 40 ns to come within 1 %.
    """
    data, clock, flipped = flop_states()[state]
    present = 1 - data if flipped else data
    pins = {f"{prefix}D": _level(present), f"{prefix}CK": _level(clock), f"{prefix}{FLOPS[cell]}": "HIGH"}
    levels = flop_levels(data, clock, flipped)
    nodesets = [f"v({where})={TABLE.vdd * levels[node]:g}"
                for node, where in flop_nodes(name, cell, prefix).items()]
    return [".nodeset " + " ".join(nodesets)], pins


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def _deck(title: str, cells, body: list[str], supplies: list[str], probes: dict[str, str]) -> str:
    lines = [title, f".lib {KIT} {TABLE.corner}", f".temp {TABLE.temperature:g}",
             *(f".include {_netlist(cell)}" for cell in cells),
             "vss VSS 0 0", "vlow LOW 0 0", f"vhigh HIGH 0 {TABLE.vdd}",
             *body,
             ".control", "set num_threads = 1", "op"]
    for name in supplies:
        lines += [f"let ua_{name} = -i(v{name}) * 1e6", f"print ua_{name}"]
    # ngspice prints vector names in lower case
    for name, node in probes.items():
        lines += [f"let volt_{name.lower()} = v({node})", f"print volt_{name.lower()}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _states(cells) -> tuple[list[str], list[str], dict[str, str]]:
    """One instance of each gate per state."""
    body, supplies, probes = [], [], {}
    for cell in cells:
        if cell in LOGIC:
            for state, pins in logic_states(cell).items():
                supplies.append(f"{cell}_{state}")
                body += _instance(supplies[-1], cell, pins)
            continue
        for state in flop_states():
            name = f"{cell}_{state}"
            supplies.append(name)
            nodesets, pins = _flop(name, cell, state)
            body += nodesets + _instance(name, cell, pins)
            probes.update({f"{name}_{node}": where for node, where in flop_nodes(name, cell).items()})
    return body, supplies, probes


def _row() -> tuple[list[str], list[str], dict[str, str]]:
    """The row with every gate held in its state of largest current."""
    body, pins, probes = [], {}, {}
    for prefix, (cell, _) in ROW.items():
        if cell in FLOPS:
            nodesets, flop_pins = _flop("row", cell, WORST[cell], f"{prefix}_")
            body += nodesets
            pins.update(flop_pins)
            probes.update({f"row_{prefix}_{node}": where
                           for node, where in flop_nodes("row", cell, f"{prefix}_").items()})
        else:
            pins.update({f"{prefix}_{pin}": node for pin, node in logic_states(cell)[WORST[cell]].items()})
    return body + _instance("row", "gate_row", pins), ["row"], probes


def all_decks() -> dict[str, str]:
    """Two decks of about 270 devices each.

    The flops are split between the runs because expanding the kit's
    subcircuits costs some 6 ms a device, on top of the 5 s taken to read
    the kit.
    """
    logic_body, logic_supplies, logic_probes = _states((*LOGIC, "dffr"))
    flop_body, flop_supplies, flop_probes = _states(("dffs",))
    row_body, row_supplies, row_probes = _row()
    return {
        "logic_dffr": _deck("gate leakage, logic gates and dffr in every state", (*LOGIC, "dffr"),
                            logic_body, logic_supplies, logic_probes),
        "dffs_row":   _deck("gate leakage, dffs in every state and the gate row at its worst",
                            ("dffs", "gate_row"), flop_body + row_body, flop_supplies + row_supplies,
                            {**flop_probes, **row_probes}),
    }


@pytest.fixture(scope="module")
def decks(tmp_path_factory) -> dict[str, Path]:
    folder = tmp_path_factory.mktemp("gate_leakage_decks")
    paths = {}
    for name, text in all_decks().items():
        paths[name] = folder / f"{name}.sp"
        paths[name].write_text(text)
    return paths


@pytest.fixture(scope="module")
def runs(tmp_path_factory, decks):
    """Both decks at once, each on one thread."""
    yield from bench.launch(tmp_path_factory, "gate_leakage",
                            {name: path.read_text() for name, path in decks.items()})


@pytest.fixture(scope="module")
def figures(runs, decks) -> dict[str, float]:
    found = {}
    for name, future in runs.items():
        found.update(bench.figures(future.result(), decks[name]))
    return found


def _state_currents(figures: dict[str, float], cell: str) -> dict[str, float]:
    states = logic_states(cell) if cell in LOGIC else flop_states()
    return {state: figures[f"ua_{cell}_{state}"] for state in states}


def _largest(figures: dict[str, float], cell: str) -> float:
    return max(_state_currents(figures, cell).values())


def _counted(cell: str) -> float:
    return count(_netlist(cell).read_text(), source=str(_netlist(cell))).total


# ---------------------------------------------------------------------------
# Setup
# ---------------------------------------------------------------------------

def test_row_holds_the_listed_gates():
    row = _cell("gate_row")
    expected = {"VDD", "VSS"}
    devices = 0
    for prefix, (cell, copies) in ROW.items():
        gate = _cell(cell)
        expected |= {f"{prefix}_{port}" for port in gate.ports if port not in ("VDD", "VSS")}
        devices += copies * len(gate.devices)
    assert set(row.ports) == expected
    assert len(row.devices) == devices


def test_flops_settle_in_the_intended_state(figures):
    for cell in FLOPS:
        for state, levels in flop_states().items():
            for node, level in flop_levels(*levels).items():
                volts = figures[f"volt_{cell}_{state}_{node}".lower()]
                assert volts == pytest.approx(TABLE.vdd * level, abs=SETTLED * TABLE.vdd), (cell, state, node)
    for prefix, (cell, _) in ROW.items():
        if cell in FLOPS:
            for node, level in flop_levels(*flop_states()[WORST[cell]]).items():
                volts = figures[f"volt_row_{prefix}_{node}".lower()]
                assert volts == pytest.approx(TABLE.vdd * level, abs=SETTLED * TABLE.vdd), (prefix, node)


def test_row_state_is_each_gates_largest(figures):
    for cell in GATES:
        currents = _state_currents(figures, cell)
        assert currents[WORST[cell]] == pytest.approx(max(currents.values()), rel=0.01, abs=FLOOR), cell


# ---------------------------------------------------------------------------
# Count against the runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [
    pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=MISSES[cell])) if cell in MISSES else cell
    for cell in GATES])
def test_gate_count_against_its_largest_state(figures, cell):
    """The count takes every PMOS that can be off as off, so it is set against the worst state."""
    assert _counted(cell) == pytest.approx(_largest(figures, cell), rel=MARGIN, abs=FLOOR)


def test_row_run_adds_up_to_its_gates(figures):
    gates = sum(copies * _largest(figures, cell) for cell, copies in ROW.values())
    assert figures["ua_row"] == pytest.approx(gates, rel=0.01)


def test_row_count_within_25_percent_of_the_row_run(figures):
    """Every gate has its own inputs in the row, so the worst state of each is reached at once."""
    assert _counted("gate_row") == pytest.approx(figures["ua_row"], rel=MARGIN)
