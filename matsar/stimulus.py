# ---------------------------------------------------------------------------
# stimulus.py  ideal SAR controls for the switch benches
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse

# ---------------------------------------------------------------------------
# Phase times within a 200 ns period (ns)
# ---------------------------------------------------------------------------

PERIOD      = 200.0
EDGE        = 0.2        # every control edge
S0_ON       = 0.5
S0_OFF      = 26.0
PRECHARGE   = 3.0        # EN high with every D high
TRACK       = 6.0        # EN low
BUS_ON      = 6.5
BUS_OFF     = 26.3
SET_DATA    = 7.0        # D of the set phase, while EN is low
SET_B7      = 26.5       # b7 to VREFP before the others fall
SET_OTHERS  = 27.5
FIRST_CYCLE = 42.0
CYCLE       = 15.0
SHARE_ON    = 150.0
SHARE_OFF   = 200.2      # with the next CLK rise
CLOCK_ON    = 0.2        # CLK rise, kept after t = 0
CLOCK_OFF   = 25.0
RESET_OFF   = 100.0      # RST_N rises once, in the first period
WINDOW      = 26.0       # a code's window starts here and ends here in the next period

GROUPS      = ("D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0")
SWITCHES    = list(GROUPS) + ["DT", "EN", "EN7", "S0ON", "BON"]
RESIDUE     = ["CLK", "RST_N", "NS_EN", "SHARE"]


class StimulusError(ValueError):
    """Codes that the controls cannot give."""


def _check(codes: list[int]) -> None:
    if not codes:
        raise StimulusError("no codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255:
            raise StimulusError(f"code {code!r} is not an integer from 0 to 255")


def levels(codes: list[int]) -> dict[str, list[tuple[float, int]]]:
    """Logic level of every control from each time on, in ns, for one conversion per period."""
    _check(codes)
    found: dict[str, list[tuple[float, int]]] = {name: [(0.0, 0)] for name in SWITCHES + RESIDUE}

    # residue network: reset over the first CLK rise, noise shaping from then on
    found["RST_N"].append((RESET_OFF, 1))
    found["NS_EN"] = [(0.0, 1)]

    for period, code in enumerate(codes):
        start = period * PERIOD
        bits = [(code >> (7 - index)) & 1 for index in range(8)]

        # track: CLK, S0, precharge, bus
        found["CLK"] += [(start + CLOCK_ON, 1), (start + CLOCK_OFF, 0)]
        found["S0ON"] += [(start + S0_ON, 1), (start + S0_OFF, 0)]
        for name in GROUPS + ("DT",):
            found[name].append((start + PRECHARGE, 1))
        for name in ("EN", "EN7"):
            found[name] += [(start + PRECHARGE, 1), (start + TRACK, 0)]
        found["BON"] += [(start + BUS_ON, 1), (start + BUS_OFF, 0)]

        # set phase, its data settled while EN is low
        for name in GROUPS[1:] + ("DT",):
            found[name].append((start + SET_DATA, 0))
        found["EN7"].append((start + SET_B7, 1))
        found["EN"].append((start + SET_OTHERS, 1))

        # bit cycles: decide one bit and try the next
        for index in range(8):
            moment = start + FIRST_CYCLE + index * CYCLE
            found[GROUPS[index]].append((moment, bits[index]))
            if index < 7:
                found[GROUPS[index + 1]].append((moment, 1))

        found["SHARE"] += [(start + SHARE_ON, 1), (start + SHARE_OFF, 0)]
    return found


def pwl(changes: list[tuple[float, int]]) -> str:
    """PWL text with edges centred on each change, levels as 0 and {vdd}."""
    level = changes[0][1]
    points = [f"0 {_value(level)}"]
    for moment, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{moment - EDGE / 2:g}n {_value(level)}")
        points.append(f"{moment + EDGE / 2:g}n {_value(new)}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def _value(level: int) -> str:
    return "{vdd}" if level else "0"


def sources(codes: list[int], names: list[str] | None = None) -> str:
    """Voltage source lines of the controls, one conversion per period."""
    found = levels(codes)
    lines = []
    for name in names or list(found):
        if name not in found:
            raise StimulusError(f"no control named {name}")
        lines.append(f"v{name.lower():6s} {name:5s} 0     {pwl(found[name])}")
    return "\n".join(lines) + "\n"


def vin(codes: list[int]) -> str:
    """VIN at the centre of each code's step, changed during each precharge."""
    _check(codes)
    points = []
    for period, code in enumerate(codes):
        value = f"{{{(code + 0.5) / 256:.6g} * vdd}}"
        if period and value != previous:
            points.append(f"{period * PERIOD + PRECHARGE - EDGE / 2:g}n {previous}")
            points.append(f"{period * PERIOD + PRECHARGE + EDGE / 2:g}n {value}")
        elif not period:
            points.append(f"0 {value}")
        previous = value
    return "vin     VIN   0     pwl(" + " ".join(points) + ")\n"


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description="print the control sources of a switch bench")
    parser.add_argument("codes", type=int, nargs="+", help="one code per period")
    parser.add_argument("--switches", action="store_true",
                        help="only the controls of the switch cells, without the residue network's")
    args = parser.parse_args(argv)
    print(vin(args.codes) + sources(args.codes, SWITCHES if args.switches else None), end="")


if __name__ == "__main__":
    main()
