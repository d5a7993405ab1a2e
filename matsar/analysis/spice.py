# ---------------------------------------------------------------------------
# spice.py  SPICE text as logical lines and one subcircuit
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


def one_subcircuit(text: str, source: str, error: type[Exception], inline: bool = False,
                   what: str = "a netlist") -> tuple[str, tuple[str, ...], list[tuple[str, list[str]]]]:
    """Name, ports and element lines of the one subcircuit that a netlist holds.

    Each element comes with its place (source:line) and its fields. Anything
    outside the subcircuit but a closing .end, a second subcircuit, or a dot
    line inside it raises the caller's error type.
    """
    cell = None
    inside = False
    ended = False
    ports: tuple[str, ...] = ()
    elements: list[tuple[str, list[str]]] = []
    for number, line in logical_lines(text, source, error, inline=inline):
        where = f"{source}:{number}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if ended:
            raise error(f"{where}: text after .end")

        # outside the subcircuit
        if not inside:
            if keyword == ".subckt":
                if cell is not None:
                    raise error(f"{where}: a second subcircuit {' '.join(tokens[1:2])}, "
                                f"but {what} holds one cell")
                if len(tokens) < 2:
                    raise error(f"{where}: .subckt without a name")
                ports = tuple(tokens[2:])
                if any("=" in port for port in ports):
                    raise error(f"{where}: parameters on the .subckt line are not understood")
                cell, inside = tokens[1], True
                continue
            if keyword == ".end" and len(tokens) == 1:
                ended = True
                continue
            raise error(f"{where}: line outside a subcircuit is not understood ({tokens[0]})")

        # end of the subcircuit
        if keyword == ".ends":
            if len(tokens) > 1 and tokens[1].lower() != cell.lower():
                raise error(f"{where}: .ends {tokens[1]} closes subcircuit {cell}")
            inside = False
            continue
        if keyword.startswith("."):
            raise error(f"{where}: {tokens[0]} inside subcircuit {cell} is not understood")
        elements.append((where, tokens))

    if cell is None:
        raise error(f"{source}: no .subckt line")
    if inside:
        raise error(f"{source}: subcircuit {cell} has no .ends")
    return cell, ports, elements
