# ---------------------------------------------------------------------------
# test_switch_current_bench.py  per-code averages and worst code on stand-ins
# ---------------------------------------------------------------------------

import pytest

from tests import bench
from tests.paths import CASES, ROOT

DECK = ROOT / "benches/switch_current.sp"
CELLS = CASES / "switch_current_cells.spice"
NO_BOOTSTRAP = CASES / "switch_current_no_bootstrap.spice"
NO_RESIDUE = CASES / "switch_current_no_residue.spice"
VDD = 1.2
CODES = (0, 128, 255)

# stand-in currents per code window (uA): b7's drivers and VREFP, S0 and the
# input bus on VDD, the residue network on its own VDD and on VCM
RISING = {"drv0": 10.0, "drv128": 20.0, "drv255": 30.0, "ref0": 5.0, "ref128": 15.0, "ref255": 25.0,
          "top0": 1.0, "top128": 2.0, "top255": 3.0, "bus0": 2.0, "bus128": 3.0, "bus255": 4.0,
          "res0": 0.5, "res128": 1.5, "res255": 2.5, "vcm0": -2.0, "vcm128": 1.0, "vcm255": 4.0}
FALLING = {"drv0": 30.0, "drv128": 20.0, "drv255": 10.0, "ref0": 25.0, "ref128": 15.0, "ref255": 5.0,
           "top0": 3.0, "top128": 2.0, "top255": 1.0, "bus0": 4.0, "bus128": 3.0, "bus255": 2.0,
           "res0": 2.5, "res128": 1.5, "res255": 0.5, "vcm0": 4.0, "vcm128": 1.0, "vcm255": -2.0}

# The bootstraps alone peak at code 255 here, but with the residue network
# the boost figure peaks at code 128, so a worst code taken from VDD alone fails.
MIDDLE = {"drv0": 12.0, "drv128": 17.0, "drv255": 16.0, "ref0": 3.0, "ref128": 9.0, "ref255": 8.5,
          "top0": 1.0, "top128": 1.5, "top255": 2.5, "bus0": 1.0, "bus128": 1.5, "bus255": 1.2,
          "res0": 1.0, "res128": 2.25, "res255": 0.1, "vcm0": 0.5, "vcm128": -1.5, "vcm255": 2.0}


def _boost(currents: dict[str, float], code: int) -> float:
    return currents[f"top{code}"] + currents[f"bus{code}"] + currents[f"res{code}"]


def _deck(currents: dict[str, float], cells=CELLS) -> str:
    title, body = DECK.read_text().split("\n", 1)
    for window in ("from=226n to=426n", "from=426n to=626n", "from=626n to=826n"):
        assert window in body, "the deck's windows changed; update this test"
    values = " ".join(f"{name}={value * 1e-6:.6g}" for name, value in currents.items())
    return "\n".join([title, f".param vdd={VDD}", f".param {values}", f".include {cells}", body])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    decks = {"rising": _deck(RISING), "falling": _deck(FALLING), "middle": _deck(MIDDLE),
             "no_bootstrap": _deck(RISING, NO_BOOTSTRAP), "no_residue": _deck(RISING, NO_RESIDUE)}
    yield from bench.launch(tmp_path_factory, "switch_current", decks)


def _result(runs, name: str) -> dict[str, float]:
    return bench.figures(runs[name].result(), DECK)


def test_each_code_averages_its_own_window(runs):
    figures = _result(runs, "rising")
    for code in CODES:
        assert figures[f"drivers_code{code}_ua"] == pytest.approx(RISING[f"drv{code}"], rel=1e-3)
        assert figures[f"array_code{code}_ua"] == pytest.approx(RISING[f"ref{code}"], rel=1e-3)


@pytest.mark.parametrize("case, currents", [("rising", RISING), ("falling", FALLING), ("middle", MIDDLE)])
def test_boost_adds_the_residue_network_to_both_bootstraps(runs, case, currents):
    figures = _result(runs, case)
    for code in CODES:
        assert figures[f"boost_code{code}_ua"] == pytest.approx(_boost(currents, code), rel=1e-3)
        assert figures[f"residue_code{code}_ua"] == pytest.approx(currents[f"res{code}"], rel=1e-3)


@pytest.mark.parametrize("case, currents", [("rising", RISING), ("falling", FALLING), ("middle", MIDDLE)])
def test_vcm_is_signed_and_positive_when_drawn(runs, case, currents):
    figures = _result(runs, case)
    for code in CODES:
        assert figures[f"vcm_code{code}_ua"] == pytest.approx(currents[f"vcm{code}"], rel=1e-3)


@pytest.mark.parametrize("case, currents", [("rising", RISING), ("falling", FALLING), ("middle", MIDDLE)])
def test_rows_take_the_worst_code_in_any_order(runs, case, currents):
    figures = _result(runs, case)
    assert figures["drivers_ua"] == pytest.approx(max(currents[f"drv{code}"] for code in CODES), rel=1e-3)
    assert figures["array_ua"] == pytest.approx(max(currents[f"ref{code}"] for code in CODES), rel=1e-3)
    assert figures["boost_ua"] == pytest.approx(max(_boost(currents, code) for code in CODES), rel=1e-3)


@pytest.mark.parametrize("case", ["no_bootstrap", "no_residue"])
def test_missing_cell_fails_the_run(runs, case):
    with pytest.raises(bench.BenchError):
        _result(runs, case)
