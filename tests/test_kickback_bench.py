# ---------------------------------------------------------------------------
# test_kickback_bench.py  the nine-decision drift figures on planted drift
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tests.paths import COMPARATOR as NETLIST, KIT, ROOT

DECK = ROOT / "benches/kickback.sp"

# planted charge
DECISIONS = 9
INPUT_C = 18e-15
PULSE = 0.7e-9          # flat top plus one edge; the whole pulse ends 1.1 ns into a 1.5 ns reset
PLANT_DELAY = "{tedge + teval + 300p}"

# planted drift in uV
WORST = {"high_larger": (400.0, -150.0), "alt_larger": (150.0, -400.0)}
NEAR = {"just_above": (2, -520.0), "just_below": (1, 480.0)}
WRONG_STEP_V = -0.06
SILENT_STEP_V = -0.5
LIMIT_UV = 500.0


def _missing() -> str | None:
    if shutil.which("ngspice") is None:
        return "ngspice is not on PATH"
    if not NETLIST.exists():
        return f"{NETLIST} is missing: run make build first"
    return None


def _capacitance(node: str) -> float:
    """The deck's capacitor on the node plus the comparator's input, roughly."""
    name = "ctop" if node.startswith("INP") else "cb"
    found = re.search(rf"^\.param\s+{name}\s*=\s*([\d.]+)p\s*$", DECK.read_text(), re.MULTILINE)
    assert found, f"the deck's {name} changed; update this test"
    return float(found.group(1)) * 1e-12 + INPUT_C


def _source(name: str, node: str, volts: float, delay: str, period: str) -> str:
    """A current pulse (100 ps edges) that moves the floating node by volts."""
    current = volts * _capacitance(node) / PULSE
    return f"i{name} 0 {node} pulse(0 {current:.6g} {delay} 100p 100p {PULSE - 100e-12:.4g} {period})"


def _drift(instance: int, drift_uv: float) -> str:
    """A pulse in every reset, into INP for a positive drift and INN for a negative one."""
    node = f"INP{instance}" if drift_uv >= 0 else f"INN{instance}"
    return _source(f"drift{instance}", node, abs(drift_uv) * 1e-6 / DECISIONS, PLANT_DELAY, "{tcycle}")


def _deck(lines=(), edit=None, netlist: Path = NETLIST) -> str:
    deck = DECK.read_text()
    title, body = deck.split("\n", 1)
    assert "index <= 9" in body, "the deck's decision count changed; update this test"
    assert not re.search(r"^\.param\s+vdd\b", body, re.MULTILINE | re.IGNORECASE), "the deck sets vdd"
    if edit is not None:
        body = edit(body)
    return "\n".join([title, f".lib {KIT} tt", f".include {netlist}", ".param vdd=1.08", ".temp 27",
                      *lines, body])


def _run(directory: Path, name: str, text: str) -> subprocess.CompletedProcess:
    path = directory / f"{name}.sp"
    path.write_text(text)
    return subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)


def _figures(output: str) -> dict:
    found = re.findall(r"^(\w+_uv|share_pct)\s*=\s*(\S+)", output, re.MULTILINE)
    return {name: float(value) for name, value in found}


def _small_bot_steps(body: str) -> str:
    assert "{-2 * vstep}" in body, "the deck's BOT steps changed; update this test"
    return body.replace("{-2 * vstep}", "{-0.5 * vstep}")


def _near(directory: Path, name: str, plain) -> subprocess.CompletedProcess | None:
    """The plant that brings the pattern's total drift, with the unplanted drift, to the target."""
    instance, target = NEAR[name]
    key = "drift_high_uv" if instance == 1 else "drift_alt_uv"
    unplanted = _figures(plain.result().stdout).get(key)
    if unplanted is None:
        return None
    return _run(directory, name, _deck([_drift(instance, target - unplanted)]))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every deck starts at once, so that the file stays inside CI's two minutes."""
    if _missing() is not None:
        yield {}
        return
    directory = tmp_path_factory.mktemp("kickback")
    wrong_high = _source("wrong", "INP1", WRONG_STEP_V, "{tedge + 3 * tcycle - treset + 300p}", "1")
    silent = [_source(f"silent{node}", node, SILENT_STEP_V, "{tedge + 3 * tcycle - treset + 300p}", "1")
              for node in ("INP1", "INN1")]
    with ThreadPoolExecutor(max_workers=8) as pool:
        futures = {"plain": pool.submit(_run, directory, "plain", _deck())}
        for name, (high, alt) in WORST.items():
            futures[name] = pool.submit(_run, directory, name, _deck([_drift(1, high), _drift(2, alt)]))
        futures["wrong_alt"] = pool.submit(_run, directory, "wrong_alt", _deck(edit=_small_bot_steps))
        futures["wrong_high"] = pool.submit(_run, directory, "wrong_high", _deck([wrong_high]))
        futures["silent"] = pool.submit(_run, directory, "silent", _deck(silent))
        for name in NEAR:
            futures[name] = pool.submit(_near, directory, name, futures["plain"])
        yield futures


def _result(runs, name: str) -> subprocess.CompletedProcess:
    missing = _missing()
    if missing is not None:
        pytest.fail(missing)
    result = runs[name].result()
    if result is None:
        pytest.fail("the unplanted run gave no per-pattern drift figure")
    return result


# baseline
def test_unplanted_comparator_gives_a_drift_figure(runs):
    result = _result(runs, "plain")
    figures = _figures(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "drift_uv" in figures
    assert figures["drift_uv"] == pytest.approx(
        max(abs(figures["drift_high_uv"]), abs(figures["drift_alt_uv"])), abs=0.01)


# worst pattern pick
@pytest.mark.parametrize("name, larger", [("high_larger", "drift_high_uv"), ("alt_larger", "drift_alt_uv")])
def test_worst_pattern_is_picked(runs, name, larger):
    """Each figure is its plant plus the unplanted drift of its pattern."""
    plain = _figures(_result(runs, "plain").stdout)
    result = _result(runs, name)
    figures = _figures(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    for key, planted in zip(("drift_high_uv", "drift_alt_uv"), WORST[name]):
        assert figures[key] * planted > 0, key
        assert figures[key] == pytest.approx(planted + plain[key], abs=0.03 * abs(planted)), key
    assert figures["drift_uv"] == pytest.approx(abs(figures[larger]), abs=0.01)


# around the limit
def _near_figure(runs, name: str) -> float:
    result = _result(runs, name)
    figure = _figures(result.stdout).get("drift_uv")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure is not None
    assert figure == pytest.approx(abs(NEAR[name][1]), rel=0.03)
    return figure


def test_drift_just_past_the_limit(runs):
    assert _near_figure(runs, "just_above") > LIMIT_UV


def test_drift_just_inside_the_limit(runs):
    assert _near_figure(runs, "just_below") < LIMIT_UV


# wrong-way decisions
def test_small_bot_steps_fail_the_run(runs):
    """A quarter of the BOT step leaves TOP above B, so the second decision goes high."""
    result = _result(runs, "wrong_alt")
    assert result.returncode != 0
    assert "drift_uv" not in _figures(result.stdout)
    assert "decision 2 of the alternating pattern went the wrong way" in result.stdout


def test_negative_step_on_inp1_fails_the_run(runs):
    """A 60 mV drop of INP1 in the reset before decision 4 turns that decision low."""
    result = _result(runs, "wrong_high")
    assert result.returncode != 0
    assert "drift_uv" not in _figures(result.stdout)
    assert "decision 4 of the all-high pattern went the wrong way" in result.stdout


# no decision
def test_inputs_below_threshold_fail_the_run(runs):
    """Both inputs of the all-high instance 0.5 V down leave the first stage off, and Q
    still holds the last decision, so only RDY shows that decision 4 was never made."""
    result = _result(runs, "silent")
    assert result.returncode != 0
    assert "drift_uv" not in _figures(result.stdout)
    assert "decision 4 of the all-high pattern made no decision" in result.stdout


# missing netlist
def test_missing_netlist_fails_the_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = _run(tmp_path, "no_netlist", _deck(netlist=tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "drift_uv" not in _figures(result.stdout)
