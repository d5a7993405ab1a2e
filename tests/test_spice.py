# ---------------------------------------------------------------------------
# test_spice.py  logical lines and the one subcircuit of SPICE text
# ---------------------------------------------------------------------------

import pytest

from matsar.analysis.spice import logical_lines, one_subcircuit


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


# ---------------------------------------------------------------------------
# One subcircuit
# ---------------------------------------------------------------------------

def test_one_subcircuit_gives_name_ports_and_elements():
    text = "* title\n.subckt cell A B\nC1 A B 1f\n+\nX1 A B B B model w=1\n.ends cell\n.end\n"
    cell, ports, elements = one_subcircuit(text, "t.spice", ValueError)
    assert (cell, ports) == ("cell", ("A", "B"))
    assert [(where, tokens[0]) for where, tokens in elements] == [("t.spice:3", "C1"), ("t.spice:5", "X1")]


@pytest.mark.parametrize("text, says", [
    (".subckt a X\nC1 X 0 1f\n.ends a\n.subckt b Y\n.ends b\n", "t.spice:4: a second subcircuit b"),
    (".subckt a X\nC1 X 0 1f\n", "t.spice: subcircuit a has no .ends"),
    ("C1 X 0 1f\n", "t.spice:1: line outside a subcircuit"),
    ("* only a comment\n", "t.spice: no .subckt line"),
    (".subckt a X\n.param w=1\n.ends a\n", "t.spice:2: .param inside subcircuit a"),
    (".subckt a X\n.ends b\n", "t.spice:2: .ends b closes subcircuit a"),
    (".subckt a X\n.ends a\n.end\nC1 X 0 1f\n", "t.spice:4: text after .end"),
    (".subckt a X w=1\n.ends a\n", "t.spice:1: parameters on the .subckt line"),
    (".subckt\n", "t.spice:1: .subckt without a name"),
])
def test_one_subcircuit_refuses_what_it_cannot_read(text, says):
    with pytest.raises(ValueError) as error:
        one_subcircuit(text, "t.spice", ValueError)
    assert says in str(error.value)
