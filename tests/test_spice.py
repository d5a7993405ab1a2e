# ---------------------------------------------------------------------------
# test_spice.py  logical lines of SPICE text
# ---------------------------------------------------------------------------

import pytest

from matsar.analysis.spice import logical_lines


class CaseError(ValueError):
    pass


def test_continuations_join_onto_their_first_line():
    text = "* banner\nX1 a b\n+ c d\n\nR1 a 0 1k\n+ tc=0\n"
    assert logical_lines(text, "case", CaseError) == [(2, "X1 a b c d"), (5, "R1 a 0 1k tc=0")]


def test_continuation_with_nothing_before_it_raises_the_callers_error():
    with pytest.raises(CaseError, match="case:2: continuation"):
        logical_lines("* banner\n+ c d\n", "case", CaseError)


def test_title_is_skipped_only_when_asked():
    text = "title line\nV1 a 0 1\n"
    assert logical_lines(text, "case", CaseError, skip_title=True) == [(2, "V1 a 0 1")]
    assert logical_lines(text, "case", CaseError)[0] == (1, "title line")


def test_inline_comments_are_dropped_only_when_asked():
    text = "R1 a b 1k ; note\nR2 a b 2k $ note\nR3 a$b c 3k\n"
    assert logical_lines(text, "case", CaseError, inline=True) == [
        (1, "R1 a b 1k"), (2, "R2 a b 2k"), (3, "R3 a$b c 3k")]
    assert logical_lines(text, "case", CaseError)[0] == (1, "R1 a b 1k ; note")
