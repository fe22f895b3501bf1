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

The 16 units stand in one row with a dummy unit at each end. The left half
reads M1 M2 M3 M4 M4 M3 M2 M1, and the right half is its mirror image with M1
and M4, M2 and M3 exchanged, so it reads M4 M3 M2 M1 M1 M2 M3 M4. Mirroring
the quad about its axis therefore maps it onto itself with ``IFP`` and
``IFN`` swapped and ``RFP`` and ``RFN`` swapped, while ``LOP_D`` and
``LON_D`` stay. Each LO net then couples into ``IFP`` exactly as into
``IFN``. Every switch has its centroid on the axis, and the distances of its
four units from the axis add up to the same sum for every switch, so the
trunks add the same resistance to every switch to first order. A centre gap
of 2.4 um between the halves holds the RF and IF crossings.

Each unit straps its source strips on a Metal2 bus over the upper half of the
fingers and its drain strips on a bus over the lower half. One Metal3 column
runs from each bus to its trunk on Metal4. The trunks lie in this order, from
the top:

.. list-table::
   :header-rows: 1

   * - Track
     - Width
     - Left quarter
     - Middle half
     - Right quarter
   * - L2
     - 1 um
     - ``LON_D``
     - ``LOP_D``
     - ``LON_D``
   * - L1
     - 1 um
     - ``LOP_D``
     - ``LON_D``
     - ``LOP_D``
   * - R2
     - 4 um
     - ``RFN``
     - ``RFN`` left of the axis, ``RFP`` right of it
     - ``RFP``
   * - R1
     - 4 um
     - ``RFP``
     - ``RFP`` left of the axis, ``RFN`` right of it
     - ``RFN``
   * - row
     -
     -
     -
     -
   * - I1
     - 4 um
     - ``IFP``
     - ``IFP`` left of the axis, ``IFN`` right of it
     - ``IFN``
   * - I2
     - 4 um
     - ``IFN``
     - ``IFN`` left of the axis, ``IFP`` right of it
     - ``IFP``

No IF conductor runs beside an LO conductor. The LO trunks are outermost on
the gate side, with the RF trunks between them and the row, because LO
coupled into an RF net is commutated to DC and twice the LO rather than to
the LO itself. The IF trunks lie together below the row. Tracks are 0.4 um
apart, except that L1 stands 1.2 um above R2, because L1 couples to the RF
trunk below it and L2 does not.

Each pair of nets changes tracks, RF and IF at the axis and LO halfway
between the last stub of one quarter and the first of the next. Every net
therefore has as many columns to the near track as to the far one. At each
crossing the net that runs near on the left steps to the far track on a
Metal3 jumper, and the other net does the same on Metal5 in mirror image.
Metal3 and Metal5 have the same sheet resistance and Via3 and Via4 the same
via resistance in the kit's extraction, so the two jumpers are electrically
alike. The jumper pads of 1 um keep clear of the drain columns beside the
axis (a wider pad merged with the column of M1 and gave M1 a path of its own,
0.17 ohm lower than the other switches). The outer LO parts are stretched
outwards until each LO net has as much of L1 and as much of L2 as the other,
because L1 is coupled to R2 and L2 is not.

The gates are joined by a poly strap above the fingers and taken up in the
outer gap of each unit to their LO track. The ports are labelled on Metal4:
``RFP`` at the left end of R1, ``RFN`` at the right end of R1, ``IFN`` at the
left end of I2, ``IFP`` at the right end of I2, and ``LOP_D`` and ``LON_D`` at
the axis on L2 and L1.

The dummies have their gates, sources and drains on ``VSS`` through a Metal1
comb to the ring, and ``SwitchQuadParams.required_dummies()`` names them.
The ring is drawn from kit ptap1 strips with Metal1 closed over the corners.
It stands in for the NBL guard ring of a later step, which is still open in
``signoff/pending``.

Results
-------

The quads are clean in the kit's DRC deck, match their schematics in LVS with
sizes (18 devices and 7 ports each), and are extracted with resistance. The
row limit is a Ron spread of at most 1 %, measured with 10 mV across each
switch and the gates at vdd.

.. list-table:: Ron spread after extraction, ``signoff sim signoff/primitives.toml quad_small`` and ``quad_large`` at commit 155ec1e on 2026-12-23
   :header-rows: 1

   * - Cell
     - Ron at tt
     - Spread at tt
     - Worst spread
   * - ``switch_quad_small``
     - 40.74 to 40.77 ohm
     - 0.08 %
     - 0.11 % at ff_cold
   * - ``switch_quad_large``
     - 20.87 to 20.94 ohm
     - 0.31 %
     - 0.43 % at ff_cold

M1 and M4 read the same, and so do M2 and M3, as the mirror symmetry
requires. The first floorplan had M1 lowest and M4 highest in equal steps at
every corner, because Magic's netlist gave ``RFN`` and ``IFN`` more
resistance than their partners. That pattern is gone. The extracted Ron is about 1.5 ohm above that of the first
floorplan (39.2 ohm in the small quad), which is the resistance of the
crossings and of the longer trunks. The coupling and balance figures of the
wiring, which are held by rows of the ring mixer, are given in the ring mixer
document (Ring mixer, section Balance).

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
   * - the same, 4 um trunks (commit 87f3874)
     - 0.33 %
     - 0.64 %
   * - LO and RF above, IF below, pairs crossed at the axis with a Metal4 riser for one net and a Metal5 jumper for the other
     - 2.17 %
     - 4.25 %
   * - the same, both nets on mirrored jumpers, Metal3 and Metal5, with 1.5 um pads
     - 0.56 %
     - 1.12 %
   * - the same with 1 um pads (commit 155ec1e)
     - 0.11 %
     - 0.43 %
