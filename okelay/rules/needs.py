"""What the layout rule check asks of a cell"""

from dataclasses import dataclass

RING_KINDS = ("ptap", "ntap", "nbl")


@dataclass(frozen=True)
class Needs:
    """Dummies and rings that one GDS cell must hold.

    `dummies` names instances placed directly in the cell. `ring` is None or
    the kind of closed ring that must enclose every device of the cell and its
    subcells: "ptap", "ntap", or "nbl" for a ptap ring inside an NWell ring over
    nBuLay. `enclosed_by` is None or the kind of ring that a cell drawn without
    a ring of its own leaves to the cells above it. The check looks for that
    ring in the flattened top cell, around the devices of every placement of
    the cell."""

    dummies: tuple = ()
    ring: str = None
    enclosed_by: str = None

    def __post_init__(self):
        if isinstance(self.dummies, str) or not all(isinstance(name, str) for name in self.dummies):
            raise TypeError(f"dummies = {self.dummies!r} is not a sequence of instance names")
        object.__setattr__(self, "dummies", tuple(self.dummies))
        for name in ("ring", "enclosed_by"):
            kind = getattr(self, name)
            if kind is not None and kind not in RING_KINDS:
                raise ValueError(f"{name} = {kind!r} is none of {', '.join(RING_KINDS)}")
