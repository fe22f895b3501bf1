"""Limiter bench figures on synthetic records"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from okelay.measure import MeasureError, duty, limiter_core

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2
LO = 1e9
PERIOD = 1e-9
EDGE = 30e-12
IDD = 1.7e-3
DRIVE = 0.1


def transient_time(start=19.5e-9, stop=30.5e-9, seed=5):
    # Uneven steps of 1 to 8 ps, as a transient writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 8e-12, size=int(2 * (stop - start) / 1e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def train(time, duty_pct, rising_at):
    first = math.floor((time[0] - rising_at) / PERIOD) - 2
    last = math.ceil((time[-1] - rising_at) / PERIOD) + 2
    corners, levels = [], []
    for count in range(first, last):
        rise = rising_at + count * PERIOD
        fall = rise + duty_pct / 100.0 * PERIOD
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def tone(time, amplitude, frequency=LO, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def write(path, time, columns, names=limiter_core.COLUMNS):
    table = np.column_stack((time, *columns))
    header = " time " + " ".join(names) + "\n"
    path.write_text(header + "\n".join(" ".join(f"{value: .10e}" for value in row) for row in table) + "\n")
    return path


def record(path, ifp, ifn, lop=None, lon=None, lop_pct=50.0, lon_pct=50.0, time=None, swap=False):
    time = transient_time() if time is None else time

    # drive 100 mV peak differential about 0.55 V unless told
    lop = lop or (lambda t: 0.55 + tone(t, DRIVE / 2))
    lon = lon or (lambda t: 0.55 - tone(t, DRIVE / 2))

    # add LO harmonics to the IF pins, which must not count
    harmonics = tone(time, 2e-4, 2 * LO, 0.4) + tone(time, 3e-4, 3 * LO, 1.1)
    current = -(IDD + 3e-3 * np.sin(2 * math.pi * LO * time + 0.4))
    inputs = [lop(time), lon(time)]
    outputs = [ifp(time) + harmonics, ifn(time) + 0.5 * harmonics]
    if swap:
        inputs, outputs = outputs, inputs
    columns = [train(time, lop_pct, 20.2e-9), train(time, lon_pct, 20.7e-9), current, *inputs, *outputs]
    return write(path, time, columns)


def leak_for(db):
    return DRIVE / 10 ** (db / 20)


def split(amplitude, phase=0.3):
    return (lambda t: tone(t, amplitude / 2, phase=phase)), (lambda t: tone(t, -amplitude / 2, phase=phase))


# known leakage either side of 40 dB
@pytest.mark.parametrize("db", [40.0, 39.9, 40.1, 25.0, 60.0])
def test_known_leakage(tmp_path, db):
    path = record(tmp_path / "limiter.txt", *split(leak_for(db)))
    figure = limiter_core.measure(path, VDD)["lo_if_db"]
    print(f"{leak_for(db) * 1e3:.5f} mV of IF for 100 mV of LO: {figure:.4f} dB, expected {db} dB")
    assert figure == pytest.approx(db, abs=0.01)
    if db != 40.0:
        assert (figure >= 40.0) is (db > 40.0)


def test_hand_calculation(tmp_path):
    # LOP 40 mV and LON 45 mV in antiphase make 85 mV of drive. IFP 0.4 mV
    # and IFN 0.1 mV in antiphase make 0.5 mV, so 20 log10(85 / 0.5) = 44.609 dB.
    path = record(tmp_path / "limiter.txt",
                  lambda t: tone(t, 0.4e-3, phase=0.7), lambda t: tone(t, -0.1e-3, phase=0.7),
                  lambda t: 0.55 + tone(t, 0.040), lambda t: 0.55 - tone(t, 0.045))
    figure = limiter_core.measure(path, VDD)["lo_if_db"]
    print(f"85 mV over 0.5 mV: {figure:.4f} dB")
    assert figure == pytest.approx(44.609, abs=0.005)


def test_common_mode_does_not_count(tmp_path):
    # 2 mV in phase on both IF pins, 1 mV between them
    common = lambda t: tone(t, 2e-3, phase=1.2)
    path = record(tmp_path / "limiter.txt",
                  lambda t: common(t) + tone(t, 0.5e-3), lambda t: common(t) - tone(t, 0.5e-3))
    figure = limiter_core.measure(path, VDD)["lo_if_db"]
    print(f"1 mV differential under 2 mV common mode: {figure:.4f} dB")
    assert figure == pytest.approx(40.0, abs=0.01)


# input and output swapped
def test_swapped_sense(tmp_path):
    path = record(tmp_path / "limiter.txt", *split(leak_for(40.0)), swap=True)
    figure = limiter_core.measure(path, VDD)["lo_if_db"]
    print(f"IF written as the LO inputs: {figure:.4f} dB")
    assert figure == pytest.approx(-40.0, abs=0.01)


# floor of the IF spectrum
@pytest.mark.parametrize("spur", [0.9e9, 1.1e9, 1.5e9])
@pytest.mark.parametrize("below_db, passes", [(40.1, True), (39.9, False)])
def test_floor_margin(tmp_path, spur, below_db, passes):
    # A tone off the LO harmonics stands for a record that has not settled
    leak = leak_for(40.0)
    spur_amplitude = leak / 10 ** (below_db / 20)
    path = record(tmp_path / "limiter.txt",
                  lambda t: tone(t, leak / 2) + tone(t, spur_amplitude / 2, spur),
                  lambda t: -tone(t, leak / 2) - tone(t, spur_amplitude / 2, spur))
    if passes:
        figure = limiter_core.measure(path, VDD)["lo_if_db"]
        print(f"spur at {spur / 1e9:g} GHz, {below_db} dB below the leakage: {figure:.4f} dB")
        assert figure == pytest.approx(40.0, abs=0.01)
    else:
        with pytest.raises(MeasureError, match="above the floor") as error:
            limiter_core.measure(path, VDD)
        print(f"spur at {spur / 1e9:g} GHz, {below_db} dB below the leakage: {error.value}")


def test_floor_takes_the_largest_bin(tmp_path):
    # Two spurs of unequal size, in both orders about the LO
    for low, high in [(1e-5, 3e-6), (3e-6, 1e-5)]:
        time = transient_time()
        values = tone(time, 1e-3) + tone(time, low, 0.8e9) + tone(time, high, 1.3e9)
        spectrum = limiter_core.sp.coherent_spectrum(time, values, 20e-9, 10e-9, 8192)
        level = limiter_core.sp.floor(spectrum, LO)
        print(f"spurs of {low:g} V at 0.8 GHz and {high:g} V at 1.3 GHz: floor {level:.4g} V")
        assert level == pytest.approx(max(low, high), rel=1e-3)


# records that give no figure
def no_leakage(path):
    return record(path, lambda t: np.zeros_like(t), lambda t: np.zeros_like(t))


def common_mode_only(path):
    return record(path, lambda t: tone(t, 1e-3), lambda t: tone(t, 1e-3))


def no_drive(path):
    return record(path, *split(1e-3), lop=lambda t: np.full_like(t, 0.55), lon=lambda t: np.full_like(t, 0.55))


def old_columns(path):
    time = transient_time()
    columns = [train(time, 50.0, 20.2e-9), train(time, 50.0, 20.7e-9), np.full_like(time, -IDD)]
    return write(path, time, columns, duty.COLUMNS)


def short(path):
    return record(path, *split(1e-3), time=transient_time(stop=29.5e-9))


BAD_RECORDS = [
    ("no leakage", no_leakage, "above the floor"),
    ("common mode only", common_mode_only, "above the floor"),
    ("no drive", no_drive, "no differential LO"),
    ("old columns", old_columns, "does not match"),
    ("short", short, "does not cover"),
    ("missing", lambda path: path, "cannot read"),
    ("garbled", lambda path: CASES / "limiter_core_garbled.txt", "unparsed line"),
]


@pytest.mark.parametrize("case, build, message", BAD_RECORDS, ids=[case[0] for case in BAD_RECORDS])
def test_bad_record_fails(tmp_path, case, build, message):
    path = build(tmp_path / "limiter.txt")
    with pytest.raises(MeasureError, match=message) as error:
        limiter_core.measure(path, VDD)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("window", [10.5e-9, 9.9e-9])
def test_window_not_whole_periods_fails(tmp_path, window):
    path = record(tmp_path / "limiter.txt", *split(1e-3))
    with pytest.raises(MeasureError, match="not a whole number") as error:
        limiter_core.measure(path, VDD, window=window)
    print(f"window of {window * 1e9:g} ns: {error.value}")


def test_window_of_one_period_fails(tmp_path):
    path = record(tmp_path / "limiter.txt", *split(1e-3))
    with pytest.raises(MeasureError, match="no bin") as error:
        limiter_core.measure(path, VDD, window=1e-9)
    print(f"window of 1 ns: {error.value}")


# duty figures as the duty measure gives them
@pytest.mark.parametrize("lop_pct, lon_pct", [(52.0, 48.0), (48.5, 51.0)])
def test_duty_unchanged(tmp_path, lop_pct, lon_pct):
    path = record(tmp_path / "limiter.txt", *split(1e-3), lop_pct=lop_pct, lon_pct=lon_pct)
    time, vectors = limiter_core.sp.read_wrdata(path, limiter_core.COLUMNS)
    alone = write(tmp_path / "duty.txt", time, [vectors[name] for name in duty.COLUMNS], duty.COLUMNS)
    expected = duty.measure(alone, VDD)
    lines = list(limiter_core.figures(tmp_path, VDD))
    print(lines)
    assert [name for name, _ in lines] == ["duty_pct", "duty_pct", "duty_lop_pct", "duty_lon_pct", "idd_ma",
                                           "lo_if_db"]
    assert dict(lines[2:5]) == expected
    assert [value for _, value in lines[:2]] == [expected["duty_lop_pct"], expected["duty_lon_pct"]]
    assert expected["duty_lop_pct"] == pytest.approx(lop_pct, abs=0.01)
    assert expected["idd_ma"] == pytest.approx(IDD * 1e3, abs=1e-3)


# command line and post script
def test_post_script(tmp_path):
    record(tmp_path / "limiter.txt", *split(leak_for(44.6)))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "benches/post.py", "limiter_core", "limiter.txt"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("duty_pct"))
    assert float(values["lo_if_db"]) == pytest.approx(44.6, abs=0.01)
    assert len([line for line in result.stdout.splitlines() if line.startswith("duty_pct = ")]) == 2


def test_main_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert limiter_core.main([str(tmp_path)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "cannot read" in message
