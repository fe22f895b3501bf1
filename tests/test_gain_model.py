"""Ring mixer gain model."""

import math

import numpy as np
import pytest

from okelay.measure import MeasureError
from okelay.measure.gain_model import (
    TT, from_switching_function, harmonics, mixer_gain, ramped, solve, solve_harmonic, square)

RON = TT["ron_ohm"]
RS = TT["rs_ohm"]
RL = TT["rl_ohm"]
CIRCUIT = {name: TT[name] for name in ("rs_ohm", "rl_ohm", "c_f", "f_lo_hz", "f_if_hz")}


def db(ratio):
    return 20.0 * math.log10(abs(ratio))


# resistive load, ideal switches
@pytest.mark.parametrize("duty", [0.5, 0.45])
def test_resistive_closed_form(duty):
    # With C = 0 and s(t) = +-1, s^2 = 1 keeps the RF current a copy of the source,
    # so each IF pin is s(t) e(t) RL / (RL + Rs + Ron) and each RF pin is
    # e(t) (RL + Ron) / (RL + Rs + Ron). The fundamental of s has amplitude
    # (4 / pi) sin(pi D), which puts (2 / pi) sin(pi D) of e(t) on the IF bin.
    fundamental = 2.0 / math.pi * math.sin(math.pi * duty)
    emf_expected = fundamental * RL / (RL + RS + RON)
    pins_expected = fundamental * RL / (RL + RON)
    divider = (RL + RON) / (RL + RS + RON)

    result = mixer_gain(RON, RS, RL, 0.0, TT["f_lo_hz"], TT["f_if_hz"], duty=duty)
    print(f"duty {duty}: EMF {result.gain_emf_db:.5f} dB (closed form {db(emf_expected):.5f}), "
          f"pins {result.gain_pins_db:.5f} dB (closed form {db(pins_expected):.5f}), Zin {result.zin_ohm:.3f}")
    assert result.gain_emf_db == pytest.approx(db(emf_expected), abs=0.01)
    assert result.gain_pins_db == pytest.approx(db(pins_expected), abs=0.01)
    assert abs(result.gain_emf / result.gain_pins) == pytest.approx(divider, rel=1e-9)
    assert result.zin_ohm == pytest.approx(RON + RL, rel=1e-9)


# tt load against design review finding 1
def test_tt_case():
    result = mixer_gain(RON, **CIRCUIT)
    print(f"tt, ideal edges: pins {result.gain_pins_db:.3f} dB, EMF {result.gain_emf_db:.3f} dB, "
          f"Zin {result.zin_ohm.real:.1f} {result.zin_ohm.imag:+.1f}j ohm per side")
    print("review figures: pins -2.77 dB, EMF -4.28 dB, Zin 171 -147j ohm per side")
    print(f"2/pi is {db(2.0 / math.pi):.3f} dB")
    assert result.gain_pins_db > db(2.0 / math.pi) + 0.5
    assert result.gain_pins_db == pytest.approx(-2.77, abs=0.7)
    assert result.gain_emf_db == pytest.approx(-4.28, abs=0.7)
    assert result.zin_ohm == pytest.approx(171.0 - 147.0j, abs=5.0)


def test_pin_gain_is_not_capped():
    # A large C holds the IF pin over an LO period, so each RF pin sits at
    # (Ron e + Rs s v_if) / (Rs + Ron) and its bin at f_lo + f_if is
    # e (Ron + Rs (4 / pi^2) RL / (RL + Rs + Ron)) / (Rs + Ron).
    emf_gain = 2.0 / math.pi * RL / (RL + RS + RON)
    pin_share = (RON + RS * 4.0 / math.pi**2 * RL / (RL + RS + RON)) / (RS + RON)
    expected = db(emf_gain / pin_share)

    result = mixer_gain(RON, RS, RL, 50e-12, TT["f_lo_hz"], 100e3)
    print(f"50 pF held load: pins {result.gain_pins_db:.3f} dB, hold limit {expected:.3f} dB")
    assert result.gain_pins_db == pytest.approx(expected, abs=0.02)
    assert result.gain_pins_db > db(2.0 / math.pi) + 3.0


# duty cycle
def test_duty_away_from_half_lowers_gain():
    gains = {duty: mixer_gain(RON, **CIRCUIT, duty=duty) for duty in (0.45, 0.5, 0.55)}
    for duty, result in gains.items():
        print(f"duty {duty}: pins {result.gain_pins_db:.4f} dB, EMF {result.gain_emf_db:.4f} dB")
    for figure in ("gain_pins_db", "gain_emf_db"):
        low, middle, high = (getattr(gains[duty], figure) for duty in (0.45, 0.5, 0.55))
        assert low == pytest.approx(high, abs=1e-9)
        assert middle - low > 0.05


# conversion matrix against the time domain
def test_harmonic_solver_matches_time_domain():
    switching = ramped(RON, 0.5, 30e-12, TT["f_lo_hz"])
    exact = solve(switching, **CIRCUIT)
    matrix = solve_harmonic(*harmonics(switching, 400), **CIRCUIT)
    print(f"30 ps edges: time domain pins {exact.gain_pins_db:.4f} dB, EMF {exact.gain_emf_db:.4f} dB, "
          f"conversion matrix pins {matrix.gain_pins_db:.4f} dB, EMF {matrix.gain_emf_db:.4f} dB")
    assert matrix.gain_pins_db == pytest.approx(exact.gain_pins_db, abs=0.01)
    assert matrix.gain_emf_db == pytest.approx(exact.gain_emf_db, abs=0.01)
    assert matrix.zin_ohm == pytest.approx(exact.zin_ohm, abs=1.0)


def test_switching_function_of_square_wave():
    odd = [2.0 / (1j * math.pi * (2 * index + 1)) for index in range(200)]
    from_odd = from_switching_function(RON, odd, 400)
    direct = harmonics(square(RON), 400)
    print(f"largest coefficient difference {max(np.abs(from_odd[0] - direct[0]).max(), np.abs(from_odd[1] - direct[1]).max()):.2e} S")
    np.testing.assert_allclose(from_odd[0], direct[0], atol=1e-15)
    np.testing.assert_allclose(from_odd[1], direct[1], atol=1e-15)


# refused input
@pytest.mark.parametrize("change, message", [
    ({"ron_ohm": -33.0}, "ron_ohm"),
    ({"rs_ohm": -50.0}, "rs_ohm"),
    ({"rl_ohm": -2000.0}, "rl_ohm"),
    ({"c_f": -0.6e-12}, "c_f"),
    ({"rl_ohm": math.nan}, "rl_ohm"),
    ({"duty": 0.0}, "duty"),
    ({"duty": 1.0}, "duty"),
    ({"duty": 1.2}, "duty"),
    ({"f_if_hz": 500e6}, "f_lo_hz / 2"),
    ({"f_if_hz": 700e6}, "f_lo_hz / 2"),
    ({"f_if_hz": 0.0}, "f_if_hz"),
    ({"edge_s": 500e-12}, "does not fit"),
])
def test_bad_input_fails(change, message):
    arguments = {**TT, "duty": 0.5, "edge_s": 0.0, **change}
    print(f"refusing {change}")
    with pytest.raises(MeasureError, match=message):
        mixer_gain(**arguments)
