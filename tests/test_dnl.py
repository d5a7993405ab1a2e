# ---------------------------------------------------------------------------
# test_dnl.py  SAR loop over capacitor weights and the dnl bench
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from matsar.analysis.dnl import DnlError, Weights, largest, linearity
from tests.paths import CASES, KIT, ROOT


BINARY = (128, 64, 32, 16, 8, 4, 2, 1)


def _weights(groups=BINARY, termination=1.0, parasitic=0.0) -> Weights:
    """Weights in units, with parasitic more on TOP."""
    groups = tuple(float(weight) for weight in groups)
    return Weights(groups, termination, sum(groups) + termination + parasitic)


def _worst(groups, parasitic=0.0):
    result = linearity(_weights(groups, parasitic=parasitic))
    return largest(result.dnl)[1], largest(result.inl)[1]


def _bench(tmp_path: Path, netlist: Path, header: Path | None = None, environment=None):
    if header is None:
        header = tmp_path / "empty.spice"
        header.write_text("* no models\n")
    command = [sys.executable, "-m", "matsar.analysis.dnl",
               "--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path / "run")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=environment or os.environ.copy())


def _figures(output: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


# ---------------------------------------------------------------------------
# SAR loop
# ---------------------------------------------------------------------------

def test_binary_weights_are_linear():
    dnl, inl = _worst(BINARY)
    assert dnl < 1e-9
    assert inl < 1e-9


def test_parasitic_on_top_leaves_linearity():
    dnl, inl = _worst(BINARY, parasitic=80.0)
    assert dnl < 1e-9
    assert inl < 1e-9


def test_b7_half_unit_heavy_is_inside_half_lsb():
    """b7 at 128 + d units widens code 127 to 1 + d units.

    The end-point span grows to 254 + d units, so
    DNL(127) = (1 + d) 254 / (254 + d) - 1. For d = 0.5 that is
    381 / 254.5 - 1 = 0.49705.
    """
    dnl, _ = _worst((128.5, *BINARY[1:]))
    assert dnl == pytest.approx(0.49705, abs=1e-5)
    assert dnl < 0.5


def test_b7_just_past_half_unit_heavy_is_past_half_lsb():
    """d = 0.505 gives 1.505 x 254 / 254.505 - 1 = 0.50201."""
    dnl, _ = _worst((128.505, *BINARY[1:]))
    assert dnl == pytest.approx(0.50201, abs=1e-5)
    assert dnl > 0.5


def test_unit_moved_from_b7_to_b0_by_hand():
    """b7 = 127 and b0 = 2 units, b1 to b6 binary, termination 1 unit.

    Code k needs VIN at or above the sum of its weights W(k), in units of
    VREFP/256. Below 128, W(k) = k plus 1 when k is odd, and above,
    W(k) = k - 1 plus 1 when k is odd. So every odd code from 1 to 253 is
    missing (the trial of b0 lands on the next b1 level) and every even
    code is 2 units wide, except 126, which ends at W(128) = 127 and is
    1 unit wide.

    The first transition is at 2 units (code 2), the last at W(255) = 255,
    so LSB = 253/254 unit.
    DNL: odd codes -1, even codes 2 x 254/253 - 1 = 255/253 = 1.00791,
    code 126 254/253 - 1 = 0.00395. Largest |DNL| = 1.00791.
    INL is the sum of DNL below the code. Up to 127 it collects 63 odd
    codes (-63), 62 even ones (62 x 255/253) and code 126:
    -63 + 62.49012 + 0.00395 - 1 (code 127) = -1.50593 at code 128,
    which is -381/253 and the largest |INL|.
    """
    result = linearity(_weights((127, 64, 32, 16, 8, 4, 2, 2)))
    assert result.dnl[1] == pytest.approx(-1.0, abs=0.01)
    assert result.dnl[2] == pytest.approx(1.00791, abs=0.01)
    assert result.dnl[126] == pytest.approx(0.00395, abs=0.01)
    assert largest(result.dnl)[1] == pytest.approx(255 / 253, abs=0.01)
    assert largest(result.inl) == (128, pytest.approx(381 / 253, abs=0.01))
    assert result.inl[128] < 0


@pytest.mark.parametrize("values, index", [
    ([float("nan"), 0.3, 0.0, -0.4], 3),
    ([float("nan"), -0.4, 0.0, 0.3], 1),
    ([float("nan"), -0.3, 0.0, 0.4], 3),
    ([float("nan"), 0.4, 0.0, -0.3], 1),
])
def test_worst_pick_takes_the_largest_magnitude(values, index):
    assert largest(values) == (index, pytest.approx(0.4))


def test_worst_pick_of_nothing_fails():
    with pytest.raises(DnlError):
        largest([float("nan"), float("nan")])


def test_negative_weight_fails():
    with pytest.raises(DnlError, match="negative"):
        linearity(_weights((128, 64, 32, 16, -8, 4, 2, 1)))


def test_top_just_below_dac_is_rounding():
    """256 units with C_T 0.5 ppb short of them still convert."""
    assert largest(linearity(_weights(parasitic=-256 * 0.5e-9)).dnl)[1] < 1e-6


def test_top_below_dac_fails():
    """C_T 2 ppb short of the 256 units cannot be."""
    with pytest.raises(DnlError, match="below the DAC"):
        linearity(_weights(parasitic=-256 * 2e-9))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_bench_on_ideal_capacitors(tmp_path):
    """10 fF units with 77 fF from TOP to VSS and 3 fF to CR_A: C_T = 2640 fF."""
    result = _bench(tmp_path, CASES / "dnl_ideal.spice")
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert set(figures) == {"dnl_lsb", "inl_lsb", "c_top_ff", "c_dac_ff", "c_r_ff", "gain"}
    assert figures["dnl_lsb"] < 1e-6
    assert figures["inl_lsb"] < 1e-6
    assert figures["c_top_ff"] == pytest.approx(2640, rel=1e-5)
    assert figures["c_dac_ff"] == pytest.approx(2560, rel=1e-5)
    assert figures["c_r_ff"] == pytest.approx(1280, rel=1e-5)
    assert figures["gain"] == pytest.approx(2560 / 2640, rel=1e-5)


def test_bench_on_mim_units_with_one_unit_moved(tmp_path):
    """tt gives 2.0 fF/um2 over 2.15 um squared, 9.245 fF a unit.

    256 units make 2366.7 fF and C_R 1183.4 fF, and the moved unit gives the
    hand figures of the loop test above.
    """
    header = tmp_path / "tt.spice"
    header.write_text(f".lib {KIT} tt\n")
    result = _bench(tmp_path, CASES / "dnl_moved_unit.spice", header)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["c_dac_ff"] == pytest.approx(256 * 9.245, rel=1e-4)
    assert figures["c_r_ff"] == pytest.approx(128 * 9.245, rel=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(255 / 253, abs=0.01)
    assert figures["inl_lsb"] == pytest.approx(381 / 253, abs=0.01)


def test_bench_reads_signoff_environment(tmp_path):
    header = tmp_path / "empty.spice"
    header.write_text("* no models\n")
    environment = os.environ | {"SIGNOFF_NETLIST": str(CASES / "dnl_ideal.spice"),
                                "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_DIR": str(tmp_path / "run"),
                                "SIGNOFF_CORNER": "tt"}
    result = subprocess.run([sys.executable, "-m", "matsar.analysis.dnl"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout)["c_dac_ff"] == pytest.approx(2560, rel=1e-5)
    assert (tmp_path / "run/dnl.log").is_file()


@pytest.mark.parametrize("netlist, message", [
    ("missing.spice", "no such file"),
    ("dnl_garbled.spice", "dnl_garbled.spice:5"),
    ("dnl_no_bpt.spice", "lacks the ports BPT"),
])
def test_bench_on_bad_netlist_fails(tmp_path, netlist, message):
    path = CASES / netlist if (CASES / netlist).exists() else tmp_path / netlist
    result = _bench(tmp_path, path)
    assert result.returncode != 0
    assert message in result.stderr
    assert _figures(result.stdout) == {}


def test_bench_with_nothing_given_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "matsar.analysis.dnl"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
