#!/usr/bin/env python3
"""Bench post script"""

import importlib
import os
import sys
from pathlib import Path

# Put this tree's root first on the path, because the script also runs in
# copies of the project where an installed okelay would be another tree's.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

MEASUREMENTS = ("ron", "ratio", "mixer_core", "duty", "limiter_core", "balance", "lo_absent", "drive_load",
                "conversion", "isolation", "limiter", "node_budget")


def main(argv) -> int:
    if len(argv) < 2 or argv[0] not in MEASUREMENTS:
        print(f"usage: post.py {{{'|'.join(MEASUREMENTS)}}} FILE [OPTION ...]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    module = importlib.import_module(f"okelay.measure.{argv[0]}")
    return module.main([str(Path(folder) / argv[1]), *argv[2:]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
