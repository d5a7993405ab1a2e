# ---------------------------------------------------------------------------
# test_supply_bench.py  the period current on planted loads
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tests.paths import COMPARATOR as NETLIST, KIT, ROOT

DECK = ROOT / "benches/supply.sp"
VDD = 1.2
PERIOD = 200e-9
PLANT_F = 500e-15


def _deck(lines=(), netlist: Path = NETLIST) -> str:
    title, body = DECK.read_text().split("\n", 1)
    assert not re.search(r"^\.param\s+vdd\b", body, re.MULTILINE | re.IGNORECASE), "the deck sets vdd"
    assert "xdut    INP INN CLK" in body, "the deck's DUT line changed; update this test"
    return "\n".join([title, f".lib {KIT} tt", f".include {netlist}", f".param vdd={VDD}", ".temp 27",
                      *lines, body])


def _run(directory: Path, name: str, text: str) -> subprocess.CompletedProcess:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = directory / f"{name}.sp"
    path.write_text(text)
    return subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)


def _current(output: str):
    found = re.findall(r"^current_ua\s*=\s*([-+0-9.eE]+)\s", output, re.MULTILINE)
    return float(found[-1]) if found else None


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every deck starts at once, each on one thread."""
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make build first")
    directory = tmp_path_factory.mktemp("supply")
    decks = {
        "plain": _deck(),
        # a capacitor on CLK, charged once per decision from the counted supply
        "loaded": _deck([f"cplant CLK 0 {PLANT_F}"]),
        # both inputs 0.5 V down leave the first stage off, so no decision is made
        "silent": _deck(["vdrop DROP 0 -0.5", "eplantp INPX INP DROP 0 1", "eplantn INNX INN DROP 0 1"]
                        ).replace("xdut    INP INN CLK", "xdut    INPX INNX CLK"),
    }
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        yield {name: pool.submit(_run, directory, name, text) for name, text in decks.items()}


# planted load
def test_planted_clock_load_adds_its_charge(runs):
    """500 fF on CLK, charged once in each of eight decisions, adds 8 C VDD / 200 ns."""
    plain, loaded = runs["plain"].result(), runs["loaded"].result()
    assert plain.returncode == 0 and loaded.returncode == 0, plain.stdout[-2000:] + loaded.stdout[-2000:]
    added = _current(loaded.stdout) - _current(plain.stdout)
    expected = 8 * PLANT_F * VDD / PERIOD * 1e6
    assert added == pytest.approx(expected, rel=0.05)


# no decision
def test_period_without_decisions_gives_no_figure(runs):
    """The eighth rise of RDY never comes, so the current measure fails with it."""
    result = runs["silent"].result()
    assert _current(result.stdout) is None
    assert re.search(r"^current_ua\s*=\s*failed", result.stdout, re.MULTILINE)


# missing netlist
def test_missing_netlist_fails_the_run(tmp_path):
    result = _run(tmp_path, "no_netlist", _deck(netlist=tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert _current(result.stdout) is None
