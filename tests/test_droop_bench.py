# ---------------------------------------------------------------------------
# test_droop_bench.py  S2 gate droop and A error on a leaking stand-in
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from tests import bench
from tests.paths import CASES, KIT, ROOT

DECK = ROOT / "benches/droop.sp"
RESIDUE = CASES / "droop_residue.spice"
NO_G2 = CASES / "droop_residue_no_g2.spice"

# stand-in values
VDD        = 1.2
GATE_F     = 1e-12
LEAK_A     = 40e-9
OFFSET_V   = 30e-6
BOOST_V    = VDD / 2 + VDD
EARLY      = 12
LATE       = 48
MIDDLE     = 25

# read times in one period from its start, and the end of the stand-in's charge window
ARMED_S    = 30e-9
LAST_S     = 159e-9
OPEN_S     = 10.1e-9 + 5e-9 * math.log(2)

# limits and targets
LIMIT_MV   = 10.0
LIMIT_UV   = 100.0
PAST_MV    = 10.2
INSIDE_MV  = 9.8
PAST_UV    = 102.0
INSIDE_UV  = 98.0


def _leak(droop_mv: float) -> float:
    """Leak current that takes droop_mv off the gate from 20 ns after a CLK rise to 1 ns before SHARE rises."""
    return droop_mv * 1e-3 * GATE_F / (LAST_S - ARMED_S)


def _vgs_end(leak: float, offset: float) -> float:
    """Gate less A 1 ns before SHARE rises, the leak running from the end of the charge window."""
    return BOOST_V - leak * (LAST_S - OPEN_S) / GATE_F - (VDD / 2 + offset)


def _deck(droop_mv: float, leak_period: int, offset_uv: float, offset_period: int,
          residue: Path = RESIDUE) -> str:
    title, body = DECK.read_text().split("\n", 1)
    assert not re.search(r"^\s*\.param\s+vdd\b", body, re.MULTILINE | re.IGNORECASE), "the deck sets vdd"
    for text in ("vgs[(k - 1) * 200 + 30]", "vgs[(k - 1) * 200 + 159]", "error[(k - 1) * 200 + 159]",
                 ".tran 1n 9.96u", "pulse(0 {vdd} 10n 200p 200p 25n {tclk})", "pulse(0 {vdd} 160n "):
        assert text in body, "the deck's clock or read times changed; update this test"
    assert re.search(r"^\.param\s+tclk\s*=\s*200n\s*$", body, re.MULTILINE), "the deck's period changed"
    values = {"gate_farad": GATE_F, "leak_amp": LEAK_A, "worst_leak_amp": _leak(droop_mv),
              "leak_period": leak_period, "offset_volt": OFFSET_V, "worst_offset_volt": offset_uv * 1e-6,
              "offset_period": offset_period}
    return "\n".join([title, f".lib {KIT} tt", f".param vdd={VDD}", ".temp 27",
                      ".param " + " ".join(f"{name}={value:.8g}" for name, value in values.items()),
                      f".include {residue}", body])


# name: droop of the odd period, its period, A error of the odd period, its period
RUNS = {
    "droop_early": (PAST_MV, EARLY, PAST_UV, LATE),
    "droop_late": (INSIDE_MV, LATE, INSIDE_UV, EARLY),
    "rising": (-PAST_MV, MIDDLE, PAST_UV, MIDDLE),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Two runs at a time, each on one thread."""
    decks = {name: _deck(*plant) for name, plant in RUNS.items()}
    decks["no_g2"] = _deck(*RUNS["droop_early"], residue=NO_G2)
    yield from bench.launch(tmp_path_factory, "droop", decks)


# ---------------------------------------------------------------------------
# Worst period in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["droop_early", "droop_late"])
def test_worst_period_is_picked(runs, name):
    """The odd period's droop I t / C and A error are compared with the plant.

    Its droop is early when its A error is late, and the other way round.
    """
    droop_mv, leak_period, offset_uv, _ = RUNS[name]
    figures = bench.figures(runs[name].result(), DECK)
    assert figures["droop_mv"] == pytest.approx(droop_mv, rel=0.02)
    assert figures["a_error_uv"] == pytest.approx(offset_uv, rel=0.02)
    assert figures["vgs_end_min_v"] == pytest.approx(_vgs_end(_leak(droop_mv), OFFSET_V), abs=1e-4)


def test_rising_gate_counts_as_droop(runs):
    """A charging current in period 25 lifts the gate by 10.2 mV over the read window."""
    figures = bench.figures(runs["rising"].result(), DECK)
    assert figures["droop_mv"] == pytest.approx(PAST_MV, rel=0.02)
    assert figures["vgs_end_min_v"] == pytest.approx(_vgs_end(LEAK_A, OFFSET_V), abs=1e-4)


# ---------------------------------------------------------------------------
# Around the limits
# ---------------------------------------------------------------------------

def test_droop_just_past_the_limit(runs):
    assert bench.figures(runs["droop_early"].result(), DECK)["droop_mv"] > LIMIT_MV


def test_droop_just_inside_the_limit(runs):
    assert bench.figures(runs["droop_late"].result(), DECK)["droop_mv"] < LIMIT_MV


def test_a_error_just_past_the_limit(runs):
    assert bench.figures(runs["droop_early"].result(), DECK)["a_error_uv"] > LIMIT_UV


def test_a_error_just_inside_the_limit(runs):
    assert bench.figures(runs["droop_late"].result(), DECK)["a_error_uv"] < LIMIT_UV


# ---------------------------------------------------------------------------
# Missing or garbled
# ---------------------------------------------------------------------------

def test_missing_gate_node_fails_the_run(runs):
    with pytest.raises(bench.BenchError, match="g2"):
        bench.figures(runs["no_g2"].result(), DECK)


def test_missing_gate_node_prints_no_droop(runs):
    result = runs["no_g2"].result()
    assert result.returncode != 0 or "droop_mv" not in bench.found(result.stdout)
