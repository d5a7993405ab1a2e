# ---------------------------------------------------------------------------
# test_switch_current_bench.py  per-code averages and worst code on stand-ins
# ---------------------------------------------------------------------------

import pytest

from tests import bench
from tests.paths import CASES, ROOT

DECK = ROOT / "benches/switch_current.sp"
CELLS = CASES / "switch_current_cells.spice"
NO_BOOTSTRAP = CASES / "switch_current_no_bootstrap.spice"
VDD = 1.2

# currents of b7's stand-in per code window (uA)
RISING = {"drv0": 10.0, "drv128": 20.0, "drv255": 30.0, "ref0": 5.0, "ref128": 15.0, "ref255": 25.0}
FALLING = {"drv0": 30.0, "drv128": 20.0, "drv255": 10.0, "ref0": 25.0, "ref128": 15.0, "ref255": 5.0}
MIDDLE = {"drv0": 12.0, "drv128": 17.0, "drv255": 16.0, "ref0": 3.0, "ref128": 9.0, "ref255": 8.5}


def _deck(currents: dict[str, float], cells=CELLS) -> str:
    title, body = DECK.read_text().split("\n", 1)
    for window in ("from=226n to=426n", "from=426n to=626n", "from=626n to=826n"):
        assert window in body, "the deck's windows changed; update this test"
    values = " ".join(f"{name}={value * 1e-6:.6g}" for name, value in currents.items())
    return "\n".join([title, f".param vdd={VDD}", f".param {values}", f".include {cells}", body])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    decks = {"rising": _deck(RISING), "falling": _deck(FALLING), "middle": _deck(MIDDLE),
             "no_bootstrap": _deck(RISING, NO_BOOTSTRAP)}
    yield from bench.launch(tmp_path_factory, "switch_current", decks)


def _result(runs, name: str) -> dict[str, float]:
    return bench.figures(runs[name].result(), DECK)


def test_each_code_averages_its_own_window(runs):
    figures = _result(runs, "rising")
    for code in (0, 128, 255):
        assert figures[f"drivers_code{code}_ua"] == pytest.approx(RISING[f"drv{code}"], rel=1e-3)
        assert figures[f"array_code{code}_ua"] == pytest.approx(RISING[f"ref{code}"], rel=1e-3)


@pytest.mark.parametrize("case, currents", [("rising", RISING), ("falling", FALLING), ("middle", MIDDLE)])
def test_rows_take_the_worst_code_in_any_order(runs, case, currents):
    figures = _result(runs, case)
    assert figures["drivers_ua"] == pytest.approx(max(currents[f"drv{code}"] for code in (0, 128, 255)), rel=1e-3)
    assert figures["array_ua"] == pytest.approx(max(currents[f"ref{code}"] for code in (0, 128, 255)), rel=1e-3)


def test_missing_cell_fails_the_run(runs):
    with pytest.raises(bench.BenchError):
        _result(runs, "no_bootstrap")
