#!/usr/bin/env python3
"""Switch quad Ron post script."""

import os
import sys
from pathlib import Path

# Put this tree's root first on the path. The script also runs in copies of the
# project, where an installed okelay would point at a different tree.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okelay.measure import ron  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ron_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return ron.main([str(Path(folder) / "ron.txt")])


if __name__ == "__main__":
    sys.exit(main())
