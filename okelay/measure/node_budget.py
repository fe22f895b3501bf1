"""Wiring capacitance of the limiter's nets against their budgets"""

from __future__ import annotations

import argparse
import sys
from fractions import Fraction

from okelay.measure import MeasureError, command
from okelay.measure.balance import femtofarads, read, totals

CELL = "lo_limiter"


def figures(path, budgets: dict[str, float], cell: str = CELL):
    """Each net's extracted wiring capacitance, then the largest excess over its budget, in fF."""
    if not budgets:
        raise MeasureError("no budgets to judge")
    for name, value in budgets.items():
        if not value > 0:
            raise MeasureError(f"budget of {name} is {value!r} fF, not a positive number")

    # Read every budgeted net, refusing one with no wiring at all
    names = {name.upper(): name for name in budgets}
    sums = totals(read(path, cell, tuple(names)))

    excess = {}
    for upper, name in names.items():
        wiring = femtofarads(sums[upper])
        excess[name] = wiring - budgets[name]
        yield f"{name}_ff", wiring
    worst = max(excess, key=excess.get)
    print(f"node_budget: largest excess on {worst}", file=sys.stderr)
    yield "largest_excess_ff", excess[worst]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m okelay.measure.node_budget",
                                     description="Wiring capacitance of every budgeted net of an extracted limiter, in fF")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit to read (default {CELL})")
    args = parser.parse_args(argv)

    from okelay.blocks import lo_limiter_fast_sizing as sizing
    return command("node_budget", [args.netlist], lambda path: figures(path, sizing.budgets(), args.cell))


if __name__ == "__main__":
    sys.exit(main())
