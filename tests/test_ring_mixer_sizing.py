"""Ring mixer sizing printout"""

import math

import pytest

from okelay.blocks import ring_mixer_sizing as sizing


def test_if_pole_hand_figure():
    # 50 + 37.6 ohm driving 514 + 100 fF: 1 / (2 pi 87.6 614e-15) = 2.96 GHz
    pole = sizing.if_pole_hz(37.6, 614e-15)
    print(f"IF pole {pole / 1e9:.3f} GHz")
    assert pole == pytest.approx(2.959e9, rel=2e-3)


def test_load_hand_figures():
    assert sizing.LOAD.resistance_ohm() == pytest.approx(1950.0)
    # 4 units of 9.2 um: 4 (1.5 fF x 84.64 + 40 aF x 36.8) = 513.7 fF
    assert sizing.LOAD.capacitance_f() == pytest.approx(513.728e-15, rel=1e-4)


def test_printout(capsys):
    assert sizing.main() == 0
    out = capsys.readouterr().out
    print(out)
    pins = float(out.split("gain to the RF pins")[1].split()[0])
    emf = float(out.split("gain to the EMF")[1].split()[0])
    assert emf < 20 * math.log10(2 / math.pi) < pins
    assert "IF pole" in out
