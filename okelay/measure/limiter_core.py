"""Limiter bench figures"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from okelay.measure import MeasureError
from okelay.measure import duty
from okelay.measure import spectrum as sp

RECORD = "limiter.txt"
COLUMNS = ("v(lop_d)", "v(lon_d)", "i(vdd)", "v(lop)", "v(lon)", "v(ifp)", "v(ifn)")
LO = 1.0e9
START = 20e-9
WINDOW = 10e-9
POINTS = 8192

# Between DC and twice the LO, every bin but the LO's own is empty in a settled
# record without RF, so the largest of them is the floor of the simulation.
# Refuse an IF component less than 40 dB above it. At that margin the floor
# moves the figure by at most 0.09 dB.
FLOOR_MARGIN_DB = 40.0


def leakage_db(time: np.ndarray, vectors: dict[str, np.ndarray], start: float = START, window: float = WINDOW,
               points: int = POINTS, lo: float = LO, where: str = "record") -> float:
    """Differential LO at the limiter inputs over differential IF, both at the LO frequency."""
    try:
        sp.cycles_in_window(lo, window, "LO")
        inputs = sp.differential_spectrum(time, vectors, "v(lop)", "v(lon)", start, window, points)
        output = sp.differential_spectrum(time, vectors, "v(ifp)", "v(ifn)", start, window, points)
        drive = sp.tone_amplitude(inputs, lo)
        leak = sp.tone_amplitude(output, lo)
        noise = sp.floor(output, lo)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None

    # check both tones stand out
    if not drive > 0.0:
        raise MeasureError(f"{where}: no differential LO at the limiter inputs")
    if not leak > 0.0 or leak < noise * 10 ** (FLOOR_MARGIN_DB / 20):
        raise MeasureError(f"{where}: IF component at the LO frequency of {leak:.3g} V is not "
                           f"{FLOOR_MARGIN_DB:g} dB above the floor of {noise:.3g} V")
    return 20.0 * math.log10(drive / leak)


def measure(path: str | Path, vdd: float, start: float = START, window: float = WINDOW, points: int = POINTS,
            lo: float = LO) -> dict[str, float]:
    if not lo > 0.0 or not math.isfinite(lo):
        raise MeasureError(f"LO of {lo} Hz is not a positive frequency")
    path = Path(path)
    if path.is_dir():
        path = path / RECORD
    time, vectors = sp.read_wrdata(path, COLUMNS)

    # measure duty and current as the duty measure does
    values = duty.measure_vectors(time, vectors, vdd, 1.0 / lo, duty.COLUMNS, where=str(path))
    values["lo_if_db"] = leakage_db(time, vectors, start, window, points, lo, str(path))
    return values


def figures(path, vdd):
    values = measure(path, vdd)
    yield "duty_pct", values["duty_lop_pct"]
    yield "duty_pct", values["duty_lon_pct"]
    yield from values.items()


def main(argv: list[str] | None = None) -> int:
    return duty.supply_command("limiter_core", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
