# ---------------------------------------------------------------------------
# test_bench.py  reading of printed figures, on garbled deck output
# ---------------------------------------------------------------------------

import subprocess

import pytest

from tests import bench
from tests.paths import ROOT


@pytest.mark.parametrize("deck, changed, extra, code, message", [
    ("benches/settle.sp", {"set_ns": "nan"}, "", 0, "set_ns printed as nan"),
    ("benches/settle.sp", {"set_ns": None}, "", 0, "not printed: set_ns"),
    ("benches/settle.sp", {}, "Error: no such vector x7d", 0, "no such vector x7d"),
    ("benches/settle.sp", {}, "", 1, "exit 1"),
    ("benches/ron.sp", {"ron_s1_ohm": "nan"}, "", 0, "ron_s1_ohm printed as nan"),
    ("benches/ron.sp", {"ron_s1_ohm": None}, "", 0, "not printed: ron_s1_ohm"),
    ("benches/ron.sp", {}, " meas tran s1off when v(xres.s1_on)=0.5 fall=1 failed!", 0, "s1off"),
    ("benches/ron.sp", {}, "", 1, "exit 1"),
    ("benches/droop.sp", {"droop_mv": "nan"}, "", 0, "droop_mv printed as nan"),
    ("benches/droop.sp", {"droop_mv": None}, "", 0, "not printed: droop_mv"),
    ("benches/droop.sp", {}, "Error: no such vector v(xres.g2)", 0, "no such vector"),
    ("benches/droop.sp", {}, "", 1, "exit 1"),
    ("benches/share.sp", {"share_time_ns": "nan"}, "", 0, "share_time_ns printed as nan"),
    ("benches/share.sp", {"order_margin_ns": None}, "", 0, "not printed: order_margin_ns"),
    ("benches/share.sp", {}, " meas tran s2_open when v(xres.g2)=9.000000e-01 fall=1 failed!", 0, "s2_open"),
    ("benches/share.sp", {}, "", 1, "exit 1"),
])
def test_garbled_output_raises(deck, changed, extra, code, message):
    """A nan, a missing figure, an error line or a non-zero exit leaves no figures."""
    names = bench.printed(ROOT / deck)
    assert names, f"{deck} prints no figures"
    values = {name: "1.0" for name in names} | changed
    output = "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None) + extra
    with pytest.raises(bench.BenchError, match=message):
        bench.figures(subprocess.CompletedProcess([], code, output, ""), ROOT / deck)


@pytest.mark.parametrize("deck", ["benches/settle.sp", "benches/ron.sp", "benches/droop.sp", "benches/share.sp"])
def test_clean_output_gives_every_printed_figure(deck):
    names = bench.printed(ROOT / deck)
    output = "".join(f"{name} = {index}.5\n" for index, name in enumerate(names))
    figures = bench.figures(subprocess.CompletedProcess([], 0, output, ""), ROOT / deck)
    assert figures == {name: index + 0.5 for index, name in enumerate(names)}
