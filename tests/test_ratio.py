"""Array ratio error"""

import pytest

from okelay.measure import MeasureError, ratio


def write(tmp_path, lines):
    path = tmp_path / "units.txt"
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_just_past_and_inside_limit(tmp_path):
    # Three units at 1000 and one at 1020.2: mean 1005.05, worst 15.15 above
    past = ratio.read(write(tmp_path, ["unit_1 = 1000", "unit_2 = 1000", "unit_3 = 1000", "unit_4 = 1020.2"]))
    error = ratio.ratio_error_pct(past)
    print(f"past the limit: {error:.4f} %")
    assert error == pytest.approx(15.15 / 1005.05 * 100, rel=1e-12)
    assert error > 0.5 * 3

    inside = [1000.0, 1000.0, 1000.0, 1006.6]
    print(f"inside the limit: {ratio.ratio_error_pct(inside):.4f} %")
    assert ratio.ratio_error_pct(inside) == pytest.approx(4.95 / 1001.65 * 100, rel=1e-12)
    assert ratio.ratio_error_pct(inside) < 0.5
    assert ratio.ratio_error_pct([1000.0, 1000.0, 1000.0, 1006.8]) > 0.5


def test_worst_in_both_orders():
    # The worst unit may sit above or below the mean, first or last
    low_first = ratio.ratio_error_pct([990.0, 1001.0, 1002.0, 1003.0])
    low_last = ratio.ratio_error_pct([1003.0, 1002.0, 1001.0, 990.0])
    high_first = ratio.ratio_error_pct([1010.0, 999.0, 998.0, 997.0])
    print(f"worst low {low_first:.4f} %, worst high {high_first:.4f} %")
    assert low_first == low_last
    assert low_first == pytest.approx((999.0 - 990.0) / 999.0 * 100)
    assert high_first == pytest.approx((1010.0 - 1001.0) / 1001.0 * 100)


def test_bad_records(tmp_path):
    cases = {
        "garbled": ["unit_1 = 1000", "unit_2 = 1k0"],
        "gap": ["unit_1 = 1000", "unit_3 = 1000"],
        "single": ["unit_1 = 1000"],
        "duplicate": ["unit_1 = 1000", "unit_1 = 1000", "unit_2 = 1000"],
        "negative": ["unit_1 = 1000", "unit_2 = -1000"],
        "stranger": ["unit_1 = 1000", "unit_2 = 1000", "offset = 1"],
    }
    for name, lines in cases.items():
        print(f"refusing {name}")
        with pytest.raises(MeasureError):
            ratio.read(write(tmp_path, lines))
    with pytest.raises(MeasureError, match="cannot read"):
        ratio.read(tmp_path / "absent.txt")


def test_main(tmp_path, capsys):
    assert ratio.main([str(write(tmp_path, ["unit_2 = 2", "unit_1 = 1"]))]) == 0
    out = capsys.readouterr().out
    assert "ratio_error_pct = 33.33" in out
    assert ratio.main([str(tmp_path / "absent.txt")]) == 1
