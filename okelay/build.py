"""Build every layout and netlist"""

import argparse
import os
import sys

from .blocks import lo_limiter_fast, lo_limiter_fast_layout, ring_mixer, rx_mixer
from .layout import gds
from .primitives import cascode_mirror, cmim_array, diff_pair, guard_ring, rppd_array, switch_quad
from .views import geometry

CELLS = {
    "switch_quad_small": (switch_quad, switch_quad.SMALL),
    "switch_quad_large": (switch_quad, switch_quad.LARGE),
    "rppd_array_small": (rppd_array, rppd_array.SMALL),
    "rppd_array_large": (rppd_array, rppd_array.LARGE),
    "cmim_array_small": (cmim_array, cmim_array.SMALL),
    "cmim_array_large": (cmim_array, cmim_array.LARGE),
    "diff_pair_small": (diff_pair, diff_pair.SMALL),
    "diff_pair_large": (diff_pair, diff_pair.LARGE),
    "cascode_mirror_small": (cascode_mirror, cascode_mirror.SMALL),
    "cascode_mirror_large": (cascode_mirror, cascode_mirror.LARGE),
    "guard_ring_small": (guard_ring, guard_ring.SMALL),
    "guard_ring_large": (guard_ring, guard_ring.LARGE),
    "ring_mixer": (ring_mixer, ring_mixer.DEFAULT),
    "ring_mixer_wide": (ring_mixer, ring_mixer.WIDE),
    "lo_limiter": (lo_limiter_fast_layout, lo_limiter_fast.DEFAULT),
    "lo_limiter_tail": (cascode_mirror, cascode_mirror.HEADROOM),
    "rx_mixer": (rx_mixer, rx_mixer.DEFAULT),
}

# Cells drawn so far on the schematic only
SCHEMATICS = {
    "lo_limiter_fast": (lo_limiter_fast, lo_limiter_fast.DEFAULT),
}


def build(name, folder, views=None):
    """Write one cell's GDS and SPICE into the build folder, or only its SPICE while it has no layout.

    With a views folder, the geometry view of the written GDS goes there too."""
    module, params = CELLS[name] if name in CELLS else SCHEMATICS[name]

    cell = None
    if name in CELLS:
        cell = module.layout(name, params)
        stream = os.path.join(folder, "gds", f"{name}.gds")
        gds.write(cell, stream)
        if views is not None:
            geometry.write(stream, name, views)
    os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
    path = os.path.join(folder, "spice", f"{name}.spice")
    with open(path + ".partial", "w") as handle:
        handle.write(module.netlist(name, params))
    os.replace(path + ".partial", path)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("--views", help="folder for the geometry view of every cell with a layout")
    parser.add_argument("cells", nargs="*", default=[*CELLS, *SCHEMATICS])
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS and name not in SCHEMATICS:
            print(f"build: no cell named {name}", file=sys.stderr)
            return 2
        print(f"build: {name}", flush=True)
        build(name, args.out, args.views)
    return 0


if __name__ == "__main__":
    sys.exit(main())
