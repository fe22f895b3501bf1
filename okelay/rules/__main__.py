"""Layout rule check of built cells"""

import argparse
import os
import sys

from .. import build
from .layout import RuleCheckError, check


def needs_of(cell):
    """Return what the generator of a cell says the cell must hold."""
    if cell not in build.CELLS:
        raise RuleCheckError(f"no cell named {cell} in okelay.build")
    module, params = build.CELLS[cell]
    if not callable(getattr(module, "needs", None)):
        raise RuleCheckError(f"{module.__name__} has no needs(name, params), so nothing says what {cell} must hold")
    try:
        return module.needs(cell, params)
    except Exception as error:
        raise RuleCheckError(f"{module.__name__}.needs({cell!r}, ...) failed: {error}") from error


# Kit models in an extracted netlist, and the GDS count that each must equal.
# Magic extracts every gate finger as its own MOS.
MODELS = {"gates": ("sg13_lv_nmos", "sg13_lv_pmos"), "rppd": ("rppd",), "mim": ("cap_cmim",)}


def netlist_devices(path):
    """Count the kit devices of an extracted netlist by model, refusing one that holds none."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleCheckError(f"cannot read the extracted netlist {path}: {error.strerror}") from None
    counts = dict.fromkeys(MODELS, 0)
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "XxMm":
            continue
        for kind, models in MODELS.items():
            if any(word.lower() in models for word in words[1:]):
                counts[kind] += 1
    if not any(counts.values()):
        raise RuleCheckError(f"the extracted netlist {path} holds no MOS, rppd or cap_cmim")
    return counts


def check_cell(folder, cell):
    needs = needs_of(cell)
    return check(os.path.join(folder, f"{cell}.gds"), cell, needs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okelay.rules",
                                     description="Check the tap rings and dummies of built cells.")
    parser.add_argument("--gds", required=True, help="folder that holds CELL.gds")
    parser.add_argument("--netlist", help="extracted netlist of one of the cells, whose devices the GDS must match")
    parser.add_argument("--netlist-cell", help="the cell that --netlist holds")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    if bool(args.netlist) != bool(args.netlist_cell) or (args.netlist_cell and args.netlist_cell not in args.cells):
        print("rules: --netlist and --netlist-cell go together, and the cell must be one of those checked",
              file=sys.stderr)
        return 2

    if not os.path.isdir(args.gds):
        print(f"rules: no GDS folder {args.gds}", file=sys.stderr)
        return 2

    # Check every cell, so that one run reports every cell it cannot check
    ring_faults = missing_dummies = unmatched = 0
    unchecked = []
    for cell in args.cells:
        try:
            report = check_cell(args.gds, cell)
        except RuleCheckError as error:
            print(f"rules: {cell}: cannot check: {error}", file=sys.stderr)
            unchecked.append(cell)
            continue
        counts = ", ".join(f"{name} {count['mos']} MOS {count['rppd']} rppd"
                           for name, count in report.devices.items())
        print(f"rules: {cell}: {counts}, {len(report.rings)} ring faults,"
              f" {len(report.dummies)} missing dummies", file=sys.stderr)
        for problem in report.problems:
            print(problem if problem.startswith(f"{cell}: ") else f"{cell}: {problem}", file=sys.stderr)
        ring_faults += len(report.rings)
        missing_dummies += len(report.dummies)

        # Compare the devices that the check judged with those that extraction found
        if cell == args.netlist_cell:
            try:
                extracted = netlist_devices(args.netlist)
            except RuleCheckError as error:
                print(f"rules: {cell}: cannot check: {error}", file=sys.stderr)
                unchecked.append(cell)
                continue
            drawn = report.devices[cell]
            for kind, count in extracted.items():
                print(f"rules: {cell}: {drawn[kind]} {kind} in the GDS, {count} in {args.netlist}", file=sys.stderr)
                unmatched += abs(drawn[kind] - count)

    if unchecked:
        print(f"rules: {len(unchecked)} of {len(args.cells)} cells could not be checked: {' '.join(unchecked)}",
              file=sys.stderr)
        return 2
    print(f"ring_faults = {ring_faults}")
    print(f"missing_dummies = {missing_dummies}")
    if args.netlist:
        print(f"unmatched_devices = {unmatched}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
