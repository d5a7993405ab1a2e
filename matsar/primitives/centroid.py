# ---------------------------------------------------------------------------
# centroid.py  common-centroid map of the capacitor array
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

# ---------------------------------------------------------------------------
# Groups and map size
# ---------------------------------------------------------------------------

BINARY      = {"7": 128, "6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1}
TERMINATION = "T"
RESIDUE     = "R"
DUMMY       = "-"
TOKENS      = set(BINARY) | {TERMINATION, RESIDUE, DUMMY}

ROWS        = 17         # odd, so that b0 and the termination share the centre row
DAC_PAIRS   = 8          # column pairs holding the DAC units
RESIDUE_UNITS = (32, 64, 128, 256)

DATA = Path(__file__).resolve().parents[1] / "data"


class MapError(ValueError):
    """A centroid map that is malformed or not common-centroid."""


@dataclass(frozen=True)
class CentroidMap:
    """Group of every place, one string per row, top row first."""
    rows: tuple[str, ...]

    @classmethod
    def parse(cls, text: str, source: str = "map") -> "CentroidMap":
        rows = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            tokens = line.split()
            unknown = [token for token in tokens if token not in TOKENS]
            if unknown:
                raise MapError(f"{source}:{number}: unknown places {unknown}")
            rows.append("".join(tokens))
        if not rows:
            raise MapError(f"{source}: no rows")
        if len({len(row) for row in rows}) != 1:
            raise MapError(f"{source}: rows of unequal length")
        return cls(tuple(rows))

    @classmethod
    def load(cls, residue_units: int) -> "CentroidMap":
        path = map_path(residue_units)
        return cls.parse(path.read_text(), str(path))

    def text(self, note: str = "") -> str:
        lines = [f"# {line}" for line in note.splitlines()]
        lines += [" ".join(row) for row in self.rows]
        return "\n".join(lines) + "\n"

    @property
    def height(self) -> int:
        return len(self.rows)

    @property
    def width(self) -> int:
        return len(self.rows[0])

    def places(self, token: str) -> list[tuple[int, int]]:
        return [(row, column) for row, text in enumerate(self.rows)
                for column, place in enumerate(text) if place == token]

    def count(self, token: str) -> int:
        return sum(row.count(token) for row in self.rows)

    def column_kinds(self) -> list[str]:
        """R for a column of residue units (and spares), D for a DAC column."""
        kinds = []
        for column in range(self.width):
            places = {row[column] for row in self.rows}
            kinds.append(RESIDUE if RESIDUE in places else "D")
        return kinds

    def centroid(self, token: str) -> tuple[float, float]:
        places = self.places(token)
        if not places:
            raise MapError(f"no place holds group {token}")
        return (sum(row for row, _ in places) / len(places),
                sum(column for _, column in places) / len(places))

    def centre(self) -> tuple[float, float]:
        return ((self.height - 1) / 2, (self.width - 1) / 2)

    def central_places(self) -> list[tuple[int, int]]:
        row = self.height // 2
        return [(row, self.width // 2 - 1), (row, self.width // 2)]

    def column_problems(self) -> list[str]:
        """Columns that the layout cannot draw: one kind per column and per pair."""
        found = []
        kinds = self.column_kinds()
        for column, kind in enumerate(kinds):
            places = {row[column] for row in self.rows} - {DUMMY}
            if kind == RESIDUE and places != {RESIDUE}:
                found.append(f"column {column} mixes residue and DAC units")
        for pair in range(self.width // 2):
            if kinds[2 * pair] != kinds[2 * pair + 1]:
                found.append(f"column pair {pair} mixes residue and DAC columns")
        return found

    def problems(self, residue_units: int) -> list[str]:
        """Every way in which the map is not the array of the plan."""
        found = []
        if self.height % 2 == 0 or self.width % 2:
            found.append(f"size {self.height} x {self.width}: rows must be odd, columns even")
            return found

        # unit counts
        wanted = dict(BINARY, **{TERMINATION: 1, RESIDUE: residue_units})
        for token, number in wanted.items():
            if self.count(token) != number:
                found.append(f"group {token} has {self.count(token)} units, not {number}")

        found += self.column_problems()

        # b0 and the termination in the middle, every other group centred
        central = {self.rows[row][column] for row, column in self.central_places()}
        if central != {"0", TERMINATION}:
            found.append(f"the central places hold {sorted(central)}, not b0 and the termination")
        centre = self.centre()
        for token in list(BINARY)[:-1] + [RESIDUE]:
            if not self.places(token):
                continue
            row, column = self.centroid(token)
            if abs(row - centre[0]) > 1e-9 or abs(column - centre[1]) > 1e-9:
                found.append(f"group {token} centroid at ({row:.3f}, {column:.3f}), "
                             f"not at the centre ({centre[0]:.1f}, {centre[1]:.1f})")
        return found

    def check(self, residue_units: int) -> None:
        found = self.problems(residue_units)
        if found:
            raise MapError("; ".join(found))


def map_path(residue_units: int) -> Path:
    return DATA / f"cdac_r{residue_units}.map"


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

def _pair_kinds(residue_pairs_half: int) -> list[str]:
    """Column pair kinds, left to right, mirror-symmetric.

    The residue pairs spread evenly over the half. The central pair holds
    b0 and the termination, so where an even spread would give it to the
    residue units, they spread over the pairs outside it instead.
    """
    half = DAC_PAIRS // 2 + residue_pairs_half
    left = ["D"] * half
    places = [int((index + 0.5) * half / residue_pairs_half) for index in range(residue_pairs_half)]
    if half - 1 in places:
        places = [int((index + 0.5) * (half - 1) / residue_pairs_half)
                  for index in range(residue_pairs_half)]
    for place in places:
        left[place] = RESIDUE
    return left + left[::-1]


def _orbits(rows: int, width: int, columns: list[int]) -> list[list[tuple[int, int]]]:
    """Places that the two mirrors map onto each other, nearest the centre first."""
    middle_row = rows // 2
    found = []
    for row in range(middle_row + 1):
        for column in columns:
            mirror = width - 1 - column
            if row == middle_row:
                orbit = [(row, column), (row, mirror)]
            else:
                orbit = [(row, column), (row, mirror),
                         (rows - 1 - row, column), (rows - 1 - row, mirror)]
            found.append(orbit)
    centre = ((rows - 1) / 2, (width - 1) / 2)

    def distance(orbit):
        row, column = orbit[0]
        return (math.hypot(row - centre[0], column - centre[1]), row, column)

    return sorted(found, key=distance)


def generate(residue_units: int) -> CentroidMap:
    """Map of the DAC groups, the termination and the residue units."""
    if residue_units not in RESIDUE_UNITS:
        raise MapError(f"residue units {residue_units} not in {RESIDUE_UNITS}")
    per_pair = 2 * ROWS
    pairs_half = math.ceil(residue_units / 2 / per_pair)
    kinds = _pair_kinds(pairs_half)
    width = 2 * len(kinds)
    grid = [[DUMMY] * width for _ in range(ROWS)]

    # residue columns, filled from the centre row outwards
    residue_columns = [2 * pair + side for pair, kind in enumerate(kinds[:len(kinds) // 2])
                       if kind == RESIDUE for side in (0, 1)]
    left = residue_units
    for orbit in sorted(_orbits(ROWS, width, residue_columns),
                        key=lambda orbit: abs(orbit[0][0] - ROWS // 2)):
        if left >= len(orbit):
            for row, column in orbit:
                grid[row][column] = RESIDUE
            left -= len(orbit)

    # DAC columns of the left half; b0 and the termination in the middle
    dac_columns = [2 * pair + side for pair, kind in enumerate(kinds[:len(kinds) // 2])
                   if kind == "D" for side in (0, 1)]
    middle = ROWS // 2
    grid[middle][width // 2 - 1] = "0"
    grid[middle][width // 2] = TERMINATION
    orbits = [orbit for orbit in _orbits(ROWS, width, dac_columns)
              if (middle, width // 2 - 1) not in orbit]
    nearest_pair = next(orbit for orbit in orbits if len(orbit) == 2)
    for row, column in nearest_pair:
        grid[row][column] = "1"
    orbits.remove(nearest_pair)

    # pairs on the centre row join in twos, so every share is four places
    single = [orbit for orbit in orbits if len(orbit) == 2]
    shares = [orbit for orbit in orbits if len(orbit) == 4]
    shares += [single[index] + single[index + 1] for index in range(0, len(single) - 1, 2)]
    centre = ((ROWS - 1) / 2, (width - 1) / 2)
    shares.sort(key=lambda share: sum(math.hypot(row - centre[0], column - centre[1])
                                      for row, column in share) / len(share))

    # deal the shares so that every group spreads from the centre to the edge
    needs = {token: BINARY[token] // 4 for token in "765432"}
    total = sum(needs.values())
    given = dict.fromkeys(needs, 0)
    for index, share in enumerate(shares[:total]):
        open_groups = [token for token in needs if given[token] < needs[token]]
        token = max(open_groups,
                    key=lambda token: (needs[token] * (index + 1) / total - given[token],
                                       needs[token]))
        given[token] += 1
        for row, column in share:
            grid[row][column] = token
    return CentroidMap(tuple("".join(row) for row in grid))


def main() -> None:
    parser = argparse.ArgumentParser(description="write the centroid map of the capacitor array")
    parser.add_argument("--residue", type=int, choices=RESIDUE_UNITS, default=256)
    parser.add_argument("--write", action="store_true", help="write matsar/data/ instead of stdout")
    args = parser.parse_args()
    found = generate(args.residue)
    found.check(args.residue)
    note = (f"Generated by python -m matsar.primitives.centroid --residue {args.residue}.\n"
            "Digits are the groups b7 to b0, T the termination unit, R a residue unit\n"
            "and - a dummy. Top row first.")
    text = found.text(note)
    if args.write:
        map_path(args.residue).parent.mkdir(parents=True, exist_ok=True)
        map_path(args.residue).write_text(text)
    else:
        print(text, end="")


if __name__ == "__main__":
    main()
