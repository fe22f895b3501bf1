"""Conversion gain and intercept of the block on synthetic records"""

import math

import numpy as np
import pytest

from okelay.measure import MeasureError, conversion, mixer_core
from okelay.measure import spectrum as sp

F_IF = (10e6, 13.333333333e6)
IM3 = (6.666666667e6, 16.666666667e6)


def grid():
    # Uneven steps from 39 ns to 340 ns, as a transient writes them
    rng = np.random.default_rng(11)
    steps = rng.uniform(2e-12, 12e-12, 50000)
    time = 39e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < 340e-9], 340e-9)


def two_tone(path, emf, gain, pin_ratio, im3_low, im3_high):
    time = grid()
    source = sum(emf * np.cos(2 * math.pi * f * time) for f in conversion.RF_TONES)
    pins = pin_ratio * source
    output = sum(gain * pin_ratio * emf * np.cos(2 * math.pi * f * time) for f in F_IF)
    output += im3_low * np.cos(2 * math.pi * IM3[0] * time) + im3_high * np.cos(2 * math.pi * IM3[1] * time)
    # second-order products on their own bins, which must not reach IM3
    output += 1e-4 * (np.cos(2 * math.pi * 3.333333333e6 * time) + np.cos(2 * math.pi * 20e6 * time))
    columns = [pins / 2, -pins / 2, output / 2, -output / 2, source / 2, -source / 2]
    lines = [" time " + " ".join(mixer_core.COLUMNS)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def test_tone_plan_keeps_im3_off_second_order_bins():
    plan = conversion.plan()
    print(plan)
    assert plan.if_tones == pytest.approx(F_IF, rel=1e-6)
    assert plan.im3_tones == pytest.approx(IM3, rel=1e-6)
    f1, f2 = plan.if_tones
    second_order = [0.0, f2 - f1, f1 + f2, 2 * f1, 2 * f2]
    for tone in plan.im3_tones:
        assert min(abs(tone - other) for other in second_order + list(plan.if_tones)) > 1e6
    # the 200 ns plan with 10 and 15 MHz puts IM3 on f2 - f1 and on 2 f1
    with pytest.raises(MeasureError, match="falls on"):
        sp.check_tone_plan(1e9, (1.01e9, 1.015e9), 200e-9)


@pytest.mark.parametrize("order", ["lower larger", "upper larger"])
def test_gain_and_intercepts(tmp_path, order):
    # Gain 0.72 to the pins, pins at 0.84 of the EMF, IM3 rising 25 dB for 10 dB (slope 2.5)
    gain, ratio, emf = 0.72, 0.84, 0.0372
    big, small = 2e-6, 0.5e-6
    low = (big, small) if order == "lower larger" else (small, big)
    rise = 10 ** (25 / 20)
    two_tone(tmp_path / "low.txt", emf, gain, ratio, *low)
    two_tone(tmp_path / "high.txt", emf * 10 ** 0.5, gain, ratio, low[0] * rise, low[1] * rise)
    figures = conversion.measure(tmp_path)
    print(figures)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(gain * ratio), abs=0.01)
    assert figures["im3_slope"] == pytest.approx(2.5, abs=0.01)

    # the larger IM3 product sets each intercept
    pin = 10 * math.log10((ratio * emf) ** 2 / 2 / 50 / 1e-3)
    fundamental = gain * ratio * emf
    assert figures["input_dbm"][0] == pytest.approx(pin, abs=0.01)
    assert figures["iip3_dbm"][0] == pytest.approx(pin + 20 * math.log10(fundamental / big) / 2, abs=0.02)
    assert figures["iip3_dbm"][1] == pytest.approx(pin + 10 + 20 * math.log10(fundamental * 10 ** 0.5 / big / rise) / 2,
                                                   abs=0.02)


def test_missing_level_fails(tmp_path):
    two_tone(tmp_path / "low.txt", 0.0372, 0.7, 0.85, 1e-6, 1e-6)
    with pytest.raises(MeasureError):
        conversion.measure(tmp_path)
    assert conversion.main([str(tmp_path)]) == 1


def test_levels_not_10_db_apart_fail(tmp_path):
    two_tone(tmp_path / "low.txt", 0.0372, 0.7, 0.85, 1e-6, 1e-6)
    two_tone(tmp_path / "high.txt", 0.0372 * 10 ** (10.1 / 20), 0.7, 0.85, 1e-5, 1e-5)
    with pytest.raises(MeasureError, match="not 10 dB"):
        conversion.measure(tmp_path)
