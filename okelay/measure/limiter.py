"""Duty cycle and supply current of the block's limiter, from its LO-only bench"""

from __future__ import annotations

import sys

import numpy as np

from okelay.measure import duty

RECORD = "limiter.txt"
COLUMNS = ("v(xdut.lop_d)", "v(xdut.lon_d)", "i(vdd)")


def figures(path, vdd):
    time, vectors = duty.read_wrdata(path, COLUMNS)
    values = duty.measure_vectors(time, vectors, vdd, columns=COLUMNS, where=str(path))
    yield "duty_pct", values["duty_lop_pct"]
    yield "duty_pct", values["duty_lon_pct"]
    yield from values.items()
    yield "switching_charge_fc", switching_charge(time, vectors, vdd) * 1e15


def switching_charge(time, vectors, vdd, period=duty.PERIOD):
    """Charge drawn above the mean supply current in one LO period, over LOP's whole periods.

    The decoupling on VDD must supply it between two edges."""
    lop = duty.duty_cycle(time, vectors[COLUMNS[0]], vdd / 2.0, period, name=COLUMNS[0])
    drawn = duty.SUPPLY_SIGN * vectors[COLUMNS[2]]
    mean = duty.mean_over(time, drawn, lop.start, lop.stop)
    excess = duty.mean_over(time, np.clip(drawn - mean, 0.0, None), lop.start, lop.stop)
    return excess * (lop.stop - lop.start) / lop.cycles


def main(argv: list[str] | None = None) -> int:
    return duty.supply_command("limiter", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
