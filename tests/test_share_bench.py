# ---------------------------------------------------------------------------
# test_share_bench.py  share steps and times on a planted stand-in
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from tests import bench
from tests.paths import CASES, KIT, ROOT

DECK = ROOT / "benches/share.sp"
RESIDUE = CASES / "share_residue.spice"
NO_G2 = CASES / "share_residue_no_g2.spice"

# deck values
VDD        = 1.2
VCM        = VDD / 2
ON_V       = VCM + VDD / 4
TOP_F      = 1.609e-12
CR_F       = 1.481e-12
A_F        = 127e-15
B_F        = 106e-15
RESIDUE_V  = 60e-3

# stand-in values
BOOST_V    = VCM + 0.95 * VDD
EDGE_S     = 0.1e-9
SLOW_S     = 1.5e-9
S1_OHM     = 1000.0
TAU_S      = S1_OHM * TOP_F * (CR_F + A_F) / (TOP_F + CR_F + A_F)

# G2 on its slow ramp, from the threshold to 90 % of its boost above VCM
NINETY_V   = VCM + 0.9 * (BOOST_V - VCM)
TAIL_S     = SLOW_S * (NINETY_V - ON_V) / BOOST_V

# limits
LIMIT_NS   = 20.0
PAST_NS    = 20.2
INSIDE_NS  = 19.8
BELOW_NS   = 19.5

STEPS = ("s2_open", "s3_close", "s1_close", "s1_open", "s3_open", "s2_close")


def _shaped(lead: list[float], tail: float, share_ns: float, settle_taus: float) -> dict[str, float]:
    """Times of the noise-shaped share in ns from SHARE rising.

    lead holds S2 open, S3 close less S2 open and S1 close less S3 close,
    and tail is S2 close less S3 open. S1_ON rises 0.3 ns before S1
    closes and falls settle_taus time constants after it, 0.4 ns before S1
    opens, and S2 closes on the share time.
    """
    s2_open = lead[0]
    s3_close = s2_open + lead[1]
    s1_close = s3_close + lead[2]
    on_fall = s1_close + settle_taus * TAU_S * 1e9
    s2_close = share_ns - TAIL_S * 1e9
    return {"s2_open": s2_open, "s3_close": s3_close, "s1_close": s1_close, "s1_open": on_fall + 0.4,
            "s3_open": s2_close - tail, "s2_close": s2_close, "on_rise": s1_close - 0.3, "on_fall": on_fall}


def _plain(share_ns: float) -> dict[str, float]:
    return {"s2_open": 1.0, "s3_close": 2.0, "s3_open": 8.0, "s2_close": share_ns - TAIL_S * 1e9}


# name: noise-shaped times, plain times, G1 peak above VCM in the plain shares
RUNS = {
    "shaped_past": (_shaped([1.0, 0.7, 0.9], 3.0, PAST_NS, 4.0), _plain(BELOW_NS), 0.2),
    "shaped_inside": (_shaped([1.2, 1.4, 1.0], 0.8, INSIDE_NS, 3.0), _plain(BELOW_NS), -0.1),
}


def _gaps(times: dict[str, float]) -> list[float]:
    return [times["s3_close"] - times["s2_open"], times["s1_close"] - times["s2_open"],
            times["s1_close"] - times["s3_close"], times["s3_open"] - times["s1_open"],
            times["s2_close"] - times["s1_open"], times["s2_close"] - times["s3_open"]]


def _across_after_plain(times: dict[str, float]) -> float:
    """A less B after the plain share, in mV, from the charge that the noise-shaped share left on C_R.

    S2 closing after the noise-shaped share and S3 closing and S2 closing
    in the plain share each move one floating plate of C_R.
    """
    closed = (times["s1_open"] - times["s1_close"]) * 1e-9
    shared = RESIDUE_V * TOP_F / (TOP_F + CR_F + A_F) * (1 - math.exp(-closed / TAU_S))
    keep_a = CR_F / (CR_F + A_F)
    keep_b = CR_F / (CR_F + B_F)
    return shared * keep_a * keep_b ** 2 * 1e3


def _deck(shaped: dict[str, float], plain: dict[str, float], peak: float, residue: Path = RESIDUE) -> str:
    title, body = DECK.read_text().split("\n", 1)
    assert not re.search(r"^\s*\.param\s+vdd\b", body, re.MULTILINE | re.IGNORECASE), "the deck sets vdd"
    for name, value in (("ctop", "1.609p"), ("cr", "1.481p"), ("ca", "127f"), ("cb", "106f"),
                        ("vresidue", "60m"), ("tfinal", "45n")):
        assert re.search(rf"^\.param\s+{name}\s*=\s*{re.escape(value)}\s*$", body, re.MULTILINE), \
            f"the deck's {name} changed; update this test"
    values = {"boost": BOOST_V, "edge": EDGE_S, "slow": SLOW_S, "s1_ohm": S1_OHM, "plain_g1_v": peak,
              **{f"shaped_{name}": ns * 1e-9 for name, ns in shaped.items()},
              **{f"plain_{name}": ns * 1e-9 for name, ns in plain.items()}}
    return "\n".join([title, f".lib {KIT} tt", f".param vdd={VDD}", ".temp 27",
                      ".param " + " ".join(f"{name}={value:.8g}" for name, value in values.items()),
                      f".include {residue}", body])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Two runs at a time, each on one thread."""
    decks = {name: _deck(*plant) for name, plant in RUNS.items()}
    decks["no_g2"] = _deck(*RUNS["shaped_past"], residue=NO_G2)
    yield from bench.launch(tmp_path_factory, "share", decks)


# ---------------------------------------------------------------------------
# Planted steps
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", RUNS)
def test_steps_are_the_planted_times(runs, name):
    shaped, _, _ = RUNS[name]
    figures = bench.figures_or_fail(runs[name].result(), DECK, name)
    for step in STEPS:
        assert figures[f"{step}_ns"] == pytest.approx(shaped[step], abs=0.01), step


@pytest.mark.parametrize("name", RUNS)
def test_least_gap_is_picked(runs, name):
    """The least gap is the first of the six in one run and the last in the other,
    and the next least is 0.2 ns above it."""
    shaped, _, _ = RUNS[name]
    gaps = _gaps(shaped)
    assert sorted(gaps)[1] - min(gaps) > 0.15
    figures = bench.figures_or_fail(runs[name].result(), DECK, name)
    assert figures["order_margin_ns"] == pytest.approx(min(gaps), abs=0.01)


def test_least_gap_sits_at_both_ends():
    first = _gaps(RUNS["shaped_past"][0])
    last = _gaps(RUNS["shaped_inside"][0])
    assert first.index(min(first)) == 0
    assert last.index(min(last)) == len(last) - 1


@pytest.mark.parametrize("name", RUNS)
def test_share_error_is_the_planted_settling(runs, name):
    """exp(-t / tau) of the gap between TOP and A is left 1 ns before S1 opens, t after S1 closes."""
    shaped, _, _ = RUNS[name]
    expected = 100 * math.exp(-(shaped["s1_open"] - 1.0 - shaped["s1_close"]) * 1e-9 / TAU_S)
    figures = bench.figures_or_fail(runs[name].result(), DECK, name)
    assert figures["share_error_pct"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("name", RUNS)
def test_plain_share_figures(runs, name):
    """G1's peak in the later plain share, and the part of C_R's charge that it leaves."""
    shaped, _, peak = RUNS[name]
    figures = bench.figures_or_fail(runs[name].result(), DECK, name)
    assert figures["s1_plain_v"] == pytest.approx(peak, abs=1e-3)
    assert figures["cr_plain_mv"] == pytest.approx(_across_after_plain(shaped), rel=0.01)


# ---------------------------------------------------------------------------
# Around the limit
# ---------------------------------------------------------------------------

def test_noise_shaped_share_just_past_the_limit(runs):
    figures = bench.figures_or_fail(runs["shaped_past"].result(), DECK, "shaped_past")
    assert figures["share_time_ns"] == pytest.approx(PAST_NS, abs=0.01)
    assert figures["share_time_ns"] > LIMIT_NS


def test_noise_shaped_share_just_inside_the_limit(runs):
    figures = bench.figures_or_fail(runs["shaped_inside"].result(), DECK, "shaped_inside")
    assert figures["share_time_ns"] == pytest.approx(INSIDE_NS, abs=0.01)
    assert figures["share_time_ns"] < LIMIT_NS


# ---------------------------------------------------------------------------
# Missing node
# ---------------------------------------------------------------------------

def test_missing_gate_node_fails_the_run(runs):
    with pytest.raises(bench.BenchError, match="g2"):
        bench.figures(runs["no_g2"].result(), DECK)


def test_missing_gate_node_prints_no_figure(runs):
    bench.assert_no_figures(runs["no_g2"].result(), DECK, bench.printed(DECK))
