"""Dummies that each primitive lists"""

import pytest

from okelay import build

PRIMITIVES = [name for name, (module, params) in build.CELLS.items()
              if hasattr(params, "required_dummies") and module.__name__.startswith("okelay.primitives.")]


@pytest.mark.parametrize("name", PRIMITIVES)
def test_listed_dummies_are_drawn_and_netlisted(name):
    module, params = build.CELLS[name]
    listed = params.required_dummies()
    cell = module.layout(name, params)
    placed = set(cell.design.instances)
    missing = [dummy for dummy in listed if dummy not in placed]
    netlisted = [line.split()[0] for line in module.netlist(name, params).splitlines()
                 if line.startswith(("XD", "XRD"))]
    print(f"{name}: lists {listed}, netlist has {len(netlisted)} dummies")
    assert not missing
    assert len(set(listed)) == len(listed) == len(netlisted)


def test_every_primitive_lists_its_dummies():
    primitives = [name for name, (module, _) in build.CELLS.items() if module.__name__.startswith("okelay.primitives.")]
    print(f"primitives {primitives}")
    assert sorted(primitives) == sorted(PRIMITIVES)
