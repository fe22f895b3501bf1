"""The block's limiter bench on synthetic records"""

import numpy as np
import pytest

from okelay.measure import MeasureError, limiter

from test_duty import IDD, PERIOD, VDD, train, transient_time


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


def test_switching_charge_of_a_pulse_train(tmp_path):
    # 0.1 ns pulses of 4 mA on 1.4 mA at both edges of every period: above the
    # mean of 2.2 mA each pulse carries 3.2 mA for 0.1 ns, 0.64 pC a period
    time = transient_time(19.5e-9, 26e-9)
    phase = np.mod(time - 20.2e-9, PERIOD)
    pulses = ((phase < 0.1e-9) | ((phase >= 0.5e-9) & (phase < 0.6e-9))).astype(float)
    current = -(IDD + 4e-3 * pulses)
    columns = [train(time, 50.0, 20.2e-9), train(time, 50.0, 20.7e-9), current]
    write(tmp_path / "limiter.txt", limiter.COLUMNS, time, columns)
    charge = dict(limiter.figures(tmp_path / "limiter.txt", VDD))["switching_charge_fc"] * 1e-15
    print(f"charge above the mean {charge * 1e15:.1f} fC a period, hand value 640 fC")
    assert charge == pytest.approx(640e-15, rel=0.02)
