"""The block's limiter bench on synthetic records"""

import numpy as np
import pytest

from okelay.measure import MeasureError, limiter

from test_duty import IDD, VDD, train, transient_time


def write(path, names, time, columns):
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("lop, lon", [(48.0, 51.5), (51.5, 48.0)])
def test_duty_of_each_phase_in_both_orders(tmp_path, lop, lon):
    time = transient_time(19.5e-9, 26e-9)
    columns = [train(time, lop, 20.2e-9), train(time, lon, 20.7e-9), -IDD * np.ones_like(time)]
    write(tmp_path / "limiter.txt", limiter.COLUMNS, time, columns)
    figures = list(limiter.figures(tmp_path / "limiter.txt", VDD))
    print(figures)
    duties = [value for name, value in figures if name == "duty_pct"]
    assert duties == pytest.approx([lop, lon], abs=0.05)
    assert dict(figures)["idd_ma"] == pytest.approx(IDD * 1e3, rel=1e-3)


def test_record_of_the_core_bench_fails(tmp_path):
    # The block bench probes xdut.lop_d; a record with the core's names is refused
    time = transient_time(19.5e-9, 26e-9)
    columns = [train(time, 50.0, 20.2e-9), train(time, 50.0, 20.7e-9), -IDD * np.ones_like(time)]
    write(tmp_path / "limiter.txt", ("v(lop_d)", "v(lon_d)", "i(vdd)"), time, columns)
    with pytest.raises(MeasureError):
        list(limiter.figures(tmp_path / "limiter.txt", VDD))


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert limiter.main([str(tmp_path / "limiter.txt")]) == 1
