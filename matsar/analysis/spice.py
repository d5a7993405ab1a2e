# ---------------------------------------------------------------------------
# spice.py  SPICE text as logical lines, continuations joined
# ---------------------------------------------------------------------------

from __future__ import annotations

import re

# inline comments after a field: ; anywhere, $ or // standing alone
INLINE_COMMENT = re.compile(r";|(?:^|(?<=\s))(?:\$|//)(?=\s|$)")


def logical_lines(text: str, source: str, error: type[Exception], skip_title: bool = False,
                  inline: bool = False) -> list[tuple[int, str]]:
    """Non-comment lines with their + continuations joined, each with its first line's number.

    A continuation with nothing before it raises the caller's error type.
    With inline, comments after the fields are dropped as well.
    """
    joined: list[list] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if skip_title and number == 1:
            continue
        stripped = raw.strip()
        if stripped.startswith("*"):
            continue
        if inline:
            match = INLINE_COMMENT.search(stripped)
            if match:
                stripped = stripped[:match.start()].rstrip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not joined:
                raise error(f"{source}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + stripped[1:].strip()
            continue
        joined.append([number, stripped])
    return [(number, line) for number, line in joined]
