# ---------------------------------------------------------------------------
# test_gradient.py  gradient study against a first-order hand calculation
# ---------------------------------------------------------------------------

import math

import pytest

from matsar.analysis.dnl import Weights, linearity
from matsar.analysis.gradient import GROUPS, raster, shifted
from matsar.blocks.cdac import Cdac

UNIT = 5.445e-15
SLOPE = 0.01 / 100            # 1 % per 100 um


@pytest.fixture(scope="module")
def places():
    return Cdac().unit_places()


def _ideal() -> Weights:
    groups = tuple(2 ** bit * UNIT for bit in range(7, -1, -1))
    return Weights(groups=groups, termination=UNIT, top=256 * UNIT + 100e-15)


def _centre(places):
    dac = [(x, y) for token, x, y in places if token in GROUPS + ["T"]]
    return (sum(x for x, _ in dac) / len(dac), sum(y for _, y in dac) / len(dac))


@pytest.mark.parametrize("angle", [0, 30, 90, 135])
def test_centroid_map_scales_groups_alike(places, angle):
    centre = _centre(places)
    cos, sin = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    moved = shifted(_ideal(), places, UNIT,
                    lambda index, x, y: SLOPE * ((x - centre[0]) * cos + (y - centre[1]) * sin))
    for weight, bit in zip(moved.groups[:-1], range(7, 0, -1)):
        assert weight / (2 ** bit * UNIT) == pytest.approx(1.0, abs=1e-12)


def test_raster_fill_matches_hand_calculation(places):
    """DNL of code 127 under a vertical gradient with b7 filled first.

    To first order the code is 1 + (dw7 - sum of dw of the rest) units wide,
    and the changes of all DAC places add to zero because their set is
    symmetric, so DNL(127) = (2 dw7 + dwT) / C, each dw being C times the
    slope times the sum of the heights above the centre of that group.
    """
    centre = _centre(places)
    filled = raster(places)
    height = {token: sum(y - centre[1] for item, _, y in filled if item == token)
              for token in ("7", "T")}
    hand = SLOPE * (2 * height["7"] + height["T"])
    moved = shifted(_ideal(), filled, UNIT, lambda index, x, y: SLOPE * (y - centre[1]))
    loop = linearity(moved).dnl[127]
    assert abs(hand) > 0.2
    assert loop == pytest.approx(hand, rel=0.03)
