"""LO to IF isolation of the block on synthetic records"""

import math

import numpy as np
import pytest

from okelay.measure import MeasureError, isolation

START, WINDOW = isolation.START, isolation.WINDOW
PERIODS = round(WINDOW * 1e9)


def grid(start=89e-9, stop=110e-9, seed=5):
    # Uneven steps of 1 to 5 ps, as a transient writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 5e-12, size=int((stop - start) / 1e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write(path, time, lo, if_, rf):
    columns = [lo / 2, -lo / 2, if_ / 2, -if_ / 2, rf / 2, -rf / 2]
    lines = [" time " + " ".join(isolation.COLUMNS)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def record(path, leak=1e-3, drift=0.0, offset=3e-6):
    """100 mV of LO at the pins, leak volts of IF at the LO, and the RF difference moving by drift over the window."""
    time = grid()
    lo = 0.1 * np.sin(2 * math.pi * 1e9 * time)
    # IF: leakage at the LO, with a larger second harmonic and an IF-band tone beside it
    if_ = leak * np.sin(2 * math.pi * 1e9 * time + 0.4) + 5e-3 * np.sin(2 * math.pi * 2e9 * time) \
        + 1e-3 * np.sin(2 * math.pi * 50e6 * time)
    # RF: a ramp whose period means span exactly drift, with ripple at the LO that averages out
    ramp = drift * PERIODS / (PERIODS - 1) * (time - START) / WINDOW
    rf = offset + ramp + 2e-4 * np.sin(2 * math.pi * 1e9 * time)
    write(path, time, lo, if_, rf)
    return path


def test_isolation_hand_figure(tmp_path):
    # 100 mV over 1 mV is 40 dB; 100 mV over 0.25 mV is 52.04 dB
    for leak, expected in ((1e-3, 40.0), (0.25e-3, 52.04)):
        figures = isolation.measure(record(tmp_path / "isolation.txt", leak=leak))
        print(figures)
        assert figures["lo_if_db"] == pytest.approx(expected, abs=0.01)
        assert figures["lo_pin_mv"] == pytest.approx(100.0, rel=1e-3)
        assert figures["rf_drift_uv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("drift_uv, passes", [(7.85, True), (7.95, False)])
def test_drift_bound(tmp_path, sign, drift_uv, passes):
    # A rising and a falling drift, each just inside and just past 7.9 uV
    path = record(tmp_path / "isolation.txt", drift=sign * drift_uv * 1e-6)
    if passes:
        figures = isolation.measure(path)
        print(figures)
        assert figures["rf_drift_uv"] == pytest.approx(drift_uv, abs=0.005)
    else:
        with pytest.raises(MeasureError, match="moves by 7.95"):
            isolation.measure(path)


def test_drift_of_a_settling_exponential(tmp_path):
    # 1 mV settling with tau 7.74 ns: from 90 to 110 ns it moves by
    # 1 mV (exp(-90/7.74) - exp(-110/7.74)) = 8.3 nV, far inside the bound,
    # while from 20 ns it would move by far more than 7.9 uV
    time = grid(19e-9, 110e-9)
    tau = isolation.settling_tau()
    rf = 1e-3 * np.exp(-time / tau)
    lo = 0.1 * np.sin(2 * math.pi * 1e9 * time)
    write(tmp_path / "isolation.txt", time, lo, 1e-4 * np.sin(2 * math.pi * 1e9 * time), rf)
    settled = isolation.measure(tmp_path / "isolation.txt")
    print(settled)
    expected = 1e-3 * (math.exp(-(START + 0.5e-9) / tau) - math.exp(-(START + WINDOW - 0.5e-9) / tau))
    assert settled["rf_drift_uv"] == pytest.approx(expected * 1e6, rel=0.01)
    time_v, vectors = isolation.sp.read_wrdata(tmp_path / "isolation.txt", isolation.COLUMNS)
    assert isolation.drift_v(time_v, vectors, start=20e-9) > isolation.DRIFT_LIMIT_V


def test_window_before_ten_time_constants_fails(tmp_path):
    path = record(tmp_path / "isolation.txt")
    ten = isolation.SETTLING_TAUS * isolation.settling_tau()
    assert isolation.START >= ten
    with pytest.raises(MeasureError, match="before 10 time constants"):
        isolation.measure(path, start=ten - 1e-12)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        isolation.measure(tmp_path / "isolation.txt")
    assert isolation.main([str(tmp_path / "isolation.txt")]) == 1
    path = record(tmp_path / "isolation.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        isolation.measure(path)


def test_record_short_of_the_window_fails(tmp_path):
    time = grid(89e-9, 105e-9)
    write(tmp_path / "isolation.txt", time, 0.1 * np.sin(2 * math.pi * 1e9 * time), 0 * time, 0 * time)
    with pytest.raises(MeasureError, match="does not cover"):
        isolation.measure(tmp_path / "isolation.txt")


def test_command_prints_figures(tmp_path, capsys):
    record(tmp_path / "isolation.txt")
    assert isolation.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "lo_if_db = 40.0" in out
