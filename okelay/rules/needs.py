"""What the layout rule check asks of a cell"""

from dataclasses import dataclass

RING_KINDS = ("ptap", "ntap", "nbl")


@dataclass(frozen=True)
class Needs:
    """Dummies and ring that one GDS cell must hold.

    `dummies` names instances placed directly in the cell. `ring` is None or
    the kind of closed ring that must enclose every device of the cell and its
    subcells: "ptap", "ntap", or "nbl" for a ptap ring inside an NWell ring over
    nBuLay."""

    dummies: tuple = ()
    ring: str = None

    def __post_init__(self):
        if isinstance(self.dummies, str) or not all(isinstance(name, str) for name in self.dummies):
            raise TypeError(f"dummies = {self.dummies!r} is not a sequence of instance names")
        object.__setattr__(self, "dummies", tuple(self.dummies))
        if self.ring is not None and self.ring not in RING_KINDS:
            raise ValueError(f"ring = {self.ring!r} is none of {', '.join(RING_KINDS)}")
