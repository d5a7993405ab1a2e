# ---------------------------------------------------------------------------
# test_dff_bench.py  flip-flop bench on planted upsets, loads and delays
# ---------------------------------------------------------------------------

import math
import re

import pytest

from tests import bench
from tests.paths import KIT, ROOT

DECK = ROOT / "benches/dff.sp"
CELLS = ("dffr", "dffs", "inv")
FIGURES = ("dff_errors", "clk_q_ns", "clear_q_ns", "set_q_ns", "setup_ns", "hold_ns")
TIMINGS = FIGURES[1:]

# deck lines that the plants rely on
DUT = ("xdffr   D     CK", "xdffs   D     CK")
TIMES = (".param tedge_a    = 2n", ".param tperiod    = 10n", ".param tfirst     = {tedge_a + 3 * tperiod}")
DFFR_READ = "find v(QR) at=$&read_at"

# plants
VDD      = 1.2
UPSET_A  = 1e-3
UPSET_S  = 67.5e-9
LOAD_F   = 20e-15
DELAY_NS = 0.2
LATE_NS  = 4.0


def _deck(lines=(), cells=CELLS, changes=()) -> str:
    title, body = DECK.read_text().split("\n", 1)
    assert not re.search(r"^\s*\.param\s+vdd\b", body, re.MULTILINE | re.IGNORECASE), "the deck sets vdd"
    for text in (*DUT, *TIMES, DFFR_READ):
        assert body.count(text) == 1, f"the deck's '{text}' changed; update this test"
    for old, new in changes:
        body = body.replace(old, new)
    includes = [f".include {ROOT / 'build/spice' / cell}.spice" for cell in cells]
    return "\n".join([title, f".lib {KIT} tt", *includes, f".param vdd={VDD}", ".temp 27", *lines, body])


def _delayed(delay_ns: float) -> dict:
    """D reaches both cells delay_ns late, through a lossless line.

    The line is matched at both ends and an E source doubles its halved
    output, because a line driven straight from the ideal D source stops
    the run with a time step too small.
    """
    return {"lines": ["rplants D DS 50", f"tplant DS 0 DT 0 z0=50 td={delay_ns}n", "rplantt DT 0 50",
                      "eplant DL 0 DT 0 2"],
            "changes": [(line, line.replace(" D  ", " DL ")) for line in DUT]}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Two runs at a time, each on one thread."""
    for cell in CELLS:
        if not (ROOT / f"build/spice/{cell}.spice").exists():
            pytest.fail(f"build/spice/{cell}.spice is missing: run make build first")
    decks = {
        "plain": _deck(),
        # Pattern edge 3 captures 0 at 62 ns. A 1 mA pulse into QR while CK is
        # low flips the slave latch before the read at 69.5 ns, and edge 4
        # captures 0 again. The delayed D shares the run, since the searches
        # end at 30 ns, before the pulse.
        "planted": _deck(lines=[f"iupset 0 QR pulse(0 {UPSET_A} {UPSET_S} 50p 50p 300p 1u)",
                                *_delayed(DELAY_NS)["lines"]],
                         changes=_delayed(DELAY_NS)["changes"]),
        "loaded": _deck(lines=[f"cloadr QR 0 {LOAD_F}", f"cloads QS 0 {LOAD_F}"]),
        "late": _deck(**_delayed(LATE_NS)),
        "unread": _deck(changes=[(DFFR_READ, DFFR_READ.replace("v(QR)", "v(QX)"))]),
        "no_dffs": _deck(cells=("dffr", "inv")),
    }
    yield from bench.launch(tmp_path_factory, "dff", decks)


def _figures(runs, name: str) -> dict[str, float]:
    return bench.figures_or_fail(runs[name].result(), DECK, name)


def _no_figures(result) -> None:
    bench.assert_no_figures(result, DECK, FIGURES)


# ---------------------------------------------------------------------------
# Plain cells
# ---------------------------------------------------------------------------

def test_plain_cells_give_every_figure(runs):
    figures = _figures(runs, "plain")
    assert set(figures) == set(FIGURES)
    assert figures["dff_errors"] == 0
    for name in TIMINGS:
        assert 0 < figures[name] < 10 and math.isfinite(figures[name]), name


def test_setup_and_hold_window_is_open(runs):
    figures = _figures(runs, "plain")
    assert figures["setup_ns"] + figures["hold_ns"] > 0


# ---------------------------------------------------------------------------
# Planted faults
# ---------------------------------------------------------------------------

def test_upset_gives_one_error(runs):
    figures = _figures(runs, "planted")
    assert figures["dff_errors"] == 1
    assert "dffr after pattern edge 3 reads" in runs["planted"].result().stdout


def test_delayed_data_moves_setup_and_hold(runs):
    """A data delay adds to the setup time and takes from the hold time, within
    two bisection steps (5 ns / 1024 for setup, 3 ns / 1024 for hold)."""
    plain, planted = _figures(runs, "plain"), _figures(runs, "planted")
    assert planted["setup_ns"] - plain["setup_ns"] == pytest.approx(DELAY_NS, abs=0.012)
    assert planted["hold_ns"] - plain["hold_ns"] == pytest.approx(-DELAY_NS, abs=0.008)
    assert planted["clk_q_ns"] == pytest.approx(plain["clk_q_ns"], abs=0.005)


def test_load_slows_clock_to_q(runs):
    plain, loaded = _figures(runs, "plain"), _figures(runs, "loaded")
    assert loaded["dff_errors"] == 0
    assert loaded["clk_q_ns"] > 1.05 * plain["clk_q_ns"]
    assert loaded["clear_q_ns"] > plain["clear_q_ns"]
    assert loaded["set_q_ns"] > plain["set_q_ns"]


# ---------------------------------------------------------------------------
# Runs without figures
# ---------------------------------------------------------------------------

def test_setup_past_the_range_fails_the_run(runs):
    """D 4 ns late puts the setup time past the 4 ns end of its range."""
    result = runs["late"].result()
    _no_figures(result)
    assert "dff setup search ended at the range end" in result.stdout


def test_failed_read_fails_the_run(runs):
    result = runs["unread"].result()
    _no_figures(result)
    assert "dff pattern read after edge 0 failed" in result.stdout


def test_missing_netlist_fails_the_run(runs):
    _no_figures(runs["no_dffs"].result())
