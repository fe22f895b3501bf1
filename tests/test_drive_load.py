"""Wiring load of the two LO drive nets"""

from pathlib import Path

import pytest

from okelay.measure import MeasureError, drive_load

CASES = Path(__file__).resolve().parent / "cases"


def measure(name):
    values = dict(drive_load.figures(CASES / name))
    print(f"{name}: LOP_D {values['lop_d_ff']:.6g} fF, LON_D {values['lon_d_ff']:.6g} fF,"
          f" difference {values['difference_signed_ff']:.6g} fF")
    return values


def test_reference_against_hand_sums():
    # the resistor, the device and the net's own pieces carry no load, and the mixer's cap is not the limiter's
    values = measure("drive_load_reference.sp")
    assert values["lop_d_ff"] == pytest.approx(2.5 + 1.25 + 0.4, rel=1e-9)
    assert values["lon_d_ff"] == pytest.approx(2.4 + 1.3 + 0.4 + 0.05e3, rel=1e-9)
    assert values["difference_ff"] == pytest.approx(abs(4.15 - 54.1), rel=1e-9)


def test_difference_in_both_orders():
    # the magnitude is the same whichever net is larger, and the sign says which
    reference = measure("drive_load_reference.sp")
    larger = measure("drive_load_lon_larger.sp")
    assert reference["difference_signed_ff"] < 0 and larger["difference_signed_ff"] < 0
    swapped = dict(drive_load.figures(CASES / "drive_load_reference.sp"))
    assert swapped["difference_ff"] == pytest.approx(-swapped["difference_signed_ff"], rel=1e-12)
    assert larger["difference_ff"] == pytest.approx(reference["difference_ff"] + 0.3, rel=1e-9)


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="no wiring capacitance on LON_D"):
        measure("drive_load_missing_net.sp")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="is not a finite number"):
        measure("drive_load_garbled.sp")


def test_missing_file_fails(tmp_path):
    assert drive_load.main([str(tmp_path / "absent.spice")]) == 1
    print("a missing netlist fails")
