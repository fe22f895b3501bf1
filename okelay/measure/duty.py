"""LO drive duty cycle and supply current"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np

from okelay.measure import MeasureError, command
from okelay.measure.spectrum import read_wrdata

RECORD = "limiter.txt"
COLUMNS = ("v(lop_d)", "v(lon_d)", "i(vdd)")
PERIOD = 1e-9
PERIOD_TOLERANCE = 0.01
MINIMUM_CYCLES = 3
VDD_VARIABLE = "SIGNOFF_VDD"

# ngspice reports the current into the positive node of the supply source, so
# a supply from vdd to 0 reads negative while the circuit draws current.
SUPPLY_SIGN = -1.0


class Duty(NamedTuple):
    duty_pct: float
    period: float
    start: float
    stop: float
    cycles: int


def crossings(time: np.ndarray, values: np.ndarray, threshold: float) -> tuple[np.ndarray, bool]:
    """Threshold crossing times, which alternate in direction, and whether the first one rises."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"time has shape {time.shape} and values {values.shape}")

    # Count a sample exactly at the threshold as low, so that a net which only
    # touches the threshold gives no crossing at all.
    above = values > threshold
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if edges.size == 0:
        return np.empty(0), True

    # interpolate between the samples either side
    before, after = values[edges], values[edges + 1]
    fraction = (threshold - before) / (after - before)
    times = time[edges] + fraction * (time[edges + 1] - time[edges])
    return times, bool(above[edges[0] + 1])


def duty_cycle(time: np.ndarray, values: np.ndarray, threshold: float, period: float = PERIOD,
               tolerance: float = PERIOD_TOLERANCE, name: str = "net") -> Duty:
    times, rising = crossings(time, values, threshold)
    if times.size == 0:
        raise MeasureError(f"{name} never crosses {threshold:g} V")

    # Bound the cycles by edges of the same direction as the first crossing,
    # which always gives the most whole cycles within the record.
    cycles = (times.size - 1) // 2
    if cycles < MINIMUM_CYCLES:
        raise MeasureError(f"{name} has {cycles} whole periods at {threshold:g} V, "
                           f"at least {MINIMUM_CYCLES} are needed")
    bounds = times[0:2 * cycles + 1:2]
    middles = times[1:2 * cycles:2]
    high = middles - bounds[:-1] if rising else bounds[1:] - middles

    # check every period against the expected one
    lengths = np.diff(bounds)
    worst = lengths[np.argmax(np.abs(lengths - period))]
    if abs(worst / period - 1.0) > tolerance:
        raise MeasureError(f"{name} has a period of {worst * 1e9:.4f} ns, "
                           f"not {period * 1e9:g} ns within {tolerance * 100:g} %")

    start, stop = float(bounds[0]), float(bounds[-1])
    return Duty(math.fsum(high) / (stop - start) * 100.0, (stop - start) / cycles, start, stop, cycles)


def mean_over(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window from {start:g} s to {stop:g} s is outside the record")

    # integrate with the window ends interpolated
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, grid) / (stop - start))


def supply_current_ma(time: np.ndarray, current: np.ndarray, start: float, stop: float,
                      sign: float = SUPPLY_SIGN) -> float:
    drawn = sign * mean_over(time, current, start, stop) * 1e3

    # Refuse a current fed back into the supply, because it would pass an upper
    # limit on idd_ma although it only means the sign convention is wrong.
    if not drawn > 0.0:
        raise MeasureError(f"mean supply current {drawn:.4g} mA is not drawn from the supply "
                           f"with sign {sign:+g} on the record")
    return drawn


def measure(path: str | Path, vdd: float, period: float = PERIOD, columns: Sequence[str] = COLUMNS,
            sign: float = SUPPLY_SIGN) -> dict[str, float]:
    path = Path(path)
    if path.is_dir():
        path = path / RECORD
    time, vectors = read_wrdata(path, columns)
    return measure_vectors(time, vectors, vdd, period, columns, sign, str(path))


def measure_vectors(time: np.ndarray, vectors: dict[str, np.ndarray], vdd: float, period: float = PERIOD,
                    columns: Sequence[str] = COLUMNS, sign: float = SUPPLY_SIGN,
                    where: str = "record") -> dict[str, float]:
    if not vdd > 0.0 or not math.isfinite(vdd):
        raise MeasureError(f"supply {vdd} V is not a positive voltage")
    if len(columns) != 3:
        raise MeasureError(f"columns {list(columns)} must name LOP, LON and the supply current")
    positive, negative, supply = columns

    # measure both phases at half the supply
    threshold = vdd / 2.0
    lop = duty_cycle(time, vectors[positive], threshold, period, name=f"{where}: {positive}")
    lon = duty_cycle(time, vectors[negative], threshold, period, name=f"{where}: {negative}")

    # average the current over the whole LOP periods
    try:
        idd = supply_current_ma(time, vectors[supply], lop.start, lop.stop, sign)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None
    return {"duty_lop_pct": lop.duty_pct, "duty_lon_pct": lon.duty_pct, "idd_ma": idd}


def figures(path, vdd):
    values = measure(path, vdd)
    yield "duty_pct", values["duty_lop_pct"]
    yield "duty_pct", values["duty_lon_pct"]
    yield from values.items()


def supply_from_environment() -> float:
    text = os.environ.get(VDD_VARIABLE)
    if text is None or not text.strip():
        raise MeasureError(f"{VDD_VARIABLE} is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"{VDD_VARIABLE}={text!r} is not a number") from None
    if not vdd > 0.0 or not math.isfinite(vdd):
        raise MeasureError(f"{VDD_VARIABLE}={text!r} is not a positive voltage")
    return vdd


def supply_command(name, argv, figures):
    """Reduce a record whose figures need vdd, which signoff gives in SIGNOFF_VDD."""
    try:
        vdd = supply_from_environment()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    return command(name, argv, lambda path: figures(path, vdd))


def main(argv: list[str] | None = None) -> int:
    return supply_command("duty", argv, figures)

if __name__ == "__main__":
    sys.exit(main())
