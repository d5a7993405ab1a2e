# ---------------------------------------------------------------------------
# test_gates_bench.py  gate delay figures on the schematic cells
# ---------------------------------------------------------------------------

import math
import re

import pytest

from tests import bench
from tests.paths import CASES, KIT, ROOT

DECK  = ROOT / "benches/gates.sp"
HAND  = CASES / "gates_hand.sp"
CELLS = ("inv", "nand2", "delay")
VDD   = 1.2

# planted loads on the inverter output
SMALL_F = 1e-15
PLANT_F = 32e-15

# Drain side of the inv itself, 0.28 fF of overlap from the kit's cgdo,
# doubled for the Miller effect, and 0.23 fF of junction at mid-rail.
SELF_F = 0.5e-15

# hand check at tt, 1.2 V, 27 C
# Four gates of 5.05 fF in inversion and the stage's own make 20.7 fF.
# Mean currents over the swing to vdd/2 are 56.1 uA (nfet) and 35.1 uA
# (pfet), or 10.7 and 17.1 kohm, so the estimate is 0.29 ns against
# 0.418 ns simulated. The estimate takes a step input, and the FO4 edge
# of the driver adds the rest. The planted 32 fF adds 14.9 ps/fF against
# the 13.9 ps/fF of the mean resistance.
HAND_LOW        = 1.0
HAND_HIGH       = 1.8
SLOPE_TOLERANCE = 0.25

FIGURES = ("fo4_inv", "fo4_nand2", "delay")
OTHERS  = ("fo4_nand2_ns", "fo4_nand2_rise_ns", "fo4_nand2_fall_ns", "delay_ns", "delay_rise_ns",
           "delay_fall_ns")


def _deck(lines=(), cells=CELLS, text: str | None = None) -> str:
    title, body = (text or DECK.read_text()).split("\n", 1)
    assert not re.search(r"^\s*\.param\s+vdd\b", body, re.MULTILINE | re.IGNORECASE), "the deck sets vdd"
    return "\n".join([title, f".lib {KIT} tt", *(f".include {ROOT / 'build/spice' / cell}.spice" for cell in cells),
                      f".param vdd={VDD}", ".temp 27", *lines, body])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Two runs at a time, each on one thread."""
    for cell in CELLS:
        if not (ROOT / f"build/spice/{cell}.spice").exists():
            pytest.fail(f"build/spice/{cell}.spice is missing: run make build first")
    body = DECK.read_text()
    for line in ("xinv    INV_A  INV_Y", "xdel    DEL_A  DEL_Y"):
        assert line in body, "the deck's measured stages changed; update this test"
    decks = {
        "plain": _deck(),
        "small": _deck([f"csmall INV_Y 0 {SMALL_F}"]),
        "plant": _deck([f"cplant INV_Y 0 {PLANT_F}"]),
        # the inverter output held low never rises
        "stuck": _deck(["rstuck INV_Y VSS 10"]),
        # 3 pF slows the delay cell's output past its 10 ns window
        "late": _deck(["clate DEL_Y 0 3p"]),
        "no_delay": _deck(cells=("inv", "nand2")),
        "hand": _deck(cells=(), text=HAND.read_text()),
    }
    yield from bench.launch(tmp_path_factory, "gates", decks)


def _result(runs, name: str) -> dict[str, float]:
    return bench.figures(runs[name].result(), DECK)


def _hand(runs) -> tuple[float, float]:
    """Step-input FO4 estimate in ns and the mean drive resistance in ohm."""
    hand = bench.figures(runs["hand"].result(), HAND)
    load = 4 * hand["c_gate_ff"] * 1e-15 + SELF_F
    fall = VDD / 2 / ((hand["i_n_full_ua"] + hand["i_n_half_ua"]) / 2 * 1e-6)
    rise = VDD / 2 / ((hand["i_p_full_ua"] + hand["i_p_half_ua"]) / 2 * 1e-6)
    resistance = (fall + rise) / 2
    return load * resistance * 1e9, resistance


# ---------------------------------------------------------------------------
# Plain bench
# ---------------------------------------------------------------------------

def test_every_figure_is_printed_positive(runs):
    figures = _result(runs, "plain")
    assert len(figures) == 9
    for name, value in figures.items():
        assert math.isfinite(value) and value > 0, name


def test_mean_is_the_average_of_rise_and_fall(runs):
    figures = _result(runs, "plain")
    for name in FIGURES:
        mean = (figures[f"{name}_rise_ns"] + figures[f"{name}_fall_ns"]) / 2
        assert figures[f"{name}_ns"] == pytest.approx(mean, rel=1e-5), name


def test_nand2_is_slower_than_the_inverter(runs):
    """Same input devices, with two NMOS in series."""
    figures = _result(runs, "plain")
    assert figures["fo4_nand2_fall_ns"] > figures["fo4_inv_fall_ns"]
    assert figures["fo4_nand2_ns"] > figures["fo4_inv_ns"]


def test_inverter_fo4_against_the_hand_estimate(runs):
    estimate, _ = _hand(runs)
    ratio = _result(runs, "plain")["fo4_inv_ns"] / estimate
    assert HAND_LOW < ratio < HAND_HIGH, f"simulated over hand estimate {ratio:.2f}, hand {estimate:.3f} ns"


# ---------------------------------------------------------------------------
# Planted loads
# ---------------------------------------------------------------------------

def test_planted_load_doubles_the_fo4(runs):
    """32 fF, a little more than the fan-out load, takes the figure past twice its plain value."""
    plain, loaded = _result(runs, "plain"), _result(runs, "plant")
    assert 2 * plain["fo4_inv_ns"] < loaded["fo4_inv_ns"] < 2.5 * plain["fo4_inv_ns"]
    for edge in ("rise", "fall"):
        assert loaded[f"fo4_inv_{edge}_ns"] > 1.8 * plain[f"fo4_inv_{edge}_ns"], edge


def test_planted_load_adds_the_hand_resistance(runs):
    _, resistance = _hand(runs)
    plain, loaded = _result(runs, "plain"), _result(runs, "plant")
    added = (loaded["fo4_inv_ns"] - plain["fo4_inv_ns"]) * 1e-9
    assert added / PLANT_F == pytest.approx(resistance, rel=SLOPE_TOLERANCE)


def test_small_load_shows_in_the_figure(runs):
    """1 fF, a twentieth of the fan-out load, adds its own RC share of about 15 ps."""
    plain, small, loaded = _result(runs, "plain"), _result(runs, "small"), _result(runs, "plant")
    assert small["fo4_inv_ns"] > plain["fo4_inv_ns"]
    slope = (loaded["fo4_inv_ns"] - plain["fo4_inv_ns"]) / PLANT_F
    assert (small["fo4_inv_ns"] - plain["fo4_inv_ns"]) / SMALL_F == pytest.approx(slope, rel=0.2)


def test_planted_load_leaves_the_other_chains(runs):
    plain, loaded = _result(runs, "plain"), _result(runs, "plant")
    for name in OTHERS:
        assert loaded[name] == pytest.approx(plain[name], rel=1e-3), name


# ---------------------------------------------------------------------------
# Missing or garbled
# ---------------------------------------------------------------------------

def test_missing_netlist_fails_the_run(runs):
    result = runs["no_delay"].result()
    with pytest.raises(bench.BenchError, match="delay"):
        bench.figures(result, DECK)
    assert not set(bench.found(result.stdout)) & set(bench.printed(DECK))


def test_output_that_never_switches_fails(runs):
    """Only the inverter's figures go, and the run fails with them."""
    result = runs["stuck"].result()
    with pytest.raises(bench.BenchError, match="inv_y"):
        bench.figures(result, DECK)
    printed = bench.found(result.stdout)
    assert not {"fo4_inv_ns", "fo4_inv_rise_ns", "fo4_inv_fall_ns"} & set(printed)
    assert "delay_ns" in printed


def test_delay_past_its_window_fails(runs):
    """The crossing after the window is not read as a short delay."""
    result = runs["late"].result()
    with pytest.raises(bench.BenchError, match="del_y"):
        bench.figures(result, DECK)
    assert "delay_ns" not in bench.found(result.stdout)
