"""Unit ratio error of an array"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from okelay.measure import MeasureError, command
from okelay.measure.records import read_positive

UNIT = re.compile(r"unit_(\d+)")


def read(path: str | Path) -> list[float]:
    """Read unit_1 ... unit_N, which must all be there."""
    values = read_positive(path, UNIT.fullmatch, "unit value")
    numbers = sorted(int(UNIT.fullmatch(name).group(1)) for name in values)
    if len(numbers) < 2:
        raise MeasureError(f"{path}: an array needs at least two units, found {len(numbers)}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"{path}: units are not numbered 1 to {len(numbers)}")
    return [values[f"unit_{number}"] for number in numbers]


def ratio_error_pct(values: list[float]) -> float:
    """Largest deviation of one unit from the mean of all units, in percent."""
    if len(values) < 2:
        raise MeasureError("an array needs at least two units")
    mean = math.fsum(values) / len(values)
    return max(abs(value - mean) for value in values) / mean * 100.0


def figures(path):
    values = read(path)
    for number, value in enumerate(values, start=1):
        yield f"unit_{number}", value
    yield "ratio_error_pct", ratio_error_pct(values)


def main(argv: list[str] | None = None) -> int:
    return command("ratio", argv, figures)

if __name__ == "__main__":
    sys.exit(main())
