# ---------------------------------------------------------------------------
# test_settle_bench.py  settling and tracking figures on RC stand-ins
# ---------------------------------------------------------------------------

import math
import re

import pytest

from tests import bench
from tests.paths import CASES, KIT, ROOT

DECK = ROOT / "benches/settle.sp"
ARRAY = CASES / "settle_array.spice"
BOOTSTRAP = CASES / "settle_bootstrap.spice"

# stand-in values
VDD          = 1.2
UNIT_F       = 10e-15
RAIL_OHM     = 1.0
TOP_OHM      = 1.0
FAST_OHM     = 1e3
SLOW_WEIGHT  = 64

# limits and targets
LIMIT_NS     = 5.0
LIMIT_LSB    = 0.25
PAST_NS      = 5.1
INSIDE_NS    = 4.9
PAST_LSB     = 0.255
INSIDE_LSB   = 0.245
TRACK_S      = 19.4e-9
BAND_LSB     = 0.1
SLOW_FIGURES = ("b6_up_ns", "b6_down_ns")

def _slow_ohm(figure_ns: float) -> float:
    """Rail resistance of group b6 that puts its settling figure at figure_ns.

    The step of TOP is 64 LSB and the band 0.1 LSB, and the rail resistance
    of b6 charges its 64 units in series with the other 192, which gives
    R 48 C ln(640).
    """
    tau = figure_ns * 1e-9 / math.log(SLOW_WEIGHT / BAND_LSB)
    return tau / (SLOW_WEIGHT * (256 - SLOW_WEIGHT) / 256 * UNIT_F)


def _track_ohm(error_lsb: float, step_lsb: float) -> float:
    """Input switch resistance of one unit that leaves error_lsb of a step_lsb precharge.

    Every group tracks with the same time constant R C, in series with S0 on
    the whole array, for 19.4 ns from the boost to the sample.
    """
    tau = TRACK_S / math.log(step_lsb / error_lsb)
    return (tau - TOP_OHM * 256 * UNIT_F) / UNIT_F


def _deck(parameters: dict, cells=(ARRAY, BOOTSTRAP)) -> str:
    title, body = DECK.read_text().split("\n", 1)
    assert not re.search(r"^\s*\.param\s+vdd\b", body, re.MULTILINE | re.IGNORECASE), "the deck sets vdd"
    for timing in ("6.475n 0 6.525n", "291.475n 0 291.525n", "at=25.9n", "at=310.9n"):
        assert timing in body, "the deck's track timing changed; update this test"
    values = {"unit_farad": UNIT_F, "rail_ohm": RAIL_OHM, "top_ohm": TOP_OHM, "slow_ohm": RAIL_OHM,
              "slow_weight": 0, "track_ohm": FAST_OHM, **parameters}
    return "\n".join([title, f".lib {KIT} tt", f".param vdd={VDD}", ".temp 27",
                      ".param " + " ".join(f"{name}={value:.8g}" for name, value in values.items()),
                      *(f".include {path}" for path in cells), body])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Two runs at a time, each on one thread."""
    decks = {
        "settle_past": _deck({"slow_ohm": _slow_ohm(PAST_NS), "slow_weight": SLOW_WEIGHT}),
        "settle_inside": _deck({"slow_ohm": _slow_ohm(INSIDE_NS), "slow_weight": SLOW_WEIGHT}),
        "track_low_past": _deck({"track_ohm": _track_ohm(PAST_LSB, 256)}),
        "track_low_inside": _deck({"track_ohm": _track_ohm(INSIDE_LSB, 256)}),
        "track_high_past": _deck({"track_ohm": _track_ohm(PAST_LSB, 64)}),
        "no_bootstrap": _deck({}, cells=(ARRAY,)),
    }
    yield from bench.launch(tmp_path_factory, "settle", decks)


def _result(runs, name: str) -> dict[str, float]:
    return bench.figures(runs[name].result(), DECK)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_slow_group_settles_as_its_rc(runs):
    """Both steps of b6 are compared with the hand calculation R 48 C ln(640)."""
    figures = _result(runs, "settle_past")
    for name in SLOW_FIGURES:
        assert figures[name] == pytest.approx(PAST_NS, rel=0.01), name


def test_settling_just_past_the_limit(runs):
    figures = _result(runs, "settle_past")
    for name in SLOW_FIGURES:
        assert figures[name] > LIMIT_NS, name


def test_settling_just_inside_the_limit(runs):
    figures = _result(runs, "settle_inside")
    for name in SLOW_FIGURES:
        assert figures[name] < LIMIT_NS, name


def test_fast_groups_settle_at_once(runs):
    """With 1 ohm rails every group settles within picoseconds of its own edge."""
    figures = _result(runs, "track_low_past")
    steps = [name for name in figures if re.fullmatch(r"b\d_(up|down)_ns", name)]
    assert len(steps) == 16
    for name in steps:
        assert 0 < figures[name] < 0.05, name


def test_set_time_runs_from_the_b7_edge(runs):
    """The other groups reach VSS 1 ns after b7 and move TOP last."""
    figures = _result(runs, "track_low_past")
    assert figures["set_ns"] == pytest.approx(1.0, abs=0.02)


# ---------------------------------------------------------------------------
# Tracking
# ---------------------------------------------------------------------------

def test_tracking_error_is_the_rc_residue(runs):
    """A precharge of 256 LSB (VIN at 0) and of 64 LSB (VIN at 3/4) decays for 19.4 ns."""
    low = _result(runs, "track_low_past")
    high = _result(runs, "track_high_past")
    assert low["track_low_lsb"] == pytest.approx(PAST_LSB, rel=0.02)
    assert low["track_high_lsb"] == pytest.approx(PAST_LSB / 4, rel=0.02)
    assert high["track_high_lsb"] == pytest.approx(PAST_LSB, rel=0.02)


def test_tracking_just_past_the_limit(runs):
    assert _result(runs, "track_low_past")["track_low_lsb"] > LIMIT_LSB
    assert _result(runs, "track_high_past")["track_high_lsb"] > LIMIT_LSB


def test_tracking_just_inside_the_limit(runs):
    figures = _result(runs, "track_low_inside")
    assert figures["track_low_lsb"] < LIMIT_LSB
    assert figures["track_high_lsb"] < LIMIT_LSB


# ---------------------------------------------------------------------------
# Missing or garbled
# ---------------------------------------------------------------------------

def test_missing_bootstrap_fails_the_run(runs):
    with pytest.raises(bench.BenchError, match="bootstrap"):
        _result(runs, "no_bootstrap")
