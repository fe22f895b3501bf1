"""LO coupling and pair balance"""

from __future__ import annotations

import argparse
import re
import sys
from fractions import Fraction
from pathlib import Path

from okelay.measure import MeasureError, command

CELL = "ring_mixer"
NETS = {"IFP": "ifp", "IFN": "ifn", "RFP": "rfp", "RFN": "rfn", "LOP_D": "lop", "LON_D": "lon"}
SCALES = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)


def net(node: str) -> str:
    # Fold case as ngspice does, so that ifp and IFP are one net
    return (node.partition("__")[0] or node).upper()


def statements(path: Path) -> list[tuple[int, list[str]]]:
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: cannot read (not a text file)") from None

    # join continuation lines, skipping comments
    joined: list[tuple[int, list[str]]] = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}:{number}: continuation line with no line before it")
            joined[-1][1].extend(stripped[1:].split())
        else:
            joined.append((number, stripped.split()))
    return joined


def capacitor(path: Path, number: int, words: list[str]) -> tuple[str, str, Fraction]:
    name = words[0]
    if len(words) != 4:
        raise MeasureError(f"{path}:{number}: {name} needs two nodes and a value, got {' '.join(words[1:])!r}")

    match = VALUE.fullmatch(words[3])
    if match is None:
        raise MeasureError(f"{path}:{number}: {name} value {words[3]!r} is not a finite number")
    farads = Fraction(match[1]) * Fraction(10) ** SCALES[match[2].lower()]
    if farads < 0:
        raise MeasureError(f"{path}:{number}: {name} value {words[3]} is negative")
    return net(words[1]), net(words[2]), farads


def totals(couplings: dict[tuple[str, str], Fraction]) -> dict[str, Fraction]:
    sums: dict[str, Fraction] = {}
    for pair, farads in couplings.items():
        for name in pair:
            sums[name] = sums.get(name, Fraction(0)) + farads
    return sums


def read(path: str | Path, cell: str = CELL, required=tuple(NETS)) -> dict[tuple[str, str], Fraction]:
    """Wiring capacitance in farads between every two nets of the cell, keyed by the sorted pair."""
    path = Path(path)
    couplings: dict[tuple[str, str], Fraction] = {}
    depth, inside, found = 0, False, False

    # Sum in exact fractions, so that a balanced layout prints exactly zero. A rounding
    # residue such as 2e-16 fF reads to the sign-off tool as a figure without its unit prefix.
    for number, words in statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1 and words[1].lower() == cell.lower():
                if found:
                    raise MeasureError(f"{path}:{number}: second .subckt {cell}")
                found = inside = True
        elif keyword == ".ends":
            inside = inside and depth > 1
            depth = max(depth - 1, 0)
        elif inside and depth == 1 and keyword.startswith("c"):
            first, second, farads = capacitor(path, number, words)
            if first != second:
                pair = (min(first, second), max(first, second))
                couplings[pair] = couplings.get(pair, Fraction(0)) + farads

    # check the cell and the nets that the figures read
    if not found:
        raise MeasureError(f"{path}: no .subckt {cell}")
    if inside:
        raise MeasureError(f"{path}: .subckt {cell} has no .ends")
    sums = totals(couplings)
    missing = [name for name in required if not sums.get(name)]
    if missing:
        raise MeasureError(f"{path}: no wiring capacitance on {', '.join(missing)} in .subckt {cell}")
    return couplings


def femtofarads(farads: Fraction) -> float:
    return float(farads * 10**15)


def figures(path, cell: str = CELL):
    couplings = read(path, cell)
    sums = totals(couplings)

    def coupling(first, second):
        return couplings.get((min(first, second), max(first, second)), Fraction(0))

    lop_ifp, lon_ifp = coupling("LOP_D", "IFP"), coupling("LON_D", "IFP")
    lop_ifn, lon_ifn = coupling("LOP_D", "IFN"), coupling("LON_D", "IFN")
    signed = {
        "lo_if_differential": lop_ifp - lon_ifp - lop_ifn + lon_ifn,
        "lo_if_common": lop_ifp + lon_ifp - lop_ifn - lon_ifn,
        "if_imbalance": sums["IFP"] - sums["IFN"],
        "rf_imbalance": sums["RFP"] - sums["RFN"],
        "lo_imbalance": sums["LOP_D"] - sums["LON_D"],
    }

    for name, farads in signed.items():
        yield f"{name}_ff", femtofarads(abs(farads))
    for name, farads in signed.items():
        yield f"{name}_signed_ff", femtofarads(farads)
    for name, short in NETS.items():
        yield f"{short}_total_ff", femtofarads(sums[name])
    for output in ("IFP", "IFN"):
        for drive in ("LOP_D", "LON_D"):
            yield f"{NETS[drive]}_{NETS[output]}_ff", femtofarads(coupling(drive, output))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m okelay.measure.balance",
                                     description="LO-to-IF coupling and pair balance of an extracted netlist, in fF")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit to read (default {CELL})")
    args = parser.parse_args(argv)
    return command("balance", [args.netlist], lambda path: figures(path, args.cell))

if __name__ == "__main__":
    sys.exit(main())
