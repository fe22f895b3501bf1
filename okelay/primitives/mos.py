"""MOS unit helpers"""

from ..tech.rules import rule


def strips(drawn):
    """Metal1 source and drain strips and gate fingers of a kit MOS, left to right."""
    ordered = [sorted(set(drawn.shapes[layer]), key=lambda box: box[0][0]) for layer in ((8, 0), (5, 0))]
    return ordered[0], ordered[1]


def gate_strap(cell, x, drawn, height, net, reach_strip=False):
    """Join the gate fingers above the active area with poly and Metal1, and return the bar's span."""
    _, gates = strips(drawn)
    contact = rule("Cnt.a")
    centres = [x + (a[0] + b[0]) // 2 for a, b in gates]
    left = centres[0] - contact // 2
    right = centres[-1] + contact // 2
    cell.rect("GatPoly", ((left - rule("Cnt.d"), height + 175), (right + rule("Cnt.d"), height + 610)), net)
    for centre in centres:
        cell.rect("Cont", ((centre - contact // 2, height + 350), (centre + contact // 2, height + 510)), net)
    bar_left = x + 70 if reach_strip else left - rule("M1.c1")
    bar_right = right + rule("M1.c1")
    cell.rect("Metal1", ((bar_left, height + 290), (bar_right, height + 580)), net)
    return bar_left, bar_right
