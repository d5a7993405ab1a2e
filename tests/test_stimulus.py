# ---------------------------------------------------------------------------
# test_stimulus.py  ideal SAR controls of the switch benches
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from matsar import stimulus
from matsar.stimulus import StimulusError, levels, pwl, sources, vin

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "switch_current.sp"
DECK_CODES = [0, 0, 128, 255, 0]


def _level(changes, moment):
    found = changes[0][1]
    for at, level in changes:
        if at <= moment:
            found = level
    return found


# ---------------------------------------------------------------------------
# Conversion sequence
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 1, 85, 128, 170, 254, 255])
def test_each_group_ends_the_conversion_at_its_bit(code):
    found = levels([code])
    for index, name in enumerate(stimulus.GROUPS):
        assert _level(found[name], 190.0) == (code >> (7 - index)) & 1
    assert _level(found["DT"], 190.0) == 0


def test_trial_of_each_bit_starts_as_the_bit_above_is_decided():
    found = levels([0])
    for index in range(1, 8):
        decided = stimulus.FIRST_CYCLE + (index - 1) * stimulus.CYCLE
        name = stimulus.GROUPS[index]
        assert _level(found[name], decided - 0.1) == 0
        assert _level(found[name], decided + 0.1) == 1


def test_set_phase_data_settles_while_en_is_low_and_b7_leads():
    found = levels([255, 0])
    for period in (0, 1):
        start = period * stimulus.PERIOD
        for name in stimulus.GROUPS[1:] + ("DT",):
            assert _level(found[name], start + stimulus.SET_DATA + 0.1) == 0
            assert _level(found["EN"], start + stimulus.SET_DATA + 0.1) == 0
        assert _level(found["EN7"], start + stimulus.SET_B7 + 0.1) == 1
        assert _level(found["EN"], start + stimulus.SET_B7 + 0.1) == 0
        assert _level(found["D7"], start + stimulus.SET_B7 + 0.1) == 1


def test_precharge_sends_every_plate_high_while_s0_holds_top():
    found = levels([0, 0])
    moment = stimulus.PERIOD + stimulus.PRECHARGE + 0.1
    assert _level(found["S0ON"], moment) == 1 and _level(found["EN"], moment) == 1
    assert all(_level(found[name], moment) == 1 for name in stimulus.GROUPS + ("DT",))
    assert _level(found["BON"], moment) == 0


@pytest.mark.parametrize("codes", [[], [256], [-1], [0, 300], [1.5], [True], ["7"]])
def test_codes_outside_eight_bits_are_refused(codes):
    with pytest.raises(StimulusError):
        levels(codes)


def test_unknown_control_is_refused():
    with pytest.raises(StimulusError, match="no control named RDY"):
        sources([0], ["RDY"])


# ---------------------------------------------------------------------------
# Residue network
# ---------------------------------------------------------------------------

def test_clock_rises_as_each_period_starts_and_falls_25_ns_in():
    found = levels(DECK_CODES)
    for period in range(len(DECK_CODES)):
        start = period * stimulus.PERIOD
        assert _level(found["CLK"], start + stimulus.CLOCK_ON - 0.1) == 0
        assert _level(found["CLK"], start + stimulus.CLOCK_ON + 0.1) == 1
        assert _level(found["CLK"], start + 24.9) == 1
        assert _level(found["CLK"], start + 25.1) == 0


def test_first_clock_edge_stays_after_zero():
    text = pwl(levels([0])["CLK"])
    assert text.startswith("pwl(0 0 0.1n 0 0.3n {vdd} 24.9n {vdd} 25.1n 0")


def test_reset_spans_the_first_clock_rise_and_ends_before_the_first_windowed_period():
    changes = levels(DECK_CODES)["RST_N"]
    assert changes == [(0.0, 0), (stimulus.RESET_OFF, 1)]
    assert stimulus.CLOCK_ON + stimulus.EDGE / 2 < stimulus.RESET_OFF - stimulus.EDGE / 2
    assert stimulus.RESET_OFF + stimulus.EDGE / 2 < stimulus.PERIOD + stimulus.CLOCK_ON - stimulus.EDGE / 2
    assert pwl(changes) == "pwl(0 0 99.9n 0 100.1n {vdd})"


def test_noise_shaping_is_enabled_throughout():
    changes = levels(DECK_CODES)["NS_EN"]
    assert changes == [(0.0, 1)]
    assert pwl(changes) == "pwl(0 {vdd})"


def test_every_share_from_the_second_period_on_is_noise_shaped():
    found = levels(DECK_CODES)
    for period in range(1, len(DECK_CODES)):
        start = period * stimulus.PERIOD
        latch = start + stimulus.CLOCK_ON
        assert _level(found["RST_N"], latch - stimulus.EDGE) == 1
        assert _level(found["NS_EN"], latch - stimulus.EDGE) == 1
        assert _level(found["SHARE"], start + stimulus.SHARE_ON + 0.1) == 1
        assert _level(found["RST_N"], start + stimulus.SHARE_ON + 0.1) == 1


def test_share_ends_with_the_next_clock_rise():
    found = levels([0, 0])
    assert stimulus.SHARE_OFF == pytest.approx(stimulus.PERIOD + stimulus.CLOCK_ON)
    assert _level(found["SHARE"], stimulus.SHARE_OFF - 0.1) == 1
    assert _level(found["SHARE"], stimulus.SHARE_OFF + 0.1) == 0
    assert _level(found["CLK"], stimulus.SHARE_OFF + 0.1) == 1


# ---------------------------------------------------------------------------
# Source text
# ---------------------------------------------------------------------------

def test_edges_are_centred_on_each_change():
    assert pwl([(0.0, 0), (3.0, 1), (6.0, 0)]) == "pwl(0 0 2.9n 0 3.1n {vdd} 5.9n {vdd} 6.1n 0)"


def test_repeated_levels_add_no_points():
    assert pwl([(0.0, 0), (3.0, 1), (4.0, 1), (6.0, 0)]) == pwl([(0.0, 0), (3.0, 1), (6.0, 0)])


def test_vin_sits_at_the_centre_of_each_code_and_steps_in_the_precharge():
    text = vin([0, 255])
    assert "pwl(0 {0.00195312 * vdd} 202.9n {0.00195312 * vdd} 203.1n {0.998047 * vdd})" in text


def _printed(capsys, *options) -> list[str]:
    stimulus.main([*options, *(str(code) for code in DECK_CODES)])
    return capsys.readouterr().out.splitlines()


def _names(lines: list[str]) -> list[str]:
    return [line.split()[1] for line in lines]


def test_command_prints_the_switch_and_residue_controls(capsys):
    assert _names(_printed(capsys)) == ["VIN"] + stimulus.SWITCHES + stimulus.RESIDUE


def test_switches_option_leaves_out_the_residue_network(capsys):
    lines = _printed(capsys, "--switches")
    assert _names(lines) == ["VIN"] + stimulus.SWITCHES
    assert "\n".join(lines) + "\n" == vin(DECK_CODES) + sources(DECK_CODES, stimulus.SWITCHES)


def test_switch_current_deck_holds_the_generated_controls(capsys):
    lines = DECK.read_text().splitlines()
    generated = _printed(capsys)
    start = lines.index(generated[0])
    assert lines[start:start + len(generated)] == generated
