"""Mixer core figures from the ideal-LO bench"""

from __future__ import annotations

import math
import sys
from pathlib import Path

from okelay.measure import MeasureError, command
from okelay.measure import spectrum as sp

START = 40e-9

# The bins beside the LO hold what is left of the RF pins settling through
# their coupling capacitors. Refuse a leakage less than 20 dB above them,
# where they could move the figure by more than 0.92 dB.
FLOOR_MARGIN_DB = 20.0
COLUMNS = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(sp)", "v(sn)")
LO_COLUMNS = ("v(lop)", "v(lon)", "v(ifp)", "v(ifn)")


def level(path, plan, start=START, window=sp.WINDOW, points=sp.POINTS, rf_tone=sp.RF_TONES[0]):
    """One two-tone record: its level, and the gain against the pins and the EMF at the first tone."""
    time, vectors = sp.read_wrdata(path, COLUMNS)
    pins = sp.differential_spectrum(time, vectors, "v(rfp)", "v(rfn)", start, window, points)
    emf = sp.differential_spectrum(time, vectors, "v(sp)", "v(sn)", start, window, points)
    output = sp.differential_spectrum(time, vectors, "v(ifp)", "v(ifn)", start, window, points)
    fundamental = sp.tone_amplitude(output, plan.if_tones[0])
    im3 = max(sp.tone_amplitude(output, tone) for tone in plan.im3_tones)
    pin_amplitude = sp.tone_amplitude(pins, rf_tone)
    return (sp.Level(sp.input_dbm(pin_amplitude), fundamental, im3),
            sp.gain_db(fundamental, pin_amplitude),
            sp.gain_db(fundamental, sp.tone_amplitude(emf, rf_tone)))


def leakage_db(path, start=START, window=sp.WINDOW, points=sp.POINTS, lo=sp.LO):
    """Differential gate drive over differential IF, both at the LO frequency."""
    time, vectors = sp.read_wrdata(path, LO_COLUMNS)
    drive = sp.tone_amplitude(sp.differential_spectrum(time, vectors, "v(lop)", "v(lon)", start, window, points), lo)
    spectrum = sp.differential_spectrum(time, vectors, "v(ifp)", "v(ifn)", start, window, points)
    output = sp.tone_amplitude(spectrum, lo)
    try:
        noise = sp.floor(spectrum, lo)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if output <= 0.0 or output < noise * 10 ** (FLOOR_MARGIN_DB / 20):
        raise MeasureError(f"{path}: IF component at the LO frequency of {output:.3g} V is not "
                           f"{FLOOR_MARGIN_DB:g} dB above the largest other bin below twice the LO, {noise:.3g} V")
    return 20 * math.log10(drive / output)


def measure(folder):
    folder = Path(folder)
    plan = sp.check_tone_plan(sp.LO, sp.RF_TONES, sp.WINDOW)
    low, high = (level(folder / name, plan) for name in ("low.txt", "high.txt"))
    intercepts = sp.iip3_from_levels([low[0], high[0]])
    return {
        "gain_db": low[1],
        "gain_emf_db": low[2],
        "iip3_dbm": (intercepts.low_dbm, intercepts.high_dbm),
        "im3_slope": intercepts.im3_slope,
        "lo_if_gate_db": leakage_db(folder / "lo.txt"),
    }


def figures(folder):
    for name, value in measure(folder).items():
        for one in value if isinstance(value, tuple) else (value,):
            yield name, one


def main(argv: list[str] | None = None) -> int:
    return command("mixer_core", argv, figures)

if __name__ == "__main__":
    sys.exit(main())
