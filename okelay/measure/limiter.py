"""Duty cycle and supply current of the block's limiter, from its LO-only bench"""

from __future__ import annotations

import sys

from okelay.measure import duty

RECORD = "limiter.txt"
COLUMNS = ("v(xdut.lop_d)", "v(xdut.lon_d)", "i(vdd)")


def figures(path, vdd):
    values = duty.measure(path, vdd, columns=COLUMNS)
    yield "duty_pct", values["duty_lop_pct"]
    yield "duty_pct", values["duty_lon_pct"]
    yield from values.items()


def main(argv: list[str] | None = None) -> int:
    return duty.supply_command("limiter", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
