Switch quad
===========

The switch quad holds the four commutating switches of the ring mixer. Each
switch is an sg13_lv_nmos that is on while its gate is high. The switches
carry no DC current, because the RF and IF nodes sit at 0 V.

.. list-table::
   :header-rows: 1

   * - Switch
     - Gate
     - RF side
     - IF side
   * - M1
     - LOP_D
     - RFP
     - IFP
   * - M2
     - LON_D
     - RFP
     - IFN
   * - M3
     - LON_D
     - RFN
     - IFP
   * - M4
     - LOP_D
     - RFN
     - IFN

The subcircuit ports are ``RFP RFN IFP IFN LOP_D LON_D VSS``. ``VSS`` is the
ptap ring and the body of every device. All ports are labelled on metal in the
top cell: the signal and LO trunks on Metal4, ``VSS`` on the ring's Metal1.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Switch W / L
     - Fingers
     - Unit
     - Ron, hand
   * - ``switch_quad_small``
     - 20 / 0.13 um
     - 8 of 2.5 um
     - 4 units of 2 fingers
     - 36.5 ohm
   * - ``switch_quad_large``
     - 40 / 0.13 um
     - 8 of 5 um
     - 4 units of 2 fingers
     - 18.2 ohm

The sizes come from ``okelay.blocks.switch_sizing``, which prints the hand
calculation (``python -m okelay.blocks.switch_sizing``). It fits the square law
to the saturation current IDSN013 and the threshold VTN10x013 of the SG13G2
Open Source Process Specification, section 2.1 NMOS. The test of the sizing
module compares it with an ngspice operating point of each device alone at tt
(``tests/test_switch_sizing.py``, run at commit 87f3874), where the hand figure
reads 11 % above the simulated 32.8 ohm of the small switch and 17 % above
the simulated 15.6 ohm of the large one.

Every switch is split into four units of an even finger count, so that a unit
has source strips at both ends and is its own mirror image. The large cell
uses 5 um fingers rather than 16 fingers of 2.5 um, which halves the number of
via and strap resistances in series with its lower Ron.

Arrangement
-----------

The 16 units stand in one row, mirrored about its centre, with a dummy unit at
each end. The left half reads M1 M2 M3 M4 M4 M3 M2 M1 and the right half is
its mirror image, so the phases read ABBAABBA ABBAABBA and every switch has
its centroid on the row's axis. The two units of a switch in one half sit at
distances from the centre that add up to 8 unit pitches for every switch,
so the resistance of the trunks adds the same amount to every switch to first
order.

Each unit straps its source strips on a Metal2 bus over the upper half of the
fingers and its drain strips on a bus over the lower half. One Metal3 column
runs from each bus to its trunk on Metal4. RFP and IFP run above the row, RFN
and IFN below it, and their heights are chosen so that a column to RFN is
exactly as long as one to RFP, and a column to IFN as long as one to IFP. The
gates are joined by a poly strap above the fingers and taken up in the outer
gap of each unit to the LO trunks above the signal trunks. Units of both
phases have the same gate strap, so LOP_D and LON_D reach the quad as mirror
images about the row's axis.

The dummies have their gates, sources and drains on ``VSS`` through a Metal1
comb to the ring. The ring is drawn from kit ptap1 strips with Metal1 closed
over the corners. It stands in for the NBL guard ring of a later step,
which is still open in ``signoff/pending``.

Results
-------

The quads are clean in the kit's DRC deck, match their schematics in LVS with
sizes (18 devices and 7 ports each), and are extracted with resistance. The
row limit is a Ron spread of at most 1 %, measured with 10 mV across each
switch and the gates at vdd.

.. list-table:: Ron spread after extraction, ``signoff run signoff/primitives.toml --only spec`` at commit 87f3874 on 2026-12-22
   :header-rows: 1

   * - Cell
     - Ron at tt
     - Spread at tt
     - Worst spread
   * - ``switch_quad_small``
     - 39.16 to 39.27 ohm
     - 0.27 %
     - 0.33 % at ff_cold
   * - ``switch_quad_large``
     - 19.57 to 19.67 ohm
     - 0.54 %
     - 0.64 % at ff_cold

The extracted Ron is about 3 ohm above that of the devices alone in both
cells, which is the via and strap resistance that Magic extracts.

The spread has the same pattern at every corner and in both cells. M1 is
lowest and M4 highest, in equal steps, because Magic's netlist gives RFN about
twice the extra resistance of IFN over their partners RFP and IFP. The pattern
stays exactly the same when the whole layout is mirrored top to bottom, and
it vanishes with capacitance-only extraction, so it comes from the extracted
wiring network and not from the orientation of the layout. The steps halved
when the trunks were made twice as wide. Whether the extracted difference is
physical is open until the project's own extraction can be compared with
Magic's (``okelay:own_extraction`` in ``signoff/pending``).

.. list-table:: Attempts on the worst-case spread, all at ff_cold
   :header-rows: 1

   * - Layout
     - Small
     - Large
   * - RF trunks stacked above, IF trunks below, 2 um trunks, large with 16 fingers of 2.5 um
     - 1.03 %
     - 2.35 %
   * - RF and IF trunks split above and below so that columns are equally long
     - 0.64 %
     - 1.88 %
   * - the same, large with 8 fingers of 5 um
     - 0.64 %
     - 1.27 %
   * - the same, 4 um trunks
     - 0.33 %
     - 0.64 %
