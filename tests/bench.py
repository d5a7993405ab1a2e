# ---------------------------------------------------------------------------
# bench.py  running a bench deck and reading its printed figures
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest


class BenchError(Exception):
    """A run that leaves no figure to judge."""


def run(directory: Path, name: str, text: str) -> subprocess.CompletedProcess:
    """Write a deck into the directory and run it in ngspice on one thread."""
    path = directory / f"{name}.sp"
    path.write_text(text)
    return subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})


def launch(factory, label: str, decks: dict[str, str]):
    """Run the decks two at a time, each on one thread, and yield their futures by name."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    directory = factory.mktemp(label)
    with ThreadPoolExecutor(max_workers=2) as pool:
        yield {name: pool.submit(run, directory, name, text) for name, text in decks.items()}


def printed(deck: Path) -> list[str]:
    """Names that the deck's control section prints."""
    control = deck.read_text().split(".control", 1)[-1]
    return [name for line in re.findall(r"^print\s+(.+)$", control, re.MULTILINE) for name in line.split()]


def found(output: str) -> dict[str, str]:
    return dict(re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.MULTILINE))


def figures(result: subprocess.CompletedProcess, deck: Path) -> dict[str, float]:
    """Every figure the deck prints, or BenchError for an error, a gap or a nan."""
    log = result.stdout + result.stderr
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)
              or re.search(r"\bfailed!?\s*$", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice exit {result.returncode}: {'; '.join(errors[:3])}")
    values = found(result.stdout)
    names = printed(deck)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    read = {}
    for name in names:
        try:
            read[name] = float(values[name])
        except ValueError:
            raise BenchError(f"{name} printed as {values[name]}") from None
        if not math.isfinite(read[name]):
            raise BenchError(f"{name} printed as {values[name]}")
    return read


def figures_or_fail(result: subprocess.CompletedProcess, deck: Path, label: str) -> dict[str, float]:
    """The figures of a run that must have passed; the test fails with the run's end otherwise."""
    try:
        return figures(result, deck)
    except BenchError as error:
        pytest.fail(f"{label}: {error}\n{result.stdout[-3000:]}")


def assert_no_figures(result: subprocess.CompletedProcess, deck: Path, names) -> None:
    """A run that must fail: a non-zero exit and none of the named figures printed."""
    assert result.returncode != 0
    for name in names:
        assert not re.search(rf"^{name}\s*=", result.stdout, re.MULTILINE), name
    with pytest.raises(BenchError):
        figures(result, deck)
