"""Coherent spectrum and IIP3."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from okelay.measure import MeasureError, spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

WINDOW = 400e-9
START = 100e-9
STOP = 520e-9
F1 = 10e6
F2 = 12.5e6


def transient_time(stop, shortest, longest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, size=int(2 * stop / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def sine(time, amplitude, frequency):
    return amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def write_wrdata(path, time, columns):
    table = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, table, fmt="% .8e", delimiter="  ")


# amplitude on a transient grid
def test_sine_amplitude_on_transient_grid():
    time = transient_time(STOP, 20e-12, 400e-12, seed=1)
    amplitude = 0.37
    tone = sine(time, amplitude, F1)
    plain = spectrum.coherent_spectrum(time, tone, START, WINDOW, 8192)
    offset = spectrum.coherent_spectrum(time, tone + 0.5, START, WINDOW, 8192)

    measured = spectrum.tone_amplitude(plain, F1)
    print(f"{time.size} steps, amplitude {measured:.6f} for {amplitude}")
    assert measured == pytest.approx(amplitude, rel=1e-3)
    assert plain.frequencies[4] == pytest.approx(F1, rel=1e-12)

    leak = abs(spectrum.tone_amplitude(offset, F1) - measured)
    print(f"DC bin {offset.amplitudes[0].real:.6f}, change of the tone bin with 0.5 V offset {leak:.2e}")
    assert leak < 1e-12
    assert offset.amplitudes[0].real == pytest.approx(0.5, abs=1e-6)


# synthetic cubic with a known intercept
def test_cubic_intercept():
    a1, a3 = 0.5, 2.0
    expected = spectrum.input_dbm(math.sqrt(4 * a1 / (3 * a3)))
    time = transient_time(STOP, 5e-12, 100e-12, seed=2)

    levels = []
    for backoff in (40.0, 30.0):
        amplitude = math.sqrt(4 * a1 / (3 * a3)) * 10 ** (-backoff / 20)
        drive = sine(time, amplitude, F1) + sine(time, amplitude, F2)
        output = a1 * drive - a3 * drive ** 3
        rf = spectrum.coherent_spectrum(time, drive, START, WINDOW, 8192)
        out = spectrum.coherent_spectrum(time, output, START, WINDOW, 8192)

        fundamental = spectrum.tone_amplitude(out, F1)
        im3 = spectrum.tone_amplitude(out, 2 * F1 - F2)
        print(f"{backoff} dB below IP3: fundamental {fundamental:.4e}, IM3 {im3:.4e}")
        assert fundamental == pytest.approx(a1 * amplitude - 9 / 4 * a3 * amplitude ** 3, rel=1e-3)
        assert im3 == pytest.approx(3 / 4 * a3 * amplitude ** 3, rel=1e-3)
        levels.append((spectrum.input_dbm(spectrum.tone_amplitude(rf, F1)), fundamental, im3))

    intercepts = spectrum.iip3_from_levels(levels)
    print(f"IIP3 {intercepts.low_dbm:.3f} and {intercepts.high_dbm:.3f} dBm against {expected:.3f} dBm, "
          f"slope {intercepts.im3_slope:.4f}")
    assert intercepts.low_dbm == pytest.approx(expected, abs=0.2)
    assert intercepts.high_dbm == pytest.approx(expected, abs=0.2)
    assert intercepts.im3_slope == pytest.approx(3.0, abs=0.01)


# non-coherent records
def test_tone_off_bin_fails():
    time = transient_time(STOP, 20e-12, 400e-12, seed=3)
    result = spectrum.coherent_spectrum(time, sine(time, 1.0, F1), START, WINDOW, 4096)
    with pytest.raises(MeasureError, match="not a whole number") as error:
        spectrum.tone_amplitude(result, 10.1e6)
    print(error.value)
    with pytest.raises(MeasureError, match="half the sample rate"):
        spectrum.tone_amplitude(result, 4096 / 2 / WINDOW)


@pytest.mark.parametrize("start, window", [(START, 450e-9), (-10e-9, WINDOW)])
def test_window_not_covered_fails(start, window):
    time = transient_time(STOP, 20e-12, 400e-12, seed=4)
    with pytest.raises(MeasureError, match="does not cover") as error:
        spectrum.coherent_spectrum(time, sine(time, 1.0, F1), start, window, 4096)
    print(error.value)


# tone plan
def test_tone_plan():
    plan = spectrum.check_tone_plan(1e9, (1e9 + F1, 1e9 + F2), WINDOW)
    print(f"IF {plan.if_tones}, IM3 {plan.im3_tones}")
    assert plan.if_tones == pytest.approx((10e6, 12.5e6))
    assert plan.im3_tones == pytest.approx((7.5e6, 15e6))

    with pytest.raises(MeasureError) as error:
        spectrum.check_tone_plan(1e9, (1.010e9, 1.015e9), 200e-9)
    print(error.value)
    assert "2f1-f2 at 5 MHz falls on f2-f1" in str(error.value)
    assert "2f2-f1 at 20 MHz falls on 2f1" in str(error.value)


@pytest.mark.parametrize("lo, rf_tones, message", [
    (1e9, (1.0101e9, 1.0125e9), "not a whole number"),
    (1.0000001e9, (1.010e9, 1.0125e9), "LO"),
    (1e9, (1.010e9, 1.025e9), "2f1-f2 at -5 MHz is negative"),
    (1e9, (1.010e9, 1.020e9), "2f1-f2 at 0 MHz falls on DC"),
    (1e9, (0.990e9, 1.0125e9), "above the LO"),
])
def test_bad_tone_plan_fails(lo, rf_tones, message):
    with pytest.raises(MeasureError, match=message) as error:
        spectrum.check_tone_plan(lo, rf_tones, WINDOW)
    print(error.value)


# levels
def test_levels_not_10_db_apart_fail():
    spectrum.iip3_from_levels([(-30.0, 1e-2, 1e-6), (-19.995, 3e-2, 1e-3)])
    with pytest.raises(MeasureError, match="apart") as error:
        spectrum.iip3_from_levels([(-30.0, 1e-2, 1e-6), (-19.98, 3e-2, 1e-3)])
    print(error.value)
    with pytest.raises(MeasureError, match="IM3 amplitude 0.0") as error:
        spectrum.iip3_from_levels([(-30.0, 1e-2, 0.0), (-20.0, 3e-2, 1e-3)])
    print(error.value)


# wrdata files
@pytest.mark.parametrize("case, message", [
    ("spectrum_garbled", "unparsed line"),
    ("spectrum_empty", "empty file"),
    ("spectrum_nan", "non-finite"),
    ("spectrum_backwards", "time goes backwards"),
    ("spectrum_columns", "5 columns for 2 vectors"),
    ("spectrum_short_line", "2 columns, the first line has 4"),
    ("spectrum_time_mismatch", "time columns disagree"),
    ("spectrum_header", "does not match"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(MeasureError, match=message) as error:
        spectrum.read_wrdata(CASES / f"{case}.txt", ["v(a)", "v(b)"])
    print(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        spectrum.read_wrdata(tmp_path / "out.txt", ["v(a)"])


def test_ngspice_wrdata_formats(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(CASES / "spectrum_sine.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # read every format
    records = {}
    for name in ("paired", "paired_names", "single", "single_names"):
        records[name] = spectrum.read_wrdata(tmp_path / f"{name}.txt", ["v(a)", "v(b)"])
    time, vectors = records["paired"]
    for name, (other_time, other_vectors) in records.items():
        assert np.array_equal(other_time, time), name
        assert all(np.array_equal(other_vectors[key], vectors[key]) for key in vectors), name

    # measure both tones
    first = spectrum.coherent_spectrum(time, vectors["v(a)"], START, WINDOW, 8192)
    second = spectrum.coherent_spectrum(time, vectors["v(b)"], START, WINDOW, 8192)
    amplitudes = spectrum.tone_amplitude(first, 10e6), spectrum.tone_amplitude(second, 20e6)
    print(f"{time.size} points, v(a) {amplitudes[0]:.6f} V, v(b) {amplitudes[1]:.6f} V")
    assert amplitudes == pytest.approx((0.25, 0.05), rel=1e-3)
    assert first.amplitudes[0].real == pytest.approx(0.1, abs=1e-5)
    assert second.amplitudes[0].real == pytest.approx(-0.2, abs=1e-5)


# ideal switching gain
def commutated_gain(levels):
    lo, rf_tone, per_period = 1e9, 1.01e9, 200
    points = int(WINDOW * lo) * per_period
    index = np.arange(points + 1)
    time = index * WINDOW / points
    square = np.where(index % per_period < per_period // 2, levels[0], levels[1])
    rf = sine(time, 0.1, rf_tone)
    rf_spectrum = spectrum.coherent_spectrum(time, rf, 0.0, WINDOW, points)
    if_spectrum = spectrum.coherent_spectrum(time, rf * square, 0.0, WINDOW, points)
    return spectrum.conversion_gain_db(if_spectrum, rf_spectrum, rf_tone - lo, rf_tone)


def test_ideal_switch_gain():
    balanced = spectrum.gain_db(2 / math.pi, 1.0)
    single = spectrum.gain_db(1 / math.pi, 1.0)
    print(f"balanced {balanced:.4f} dB, single-ended {single:.4f} dB")
    assert round(balanced, 2) == -3.92
    assert round(single, 2) == -9.94

    # Frequency Mixer lecture notes, section "switch as mixer (2)"
    simulated = commutated_gain((1.0, -1.0)), commutated_gain((1.0, 0.0))
    print(f"commutated in numpy: balanced {simulated[0]:.4f} dB, single-ended {simulated[1]:.4f} dB")
    assert simulated[0] == pytest.approx(balanced, abs=0.01)
    assert simulated[1] == pytest.approx(single, abs=0.01)


# conversion from two records
def write_mixer_records(folder, a1=0.5, a3=2.0):
    lo, per_period = 1e9, 100
    stop = 500e-9
    count = int(stop * lo) * per_period
    index = np.arange(count + 1)
    time = index * stop / count
    square = np.where(index % per_period < per_period // 2, 1.0, -1.0)
    intercept = math.sqrt(4 * a1 / (3 * a3))

    paths = []
    for backoff in (40.0, 30.0):
        amplitude = intercept * 10 ** (-backoff / 20)
        rf = sine(time, amplitude, lo + F1) + sine(time, amplitude, lo + F2)
        output = (a1 * rf - a3 * rf ** 3) * square
        path = folder / f"conversion_{backoff:.0f}.txt"
        write_wrdata(path, time, [0.6 + rf / 2, 0.6 - rf / 2, 0.3 + output / 2, 0.3 - output / 2])
        paths.append(path)
    # expect the gain of the lower level, with its slight compression
    lower = intercept * 10 ** (-40.0 / 20)
    gain = 20 * math.log10(2 / math.pi * (a1 - 9 / 4 * a3 * lower ** 2))
    return paths, spectrum.input_dbm(intercept), gain


def test_measure_conversion(tmp_path):
    paths, intercept, gain = write_mixer_records(tmp_path)
    figures = spectrum.measure_conversion(paths, START, points=40000)
    print(f"{figures} against gain {gain:.3f} dB and IIP3 {intercept:.3f} dBm")
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx((intercept, intercept), abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)

    # run the command line
    result = subprocess.run([sys.executable, "-m", "okelay.measure.spectrum", *map(str, paths),
                             "--start", str(START), "--points", "40000"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["gain_db", "iip3_dbm", "iip3_dbm", "im3_slope"]


def test_command_line_fails_on_garbled_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "okelay.measure.spectrum", str(CASES / "spectrum_garbled.txt"),
                             str(CASES / "spectrum_garbled.txt"), "--start", str(START)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "unparsed line" in result.stderr
    assert result.stdout == ""
