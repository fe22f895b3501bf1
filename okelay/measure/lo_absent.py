"""LO drive state with no LO"""

from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Sequence

import numpy as np

from okelay.measure import MeasureError
from okelay.measure import duty
from okelay.measure.spectrum import read_wrdata

RECORD = "lo_absent.txt"
COLUMNS = ("v(lop_d)", "v(lon_d)")
START = 20e-9
STOP = 40e-9


def window(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """Samples from start to stop, with the values at both ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return grid, samples


def read(path: str | Path, start: float = START, stop: float = STOP,
         columns: Sequence[str] = COLUMNS) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """The record cut to the window, refused unless it covers the whole window."""
    if not (math.isfinite(start) and math.isfinite(stop) and 0.0 <= start < stop):
        raise MeasureError(f"window from {start:g} s to {stop:g} s is not an interval of time")
    time, vectors = read_wrdata(path, columns)

    # refuse a record that starts late or stops early
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"{path}: record runs from {time[0] * 1e9:.6g} ns to {time[-1] * 1e9:.6g} ns, "
                           f"the window from {start * 1e9:g} ns to {stop * 1e9:g} ns is not covered")

    # cut both nets to the window
    cut = {}
    for name, values in vectors.items():
        grid, cut[name] = window(time, values, start, stop)
    return grid, cut


def measure_vectors(time: np.ndarray, vectors: dict[str, np.ndarray], vdd: float,
                    columns: Sequence[str] = COLUMNS, where: str = "record") -> dict[str, float]:
    if not vdd > 0.0 or not math.isfinite(vdd):
        raise MeasureError(f"supply {vdd} V is not a positive voltage")
    if len(columns) != 2:
        raise MeasureError(f"columns {list(columns)} must name LOP_D and LON_D")
    positive, negative = (np.asarray(vectors[name], dtype=float) for name in columns)
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative)) and np.all(np.isfinite(time))):
        raise MeasureError(f"{where}: non-finite sample in the window")

    # give the rail to the net that ends higher
    high, low = (positive, negative) if positive[-1] >= negative[-1] else (negative, positive)
    error = max(float(np.max(np.abs(vdd - high))), float(np.max(np.abs(low))))

    # count both nets' crossings of half the supply
    count = sum(duty.crossings(time, values, vdd / 2.0)[0].size for values in (positive, negative))
    return {
        "rail_error_pct": error / vdd * 100.0,
        "crossings": count,
        "lop_final_v": float(positive[-1]),
        "lon_final_v": float(negative[-1]),
    }


def measure(path: str | Path, vdd: float, start: float = START, stop: float = STOP) -> dict[str, float]:
    path = Path(path)
    if path.is_dir():
        path = path / RECORD
    time, vectors = read(path, start, stop)
    return measure_vectors(time, vectors, vdd, where=str(path))


def figures(path, vdd):
    yield from measure(path, vdd).items()


def main(argv: list[str] | None = None) -> int:
    return duty.supply_command("lo_absent", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
