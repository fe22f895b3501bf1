"""Named figures written by a bench"""

from __future__ import annotations

import math
import re
from pathlib import Path

from okelay.measure import MeasureError

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:inf|nan)"
LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)


def read_positive(path: str | Path, accept, what: str) -> dict[str, float]:
    """Read 'name = value' lines, one positive finite value per accepted name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    values: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if match is None or not accept(match.group(1)):
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
        name, field = match.groups()
        if name in values:
            raise MeasureError(f"{path}:{number}: duplicate {name}")
        value = float(field)
        if not math.isfinite(value) or value <= 0.0:
            raise MeasureError(f"{path}:{number}: {name} = {field} is not a positive finite {what}")
        values[name] = value
    return values
