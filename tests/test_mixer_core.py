"""Mixer core figures on synthetic records"""

import math

import numpy as np
import pytest

from okelay.measure import MeasureError, mixer_core

F_IF = (10e6, 12.5e6)
F_RF = (1.01e9, 1.0125e9)


def grid():
    # Uneven steps, as a transient writes them, from 39 ns to 441 ns
    generator = np.random.default_rng(7)
    steps = generator.uniform(2e-12, 20e-12, 40000)
    time = 39e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= 441e-9 + 1e-12]


def write(path, names, time, columns):
    lines = [" time " + " ".join(names)]
    for row in zip(time, *columns):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def two_tone(path, emf, gain, pin_ratio, im3):
    time = grid()
    source = sum(emf * np.cos(2 * math.pi * f * time) for f in F_RF)
    pins = pin_ratio * source
    output = sum(gain * pin_ratio * emf * np.cos(2 * math.pi * f * time) for f in F_IF)
    output += sum(im3 * np.cos(2 * math.pi * f * time) for f in (7.5e6, 15e6))
    write(path, mixer_core.COLUMNS, time, [pins / 2, -pins / 2, output / 2, -output / 2, source / 2, -source / 2])


def test_gain_intercept_and_leakage(tmp_path):
    # Gain 0.7 to the pins, pins at 0.85 of the EMF, IM3 rising 30 dB for 10 dB
    gain, ratio = 0.7, 0.85
    emf_low = 0.0372
    emf_high = emf_low * 10 ** 0.5
    im3_low = 1e-6
    two_tone(tmp_path / "low.txt", emf_low, gain, ratio, im3_low)
    two_tone(tmp_path / "high.txt", emf_high, gain, ratio, im3_low * 10 ** 1.5)

    # LO alone: 1.53 V of differential drive and 1 mV at IF, 63.7 dB apart
    time = grid()
    drive = 1.53 * np.sin(2 * math.pi * 1e9 * time)
    leak = 1e-3 * np.sin(2 * math.pi * 1e9 * time + 0.3)
    write(tmp_path / "lo.txt", mixer_core.LO_COLUMNS, time, [drive / 2, -drive / 2, leak / 2, -leak / 2])

    figures = mixer_core.measure(tmp_path)
    print(figures)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(gain * ratio), abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)

    # Intercept: Pin + (fundamental - IM3) / 2 in dB, at the lower level
    pin = 10 * math.log10((ratio * emf_low) ** 2 / 2 / 50 / 1e-3)
    expected = pin + 20 * math.log10(gain * ratio * emf_low / im3_low) / 2
    assert figures["iip3_dbm"][0] == pytest.approx(expected, abs=0.02)
    assert figures["lo_if_gate_db"] == pytest.approx(20 * math.log10(1530), abs=0.01)


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        mixer_core.measure(tmp_path)
    assert mixer_core.main([str(tmp_path)]) == 1


# leakage against the bins beside the LO
@pytest.mark.parametrize("below_db, passes", [(20.1, True), (19.9, False)])
def test_leakage_floor_margin(tmp_path, below_db, passes):
    # 1 uV of leakage with a spur 2.5 MHz off the LO, just above or just below the margin
    time = grid()
    drive = 1.53 * np.sin(2 * math.pi * 1e9 * time)
    spur = 1e-6 * 10 ** (-below_db / 20)
    leak = 1e-6 * np.sin(2 * math.pi * 1e9 * time) + spur * np.sin(2 * math.pi * 1.0025e9 * time)
    path = tmp_path / "lo.txt"
    write(path, mixer_core.LO_COLUMNS, time, [drive / 2, -drive / 2, leak / 2, -leak / 2])
    if passes:
        figure = mixer_core.leakage_db(path)
        print(f"spur {below_db} dB below: {figure:.3f} dB")
        assert figure == pytest.approx(20 * math.log10(1.53e6), abs=0.01)
    else:
        with pytest.raises(MeasureError, match="20 dB above the largest other bin"):
            mixer_core.leakage_db(path)
        print(f"spur {below_db} dB below: refused")


def test_leakage_refused_without_leak(tmp_path):
    time = grid()
    drive = 1.53 * np.sin(2 * math.pi * 1e9 * time)
    path = tmp_path / "lo.txt"
    write(path, mixer_core.LO_COLUMNS, time, [drive / 2, -drive / 2, 0 * time, 0 * time])
    with pytest.raises(MeasureError, match="above the largest other bin"):
        mixer_core.leakage_db(path)
    print("no IF component: refused")
