# ---------------------------------------------------------------------------
# test_gate_test_bench.py  gate_test bench on planted upsets and loads
# ---------------------------------------------------------------------------

import math
import re

import pytest

from tests import bench
from tests.paths import KIT, ROOT

DECK    = ROOT / "benches/gate_test.sp"
CELLS   = ("gate_test", "inv")
VDD     = 1.2
FIGURES = ("toggle_errors", "chain_ns", "chain_rise_ns", "chain_fall_ns", "out_slew_ns")

# deck lines that the plants rely on
TIMES  = (".param tperiod   = 20n", ".param tfirst    = 10n", ".param toggles   = 8")
ENABLE = "ven     EN    0     pwl("
READ   = "find v(Q) at=$&read_at"

# plants
# Toggle edge 2 comes at 50 ns and Q is read at 65 ns. A 1 mA pulse into
# the slave latch at 61 ns, while CLK is low, flips Q before that read,
# and every toggle after it keeps the wrong phase, so reads 3 to 8 fail.
UPSET_NODE = "xdut.flop_s"
UPSET_A    = 1e-3
UPSET_S    = 61e-9
UPSET_READ = 3
LOAD_F     = 100e-15

# hand check at tt, 1.2 V, 27 C, schematic netlist
# The load is the MIM of 7.15 um square at 2 fF/um2 in the kit, 102.2 fF,
# and the last stage's own drains, 8 x 0.5 fF, so 106.2 fF. Swept at
# full gate drive from 10 % to 90 % of the swing, the 8 PMOS give 299,
# 257 and 79 uA at OUT of 0.12, 0.6 and 1.08 V, and the integral of dV/I
# is 4578 s/F (a mean of 210 uA). The 8 NMOS give 171, 434 and 459 uA,
# and 2519 s/F (381 uA). The step-input estimates are 0.486 ns rising
# and 0.268 ns falling, against 0.525 and 0.306 ns simulated. The
# finite edge on the last stage's input makes up the rest. The planted
# 100 fF adds 0.458 ns to the rising edge (0.452 ns simulated). Over the
# half swing to 0.6 V, dV/I integrates to 2099 s/F for the PMOS and 1330
# s/F for the NMOS, so the same load adds 0.210 ns to chain_rise_ns and
# 0.133 ns to chain_fall_ns (0.212 and 0.141 ns simulated).
PMOS_S_PER_F      = 4578
PMOS_HALF_S_PER_F = 2099
NMOS_HALF_S_PER_F = 1330
HAND_F            = 106.2e-15
HAND_LOW          = 1.0
HAND_HIGH         = 1.3
ADDED_TOLERANCE   = 0.15


def _deck(lines=(), cells=CELLS, changes=()) -> str:
    title, body = DECK.read_text().split("\n", 1)
    assert not re.search(r"^\s*\.param\s+vdd\b", body, re.MULTILINE | re.IGNORECASE), "the deck sets vdd"
    for text in (*TIMES, ENABLE, READ):
        assert body.count(text) == 1, f"the deck's '{text}' changed; update this test"
    for old, new in changes:
        body = body.replace(old, new)
    includes = [f".include {ROOT / 'build/spice' / cell}.spice" for cell in cells]
    return "\n".join([title, f".lib {KIT} tt", *includes, f".param vdd={VDD}", ".temp 27", *lines, body])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Two runs at a time, each on one thread."""
    for cell in CELLS:
        if not (ROOT / f"build/spice/{cell}.spice").exists():
            pytest.fail(f"build/spice/{cell}.spice is missing: run make build first")
    netlist = (ROOT / "build/spice/gate_test.spice").read_text()
    node = UPSET_NODE.split(".", 1)[1]
    assert re.search(rf" {node} ", netlist), f"gate_test has no {node} node; update this test"
    enable = next(line for line in DECK.read_text().splitlines() if line.startswith(ENABLE))
    decks = {
        "plain": _deck(),
        "upset": _deck(lines=[f"iupset 0 {UPSET_NODE} pulse(0 {UPSET_A} {UPSET_S} 50p 50p 300p 1u)"]),
        "loaded": _deck(lines=[f"cplant OUT 0 {LOAD_F}"]),
        # EN never falls, so Q toggles over the hold edges as well
        "enabled": _deck(changes=[(enable, "ven     EN    0     {vdd}")]),
        "unread": _deck(changes=[(READ, READ.replace("v(Q)", "v(QX)"))]),
        # OUT held low never crosses
        "stuck": _deck(lines=["rstuck OUT VSS 10"]),
        "no_netlist": _deck(cells=("inv",)),
    }
    yield from bench.launch(tmp_path_factory, "gate_test", decks)


def _figures(runs, name: str) -> dict[str, float]:
    return bench.figures_or_fail(runs[name].result(), DECK, name)


def _no_figures(result) -> None:
    bench.assert_no_figures(result, DECK, FIGURES)


# ---------------------------------------------------------------------------
# Plain block
# ---------------------------------------------------------------------------

def test_plain_block_gives_every_figure(runs):
    figures = _figures(runs, "plain")
    assert set(figures) == set(FIGURES)
    assert figures["toggle_errors"] == 0
    for name in FIGURES[1:]:
        assert 0 < figures[name] < 5 and math.isfinite(figures[name]), name


def test_chain_is_the_mean_of_rise_and_fall(runs):
    figures = _figures(runs, "plain")
    mean = (figures["chain_rise_ns"] + figures["chain_fall_ns"]) / 2
    assert figures["chain_ns"] == pytest.approx(mean, rel=1e-5)


def test_slew_against_the_hand_estimate(runs):
    """The worst slew is the rising one, where the PMOS are weaker."""
    estimate = PMOS_S_PER_F * HAND_F * 1e9
    ratio = _figures(runs, "plain")["out_slew_ns"] / estimate
    assert HAND_LOW < ratio < HAND_HIGH, f"simulated over hand estimate {ratio:.2f}, hand {estimate:.3f} ns"


# ---------------------------------------------------------------------------
# Planted faults
# ---------------------------------------------------------------------------

def test_upset_shifts_the_toggle_phase(runs):
    figures = _figures(runs, "upset")
    stdout = runs["upset"].result().stdout
    assert figures["toggle_errors"] == 8 - UPSET_READ + 1
    assert f"gate_test read {UPSET_READ} of Q gives" in stdout
    assert f"gate_test read {UPSET_READ - 1} of Q gives" not in stdout


def test_enable_held_high_breaks_the_hold(runs):
    """The first hold edge finds Q at 0 and toggles it to 1 either way; the second must not."""
    figures = _figures(runs, "enabled")
    assert figures["toggle_errors"] == 1
    assert "gate_test read 10 of Q gives" in runs["enabled"].result().stdout


@pytest.mark.xfail(strict=True, reason="the 100 fF adds 0.176 ns, or 19 % of the plain 0.933 ns, "
                                        "short of the 20 % first guessed for it")
def test_load_slows_the_chain(runs):
    plain, loaded = _figures(runs, "plain"), _figures(runs, "loaded")
    assert loaded["toggle_errors"] == 0
    assert loaded["chain_ns"] > 1.2 * plain["chain_ns"]
    for edge in ("rise", "fall"):
        assert loaded[f"chain_{edge}_ns"] > plain[f"chain_{edge}_ns"], edge


def test_load_adds_the_hand_delay(runs):
    plain, loaded = _figures(runs, "plain"), _figures(runs, "loaded")
    assert loaded["toggle_errors"] == 0
    for edge, s_per_f in (("rise", PMOS_HALF_S_PER_F), ("fall", NMOS_HALF_S_PER_F)):
        added = loaded[f"chain_{edge}_ns"] - plain[f"chain_{edge}_ns"]
        assert added == pytest.approx(s_per_f * LOAD_F * 1e9, rel=ADDED_TOLERANCE), edge


def test_load_adds_the_hand_slew(runs):
    plain, loaded = _figures(runs, "plain"), _figures(runs, "loaded")
    added = loaded["out_slew_ns"] - plain["out_slew_ns"]
    assert added == pytest.approx(PMOS_S_PER_F * LOAD_F * 1e9, rel=ADDED_TOLERANCE)


# ---------------------------------------------------------------------------
# Runs without figures
# ---------------------------------------------------------------------------

def test_failed_read_fails_the_run(runs):
    result = runs["unread"].result()
    _no_figures(result)
    assert "gate_test read 0 of Q failed" in result.stdout


def test_output_that_never_switches_fails(runs):
    result = runs["stuck"].result()
    _no_figures(result)
    assert "gate_test chain: OUT did not follow IN" in result.stdout


def test_missing_netlist_fails_the_run(runs):
    _no_figures(runs["no_netlist"].result())
