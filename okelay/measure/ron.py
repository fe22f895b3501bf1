"""Switch quad Ron spread."""

from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Iterable

from okelay.measure import MeasureError, command
from okelay.measure.records import read_positive

SWITCHES = ("ron_m1", "ron_m2", "ron_m3", "ron_m4")


def read(path: str | Path) -> dict[str, float]:
    values = read_positive(path, lambda name: name in SWITCHES, "resistance")

    # check the quad is complete
    missing = [name for name in SWITCHES if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {name: values[name] for name in SWITCHES}


def spread_pct(resistances: Iterable[float]) -> float:
    values = list(resistances)
    if len(values) != len(SWITCHES):
        raise MeasureError(f"expected {len(SWITCHES)} resistances, got {len(values)}")

    # Sum with fsum so the spread comes out bit-identical in any order of the switches.
    mean = math.fsum(values) / len(values)
    return (max(values) - min(values)) / mean * 100.0


def figures(path):
    values = read(path)
    yield from values.items()
    yield "ron_spread_pct", spread_pct(values.values())


def main(argv: list[str] | None = None) -> int:
    return command("ron", argv, figures)

if __name__ == "__main__":
    sys.exit(main())
