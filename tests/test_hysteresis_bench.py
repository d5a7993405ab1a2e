# ---------------------------------------------------------------------------
# test_hysteresis_bench.py  the memory search on a planted memory
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tests.paths import COMPARATOR as NETLIST, KIT, ROOT

DUT = "xdut    INP INN "
FIGURES = ("trip_high_mv", "trip_low_mv", "tdec_1mv_ns", "tdec_100uv_ns", "memory_uv")


def _run(tmp_path: Path, plants: list[str], netlist: Path = NETLIST,
         name: str = "hysteresis_planted") -> subprocess.CompletedProcess:
    """Hysteresis deck at tt and 1.08 V with the planted sources in front of the DUT.

    With plants, the DUT's inputs move to PLANTP and PLANTN, which the plants
    drive from INP and INN; without, the deck's DUT line stays as it is.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if netlist == NETLIST and not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make build first")
    deck = (ROOT / "benches/hysteresis.sp").read_text()
    assert not re.search(r"^\s*\.param\s+vdd\b", deck, re.MULTILINE | re.IGNORECASE), \
        "the deck sets vdd, which the sign-off tool supplies"
    title, body = deck.split("\n", 1)
    assert body.count(DUT) == 1, "the deck's DUT line changed; update this test"
    if plants:
        body = body.replace(DUT, "xdut    PLANTP PLANTN ")
    lines = [title,
             f".lib {KIT} tt",
             f".include {netlist}",
             ".param vdd=1.08",
             ".temp 27",
             *plants,
             body]
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join(lines))
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)


def _memory(memory_uv: float) -> list[str]:
    """An input of +memory_uv after a high decision and -memory_uv after a low one.

    V(Q) - V(QB) is +vdd after a high decision and -vdd after a low one, so
    the trip point after a high decision moves by -memory_uv and after a low
    decision by +memory_uv.
    """
    return [f"eplant  PLANTP XP Q QB {{{memory_uv * 1e-6}/vdd}}",
            "vplantp XP INP 0",
            "vplantn PLANTN INN 0"]


def _offset(planted_mv: float, common_mv: float = 0.0) -> list[str]:
    """Half the plant on each input, the common mode moved by common_mv."""
    share, common = planted_mv * 1e-3 / 2, common_mv * 1e-3
    return [f"vplantp PLANTP INP {common + share}",
            f"vplantn PLANTN INN {common - share}"]


def _figure(output: str, name: str = "memory_uv"):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    return float(found[-1]) if found else None


def _no_figure(result: subprocess.CompletedProcess) -> None:
    assert result.returncode != 0
    for name in FIGURES:
        assert _figure(result.stdout, name) is None


# whole searches
ORDERS = [(-1.0, 1.0), (1.0, -1.0)]
NEAR = [(520.0, 260.0), (480.0, -240.0)]


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """The decks that search both sides start at once, each on one thread."""
    directory = tmp_path_factory.mktemp("hysteresis")
    plants = {"plain": [], "range": _offset(25.0)}
    for high, low in ORDERS:
        plants[f"order_{high}"] = _memory((low - high) / 2 * 1e3)
    for memory_uv, planted_uv in NEAR:
        plants[f"near_{memory_uv}"] = _memory(planted_uv)
    with ThreadPoolExecutor(max_workers=len(plants)) as pool:
        yield {name: pool.submit(_run, directory, lines, NETLIST, name) for name, lines in plants.items()}


# memory in both orders
@pytest.mark.parametrize("trip_high_mv, trip_low_mv", ORDERS)
def test_planted_memory_is_found_in_both_orders(searches, trip_high_mv, trip_low_mv):
    result = searches[f"order_{trip_high_mv}"].result()
    assert result.returncode == 0, result.stdout[-2000:]
    found_high = _figure(result.stdout, "trip_high_mv")
    found_low = _figure(result.stdout, "trip_low_mv")
    memory = _figure(result.stdout)
    assert found_high == pytest.approx(trip_high_mv, abs=0.005)
    assert found_low == pytest.approx(trip_low_mv, abs=0.005)
    assert memory == pytest.approx(2000.0, abs=5.0)
    assert memory > 0


# either side of the limit
@pytest.mark.parametrize("memory_uv, planted_uv", NEAR)
def test_memory_either_side_of_500_uv(searches, memory_uv, planted_uv):
    result = searches[f"near_{memory_uv}"].result()
    assert result.returncode == 0, result.stdout[-2000:]
    memory = _figure(result.stdout)
    assert memory == pytest.approx(memory_uv, abs=5.0)
    assert (memory > 500.0) == (memory_uv > 500.0)


# trip point past the range
def test_offset_past_the_range_fails_the_run(searches):
    result = searches["range"].result()
    _no_figure(result)
    assert "range end" in result.stdout


# step without decision
def test_step_without_decision_fails_the_run(tmp_path):
    """Both inputs 500 mV below the common mode leave the first stage off."""
    result = _run(tmp_path, _offset(0.0, common_mv=-500.0))
    _no_figure(result)
    assert "made no decision" in result.stdout


def test_test_step_without_decision_fails_the_run(tmp_path):
    """Inputs dropped 500 mV in the reset fail the test step, not the forced decision."""
    drop = "pwl(0 0 {tswitch} 0 {tswitch + trise} -0.5)"
    result = _run(tmp_path, [f"vplantp PLANTP INP {drop}", f"vplantn PLANTN INN {drop}"])
    _no_figure(result)
    assert "forced decision" not in result.stdout
    assert re.search(r"^hysteresis step at .* made no decision", result.stdout, re.MULTILINE)


# forced decision the wrong way
def test_forced_decision_the_wrong_way_fails_the_run(tmp_path):
    """A 300 mV plant against the forced input, removed in the reset, turns the forced
    high decision low while the test steps see no plant."""
    push = "pwl(0 {0} {{tswitch}} {0} {{tswitch + trise}} 0)"
    result = _run(tmp_path, [f"vplantp PLANTP INP {push.format(-0.15)}",
                             f"vplantn PLANTN INN {push.format(0.15)}"])
    _no_figure(result)
    assert "forced decision at 0.1 V went the wrong way" in result.stdout


# missing netlist
def test_missing_netlist_fails_the_run(tmp_path):
    result = _run(tmp_path, [], netlist=tmp_path / "missing.spice")
    _no_figure(result)


# unplanted baseline
def test_unplanted_comparator_gives_a_figure(searches):
    result = searches["plain"].result()
    assert result.returncode == 0, result.stdout[-2000:]
    for name in FIGURES:
        assert _figure(result.stdout, name) is not None, name
    assert _figure(result.stdout) >= 0
