# ---------------------------------------------------------------------------
# test_primitives.py  parameter checks and structure of the primitives
# ---------------------------------------------------------------------------

import pytest

from matsar.cell import ParameterError
from matsar.primitives.guard_ring import GuardRing
from matsar.primitives.mosfet import Island, Mosfet, SeriesPair, SharedPair
from matsar.primitives.pair import LatchPair, MatchedPair, centroid_order


# ---------------------------------------------------------------------------
# MOSFET limits
# ---------------------------------------------------------------------------

def test_mosfet_at_limits():
    device = Mosfet(kind="n", w=0.42, l=0.35)
    assert device.w == 0.42 and device.l == 0.35


@pytest.mark.parametrize("field, value, bound", [("w", 0.41, "0.42"), ("l", 0.34, "0.35"),
                                                 ("w", 100.01, "100"), ("l", 20.01, "20")])
def test_mosfet_just_past_each_limit(field, value, bound):
    values = dict(kind="p", w=1.0, l=1.0)
    values[field] = value
    with pytest.raises(ParameterError) as error:
        Mosfet(**values)
    text = str(error.value)
    assert f"mosfet.{field}" in text and str(value) in text and bound in text


def test_mosfet_unknown_kind_and_parameter():
    with pytest.raises(ParameterError, match="kind"):
        Mosfet(kind="x", w=1.0, l=1.0)
    with pytest.raises(ParameterError, match="width"):
        Mosfet(kind="n", w=1.0, l=1.0, width=2.0)


def test_mosfet_fingers_and_dummies():
    device = Mosfet(kind="n", w=1.0, l=0.5, nf=3, dummies=True)
    island, = device.islands("D", "G", "S", "VSS", "VDD")
    assert island.strips == ("S", "S", "D", "S", "D", "D")
    assert island.gates == ("VSS", "G", "G", "G", "VSS")
    devices = device.devices("m", "D", "G", "S", "VSS", "VDD")
    assert [d.g for d in devices].count("G") == 3
    dummies = [d for d in devices if d.g == "VSS"]
    assert {(d.d, d.s) for d in dummies} == {("S", "S"), ("D", "D")}
    with pytest.raises(ParameterError, match="nf"):
        Mosfet(kind="n", w=1.0, l=0.5, nf=0)


def test_pmos_dummies_sit_at_vdd():
    device = Mosfet(kind="p", w=1.0, l=1.0, nf=2, dummies=True)
    assert {d.g for d in device.devices("m", "D", "G", "S", "VSS", "VDD")} == {"G", "VDD"}
    assert all(d.b == "VDD" for d in device.devices("m", "D", "G", "S", "VSS", "VDD"))


def test_island_needs_one_strip_more_than_gates():
    with pytest.raises(ValueError, match="one strip more"):
        Island("n", 1.0, 0.5, ("A", "B"), ("G", "G"))


# ---------------------------------------------------------------------------
# Pairs
# ---------------------------------------------------------------------------

def _centre(island: Island, gate: str) -> float:
    places = [index for index, net in enumerate(island.gates) if net == gate]
    return sum(places) / len(places)


@pytest.mark.parametrize("nf", [4, 8, 12])
def test_matched_pair_is_common_centroid(nf):
    pair = MatchedPair(kind="n", w=2.0, l=0.5, nf=nf)
    island, = pair.islands("DA", "GA", "DB", "GB", "S", "VSS", "VDD")
    assert island.gates.count("GA") == island.gates.count("GB") == nf
    assert _centre(island, "GA") == pytest.approx(_centre(island, "GB"))
    assert island.gates[0] == island.gates[-1] == "VSS"
    assert island.strips[0] == island.strips[-1] == "S"
    assert island.strips.count("DA") == island.strips.count("DB")


def test_centroid_order_rejects_odd_units():
    assert centroid_order(2) == "ABBA"
    assert centroid_order(4) == "ABBABAAB"
    with pytest.raises(ValueError):
        centroid_order(3)


@pytest.mark.parametrize("nf", [2, 6])
def test_matched_pair_fingers_multiple_of_four(nf):
    with pytest.raises(ParameterError, match="matched_pair.nf"):
        MatchedPair(kind="n", w=2.0, l=0.5, nf=nf)


def test_matched_pair_schematic_counts():
    devices = MatchedPair(kind="n", w=2.0, l=0.5, nf=4).devices("in", "DA", "GA", "DB", "GB", "S", "VSS", "VDD")
    assert len(devices) == 10
    assert sum(d.g == "GA" for d in devices) == sum(d.g == "GB" for d in devices) == 4


def test_latch_pair_cross_coupled():
    pair = LatchPair(kind="n", w=1.0, l=0.35, nf=2)
    left, right = pair.islands("OA", "SA", "OB", "SB", "VSS", "VDD")
    assert set(left.gates) == {"VSS", "OB"} and set(right.gates) == {"VSS", "OA"}
    devices = pair.devices("l", "OA", "SA", "OB", "SB", "VSS", "VDD")
    assert {(d.d, d.g, d.s) for d in devices if d.g != "VSS"} == {("OA", "OB", "SA"), ("OB", "OA", "SB")}
    with pytest.raises(ParameterError, match="latch_pair.nf"):
        LatchPair(kind="n", w=1.0, l=0.35, nf=0)


def test_series_and_shared_pairs():
    stack = SeriesPair(kind="n", w=1.0, l=0.35)
    assert stack.islands("Y", "A", "B", "X", "VSS", "VSS", "VDD")[0].strips == ("Y", "X", "VSS")
    shared = SharedPair(kind="p", w=1.0, l=1.0)
    assert shared.islands("Y", "A", "VDD", "B", "Y", "VSS", "VDD")[0].strips == ("Y", "VDD", "Y")
    with pytest.raises(ParameterError, match="series_pair.l"):
        SeriesPair(kind="n", w=1.0, l=0.3)


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def test_guard_ring_limits():
    assert GuardRing(kind="n").width == 0.41
    with pytest.raises(ParameterError, match="guard_ring.width"):
        GuardRing(kind="p", width=0.40)
    with pytest.raises(ParameterError, match="guard_ring.kind"):
        GuardRing(kind="q")
