Receiver block
==============

``rx_mixer`` is the first block: the LO limiter squares a small LO sine into
the complementary drive ``LOP_D`` and ``LON_D``, and the ring mixer commutates
the RF input into its RC load with it. The top cell holds ``lo_limiter`` and
``ring_mixer`` as they are signed off on their own, and the wiring between
them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``VDD``, ``VSS``
     - supply
     - 1.2 V nominal; ``VDD`` on Metal5 and ``VSS`` on TopMetal1, at the top right
   * - ``LOP``, ``LON``
     - input
     - LO sine, 1 GHz, 100 mV peak differential, AC-coupled outside the block, on the limiter's Metal4 pins
   * - ``RFP``, ``RFN``
     - input
     - differential RF, AC-coupled outside the block, on the mixer's Metal4 trunks
   * - ``IFP``, ``IFN``
     - output
     - differential IF across the on-chip load, on the mixer's Metal4 trunks

``LOP_D`` and ``LON_D`` are named with text on their Metal5 risers in the top
cell, so that benches can probe them in the extracted netlist. They are not
ports.

Floorplan
---------

The ring mixer is placed mirrored about its x axis on top of the limiter, so
that its LO trunks face the limiter's drivers 1 um above the limiter's top
edge, and the quad's axis lies on the drivers' axis. Each drive riser of the
limiter continues on Metal5 straight up to its trunk (``LOP_D`` to the outer
one, ``LON_D`` to the inner one) and on over the other trunk, so that the two
risers are mirror images about that axis over the same height. The mixer's
ptap and ntap rings are taken up to Metal5 on their right sides, at the
places that the quad's parameters give (``switch_quad.ring_sides``), so that
the top cell does not depend on what the quad happens to draw there; a test
compares those places with the drawn ring sides. ``VDD`` runs
on Metal5 to the limiter's VDD riser at its top edge. ``VSS`` crosses over it
on TopMetal1 to the limiter's VSS spine, which is carried up on Metal5.

The bounding box is 138.4 by 206.4 um, 28,564 um2, against the area row's
20,000 um2 (figure ``rx_mixer.area_um2`` of ``signoff run
signoff/rx_mixer_ci.toml``). The limiter alone takes 20,369 um2, so the row is
not met and stands in ``signoff/pending`` with that figure. The cell passes
DRC in the kit's decks and LVS with sizes, and is extracted with resistance.

Not built yet
-------------

The block's benches (``conversion``, ``isolation`` and ``limiter`` on the
extracted block) and the decoupling on ``VDD`` are not built yet, and every
row that reads them stands in ``signoff/pending``.

One trial of the conversion bench was timed first, as the bench design
depends on it. The extracted block (318 MOS, 4,610 resistors and 1,568
capacitors in Magic's netlist) with a 1 GHz LO sine of 100 mV peak
differential, two RF tones at 1.01 and 1.01333 GHz through 20 pF, and a
transient to 340 ns with a 5 ps step limit, at tt on one thread, had not
finished when signoff stopped it after 30 minutes (``signoff sim`` of a
scratch configuration on commit 064f599). Six such runs in the short form do
not fit the 60 minutes of CI on two cores, so the conversion bench needs
fewer extracted devices or shorter records before it is written.
