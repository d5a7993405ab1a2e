# ---------------------------------------------------------------------------
# test_offset_bench.py  the offset search on a planted offset
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.paths import COMPARATOR as NETLIST, KIT, ROOT



def _run(tmp_path: Path, planted_mv: float, common_mv: float = 0.0) -> subprocess.CompletedProcess:
    """Offset deck at tt and 1.08 V with a planted offset in series with the inputs.

    Half the plant sits on each input, so that the common mode moves only by
    common_mv.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make build first")
    deck = (ROOT / "benches/offset.sp").read_text()
    title, body = deck.split("\n", 1)
    assert body.count("xdut    INP INN ") == 1, "the deck's DUT line changed; update this test"
    body = body.replace("xdut    INP INN ", "xdut    PLANTP PLANTN ")
    share, common = planted_mv * 1e-3 / 2, common_mv * 1e-3
    lines = [title,
             f".lib {KIT} tt",
             f".include {NETLIST}",
             ".param vdd=1.08",
             ".temp 27",
             f"vplantp PLANTP INP {common + share}",
             f"vplantn PLANTN INN {common - share}",
             body]
    path = tmp_path / "offset_planted.sp"
    path.write_text("\n".join(lines))
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)


def _figure(output: str):
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", output, re.MULTILINE)
    return float(found[-1]) if found else None


def test_planted_400_mv_fails_the_run(tmp_path):
    result = _run(tmp_path, 400.0)
    assert result.returncode != 0
    assert _figure(result.stdout) is None
    assert "range end" in result.stdout


def test_planted_minus_400_mv_fails_the_run(tmp_path):
    result = _run(tmp_path, -400.0)
    assert result.returncode != 0
    assert _figure(result.stdout) is None
    assert "range end" in result.stdout


def test_step_without_decision_fails_the_run(tmp_path):
    """Both inputs 500 mV below the common mode leave the first stage off."""
    result = _run(tmp_path, 0.0, common_mv=-500.0)
    assert result.returncode != 0
    assert _figure(result.stdout) is None
    assert "made no decision" in result.stdout


def test_planted_100_mv_is_found(tmp_path):
    """A split plant inside the range shifts the trip point by the plant."""
    plain = _figure(_run(tmp_path, 0.0).stdout)
    shifted = _figure(_run(tmp_path, 100.0).stdout)
    assert plain is not None and shifted is not None
    assert shifted - plain == pytest.approx(-100.0, abs=0.5)


def test_plant_just_inside_the_range_is_found(tmp_path):
    found = _figure(_run(tmp_path, 290.0).stdout)
    assert found is not None and -295.0 < found < -285.0


def test_plant_just_past_the_range_fails_the_run(tmp_path):
    result = _run(tmp_path, 310.0)
    assert result.returncode != 0
    assert _figure(result.stdout) is None


def test_missing_netlist_fails_the_run(tmp_path):
    deck = (ROOT / "benches/offset.sp").read_text()
    title, body = deck.split("\n", 1)
    path = tmp_path / "offset_no_netlist.sp"
    path.write_text("\n".join([title, f".lib {KIT} tt", f".include {tmp_path / 'missing.spice'}",
                               ".param vdd=1.08", body]))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert _figure(result.stdout) is None
