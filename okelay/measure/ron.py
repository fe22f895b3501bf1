"""Switch quad Ron spread."""

from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Iterable

from okelay.measure import MeasureError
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


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1:
        print("usage: python -m okelay.measure.ron FILE", file=sys.stderr)
        return 2

    try:
        values = read(args[0])
    except MeasureError as error:
        print(f"ron: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"ron_spread_pct = {spread_pct(values.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
