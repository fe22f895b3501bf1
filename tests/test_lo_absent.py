"""LO-absent bench figures on synthetic records"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from okelay.measure import MeasureError, lo_absent

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2
LIMIT_PCT = 10.0
NS = 1e-9


def transient_time(start, stop, seed=11):
    # Uneven steps of 2 to 5 ps, as the bench's transient writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 5e-12, size=int((stop - start) / 2e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def level(time, shape):
    """A constant, or a piecewise-linear net through (time, volts) corners."""
    if np.isscalar(shape):
        return np.full(time.size, float(shape))
    corners, volts = zip(*shape)
    return np.interp(time, corners, volts)


def write(path, time, lop, lon):
    table = np.column_stack((time, lop, lon))
    header = " time              v(lop_d)          v(lon_d)\n"
    path.write_text(header + "\n".join(" ".join(f"{value: .10e}" for value in row) for row in table) + "\n")
    return path


def record(path, lop, lon, start=16 * NS, stop=40 * NS):
    time = transient_time(start, stop)
    return write(path, time, level(time, lop), level(time, lon))


def square(rising_at, falling_at, edge=20e-12):
    """A 1 GHz drive high from rising_at to falling_at in every nanosecond."""
    corners = []
    for count in range(-1, 41):
        rise, fall = (count + rising_at) * NS, (count + falling_at) * NS
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    return sorted(corners)


# static states
def test_healthy_state(tmp_path):
    # LOP_D is 30 mV under vdd and LON_D 20 mV over ground, so 0.03 / 1.2 = 2.5 %
    path = record(tmp_path / "lo_absent.txt", 1.17, 0.02)
    figures = lo_absent.measure(path, VDD)
    print(f"LOP_D 1.17 V, LON_D 0.02 V: {figures}")
    assert figures["rail_error_pct"] == pytest.approx(2.5, abs=1e-9)
    assert figures["crossings"] == 0
    assert figures["lop_final_v"] == pytest.approx(1.17, abs=1e-12)
    assert figures["lon_final_v"] == pytest.approx(0.02, abs=1e-12)
    assert figures["rail_error_pct"] < LIMIT_PCT


def test_hand_calculation(tmp_path):
    # LOP_D sits at 1.19 V with a flat dip to 1.13 V near 30 ns, and LON_D sits at
    # 10 mV with a flat rise to 40 mV near 32 ns. LOP_D is then 1.2 - 1.13 = 0.07 V
    # from vdd and LON_D 0.04 V from ground, so the figure is 0.07 / 1.2 * 100.
    # LOP_D also falls through vdd/2 at 8 ns and comes back, outside the window.
    lop = [(0.0, 1.19), (7.96 * NS, 1.19), (8.04 * NS, 0.3), (9.96 * NS, 0.3), (10.04 * NS, 1.19),
           (29.6 * NS, 1.19), (29.8 * NS, 1.13), (30.2 * NS, 1.13), (30.4 * NS, 1.19)]
    lon = [(0.0, 0.01), (31.6 * NS, 0.01), (31.8 * NS, 0.04), (32.2 * NS, 0.04), (32.4 * NS, 0.01)]
    path = record(tmp_path / "lo_absent.txt", lop, lon, start=0.0)
    expected = 0.07 / 1.2 * 100.0
    figures = lo_absent.measure(path, VDD)
    print(f"by hand {expected:.6f} %, measured {figures}")
    assert figures["rail_error_pct"] == pytest.approx(5.833333, abs=1e-6)
    assert figures["rail_error_pct"] == pytest.approx(expected, abs=1e-9)
    assert figures["crossings"] == 0


# the worst net in either order
@pytest.mark.parametrize("high, low, expected", [(1.17, 0.02, 0.03 / 1.2 * 100.0), (1.19, 0.05, 0.05 / 1.2 * 100.0)])
def test_nets_swapped(tmp_path, high, low, expected):
    straight = lo_absent.measure(record(tmp_path / "straight.txt", high, low), VDD)
    swapped = lo_absent.measure(record(tmp_path / "swapped.txt", low, high), VDD)
    print(f"LOP_D {high} V, LON_D {low} V: {straight}")
    print(f"LOP_D {low} V, LON_D {high} V: {swapped}")
    assert straight["rail_error_pct"] == pytest.approx(expected, abs=1e-9)
    assert swapped["rail_error_pct"] == pytest.approx(expected, abs=1e-9)
    assert straight["crossings"] == swapped["crossings"] == 0
    assert (straight["lop_final_v"], straight["lon_final_v"]) == (swapped["lon_final_v"], swapped["lop_final_v"])


# the limit of 10 % on either net
@pytest.mark.parametrize("net", ["lop_d", "lon_d"])
@pytest.mark.parametrize("error_pct", [10.1, 9.9])
def test_rail_limit(tmp_path, net, error_pct):
    offset = VDD * error_pct / 100.0
    lop, lon = (VDD - offset, 0.0) if net == "lop_d" else (VDD, offset)
    figures = lo_absent.measure(record(tmp_path / "lo_absent.txt", lop, lon), VDD)
    print(f"{net} {error_pct} % off its rail: {figures}")
    assert figures["rail_error_pct"] == pytest.approx(error_pct, abs=1e-6)
    assert (figures["rail_error_pct"] > LIMIT_PCT) is (error_pct > LIMIT_PCT)
    assert figures["crossings"] == 0


# states that must fail the rows
@pytest.mark.parametrize("lop, lon, expected", [
    (1.18, 1.17, (1.2 - 1.18, 1.17)),
    (1.17, 1.18, (1.2 - 1.18, 1.17)),
    (0.01, 0.02, (1.2 - 0.02, 0.01)),
    (0.02, 0.01, (1.2 - 0.02, 0.01)),
])
def test_same_rail(tmp_path, lop, lon, expected):
    figures = lo_absent.measure(record(tmp_path / "lo_absent.txt", lop, lon), VDD)
    print(f"LOP_D {lop} V, LON_D {lon} V: {figures}")
    assert figures["rail_error_pct"] == pytest.approx(max(expected) / VDD * 100.0, abs=1e-9)
    assert figures["rail_error_pct"] > LIMIT_PCT


@pytest.mark.parametrize("lop, lon, expected", [(0.6, 0.6, 50.0), (0.61, 0.59, 0.59 / 1.2 * 100.0),
                                                (0.59, 0.61, 0.59 / 1.2 * 100.0)])
def test_mid_rail(tmp_path, lop, lon, expected):
    figures = lo_absent.measure(record(tmp_path / "lo_absent.txt", lop, lon), VDD)
    print(f"LOP_D {lop} V, LON_D {lon} V: {figures}")
    assert figures["rail_error_pct"] == pytest.approx(expected, abs=1e-9)
    assert figures["rail_error_pct"] > LIMIT_PCT


def test_one_crossing(tmp_path):
    # LON_D falls from vdd to ground at 24 ns, after the window has begun
    lon = [(0.0, VDD), (23.996 * NS, VDD), (24.004 * NS, 0.0)]
    figures = lo_absent.measure(record(tmp_path / "lo_absent.txt", VDD, lon), VDD)
    print(f"LON_D falls at 24 ns: {figures}")
    assert figures["crossings"] == 1
    assert figures["rail_error_pct"] == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("net", ["lop_d", "lon_d"])
def test_glitch(tmp_path, net):
    # An 80 ps glitch through vdd/2 on one net crosses twice
    pulse = [(0.0, 0.0), (32 * NS, 0.0), (32.008 * NS, 0.7), (32.072 * NS, 0.7), (32.08 * NS, 0.0)]
    opposite = [(time, VDD - volts) for time, volts in pulse]
    lop, lon = (opposite, 0.0) if net == "lop_d" else (VDD, pulse)
    figures = lo_absent.measure(record(tmp_path / "lo_absent.txt", lop, lon), VDD)
    print(f"glitch on {net}: {figures}")
    assert figures["crossings"] == 2
    assert figures["rail_error_pct"] == pytest.approx(0.7 / 1.2 * 100.0, abs=1e-9)


def test_oscillation(tmp_path):
    # Complementary 1 GHz drives cross 40 times each in 20 ns
    lop, lon = square(0.25, 0.75), square(0.75, 1.25)
    figures = lo_absent.measure(record(tmp_path / "lo_absent.txt", lop, lon), VDD)
    print(f"oscillating: {figures}")
    assert figures["crossings"] == 80
    assert figures["rail_error_pct"] == pytest.approx(100.0, abs=1e-9)


# records that give no figure
def nan_record(path):
    path = record(path, 1.17, 0.02)
    lines = path.read_text().splitlines()
    fields = lines[len(lines) * 3 // 4].split()
    lines[len(lines) * 3 // 4] = " ".join([fields[0], "nan", fields[2]])
    path.write_text("\n".join(lines) + "\n")
    return path


def text(content):
    def build(path):
        path.write_text(content)
        return path
    return build


BAD_RECORDS = [
    ("missing", lambda path: path, "cannot read"),
    ("garbled", lambda path: CASES / "lo_absent_garbled.txt", "unparsed line"),
    ("short", lambda path: record(path, 1.17, 0.02, stop=39.96 * NS), "is not covered"),
    ("late", lambda path: record(path, 1.17, 0.02, start=24 * NS), "is not covered"),
    ("nan", nan_record, "non-finite"),
    ("other nets", text(" time v(lop) v(lon)\n 0 1.2 0\n 1e-7 1.2 0\n"), "does not match"),
    ("one net", text(" time v(lop_d)\n 0 1.2\n 1e-7 1.2\n"), "does not match"),
    ("empty", text(""), "empty file"),
]


@pytest.mark.parametrize("case, build, message", BAD_RECORDS, ids=[case[0] for case in BAD_RECORDS])
def test_bad_record_fails(tmp_path, case, build, message):
    path = build(tmp_path / "lo_absent.txt")
    with pytest.raises(MeasureError, match=message) as error:
        lo_absent.measure(path, VDD)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_supply_fails(tmp_path, vdd):
    path = record(tmp_path / "lo_absent.txt", 1.17, 0.02)
    with pytest.raises(MeasureError, match="not a positive voltage") as error:
        lo_absent.measure(path, vdd)
    print(f"vdd {vdd}: {error.value}")


# command line and post script
def test_folder_reads_record(tmp_path):
    record(tmp_path / "lo_absent.txt", 1.17, 0.02)
    figures = dict(lo_absent.figures(tmp_path, VDD))
    print(figures)
    assert list(figures) == ["rail_error_pct", "crossings", "lop_final_v", "lon_final_v"]
    assert figures["rail_error_pct"] == pytest.approx(2.5, abs=1e-9)


def test_post_script(tmp_path):
    # At 1.08 V, LOP_D 10 mV under vdd is 0.01 / 1.08 of it
    record(tmp_path / "lo_absent.txt", 1.07, 0.005)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.08")
    result = subprocess.run([sys.executable, "benches/post.py", "lo_absent", "lo_absent.txt"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(values) == ["rail_error_pct", "crossings", "lop_final_v", "lon_final_v"]
    assert float(values["rail_error_pct"]) == pytest.approx(0.01 / 1.08 * 100.0, abs=1e-9)
    assert values["crossings"] == "0"


def test_main_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert lo_absent.main([str(tmp_path)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "cannot read" in message
