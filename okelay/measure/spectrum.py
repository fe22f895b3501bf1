"""Coherent spectrum and intercept."""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np

from okelay.measure import MeasureError

LO = 1.0e9
RF_TONES = (1.010e9, 1.0125e9)
WINDOW = 400e-9
POINTS = 65536
COLUMNS = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)")
RESISTANCE = 50.0

CYCLE_TOLERANCE = 1e-6
LEVEL_STEP_DB = 10.0
LEVEL_TOLERANCE_DB = 0.01

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:inf|infinity|nan)", re.IGNORECASE)


class Spectrum(NamedTuple):
    frequencies: np.ndarray
    amplitudes: np.ndarray
    window: float
    points: int


class Level(NamedTuple):
    input_dbm: float
    fundamental: float
    im3: float


class Intercepts(NamedTuple):
    low_dbm: float
    high_dbm: float
    im3_slope: float


class TonePlan(NamedTuple):
    if_tones: tuple[float, float]
    im3_tones: tuple[float, float]


def read_wrdata(path: str | Path, columns: Sequence[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    path = Path(path)
    columns = list(columns)
    if not columns or len(set(columns)) != len(columns):
        raise MeasureError(f"columns {columns} must be distinct and at least one")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # check the header of wr_vecnames
    if lines[0][1][0].lower() == "time":
        number, names = lines.pop(0)
        paired = [name.lower() for column in columns for name in ("time", column)]
        single = [name.lower() for name in ("time", *columns)]
        if [name.lower() for name in names] not in (paired, single):
            raise MeasureError(f"{path}:{number}: header {' '.join(names)!r} does not match {' '.join(columns)!r}")
        if not lines:
            raise MeasureError(f"{path}: no data after the header")

    # parse the numbers
    rows = []
    for number, fields in lines:
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}:{number}: unparsed line {' '.join(fields)!r}")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite number in {' '.join(fields)!r}")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, the first line has {len(rows[0])}")
        rows.append(row)
    table = np.array(rows)

    # split time and vectors
    count = table.shape[1]
    if count == 2 * len(columns):
        times = table[:, 0::2]
        if np.any(times != times[:, :1]):
            row = int(np.nonzero(np.any(times != times[:, :1], axis=1))[0][0])
            raise MeasureError(f"{path}:{lines[row][0]}: time columns disagree")
        values = table[:, 1::2]
    elif count == len(columns) + 1:
        values = table[:, 1:]
    else:
        raise MeasureError(f"{path}: {count} columns for {len(columns)} vectors "
                           f"(expected {2 * len(columns)}, or {len(columns) + 1} with wr_singlescale)")
    time = table[:, 0]

    # Accept repeated time points, because ngspice prints only nine digits and
    # very short steps near a breakpoint can round to the same value.
    backwards = np.nonzero(np.diff(time) < 0.0)[0]
    if backwards.size:
        number = lines[int(backwards[0]) + 1][0]
        raise MeasureError(f"{path}:{number}: time goes backwards")
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time axis does not advance")
    return time, {name: values[:, index].copy() for index, name in enumerate(columns)}


def cycles_in_window(frequency: float, window: float, name: str = "tone") -> int:
    if not window > 0.0 or not math.isfinite(window):
        raise MeasureError(f"window {window} s is not a positive time")
    if not math.isfinite(frequency):
        raise MeasureError(f"{name} {frequency} Hz is not finite")
    cycles = frequency * window
    whole = round(cycles)
    if abs(cycles - whole) > CYCLE_TOLERANCE:
        raise MeasureError(f"{name} {frequency:g} Hz gives {cycles:.9g} cycles in {window:g} s, "
                           "not a whole number")
    return int(whole)


def coherent_spectrum(time: np.ndarray, values: np.ndarray, start: float, window: float,
                      points: int) -> Spectrum:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"time has shape {time.shape} and values {values.shape}")
    if time.size < 2 or np.any(np.diff(time) < 0.0):
        raise MeasureError("time axis is not monotonic")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise MeasureError("non-finite sample in the record")
    if not window > 0.0 or not math.isfinite(window) or not math.isfinite(start):
        raise MeasureError(f"window of {window} s from {start} s is not a time span")
    if not isinstance(points, (int, np.integer)) or points < 4:
        raise MeasureError(f"{points} points is not a whole number of at least 4")
    points = int(points)

    # check the record covers the window
    slack = 1e-3 * window / points
    if time[0] > start + slack or time[-1] < start + window - slack:
        raise MeasureError(f"record from {time[0]:g} s to {time[-1]:g} s does not cover "
                           f"{start:g} s to {start + window:g} s")

    # resample onto a uniform grid
    grid = start + window * np.arange(points) / points
    samples = np.interp(grid, time, values)

    # scale to one-sided peak amplitude
    amplitudes = np.fft.rfft(samples) / points
    last = amplitudes.size - 1 if points % 2 == 0 else amplitudes.size
    amplitudes[1:last] *= 2.0
    frequencies = np.arange(amplitudes.size) / window
    return Spectrum(frequencies, amplitudes, float(window), points)


def tone_amplitude(spectrum: Spectrum, frequency: float) -> float:
    index = cycles_in_window(frequency, spectrum.window)
    if index < 0 or 2 * index >= spectrum.points:
        rate = spectrum.points / spectrum.window
        raise MeasureError(f"{frequency:g} Hz is not between 0 and half the sample rate of {rate:g} Hz")
    return float(abs(spectrum.amplitudes[index]))


def floor(spectrum: Spectrum, frequency: float) -> float:
    """Largest bin between DC and twice a tone, the tone's own bin left out."""
    cycles = cycles_in_window(frequency, spectrum.window, "tone")
    if cycles < 2:
        raise MeasureError("a window shorter than two periods of the tone leaves no bin to read the floor from")
    near = np.abs(spectrum.amplitudes[1:2 * cycles])
    return float(np.delete(near, cycles - 1).max())


def differential_spectrum(time: np.ndarray, vectors: dict[str, np.ndarray], positive: str, negative: str,
                          start: float, window: float, points: int) -> Spectrum:
    try:
        difference = vectors[positive] - vectors[negative]
    except KeyError as error:
        raise MeasureError(f"no vector {error.args[0]} in the record") from None
    return coherent_spectrum(time, difference, start, window, points)


def gain_db(if_amplitude: float, rf_amplitude: float) -> float:
    if not (if_amplitude > 0.0 and rf_amplitude > 0.0) or not math.isfinite(if_amplitude / rf_amplitude):
        raise MeasureError(f"amplitudes {if_amplitude} and {rf_amplitude} do not give a ratio in dB")
    return 20.0 * math.log10(if_amplitude / rf_amplitude)


def conversion_gain_db(if_spectrum: Spectrum, rf_spectrum: Spectrum, if_tone: float, rf_tone: float) -> float:
    return gain_db(tone_amplitude(if_spectrum, if_tone), tone_amplitude(rf_spectrum, rf_tone))


def input_dbm(amplitude: float, resistance: float = RESISTANCE) -> float:
    if not amplitude > 0.0 or not math.isfinite(amplitude):
        raise MeasureError(f"amplitude {amplitude} V has no power in dBm")
    return 10.0 * math.log10(amplitude ** 2 / 2.0 / resistance / 1e-3)


def intercept_dbm(level: Level) -> float:
    if not level.im3 > 0.0:
        raise MeasureError(f"IM3 amplitude {level.im3} at {level.input_dbm} dBm cannot be extrapolated")
    return level.input_dbm + gain_db(level.fundamental, level.im3) / 2.0


def iip3_from_levels(levels: Sequence[Level | tuple[float, float, float]]) -> Intercepts:
    if len(levels) != 2:
        raise MeasureError(f"{len(levels)} levels given, two are needed")
    low, high = sorted((Level(*level) for level in levels), key=lambda level: level.input_dbm)

    # check the levels are 10 dB apart
    step = high.input_dbm - low.input_dbm
    if abs(step - LEVEL_STEP_DB) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"levels {low.input_dbm:.3f} and {high.input_dbm:.3f} dBm are {step:.3f} dB apart, "
                           f"not {LEVEL_STEP_DB:g} dB within {LEVEL_TOLERANCE_DB:g} dB")

    # extrapolate from each level
    intercepts = intercept_dbm(low), intercept_dbm(high)
    slope = (20.0 * math.log10(high.im3) - 20.0 * math.log10(low.im3)) / step
    return Intercepts(*intercepts, slope)


def check_tone_plan(lo: float, rf_tones: Sequence[float], window: float) -> TonePlan:
    if len(rf_tones) != 2:
        raise MeasureError(f"{len(rf_tones)} RF tones given, two are needed")

    # count cycles of every tone
    lo_cycles = cycles_in_window(lo, window, "LO")
    rf_cycles = [cycles_in_window(tone, window, "RF tone") for tone in rf_tones]
    first, second = (cycles - lo_cycles for cycles in rf_cycles)
    if first <= 0 or second <= 0:
        raise MeasureError(f"RF tones {rf_tones[0]:g} and {rf_tones[1]:g} Hz must lie above the LO at {lo:g} Hz")
    if first == second:
        raise MeasureError(f"RF tones {rf_tones[0]:g} and {rf_tones[1]:g} Hz share one IF bin")

    # compare IM3 with lower orders
    others = {
        "DC": 0,
        "f1": first,
        "f2": second,
        "f2-f1": abs(second - first),
        "f1+f2": first + second,
        "2f1": 2 * first,
        "2f2": 2 * second,
    }
    products = {"2f1-f2": 2 * first - second, "2f2-f1": 2 * second - first}
    collisions = []
    for name, cycles in products.items():
        where = f"IM3 {name} at {cycles / window / 1e6:g} MHz"
        if cycles < 0:
            collisions.append(f"{where} is negative")
        collisions.extend(f"{where} falls on {other}" for other, lower in others.items() if lower == cycles)
    if collisions:
        raise MeasureError("tone plan: " + ", ".join(collisions))
    return TonePlan((first / window, second / window), tuple(cycles / window for cycles in products.values()))


def measure_level(path: str | Path, start: float, plan: TonePlan, rf_tones: Sequence[float], window: float,
                  points: int, columns: Sequence[str]) -> tuple[Level, float]:
    rf_positive, rf_negative, if_positive, if_negative = columns
    time, vectors = read_wrdata(path, columns)
    rf = differential_spectrum(time, vectors, rf_positive, rf_negative, start, window, points)
    output = differential_spectrum(time, vectors, if_positive, if_negative, start, window, points)

    # Take the larger of the two IM3 products, so that an IF response tilted
    # towards one side cannot raise the intercept.
    im3 = max(tone_amplitude(output, tone) for tone in plan.im3_tones)
    fundamental = tone_amplitude(output, plan.if_tones[0])
    rf_amplitude = tone_amplitude(rf, rf_tones[0])
    return Level(input_dbm(rf_amplitude), fundamental, im3), gain_db(fundamental, rf_amplitude)


def measure_conversion(paths: Sequence[str | Path], start: float, lo: float = LO,
                       rf_tones: Sequence[float] = RF_TONES, window: float = WINDOW, points: int = POINTS,
                       columns: Sequence[str] = COLUMNS) -> dict[str, float | tuple[float, float]]:
    if len(paths) != 2:
        raise MeasureError(f"{len(paths)} records given, one for each of two levels is needed")
    if len(columns) != 4:
        raise MeasureError(f"columns {list(columns)} must name RFP, RFN, IFP and IFN")
    plan = check_tone_plan(lo, rf_tones, window)

    # measure both levels
    measured = [measure_level(path, start, plan, rf_tones, window, points, columns) for path in paths]
    levels = [level for level, _ in measured]
    intercepts = iip3_from_levels(levels)

    # report gain at the lower level
    gain = min(measured, key=lambda item: item[0].input_dbm)[1]
    return {
        "gain_db": gain,
        "iip3_dbm": (intercepts.low_dbm, intercepts.high_dbm),
        "im3_slope": intercepts.im3_slope,
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m okelay.measure.spectrum",
                                     description="Conversion gain and IIP3 from two wrdata records.")
    parser.add_argument("low", help="wrdata record at the lower level")
    parser.add_argument("high", help="wrdata record 10 dB higher")
    parser.add_argument("--start", type=float, required=True, help="start of the window in seconds")
    parser.add_argument("--lo", type=float, default=LO)
    parser.add_argument("--rf", type=float, nargs=2, default=RF_TONES)
    parser.add_argument("--window", type=float, default=WINDOW)
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(sys.argv[1:] if argv is None else list(argv))

    try:
        figures = measure_conversion([args.low, args.high], args.start, args.lo, args.rf, args.window,
                                     args.points)
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"gain_db = {figures['gain_db']}")
    for value in figures["iip3_dbm"]:
        print(f"iip3_dbm = {value}")
    print(f"im3_slope = {figures['im3_slope']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
