"""Limiter benches with each net's wiring budget added"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from okelay.measure import MeasureError, command, duty, lo_absent

CELL = "lo_limiter_fast"
DEVICE_TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 2, "cap_cmim": 2}
MARGIN = re.compile(r"^\s*margin_(\w+)\s*=\s*(\S+)\s*$")
TIMEOUT_S = 1800


def subcircuit(text: str, cell: str) -> tuple[list[str], int, int]:
    """The lines of a netlist, and the indices of one subcircuit's .subckt and .ends lines."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} subcircuits named {cell}, not one")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return lines, start, index
        if words and words[0].lower() == ".subckt":
            break
    raise MeasureError(f"subcircuit {cell} has no .ends")


def inner_nets(text: str, cell: str) -> list[str]:
    """Nets of a subcircuit that are not its ports, from the terminals of its kit devices."""
    lines, start, end = subcircuit(text, cell)
    ports = lines[start].split()[2:]
    found = []
    for number in range(start + 1, end):
        words = lines[number].split()
        if not words or words[0].startswith("*"):
            continue
        model = next((word for word in words[1:] if word in DEVICE_TERMINALS), None)
        if not words[0].upper().startswith("X") or model is None:
            raise MeasureError(f"line {number + 1} of {cell} is no kit device: {lines[number].strip()!r}")
        terminals = words[1:1 + DEVICE_TERMINALS[model]]
        if len(terminals) != DEVICE_TERMINALS[model] or model in terminals:
            raise MeasureError(f"line {number + 1} of {cell} has too few terminals: {lines[number].strip()!r}")
        for net in terminals:
            if net not in ports and net not in found:
                found.append(net)
    return found


def insert(text: str, budgets: dict[str, float], scale: float = 1.0, cell: str = CELL) -> str:
    """The netlist with a capacitor to VSS of scale times its budget in fF on every inner net of the cell."""
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise MeasureError(f"scale {scale!r} is not a positive number")
    nets = inner_nets(text, cell)
    missing = [net for net in nets if net not in budgets]
    if missing:
        raise MeasureError(f"no wiring budget for {', '.join(missing)} of {cell}")
    unknown = [net for net in budgets if net not in nets]
    if unknown:
        raise MeasureError(f"budget for {', '.join(unknown)}, which {cell} does not have")
    for net, value in budgets.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"budget of {net} is {value!r} fF, not a positive number")

    lines, _, end = subcircuit(text, cell)
    added = [f"CBUDGET_{net} {net} VSS {value * scale:.6g}f" for net, value in budgets.items()]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def spiceinit(kit: Path) -> str:
    """One thread, and the OSDI models that the kit's own .spiceinit loads."""
    names = re.findall(r"^osdi\s+'[^']*/([^/']+\.osdi)'", (kit / ".spiceinit").read_text(), re.MULTILINE)
    if not names:
        raise MeasureError(f"no osdi lines in {kit / '.spiceinit'}")
    return "set num_threads=1\n" + "".join(f"osdi '{kit / 'osdi' / name}'\n" for name in names)


def compose(deck: str, header: Path, cells: Path) -> str:
    """The deck with the corner's header and the budgeted cells after its title line."""
    title, _, body = deck.partition("\n")
    if not title.strip() or title.lstrip().startswith((".", "*")):
        raise MeasureError("the deck has no title line")
    return f"{title}\n.include {header}\n.include {cells}\n{body}"


def simulate(deck: Path, folder: Path, scale: float, budgets: dict[str, float]) -> Path:
    """Run one deck in folder with the budgeted netlist that signoff gives, and return the folder."""
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise MeasureError(f"{variable} is not set")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        text = deck.read_text()
        (folder / ".spiceinit").write_text(spiceinit(kit))
    except OSError as error:
        raise MeasureError(f"cannot read or write ({error})") from None
    cells = folder / "budget_cells.spice"
    cells.write_text(insert(netlist, budgets, scale))
    run = folder / "budget_run.cir"
    run.write_text(compose(text, Path(os.environ["SIGNOFF_HEADER"]), cells))
    try:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice did not end within {TIMEOUT_S} s") from None
    (folder / "budget_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise MeasureError(f"ngspice failed (exit {result.returncode}), see {folder / 'budget_run.log'}")
    return folder


def tail_margins(path: Path) -> dict[str, float]:
    """Vds - Vdsat of every tail device from 'margin_NAME = value' lines, in volts."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    margins = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = MARGIN.match(line)
        if match is None:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value) or match.group(1) in margins:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not finite or names a device twice")
        margins[match.group(1)] = value
    if not margins:
        raise MeasureError(f"{path}: no tail margins")
    return margins


def figures(kind: str, folder: Path, vdd: float):
    if kind == "duty":
        values = duty.measure(folder / duty.RECORD, vdd)
        yield "duty_pct", values["duty_lop_pct"]
        yield "duty_pct", values["duty_lon_pct"]
        yield from values.items()
    elif kind == "lo_absent":
        yield from lo_absent.measure(folder / lo_absent.RECORD, vdd).items()
    else:
        margins = tail_margins(folder / "tails.txt")
        worst = min(margins, key=margins.get)
        yield "tail_margin_mv", margins[worst] * 1e3
        yield "tail_devices", len(margins)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m okelay.measure.budget",
                                     description="Run a limiter deck with every net's wiring budget added")
    parser.add_argument("deck")
    parser.add_argument("kind", choices=("duty", "lo_absent", "tails"))
    parser.add_argument("--scale", type=float, default=1.0, help="multiple of each net's budget")
    args = parser.parse_args(argv)

    from okelay.blocks import lo_limiter_fast_sizing as sizing

    def run(path):
        vdd = duty.supply_from_environment()
        simulate(Path(args.deck), Path(path), args.scale, sizing.budgets())
        yield from figures(args.kind, Path(path), vdd)

    return command("budget", [os.environ.get("SIGNOFF_DIR") or "."], run)


if __name__ == "__main__":
    sys.exit(main())
