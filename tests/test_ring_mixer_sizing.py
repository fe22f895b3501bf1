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


def test_rf_coupling_time_constant_hand_figure():
    # 2 kohm and 0.6 pF per side at 1 GHz: the pins' difference draws
    # 2 x 0.6 pF x 1 GHz + 1 / 4 kohm = 1.45 mS, 689.7 ohm, 344.8 ohm per side;
    # 20 pF into 50 + 344.8 ohm is 7.90 ns, the figure of about 8 ns in okelay architecture, section Benches and measurements.
    per_side = sizing.commutated_ohm(2000.0, 0.6e-12)
    tau = sizing.rf_coupling_tau_s(2000.0, 0.6e-12)
    print(f"commutated load {per_side:.1f} ohm per side, time constant {tau * 1e9:.3f} ns")
    assert per_side == pytest.approx(344.83, rel=1e-3)
    assert tau == pytest.approx(7.897e-9, rel=1e-3)
    # a larger IF capacitor settles faster, as it loads the pins more
    assert sizing.rf_coupling_tau_s(2000.0, 1.2e-12) < tau


@pytest.mark.parametrize("resistance, capacitance", [(0.0, 0.6e-12), (2000.0, -1e-15)])
def test_rf_coupling_refuses_bad_load(resistance, capacitance):
    with pytest.raises(ValueError):
        sizing.commutated_ohm(resistance, capacitance)


def test_printout_gives_ten_time_constants(capsys):
    assert sizing.main() == 0
    out = capsys.readouterr().out
    tau = float(out.split("time constant")[1].split()[0])
    ten = float(out.split("ten of them")[1].split()[0])
    print(f"printed {tau} ns and {ten} ns")
    assert ten == pytest.approx(10 * tau, abs=0.1)
    assert 7.0 < tau < 8.5
