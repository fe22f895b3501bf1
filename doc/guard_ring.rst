Guard ring
==========

The guard ring isolates the p-well of the devices inside it from the
substrate. A ptap ring around the devices ties the enclosed p-well, an ntap
ring in NWell surrounds the ptap ring, and one nBuLay rectangle lies under the
whole tub out to the NWell's outer edge. The NWell ring and the nBuLay then
enclose the p-well on every side and from below, so substrate noise couples
into it only through the reverse-biased well junctions. Tie the NWell to the
highest supply (``VDD``) and the ptap ring to the devices' ground.

``GuardRingParams`` takes the inner box and the two ring widths, all in nm.
``guard_ring(cell, inner, params)`` draws the ring in any cell around a box of
exactly that size and returns the ptap ring's and the NWell's outer boxes.
The ring adds ``params.margin()`` on each side of the inner box (2,750 nm with
the default widths).

.. list-table::
   :header-rows: 1

   * - Across the ring, from the inside out
     - Width
     - Rule
   * - ptap1 strips (Activ, pSD)
     - 0.78 um
     - holds two contact rows
   * - p-well between the ptap Activ and the NWell
     - 0.39 um
     - nmosi.c, 0.39 um
   * - NWell over the ntap Activ
     - 0.24 um
     - as the ntap1 PCell draws it
   * - ntap1 strips (Activ, NWell, nBuLay)
     - 1.1 um
     - NBL.a asks for 1 um; see below
   * - NWell beyond the ntap Activ
     - 0.24 um
     - as the ntap1 PCell draws it

The nBuLay extends 1.97 um beyond the ptap Activ (nmosi.b asks for 1.24 um),
and the NWell over nBuLay forms an unbroken ring 1.58 um wide (nmosi.d asks
for 0.62 um). The isolbox PCell of the kit is not used, because it draws a
diode marker and an ``isolbox`` label from which the kit's KLayout LVS deck
extracts an isolbox device, while Magic knows no such device, so the two
netlists could not both match one schematic.

Each ring is four tap PCells: two full-length strips at the bottom and top,
and two side strips between them. The kit's tap PCells centre their contact
array in the strip, so the margin from a side strip's end contacts to its end
depends on its length. At 1 um the ntap1 PCell leaves 80 nm from its edge
contacts to the long edge, and the side strips' end contacts fall under Cnt.b
(0.18 um) at a quarter of all side lengths. At 1.1 um the edge margin is
130 nm, and every length passes. ``GuardRingParams`` draws the strips once
when it is made and refuses a ring whose contacts would fall under Cnt.b, with
the sizes in the message. ``tests/test_guard_ring.py`` compares that refusal
with the kit's deck on a 1 um ring of refused and accepted side lengths.

Cells
-----

The cells ``guard_ring_small`` (10 by 6 um inside) and ``guard_ring_large``
(60 by 20 um inside) hold one probe sg13_lv_nmos of 2 um by 0.13 um at the
centre, because signoff's LVS refuses a schematic without a device. Their ports
are ``D G S VSS VDD``, and the probe's body is ``VSS`` through the tub. Both
pass DRC in the kit's decks, LVS in Magic and netgen, and extraction. Magic
extracts the isolated p-well as its own node, tied to ``VSS`` through the ptap
ring, and the substrate outside the ring as ``untied_substrate``, because the
ring cells hold no substrate tap of their own.

In the ring mixer
-----------------

``SwitchQuadParams(isolated=True)`` draws the switch row inside a guard ring
in place of its plain ptap ring, and adds the ``VDD`` port. ``RingMixerParams``
always isolates its quad, so ``ring_mixer`` and ``ring_mixer_wide`` hold the
subcells ``ring_mixer_quad`` and ``ring_mixer_wide_quad`` with the devices of
``switch_quad_small`` and ``switch_quad_large``. The quad's ptap ring reaches
the bottom plates of the capacitor array on Metal2, over the ntap ring's
Metal1. ``VDD`` is a port of both mixers and is labelled on the lower ntap
strip.

Layout rule check
-----------------

RC extraction and LVS cannot see an open ring or a missing dummy, so
``python -m okelay.rules --gds build/gds CELL ...`` reads the GDS. Each
module's ``needs(name, params)`` gives, for every GDS cell that it draws, the
dummies that its parameter object lists and the ring kind that must enclose
the cell's devices. For the NBL kind, a closed ptap ring must enclose the
devices, a closed ntap ring in a closed NWell ring must enclose the ptap ring,
and nBuLay must cover the NWell ring's hole. A gap of one 5 nm grid step
opens a ring. The check prints ``ring_faults`` and ``missing_dummies``, and
own rows of every configuration hold both at 0.
