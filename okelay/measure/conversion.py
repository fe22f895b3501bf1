"""Conversion gain and intercept of the block, from its two-level bench"""

from __future__ import annotations

import sys
from pathlib import Path

from okelay.measure import command
from okelay.measure import mixer_core
from okelay.measure import spectrum as sp

# The bench's tone plan: 300 LO periods, IF products at 10 and 13.33 MHz, and
# IM3 at 6.67 and 16.67 MHz, off every second-order bin (3.33, 20, 23.33 and
# 26.67 MHz). 300 ns is the shortest window with the first IF product at
# 10 MHz and the IM3 bins clear.
START = 40e-9
WINDOW = 300e-9
POINTS = 65536
RF_TONES = (1.01e9, 1.013333333333e9)
RECORDS = ("low.txt", "high.txt")


def plan():
    """The bench's tone plan, refused where an IM3 bin falls on a lower-order one."""
    return sp.check_tone_plan(sp.LO, RF_TONES, WINDOW)


def measure(folder):
    folder = Path(folder)
    tones = plan()
    low, high = (mixer_core.level(folder / name, tones, START, WINDOW, POINTS, RF_TONES[0]) for name in RECORDS)
    intercepts = sp.iip3_from_levels([low[0], high[0]])
    return {
        "gain_db": low[1],
        "gain_emf_db": low[2],
        "input_dbm": (low[0].input_dbm, high[0].input_dbm),
        "iip3_dbm": (intercepts.low_dbm, intercepts.high_dbm),
        "im3_slope": intercepts.im3_slope,
    }


def figures(folder):
    for name, value in measure(folder).items():
        for one in value if isinstance(value, tuple) else (value,):
            yield name, one


def main(argv: list[str] | None = None) -> int:
    return command("conversion", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
