"""LO limiter sizing against a schematic Monte Carlo"""

import math

import numpy as np
import pytest

import kitsim
from okelay.blocks import lo_limiter_sizing as sizing

SAMPLES = 40


def pair_offset(folder, seed, stage):
    deck = f"""* input pair offset, sample {seed}
.lib $KIT/models/cornerMOSlv.lib mos_tt_mismatch
.temp 27
vdd vdd 0 1.2
ra vdd da {stage.load_ohm:g}
rb vdd db {stage.load_ohm:g}
xa da ga s 0 sg13_lv_nmos w={stage.width_um:g}u l={stage.length_um:g}u ng=16
xb db gb s 0 sg13_lv_nmos w={stage.width_um:g}u l={stage.length_um:g}u ng=16
it s 0 {stage.tail_a:g}
vcm gb 0 0.8
eloop ga gb da db 1000
.control
op
let vos = v(ga) - v(gb)
print vos > vos.txt
.endc
.end
"""
    text = kitsim.run(folder, deck, "vos.txt", seed=seed)
    return kitsim.value(text, "vos")


def test_input_offset_against_monte_carlo(tmp_path):
    # One device instance a side, as the schematic has it, so the kit draws its
    # mismatch once a side; the extracted layout draws it once a finger.
    stage = sizing.STAGES[0]
    offsets = []
    for seed in range(1, SAMPLES + 1):
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        offsets.append(pair_offset(folder, seed, stage))
    sigma = float(np.std(offsets, ddof=1))
    hand = stage.offset_sigma_v()
    print(f"input pair offset: Monte Carlo sigma {sigma * 1e3:.2f} mV over {SAMPLES} samples,"
          f" worst {max(map(abs, offsets)) * 1e3:.2f} mV, hand {hand * 1e3:.2f} mV")
    assert sigma == pytest.approx(hand, rel=0.35)


def test_budgets(capsys):
    assert sizing.main() == 0
    out = capsys.readouterr().out
    print(out)
    static, switching = sizing.supply_current_a()
    assert static + switching < 3e-3

    # 100 mV peak differential: Vos / (pi A) = 0.318 % per mV
    assert sizing.duty_per_volt() / 1e3 == pytest.approx(100 / (math.pi * 100), rel=1e-9)
    assert sizing.STAGES[0].length_um >= 0.35


def test_coupling_and_headroom_figures():
    # 152 fF and 11.4 kohm: 1 / (2 pi R C) = 92 MHz, a decade below the LO
    capacitance = 1.5e-15 * 100 + 40e-18 * 40
    resistance = 260.0 * 22 / 0.5
    corner = 1 / (2 * 3.141592653589793 * resistance * capacitance)
    print(f"coupling {capacitance * 1e15:.1f} fF, {resistance:.0f} ohm, corner {corner / 1e6:.1f} MHz")
    assert sizing.coupling_capacitance_f() == pytest.approx(capacitance, rel=1e-9)
    assert sizing.coupling_corner_hz() == pytest.approx(corner, rel=1e-9)
    assert sizing.coupling_corner_hz() < sizing.LO_HZ / 10

    # the divider puts the stages at 0.75 vdd and the converters at 0.65 vdd
    stages, converters = sizing.common_modes(1.2)
    assert (stages, converters) == pytest.approx((0.9, 0.78), rel=1e-9)
    assert sizing.saturation_floor_v(125) > sizing.saturation_floor_v(-40)
    assert sizing.CONVERTER_L_UM >= 0.35
