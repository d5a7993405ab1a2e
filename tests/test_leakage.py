# ---------------------------------------------------------------------------
# test_leakage.py  PMOS off-current count, its table and a DC run
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from matsar.analysis.leakage import (TABLE, LeakageError, cell_leakage, count, load_table, measure,
                                     parse_log)
from tests.paths import CASES, COMPARATOR, KIT, ROOT

ROUND = load_table(CASES / "leakage_table.toml")
CHAIN_SUPPLIES = ("VDD1", "VDD2", "VDD3", "VDD4", "VDD5")
VDD = 1.32


def _case(name: str) -> str:
    return (CASES / name).read_text()


def _command(*arguments):
    return subprocess.run([sys.executable, "-m", "matsar.analysis.leakage", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def _figures(output: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def _ngspice(folder: Path, name: str, text: str) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"^\s*(error|fatal)\b", done.stdout + done.stderr, re.MULTILINE | re.IGNORECASE)
    return done.stdout


# ---------------------------------------------------------------------------
# Counting rules
# ---------------------------------------------------------------------------

def test_each_rule_on_round_figures():
    """Round table figures give each path in uA.

    Xsingle 0.3 x 1, Xrefp 0.03 x 2 against VREFP and Xcross 0.006 x 1
    between VREFP and VDD. The stack reads 0.06 x 1 with a MIM on its middle
    node. Xhalf_b is held on by VSS, so Xhalf_t is a single 0.25 x 2. A gate
    on the middle node of Xgated leaves Xgated_b a single 0.3 x 1. The three
    in series are a stack at L 0.5 and the widest, 4 um, 0.005 x 4. The
    dummy, the devices gated by VSS or 0, Xinner, the loop back to VDD and
    the NMOS are not counted.
    """
    leakage = count(_case("leakage_rules.spice"), table=ROUND)
    assert leakage.cell == "leakage_rules"
    expected = {
        "Xsingle":                   0.3,
        "Xrefp":                     0.06,
        "Xcross":                    0.006,
        "Xstack_b+Xstack_t":         0.06,
        "Xhalf_t":                   0.5,
        "Xgated_b":                  0.3,
        "Xthree_c+Xthree_b+Xthree_a": 0.02,
    }
    assert leakage.by_device == pytest.approx(expected, rel=1e-12)
    assert leakage.total == pytest.approx(1.246, rel=1e-12)


def test_sizes_on_and_past_the_entries():
    """L 0.499 takes the 0.35 um row and L 0.501 the 0.5 um row.

    W 1.5 at L 0.35 lies between 0.3 (1 um) and 0.25 (2 um) and takes the
    narrower entry, W 0.7 at L 0.5 between 0.05 (0.42 um) and 0.06 (1 um)
    takes the wider one, so the larger neighbour wins in both orders.
    """
    leakage = count(_case("leakage_lengths.spice"), table=ROUND)
    assert leakage.by_device == pytest.approx({
        "Xat":      0.06,
        "Xbelow":   0.3,
        "Xpast":    0.06,
        "Xlongest": 0.0012,
        "Xfalling": 0.3 * 1.5,
        "Xrising":  0.06 * 0.7,
        "Xwidest":  0.002 * 4,
    }, rel=1e-12)


@pytest.mark.parametrize("grid, length, width", [
    ("single", 0.349,  1.0),
    ("single", 2.001,  1.0),
    ("single", 1.0,    0.419),
    ("single", 1.0,    4.001),
    ("stack",  1.001,  1.0),
])
def test_size_just_outside_the_table_fails(grid, length, width):
    with pytest.raises(LeakageError, match="outside the"):
        getattr(ROUND, grid).per_um(length, width)


def test_size_on_the_table_edges_is_read():
    assert ROUND.single.per_um(0.35, 0.42) == 0.6
    assert ROUND.single.per_um(2.0, 4.0) == 0.0005
    assert ROUND.stack.per_um(1.0, 4.0) == 0.0006


def test_unequal_stack_in_both_orders():
    """1 um at the supply or 4 um at the supply read the same: 0.04 x 4 = 0.16."""
    leakage = count(_case("leakage_unequal_stack.spice"), ("VDDA", "VDDB"), table=ROUND)
    assert leakage.by_device == pytest.approx({"Xa_b+Xa_t": 0.16, "Xb_b+Xb_t": 0.16}, rel=1e-12)


def test_line_order_leaves_the_count():
    lines = _case("leakage_unequal_stack.spice").splitlines()
    devices = [line for line in lines if line.startswith("X")]
    others = [line for line in lines if not line.startswith("X")]
    reversed_text = "\n".join(others[:2] + devices[::-1] + others[2:]) + "\n"
    forward = count("\n".join(lines), ("VDDA", "VDDB"), table=ROUND)
    backward = count(reversed_text, ("VDDA", "VDDB"), table=ROUND)
    assert {frozenset(key.split("+")): value for key, value in backward.by_device.items()} == \
           {frozenset(key.split("+")): value for key, value in forward.by_device.items()}
    assert backward.total == forward.total


def test_cell_without_pmos_counts_zero():
    assert cell_leakage(_case("leakage_rules.spice").replace("pfet", "nfet"), table=ROUND) == 0.0


def test_supplies_that_reach_no_pmos_fail():
    with pytest.raises(LeakageError, match="touches the supplies VDD, VREFP"):
        count(_case("leakage_chain.spice"), table=ROUND)


def test_supply_named_as_ground_fails():
    with pytest.raises(LeakageError, match="cannot be a supply and a ground"):
        count(_case("leakage_rules.spice"), ("VDD", "VSS"), table=ROUND)


@pytest.mark.parametrize("case, says", [
    ("leakage_garbled.spice",        "leakage_garbled.spice:4: instance Xp2 of model sky130_fd_pr__pf"),
    ("leakage_unknown_model.spice",  "model sky130_fd_pr__pfet_01v8 is not understood"),
    ("leakage_multiplier.spice",     "carries m="),
    ("leakage_no_width.spice",       "gives no w="),
    ("leakage_bad_number.spice",     "no readable w (1.2.6)"),
    ("leakage_short_length.spice",   "L 0.3 um is outside the single table"),
    ("leakage_no_subckt.spice",      "line outside a subcircuit"),
])
def test_bad_netlist_fails(case, says):
    with pytest.raises(LeakageError) as error:
        count(_case(case), table=ROUND, source=case)
    assert says in str(error.value)


def test_empty_text_fails():
    with pytest.raises(LeakageError, match="no .subckt line"):
        count("* nothing here\n", table=ROUND)


def test_table_that_rises_with_length_fails(tmp_path):
    """The shorter-length rule would undercount, so such a table is refused."""
    text = (CASES / "leakage_table.toml").read_text()
    rising = text.replace("[0.005, 0.006,  0.003,  0.002 ]", "[0.005, 0.006,  0.04,   0.002 ]")
    assert rising != text
    path = tmp_path / "rising.toml"
    path.write_text(rising)
    with pytest.raises(LeakageError, match="W 2 um rises with length"):
        load_table(path)


def test_comparator_devices_counted_once():
    """Every PMOS of the comparator enters at most one path and no dummy is counted."""
    if not COMPARATOR.exists():
        pytest.fail(f"{COMPARATOR} is missing: run make build first")
    leakage = count(COMPARATOR.read_text())
    names = [name for entry in leakage.entries for name in entry.devices]
    assert leakage.total > 0
    assert len(names) == len(set(names))
    assert not [name for name in names if name.endswith(("_dl", "_dr"))]
    assert any(len(entry.devices) == 2 for entry in leakage.entries)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def test_committed_table_holds_the_measured_sizes():
    table = load_table()
    assert (table.corner, table.temperature, table.vdd) == ("ff", 85.0, VDD)
    assert table.single.lengths == (0.35, 0.5, 1.0, 2.0)
    assert table.stack.lengths[:3] == (0.35, 0.5, 1.0)
    assert 2.0 in table.single.widths
    for single, stack in zip(table.single.values, table.stack.values):
        assert all(low < high for low, high in zip(stack, single))


def test_measurement_reproduces_the_committed_table(tmp_path):
    """The sweep deck, run again, gives the committed figures to their four decimals."""
    out = tmp_path / "leakage.toml"
    fresh = measure(tmp_path / "run", out)
    committed = load_table()
    assert out.read_text().splitlines()[0].startswith(
        "# Written by python -m matsar.analysis.leakage --measure from benches/leakage_per_um.sp")
    for kind in ("single", "stack"):
        new, old = getattr(fresh, kind), getattr(committed, kind)
        assert (new.lengths, new.widths) == (old.lengths, old.widths)
        for new_row, old_row in zip(new.values, old.values):
            assert new_row == pytest.approx(old_row, rel=2e-4)


def test_measurement_with_a_missing_kit_fails(tmp_path):
    with pytest.raises(LeakageError, match="no such model library"):
        measure(tmp_path, tmp_path / "leakage.toml",
                library=tmp_path / "nokit/libs.tech/combined/sky130.lib.spice")
    assert not (tmp_path / "leakage.toml").exists()


@pytest.mark.parametrize("log, says", [
    ("leakage 2 0.5 1e-3 5e-4\nleakage 2 0.55\nleakage done\n",   "no figures"),
    ("leakage 2 0.5 1e-3 5e-4\nFatal: Pclm = -0.007 is not positive.\nleakage done\n", "ngspice reported"),
    ("leakage 2 0.5 1e-3 5e-4\nleakage 2 0.6 1e-3 5e-4\n",         "did not finish"),
    ("leakage 1 0.5 1e-3 5e-4\nleakage 1 0.6 1e-3 5e-4\nleakage 2 0.5 1e-3 5e-4\nleakage done\n",
     "no row for L 2 um, W 0.6 um"),
    ("leakage 2 0.5 1e-3 5e-4\nleakage 2 0.5 1e-3 5e-4\nleakage done\n", "measured twice"),
    ("leakage 2 0.5 1e-3 -5e-4\nleakage done\n",                   "no positive current"),
], ids=["failed-op", "fatal", "unfinished", "missing-row", "repeated", "negative"])
def test_bad_sweep_log_fails(log, says):
    with pytest.raises(LeakageError, match=says):
        parse_log(log, "sweep.log")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command_prints_cell_and_total():
    arguments = [str(CASES / "leakage_chain.spice"), str(CASES / "leakage_unequal_stack.spice")]
    for supply in (*CHAIN_SUPPLIES, "VDDA", "VDDB"):
        arguments += ["--supply", supply]
    result = _command(*arguments)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    chain = count(_case("leakage_chain.spice"), CHAIN_SUPPLIES).total
    unequal = count(_case("leakage_unequal_stack.spice"), ("VDDA", "VDDB")).total
    assert set(figures) == {"leakage_chain_ua", "leakage_unequal_stack_ua", "total_ua"}
    assert figures["leakage_chain_ua"] == pytest.approx(chain, rel=1e-5)
    assert figures["total_ua"] == pytest.approx(chain + unequal, rel=1e-5)


@pytest.mark.parametrize("netlist, says", [
    ("missing.spice",           "missing.spice: cannot read"),
    ("leakage_garbled.spice",   "leakage_garbled.spice:4"),
    ("leakage_chain.spice",     "touches the supplies"),
])
def test_command_on_bad_input_fails(tmp_path, netlist, says):
    path = CASES / netlist if (CASES / netlist).exists() else tmp_path / netlist
    result = _command(str(CASES / "leakage_rules.spice"), str(path))
    assert result.returncode != 0
    assert says in result.stderr
    assert _figures(result.stdout) == {}


def test_command_without_netlist_fails():
    result = _command()
    assert result.returncode != 0
    assert "no netlist given" in result.stderr


# ---------------------------------------------------------------------------
# DC run
# ---------------------------------------------------------------------------

def _dc_deck() -> str:
    supplies = (*CHAIN_SUPPLIES, "VDDA", "VDDB")
    lines = ["leakage chain and unequal stacks at ff, 85 C, two input states",
             f".lib {KIT} ff",
             ".temp 85",
             f".include {CASES / 'leakage_chain.spice'}",
             f".include {CASES / 'leakage_unequal_stack.spice'}",
             *(f"v{supply.lower()} {supply} 0 {VDD}" for supply in supplies),
             "vss VSS 0 0",
             "vin IN 0 0",
             f"vhigh HIGH 0 {VDD}",
             "xchain IN OUT VDD1 VDD2 VDD3 VDD4 VDD5 VSS leakage_chain",
             "xunequal HIGH OUTA OUTB VDDA VDDB VSS leakage_unequal_stack",
             ".control",
             "set num_threads = 1"]
    for state, level in (("low", 0), ("high", VDD)):
        lines += [f"alter vin dc = {level}", "op"]
        for supply in supplies:
            lines.append(f"let {state}_{supply.lower()} = -i(v{supply.lower()}) * 1e6")
            lines.append(f"print {state}_{supply.lower()}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def dc_run(tmp_path_factory) -> dict[str, float]:
    output = _ngspice(tmp_path_factory.mktemp("leakage"), "chain", _dc_deck())
    return {name: float(value) for name, value in
            re.findall(r"^((?:low|high)_vdd\w+)\s*=\s*(\S+)", output, re.MULTILINE)}


def test_count_matches_dc_run_of_the_chain(dc_run):
    """The sum of both input states against the count, stage by stage and in all.

    Every PMOS of the chain is off in exactly one of the two states and on
    in the other, where its stage draws only NMOS leakage, so the two
    readings of each supply add up to the counted path. Each stage has its
    own supply because the L 0.35 um device carries most of the total and
    would hide a factor of two in the longer ones.
    """
    leakage = count(_case("leakage_chain.spice"), CHAIN_SUPPLIES)
    stage_of = {"Xp1": "vdd1", "Xp2": "vdd2", "Xp3": "vdd3", "Xp4": "vdd4", "Xp5_b+Xp5_t": "vdd5"}
    assert set(leakage.by_device) == set(stage_of)

    measured_total = 0.0
    for device, supply in stage_of.items():
        measured = dc_run[f"low_{supply}"] + dc_run[f"high_{supply}"]
        measured_total += measured
        assert leakage.by_device[device] == pytest.approx(measured, rel=0.25), device
    assert leakage.total == pytest.approx(measured_total, rel=0.25)


def test_unequal_stack_count_is_not_below_dc_run(dc_run):
    """The equal stack at the wider width bounds the DC current either way round.

    The equal stack at the narrower width alone falls below the run, which
    is why it is not used.
    """
    leakage = count(_case("leakage_unequal_stack.spice"), ("VDDA", "VDDB"))
    narrow = load_table(TABLE).stack.per_um(0.35, 1.0) * 1.0
    for device, supply in (("Xa_b+Xa_t", "vdda"), ("Xb_b+Xb_t", "vddb")):
        measured = dc_run[f"high_{supply}"]
        assert leakage.by_device[device] >= measured
        assert narrow < measured
