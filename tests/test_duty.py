"""LO drive duty cycle and supply current"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from okelay.measure import MeasureError, duty

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2
PERIOD = 1e-9
EDGE = 30e-12
IDD = 1.4e-3


def transient_time(start, stop, seed=3):
    # Uneven steps of 1 to 8 ps, as a transient writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 8e-12, size=int(2 * (stop - start) / 1e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def train(time, duty_pct, rising_at, period=PERIOD):
    """Pulse train crossing VDD/2 at rising_at + k periods and duty_pct later, with linear edges."""
    first = math.floor((time[0] - rising_at) / period) - 2
    last = math.ceil((time[-1] - rising_at) / period) + 2
    corners, levels = [], []
    for count in range(first, last):
        rise = rising_at + count * period
        fall = rise + duty_pct / 100.0 * period
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def supply(time, drawn=IDD):
    # DC plus ripple at the LO and twice the LO, as ngspice reports it
    ripple = 3e-3 * np.sin(2 * math.pi * 1e9 * time + 0.4) + 1e-3 * np.cos(2 * math.pi * 2e9 * time)
    return -(drawn + ripple)


def write(path, time, lop, lon, current):
    table = np.column_stack((time, lop, lon, current))
    header = " time            v(lop_d)        v(lon_d)        i(vdd)\n"
    path.write_text(header + "\n".join(" ".join(f"{value: .8e}" for value in row) for row in table) + "\n")
    return path


def record(path, lop_pct, lon_pct, rising_at, start=20e-9, stop=40.45e-9, period=PERIOD):
    time = transient_time(start, stop)
    lop = train(time, lop_pct, rising_at, period)
    lon = train(time, lon_pct, rising_at + period / 2, period)
    return write(path, time, lop, lon, supply(time))


def first_rises(path):
    time, vectors = duty.read_wrdata(path, duty.COLUMNS)
    return duty.crossings(time, vectors["v(lop_d)"], VDD / 2)[1]


# known duty in both edge orders
@pytest.mark.parametrize("rising_at, rises", [(20.2e-9, True), (19.8e-9, False)])
@pytest.mark.parametrize("duty_pct", [50.0, 47.0, 53.0, 46.9, 53.1])
def test_known_duty(tmp_path, duty_pct, rising_at, rises):
    path = record(tmp_path / "limiter.txt", duty_pct, 100.0 - duty_pct, rising_at)
    assert first_rises(path) is rises

    figures = duty.measure(path, VDD)
    print(f"{duty_pct} % starting {'low' if rises else 'high'}: {figures}")
    assert figures["duty_lop_pct"] == pytest.approx(duty_pct, abs=0.01)
    assert figures["duty_lon_pct"] == pytest.approx(100.0 - duty_pct, abs=0.01)


# phases with their own duty
@pytest.mark.parametrize("rising_at", [20.2e-9, 19.8e-9])
@pytest.mark.parametrize("lop_pct, lon_pct", [(52.0, 48.0), (48.0, 52.0)])
def test_unequal_phases(tmp_path, lop_pct, lon_pct, rising_at):
    path = record(tmp_path / "limiter.txt", lop_pct, lon_pct, rising_at)
    lines = list(duty.figures(tmp_path, VDD))
    print(lines)
    assert [name for name, _ in lines] == ["duty_pct", "duty_pct", "duty_lop_pct", "duty_lon_pct", "idd_ma"]
    assert lines[0][1] == pytest.approx(lop_pct, abs=0.01)
    assert lines[1][1] == pytest.approx(lon_pct, abs=0.01)
    assert (lines[2][1], lines[3][1]) == (lines[0][1], lines[1][1])


# hand calculation
def test_rising_at_whole_nanoseconds():
    # Rising at k ns and falling at k + 0.3 ns is high for 0.3 of every period
    time = transient_time(19.9e-9, 30.5e-9)
    values = train(time, 30.0, 0.0)
    result = duty.duty_cycle(time, values, VDD / 2)
    print(f"rising at k ns, falling at k + 0.3 ns: {result}")
    assert result.duty_pct == pytest.approx(30.0, abs=0.01)
    assert result.cycles == 10
    assert result.start == pytest.approx(20e-9, abs=1e-15)


def test_crossing_interpolated():
    # Rising from 0.4 V to 1.0 V crosses 0.6 V a third of the step in, falling to 0.2 V half of it
    times, rises = duty.crossings(np.array([0.0, 10e-12, 20e-12, 30e-12]), np.array([0.0, 0.4, 1.0, 0.2]), 0.6)
    print(f"crossings {times}")
    assert rises
    assert times == pytest.approx([10e-12 + 10e-12 / 3, 25e-12], abs=1e-18)


# supply current and its sign
def test_supply_current(tmp_path):
    path = record(tmp_path / "limiter.txt", 50.0, 50.0, 20.2e-9)
    figures = duty.measure(path, VDD)
    print(f"idd_ma = {figures['idd_ma']}")
    assert figures["idd_ma"] == pytest.approx(IDD * 1e3, abs=1e-4)

    # A quarter period more leaves ripple in the mean, which must show
    time, vectors = duty.read_wrdata(path, duty.COLUMNS)
    result = duty.duty_cycle(time, vectors["v(lop_d)"], VDD / 2)
    partial = -duty.mean_over(time, vectors["i(vdd)"], result.start, result.stop + PERIOD / 4) * 1e3
    print(f"mean over {result.cycles} and a quarter periods: {partial} mA")
    assert abs(partial - IDD * 1e3) > 0.01


def test_supply_current_sign(tmp_path):
    time = transient_time(20e-9, 40.45e-9)
    lop, lon = train(time, 50.0, 20.2e-9), train(time, 50.0, 20.7e-9)
    path = write(tmp_path / "limiter.txt", time, lop, lon, -supply(time))
    with pytest.raises(MeasureError, match="not drawn from the supply") as error:
        duty.measure(path, VDD)
    print(error.value)
    assert duty.measure(path, VDD, sign=1.0)["idd_ma"] == pytest.approx(IDD * 1e3, abs=1e-4)


# records that give no figure
def constant(path):
    time = transient_time(20e-9, 40e-9)
    level = np.full(time.size, VDD)
    return write(path, time, level, level, supply(time))


BAD_RECORDS = [
    ("constant", constant, "never crosses"),
    ("short", lambda path: record(path, 50.0, 50.0, 20.2e-9, stop=22.9e-9), "2 whole periods"),
    ("slow", lambda path: record(path, 50.0, 50.0, 20.2e-9, period=1.2e-9), "period of 1.2000 ns"),
    ("missing", lambda path: path, "cannot read"),
    ("garbled", lambda path: CASES / "duty_garbled.txt", "unparsed line"),
]


@pytest.mark.parametrize("case, build, message", BAD_RECORDS, ids=[case[0] for case in BAD_RECORDS])
def test_bad_record_fails(tmp_path, case, build, message):
    path = build(tmp_path / "limiter.txt")
    with pytest.raises(MeasureError, match=message) as error:
        duty.measure(path, VDD)
    print(f"{case}: {error.value}")


# command line
def test_main_prints_both_phases(tmp_path, monkeypatch, capsys):
    path = record(tmp_path / "limiter.txt", 48.0, 52.0, 20.2e-9)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert duty.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print(lines)
    values = [float(line.split(" = ")[1]) for line in lines if line.startswith("duty_pct = ")]
    assert values == pytest.approx([48.0, 52.0], abs=0.01)


@pytest.mark.parametrize("module", ["duty", "limiter_core", "lo_absent"])
@pytest.mark.parametrize("setting", [None, "", "1.2V", "nan", "-1.2"])
def test_main_fails_without_supply(tmp_path, module, setting):
    # every measurement that needs vdd reads it through duty.supply_command
    path = record(tmp_path / "limiter.txt", 50.0, 50.0, 20.2e-9)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    if setting is not None:
        env["SIGNOFF_VDD"] = setting
    result = subprocess.run([sys.executable, "-m", f"okelay.measure.{module}", str(path)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(f"{module}, SIGNOFF_VDD={setting!r}: {result.returncode} {result.stderr.strip()}")
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
    assert result.stdout == ""
