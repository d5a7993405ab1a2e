# ---------------------------------------------------------------------------
# test_soa.py  safe-operating-area check, raw reader and deck reader
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from matsar.analysis.soa import FORWARD_LIMIT, TERMINAL_LIMIT, Device, SoaError, check, read_deck, read_raw
from tests.paths import CASES, KIT, ROOT

# Terminal voltages (d, g, s, b) that put x on one figure and keep the others inside.
STRESS = {
    "vgs n":             ("vgs_v",     "n", lambda x: (1.0, x, 0.0, 0.0)),
    "vgs p":             ("vgs_v",     "p", lambda x: (0.9, 0.0, x, x)),
    "vgd n":             ("vgd_v",     "n", lambda x: (0.0, x, 1.0, 0.0)),
    "vds n":             ("vds_v",     "n", lambda x: (x, 0.9, 0.0, 0.0)),
    "source junction n": ("forward_v", "n", lambda x: (0.5, 0.0, 0.0, x)),
    "drain junction n":  ("forward_v", "n", lambda x: (0.0, 0.0, 0.5, x)),
    "source junction p": ("forward_v", "p", lambda x: (1.2, 1.2, 1.2 + x, 1.2)),
    "drain junction p":  ("forward_v", "p", lambda x: (1.2 + x, 1.2, 1.2, 1.2)),
}

TINY = """raw reader case
.subckt divider top bottom
r1      top   mid     1k
r2      mid   bottom  3k
.ends
vin     in    0       pwl(0 0 10n 1.2) ac 1
x1      in    0       divider
.control
set num_threads=1
tran 0.5n 10n
set filetype=ascii
write tran_ascii.raw
set filetype=binary
write tran_binary.raw
ac lin 3 1k 1meg
write ac.raw
op
write op.raw
.endc
.end
"""


def _limit(case: str) -> float:
    return FORWARD_LIMIT if STRESS[case][0] == "forward_v" else TERMINAL_LIMIT


def _stressed(case: str, series):
    """One device for each entry of series, stressed to its values at 0, 1 ns and on."""
    _, kind, voltages = STRESS[case]
    waves = {"time": np.arange(len(series[0])) * 1e-9}
    devices = []
    for index, values in enumerate(series):
        name = f"x{index}"
        nodes = tuple(f"{name}.{terminal}" for terminal in "dgsb")
        devices.append(Device(name, kind, nodes))
        for node, column in zip(nodes, np.array([voltages(x) for x in values]).T):
            waves[node] = column
    return check(devices, waves)


def _ngspice(folder: Path, name: str, text: str) -> subprocess.CompletedProcess:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / name).write_text(text)
    return subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})


def _soa(*arguments, environment=None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "matsar.analysis.soa", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment or os.environ.copy())


def _figures(output: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> Path:
    """Raw files written by ngspice from a divider inside a subcircuit."""
    folder = tmp_path_factory.mktemp("raw")
    result = _ngspice(folder, "tiny.sp", TINY)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# ---------------------------------------------------------------------------
# Limits and worst case
# ---------------------------------------------------------------------------

def test_limits():
    assert TERMINAL_LIMIT == 1.8
    assert FORWARD_LIMIT == 0.3


@pytest.mark.parametrize("offset, passed", [(0.01, False), (-0.01, True)])
@pytest.mark.parametrize("case", STRESS)
def test_just_past_each_limit_fails(case, offset, passed):
    figure = STRESS[case][0]
    value = _limit(case) + offset
    result = _stressed(case, [[value]])
    assert result.figures()[figure] == pytest.approx(value, abs=1e-12)
    assert result.passed is passed
    assert result.figures()["soa_ok"] == int(passed)


@pytest.mark.parametrize("first, second", [(0.7, 0.9), (0.9, 0.7)])
@pytest.mark.parametrize("case", STRESS)
def test_larger_of_two_devices_in_both_orders(case, first, second):
    figure = STRESS[case][0]
    limit = _limit(case)
    result = _stressed(case, [[first * limit], [second * limit]])
    assert result.worst()[figure].value == pytest.approx(0.9 * limit)
    assert result.worst()[figure].device == ("x0" if first > second else "x1")


@pytest.mark.parametrize("first, second", [(0.7, 0.9), (0.9, 0.7)])
@pytest.mark.parametrize("case", STRESS)
def test_larger_of_two_times_in_both_orders(case, first, second):
    figure = STRESS[case][0]
    limit = _limit(case)
    result = _stressed(case, [[first * limit, second * limit]])
    assert result.worst()[figure].value == pytest.approx(0.9 * limit)
    assert result.worst()[figure].time == (0.0 if first > second else 1e-9)


def test_reverse_biased_junctions_read_zero():
    """Every junction reverse biased by 0.6 V gives 0, never a negative figure."""
    device = Device("xm", "n", ("d", "g", "s", "0"))
    time = np.array([0.0, 1e-9])
    result = check([device], {"time": time, "d": np.full(2, 0.6), "g": np.full(2, 1.2), "s": np.full(2, 0.6)})
    assert result.forward.value == pytest.approx(-0.6)
    assert f"{result.figures()['forward_v']:.6f}" == "0.000000"
    assert result.passed


def test_device_node_missing_from_waveforms_fails():
    device = Device("xdut.xm12", "p", ("out", "in", "vdd", "vdd"))
    waves = {"time": np.zeros(2), "out": np.zeros(2), "vdd": np.ones(2)}
    with pytest.raises(SoaError, match="xdut.xm12: gate node in is not in the waveforms"):
        check([device], waves)


def test_no_device_fails():
    with pytest.raises(SoaError, match="no MOS device"):
        check([], {"time": np.zeros(2)})


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_is_flattened():
    """Includes, continuations, comments, globals, gnd and both .subckt parameter forms."""
    assert read_deck(CASES / "soa_deck.spice") == [
        Device("xdrv.xn",    "n", ("out", "in", "0", "0")),
        Device("xdrv.xp",    "p", ("out", "in", "vdd", "vdd")),
        Device("xsw",        "n", ("in", "out", "boot", "0")),
        Device("xbuf.x1.xn", "n", ("xbuf.mid", "out", "0", "0")),
        Device("xbuf.x1.xp", "p", ("xbuf.mid", "out", "vdd", "vdd")),
        Device("xbuf.x2.xn", "n", ("q", "xbuf.mid", "0", "0")),
        Device("xbuf.x2.xp", "p", ("q", "xbuf.mid", "vdd", "vdd")),
    ]


@pytest.mark.parametrize("deck, message", [
    ("missing.spice", "no such file"),
    ("soa_no_mos.spice", "no MOS device"),
    ("soa_undefined.spice", "soa_undefined.spice:5: subcircuit comparator"),
])
def test_bad_deck_fails(deck, message):
    with pytest.raises(SoaError, match=message):
        read_deck(CASES / deck)


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tran_ascii.raw", "tran_binary.raw"])
def test_raw_written_by_ngspice(written, name):
    """The divider's midpoint is three quarters of the ramp, 0.12 V/ns."""
    waves = read_raw(written / name)
    assert {"time", "in", "x1.mid", "i(vin)"} <= set(waves)
    assert waves["time"][-1] == pytest.approx(10e-9)
    assert waves["in"] == pytest.approx(1.2e8 * waves["time"], abs=1e-9)
    assert waves["x1.mid"] == pytest.approx(0.75 * waves["in"], abs=1e-9)


def test_ascii_and_binary_agree(written):
    ascii = read_raw(written / "tran_ascii.raw")
    binary = read_raw(written / "tran_binary.raw")
    assert set(ascii) == set(binary)
    for name in ascii:
        assert ascii[name] == pytest.approx(binary[name], rel=1e-14, abs=1e-300)


@pytest.mark.parametrize("name, message", [
    ("ac.raw", "complex data"),
    ("op.raw", "no time vector"),
    ("tiny.sp", "not an ngspice raw file"),
])
def test_raw_that_is_not_a_transient_fails(written, name, message):
    with pytest.raises(SoaError, match=message):
        read_raw(written / name)


def test_truncated_binary_raw_fails(written, tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes((written / "tran_binary.raw").read_bytes()[:-8])
    with pytest.raises(SoaError, match="truncated"):
        read_raw(path)


def test_ascii_raw_cut_inside_its_last_number_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text((CASES / "soa_pair_raw.txt").read_text().rstrip()[:-1])
    with pytest.raises(SoaError, match="truncated"):
        read_raw(path)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command_reads_signoff_folder(tmp_path):
    """Worst of three devices, one of them inside a subcircuit."""
    shutil.copy(CASES / "soa_pair.spice", tmp_path / "run.sp")
    shutil.copy(CASES / "soa_pair_raw.txt", tmp_path / "soa.raw")
    result = _soa(environment=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout) == {"vgs_v": 1.5, "vgd_v": 1.2, "vds_v": 1.3, "forward_v": 0.05,
                                       "devices": 3, "soa_ok": 1}
    worst = re.findall(r"^\* (\w+) \S+ V at (\S+), (\S+) ns$", result.stdout, re.MULTILINE)
    assert worst == [("vgs_v", "xa", "1"), ("vgd_v", "xf.xm", "1"), ("vds_v", "xa", "1"), ("forward_v", "xb", "2")]


def _garbled(tmp_path: Path, change) -> Path:
    path = tmp_path / "garbled.raw"
    path.write_text(change((CASES / "soa_pair_raw.txt").read_text()))
    return path


@pytest.mark.parametrize("deck, raw, message", [
    ("soa_pair.spice", "missing.raw", "missing.raw: no such file"),
    ("missing.spice", "soa_pair_raw.txt", "missing.spice: no such file"),
    ("soa_pair.spice", lambda text: text.rsplit("\t", 3)[0] + "\n", "truncated"),
    ("soa_pair.spice", lambda text: text.replace("4.000000000000000e-01", "4.0O0e-01"), "not a number"),
    ("soa_missing_node.spice", "soa_pair_raw.txt", "gate node gc is not in the waveforms"),
    ("soa_no_mos.spice", "soa_pair_raw.txt", "no MOS device"),
])
def test_command_on_bad_input_fails(tmp_path, deck, raw, message):
    raw = _garbled(tmp_path, raw) if callable(raw) else CASES / raw
    result = _soa("--deck", str(CASES / deck), "--raw", str(raw))
    assert result.returncode != 0
    assert message in result.stderr
    assert _figures(result.stdout) == {}


def test_command_with_nothing_given_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = _soa(environment=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ---------------------------------------------------------------------------
# Bootstrapped gate
# ---------------------------------------------------------------------------

def test_boosted_gate_against_hand_calculation(tmp_path):
    """Cb charged to VDD and stacked on VIN shares its charge with the gate.

    The gate is held at VIN while Cb charges, so the charge Cb VDD spreads
    over Cb, Cg and the gate, and Vgs = VDD Cb / (Cb + Cg + Cgate). Cgate
    of the on nfet_01v8_lvt is about 8.3 fF/um2 over 0.42 um by 0.35 um
    plus overlap, near 1.5 fF, so Vgs = 1.2 x 500 / 551.5 = 1.088 V. The
    gate itself reaches VIN + 1.088 = 1.69 V. The drain sits at VIN too,
    so Vgd is the same and Vds is zero.
    """
    deck = f"""bootstrapped gate
.lib {KIT} tt
vdd     VDD     0       1.2
vin     VIN     0       0.6
vcharge CHARGE  0       pwl(0 1.2 10n 1.2 10.1n 0)
vboost  BOOST   0       pwl(0 0 12n 0 12.1n 1.2)
s1      VDD     CT      CHARGE  0  sw
s2      CB      0       CHARGE  0  sw
s3      G       VIN     CHARGE  0  sw
s4      CT      G       BOOST   0  sw
s5      CB      VIN     BOOST   0  sw
cb      CT      CB      500f
cg      G       0       50f
xm1     VIN     G       VIN     0  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.model sw sw vt=0.6 vh=0.1 ron=1k roff=1e12
.control
set num_threads=1
tran 10p 30n
write boost.raw
.endc
.end
"""
    run = _ngspice(tmp_path, "boost.sp", deck)
    assert run.returncode == 0, run.stdout + run.stderr

    result = _soa("--deck", str(tmp_path / "boost.sp"), "--raw", str(tmp_path / "boost.raw"))
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    hand = 1.2 * 500 / (500 + 50 + 1.5)
    assert figures["vgs_v"] == pytest.approx(hand, rel=0.05)
    assert figures["vgd_v"] == pytest.approx(hand, rel=0.05)
    assert figures["vds_v"] == pytest.approx(0, abs=1e-6)
    assert figures["devices"] == 1
    assert figures["soa_ok"] == 1
