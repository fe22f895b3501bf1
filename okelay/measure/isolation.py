"""LO to IF isolation of the block, from its LO-only bench"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from okelay.blocks import ring_mixer_sizing
from okelay.measure import MeasureError, command
from okelay.measure import spectrum as sp

RECORD = "isolation.txt"
COLUMNS = ("v(lop)", "v(lon)", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)")

# The window starts after ten time constants of the RF coupling at least, and
# spans 20 LO periods.
SETTLING_TAUS = 10
START = 90e-9
WINDOW = 20e-9
POINTS = 8192

# A drift dV of the RF pins' differential DC adds at most (4/pi) dV to the IF
# component at the LO. 7.9 uV is about 1 % of the 1 mV that 40 dB of isolation
# allows at 100 mV of LO, an absolute bound from the row, because the settled
# difference of a well-balanced run is a few nanovolts.
DRIFT_LIMIT_V = 7.9e-6


def settling_tau():
    """The RF coupling's time constant from the sizing module's load."""
    load = ring_mixer_sizing.LOAD
    return ring_mixer_sizing.rf_coupling_tau_s(load.resistance_ohm(),
                                               load.capacitance_f() + ring_mixer_sizing.NEXT_STAGE_F)


def integral_to(time: np.ndarray, values: np.ndarray, points: np.ndarray) -> np.ndarray:
    """Integral of the piecewise linear record from its first sample to each point."""
    steps = np.diff(time)
    cumulative = np.concatenate([[0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2.0)])
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    at = np.interp(points, time, values)
    return cumulative[index] + (points - time[index]) * (values[index] + at) / 2.0


def period_means(time: np.ndarray, values: np.ndarray, start: float, window: float, period: float) -> np.ndarray:
    """Mean of the record over each whole period of the window."""
    count = sp.cycles_in_window(1.0 / period, window, "period")
    if count < 2:
        raise MeasureError(f"a window of {window:g} s holds fewer than two periods of {period:g} s")
    if time[0] > start or time[-1] < start + window:
        raise MeasureError(f"record from {time[0]:g} s to {time[-1]:g} s does not cover "
                           f"{start:g} s to {start + window:g} s")
    edges = start + period * np.arange(count + 1)
    return np.diff(integral_to(time, values, edges)) / period


def drift_v(time: np.ndarray, vectors: dict[str, np.ndarray], start: float = START, window: float = WINDOW,
            lo: float = sp.LO) -> float:
    """How far the RF pins' differential DC moves over the window, from period to period."""
    means = period_means(time, vectors["v(rfp)"] - vectors["v(rfn)"], start, window, 1.0 / lo)
    return float(means.max() - means.min())


def measure(path: str | Path, start: float = START, window: float = WINDOW, points: int = POINTS,
            lo: float = sp.LO) -> dict[str, float]:
    path = Path(path)
    if path.is_dir():
        path = path / RECORD
    tau = settling_tau()
    if start < SETTLING_TAUS * tau:
        raise MeasureError(f"the window starts at {start * 1e9:g} ns, before {SETTLING_TAUS} time constants of "
                           f"the RF coupling ({SETTLING_TAUS * tau * 1e9:.1f} ns)")
    time, vectors = sp.read_wrdata(path, COLUMNS)
    for name in COLUMNS:
        if not np.all(np.isfinite(vectors[name])):
            raise MeasureError(f"{path}: non-finite sample in {name}")

    # refuse a window in which the RF pins have not settled
    drift = drift_v(time, vectors, start, window, lo)
    if drift > DRIFT_LIMIT_V:
        raise MeasureError(f"{path}: the RF pins' differential DC moves by {drift * 1e6:.3f} uV over the window, "
                           f"more than {DRIFT_LIMIT_V * 1e6:g} uV")

    # the LO at the limiter's input pins over the IF at the LO frequency
    pins = sp.tone_amplitude(sp.differential_spectrum(time, vectors, "v(lop)", "v(lon)", start, window, points), lo)
    output = sp.tone_amplitude(sp.differential_spectrum(time, vectors, "v(ifp)", "v(ifn)", start, window, points), lo)
    return {"lo_if_db": sp.gain_db(pins, output), "lo_pin_mv": pins * 1e3, "if_lo_uv": output * 1e6,
            "rf_drift_uv": drift * 1e6}


def figures(path):
    yield from measure(path).items()


def main(argv: list[str] | None = None) -> int:
    return command("isolation", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
