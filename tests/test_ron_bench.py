# ---------------------------------------------------------------------------
# test_ron_bench.py  on-resistance figures on stand-ins of known resistance
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from tests import bench
from tests.paths import CASES, KIT, ROOT

DECK = ROOT / "benches/ron.sp"
SWITCHES = CASES / "ron_switches.spice"
RESIDUE = CASES / "ron_residue.spice"
NO_G1 = CASES / "ron_residue_no_g1.spice"

# stand-in values
VDD        = 1.2
INPUT_OHM  = 300.0
BUMP_OHM   = 100.0
WIDTH_VOLT = 0.1
SWITCH_OHM = {"ron_s0_ohm": 250.0, "ron_s1_ohm": 290.0, "ron_s2_ohm": 1600.0, "ron_s3_ohm": 320.0}
ORDERS     = {"peak_early": (0.3, 0.9), "peak_late": (0.9, 0.3)}

# mode of the residue network in the deck
NS_HIGH    = "vns     NS_EN 0     {vdd}"

# input ramp
RAMP_START = 20e-9
RAMP_END   = 200e-9
READ_START = 25e-9
PLATE_F    = 50e-15


def _input_ohm(volts: float, peak: float, dip: float) -> float:
    def bell(centre: float) -> float:
        return BUMP_OHM * math.exp(-((volts - centre) / WIDTH_VOLT) ** 2)
    return INPUT_OHM + bell(peak) - bell(dip)


def _expected(peak: float, dip: float) -> dict[str, float]:
    """The input switch over the deck's read window, from 25 ns to the end of the ramp."""
    def vin(seconds: float) -> float:
        return VDD * (seconds - RAMP_START) / (RAMP_END - RAMP_START)
    steps = 10000
    window = [_input_ohm(vin(READ_START + (RAMP_END - READ_START) * index / steps), peak, dip)
              for index in range(steps + 1)]
    return {"ron_in_max_ohm": max(window), "ron_in_min_ohm": min(window),
            "ron_in_low_ohm": window[0], "ron_in_high_ohm": window[-1], **SWITCH_OHM}


def _deck(peak: float, dip: float, residue: Path = RESIDUE, lines=(), mode: str = "{vdd}") -> str:
    title, body = DECK.read_text().split("\n", 1)
    assert not re.search(r"^\s*\.param\s+vdd\b", body, re.MULTILINE | re.IGNORECASE), "the deck sets vdd"
    assert "pwl(0 0 20n 0 200n {vdd})" in body, "the deck's VIN ramp changed; update this test"
    assert "from=25n to=200n" in body, "the deck's read window changed; update this test"
    assert NS_HIGH in body, "the deck's NS_EN changed; update this test"
    body = body.replace(NS_HIGH, f"vns     NS_EN 0     {mode}")
    values = {"input_ohm": INPUT_OHM, "bump_ohm": BUMP_OHM, "width_volt": WIDTH_VOLT,
              "peak_volt": peak, "dip_volt": dip,
              **{name.replace("ron_", ""): value for name, value in SWITCH_OHM.items()}}
    return "\n".join([title, f".lib {KIT} tt", f".param vdd={VDD}", ".temp 27",
                      ".param " + " ".join(f"{name}={value:.8g}" for name, value in values.items()),
                      f".include {SWITCHES}", f".include {residue}", *lines, body])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Two runs at a time, each on one thread."""
    decks = {name: _deck(*order) for name, order in ORDERS.items()}
    decks["no_g1"] = _deck(*ORDERS["peak_early"], residue=NO_G1)
    decks["plain"] = _deck(*ORDERS["peak_early"], mode="0")
    decks["loaded_plate"] = _deck(*ORDERS["peak_early"],
                                  lines=[f"cplate PLATE 0 {PLATE_F}", f"cplate2 PLATE2 0 {PLATE_F}"])
    yield from bench.launch(tmp_path_factory, "ron", decks)


# ---------------------------------------------------------------------------
# Known resistances
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_input_switch_over_vin(runs, order):
    """Largest and least resistance early and late in the ramp, and both ends."""
    figures = bench.figures(runs[order].result(), DECK)
    expected = _expected(*ORDERS[order])
    for name in ("ron_in_max_ohm", "ron_in_min_ohm", "ron_in_low_ohm", "ron_in_high_ohm"):
        assert figures[name] == pytest.approx(expected[name], rel=0.01), name


def test_s0_to_s3(runs):
    """S3 closes only while SHARE is high, so its figure holds only if it is read in the share."""
    figures = bench.figures(runs["peak_early"].result(), DECK)
    for name, ohms in SWITCH_OHM.items():
        assert figures[name] == pytest.approx(ohms, rel=0.01), name


def test_plate_capacitance_leaves_the_input_figures(runs):
    """50 fF on each plate draws 0.33 uA on the ramp, 2 % of the 17 uA through 300 ohms,
    and the deck's difference of the two plates' currents takes it out."""
    figures = bench.figures(runs["loaded_plate"].result(), DECK)
    expected = _expected(*ORDERS["peak_early"])
    for name in ("ron_in_max_ohm", "ron_in_min_ohm", "ron_in_low_ohm", "ron_in_high_ohm"):
        assert figures[name] == pytest.approx(expected[name], rel=0.01), name


# ---------------------------------------------------------------------------
# Missing or garbled
# ---------------------------------------------------------------------------

def test_missing_s1_control_fails_the_run(runs):
    with pytest.raises(bench.BenchError, match="g1"):
        bench.figures(runs["no_g1"].result(), DECK)


def test_plain_mode_fails_the_run(runs):
    """With NS_EN low S1 never closes, so the S1 and S3 reads find no share."""
    with pytest.raises(bench.BenchError, match="s1off"):
        bench.figures(runs["plain"].result(), DECK)
