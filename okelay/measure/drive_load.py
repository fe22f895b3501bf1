"""Wiring load of the two LO drive nets"""

from __future__ import annotations

import argparse
import sys

from okelay.measure import balance, command

CELL = "lo_limiter"
DRIVES = ("LOP_D", "LON_D")


def figures(path, cell: str = CELL):
    sums = balance.totals(balance.read(path, cell, DRIVES))
    lop, lon = (sums[name] for name in DRIVES)
    yield "lop_d_ff", balance.femtofarads(lop)
    yield "lon_d_ff", balance.femtofarads(lon)
    yield "difference_ff", balance.femtofarads(abs(lop - lon))
    yield "difference_signed_ff", balance.femtofarads(lop - lon)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m okelay.measure.drive_load",
                                     description="Wiring capacitance of LOP_D and LON_D in an extracted netlist, in fF")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit to read (default {CELL})")
    args = parser.parse_args(argv)
    return command("drive_load", [args.netlist], lambda path: figures(path, args.cell))


if __name__ == "__main__":
    sys.exit(main())
