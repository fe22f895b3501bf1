"""Dummies that each primitive lists"""

import pytest

from okelay import build
from okelay.primitives import cmim_array, diff_pair, rppd_array

PRIMITIVES = [name for name, (module, params) in build.CELLS.items()
              if hasattr(params, "required_dummies") and module.__name__.startswith("okelay.primitives.")]

# Primitives drawn without their own tap ring, for a block's shared ring
RINGLESS = {
    "diff_pair_open": (diff_pair, diff_pair.DiffPairParams(ring=False)),
    "diff_pair_pmos_open": (diff_pair, diff_pair.DiffPairParams(kind="pmos", ring=False)),
    "rppd_array_open": (rppd_array, rppd_array.ResistorArrayParams(ring=False)),
    "cmim_array_open": (cmim_array, cmim_array.CapArrayParams(ring=False)),
}


def drawn_and_netlisted(name, module, params):
    listed = params.required_dummies()
    cell = module.layout(name, params)
    placed = set(cell.design.instances)
    missing = [dummy for dummy in listed if dummy not in placed]
    netlisted = [line.split()[0] for line in module.netlist(name, params).splitlines()
                 if line.startswith(("XD", "XRD"))]
    print(f"{name}: lists {listed}, netlist has {len(netlisted)} dummies")
    assert not missing
    assert len(set(listed)) == len(listed) == len(netlisted)


@pytest.mark.parametrize("name", PRIMITIVES)
def test_listed_dummies_are_drawn_and_netlisted(name):
    module, params = build.CELLS[name]
    drawn_and_netlisted(name, module, params)


@pytest.mark.parametrize("name", RINGLESS)
def test_ringless_dummies_are_drawn_and_netlisted(name):
    module, params = RINGLESS[name]
    drawn_and_netlisted(name, module, params)


def test_every_primitive_lists_its_dummies():
    primitives = [name for name, (module, _) in build.CELLS.items() if module.__name__.startswith("okelay.primitives.")]
    print(f"primitives {primitives}")
    assert sorted(primitives) == sorted(PRIMITIVES)
