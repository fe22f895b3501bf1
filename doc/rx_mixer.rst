Receiver block
==============

``rx_mixer`` is the first block: the LO limiter squares a small LO sine into
the complementary drive ``LOP_D`` and ``LON_D``, and the ring mixer commutates
the RF input into its RC load with it. The top cell holds ``lo_limiter`` and
``ring_mixer`` as they are built and checked on their own (DRC, LVS and
extraction), and the wiring between them. Neither is signed off: the first
limiter misses its duty and LO-absent rows after extraction (LO limiter,
section First design), and the second limiter, which will replace it, exists
on the schematic only.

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

Benches
-------

Three benches in ``benches/`` instantiate the extracted block and print the
figures that the locked rows read. Every one drives ``LOP`` and ``LON`` with a
1 GHz sine of 100 mV peak differential through 10 pF, feeds the RF pins from
50 ohm per side through 20 pF, loads each IF pin with 100 fF, and starts from
the operating point. The post scripts are ``okelay.measure.conversion``,
``okelay.measure.isolation`` and ``okelay.measure.limiter``, each tested on
synthetic records with hand figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
   * - ``limiter``
     - LO alone, to 26 ns, recorded from 19.5 ns, steps of at most 10 ps
       (the settings of ``limiter_core``, checked there against 5 ps and
       against ``reltol`` 1e-5 with 2 ps)
     - ``duty_pct`` of ``LOP_D`` and of ``LON_D`` at vdd/2 over the six LO
       periods from 20 ns, probed at the top cell's labels, and ``idd_ma``
       over the same periods
   * - ``conversion``
     - two tones at 1.01 and 1.013333 GHz, EMF of 37.2 mV and 117.6 mV per
       tone (10 dB apart), each to 340 ns in its own transient of the same
       deck, recorded from 39 ns, ``reltol`` 1e-5, steps of at most 2 ps
       (next section)
     - ``gain_db`` at the lower level against the RF pins, ``iip3_dbm`` from
       each level at 1:3, ``im3_slope``, with the larger of the two IM3
       products. The 300 ns window from 40 ns holds 300 LO periods and puts the
       IF products at 10 and 13.33 MHz and IM3 at 6.67 and 16.67 MHz, off
       every second-order bin (``okelay.measure.conversion.plan``, tested)
   * - ``isolation``
     - LO alone, to 110 ns, recorded from 89 ns, ``reltol`` 1e-5, steps of at
       most 5 ps
     - ``lo_if_db``, the differential LO at the limiter's input pins over the
       differential IF at 1 GHz, over the 20 LO periods from 90 ns

The RF coupling's time constant is 7.74 ns at tt (``python3 -m
okelay.blocks.ring_mixer_sizing``: 20 pF into 50 ohm plus 337 ohm per side of
commutated load, 2 C f + 1 / (2 RL) of the load at the LO), so the isolation
window starts after 11.6 of them, and ``okelay.measure.isolation`` refuses a
window that starts before ten. It also refuses a run in which the differential
DC between ``RFP`` and ``RFN``, averaged over each LO period, moves by more
than 7.9 uV over the window. That bound is absolute, as the review asked
(second review, case 1; finding 17), and its test has drifts of 7.85 uV, which
pass, and 7.95 uV, which fail, rising and falling.

Only ``limiter`` runs in the short form of CI. ``conversion`` and
``isolation`` stand in ``signoff/rx_mixer.toml``, the full form, because they
do not fit CI's hour (next section), and their rows stand in
``signoff/pending`` with the figures below.

Simulation time
---------------

Each figure below is one ngspice run on one thread, from the operating point,
of the deck named, on netlists of the block extracted by signoff from a
working copy of commit 850eac4 at tt. The runs of 20 ns are the conversion
deck cut short at 20 ns with the two tones on.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Elements
     - 20 ns, 5 ps steps
   * - schematic
     - 198 instances
     - 18.5 s
   * - Magic, capacitance only (``parasitics = "c"``)
     - 318 MOS, 62 resistors, 591 capacitors
     - 42.8 s; 46.3 s at ``reltol`` 1e-5; 36.7 s with KLU; 32.2 s with 10 ps
       steps
   * - Magic with resistance (``parasitics = "rc"``, the project's netlist)
     - 318 MOS, 4,610 resistors, 1,568 capacitors
     - 258 s
   * - the same with the 3,301 resistors of ``VSS`` merged into one node
     - 1,309 resistors
     - 80.3 s

Two thirds of the time on the netlist with resistance goes to the ``VSS``
network, which Magic splits at every tap contact and device terminal. Extracted on
their own, ``lo_limiter`` has 3,196 of its 4,340 resistors on ``VSS`` (most
primitives in it have their own tap ring) and ``ring_mixer`` 279 of its 443. The
capacitance-only netlist is not a stand-in for it: at tt the ``limiter`` bench
gave 50.05 % and 49.66 % of duty and 2.11 mA on it against 49.43 %, 49.18 %
and 1.91 mA with resistance, a tenth of the current apart.

With 5 ps steps, one level of ``conversion`` (340 ns) took 76 minutes on the
netlist with resistance and 13.5 and 14.0 minutes for the two levels without
it. From the 20 ns pieces, one ``isolation`` run (110 ns) takes about 24
minutes with resistance and 4 minutes without. The short form judges
conversion at three corners with two levels each and isolation in ten
samples, so at 5 ps steps it needs 6 x 73 plus 10 x 24 minutes, about 680
core-minutes, against the 120 core-minutes of CI's hour on two cores, before
the faults that must be caught by those rows. Even the capacitance-only
netlist needs about 125 core-minutes for those two rows. The deck now uses
2 ps steps (below), which made the lower level 2.8 times as long on the
capacitance-only netlist, so these figures are the least that the short form
would need.

Steps of 5 ps are not exact enough for the intercept. On the
capacitance-only netlist at tt, the conversion deck with 5 ps steps and with
the reference of 2 ps steps (both at ``reltol`` 1e-5, ``signoff sim`` of a
working copy of d40aa49) gave:

.. list-table::
   :header-rows: 1

   * - Steps
     - Gain
     - IIP3 from -20.3 dBm
     - IIP3 from -10.3 dBm
     - Slope
     - Time per level
   * - 5 ps
     - -2.5695 dB
     - +21.17 dBm
     - +23.36 dBm
     - 2.56
     - 12.5 and 16.1 minutes
   * - 2 ps
     - -2.5705 dB
     - +20.62 dBm
     - +23.39 dBm
     - 2.45
     - 34.5 minutes (lower level)

The gain agrees within 0.001 dB, but the intercept from the lower level moves
by 0.55 dB, more than the 0.5 dB that a faster setting may move it, so the
deck uses 2 ps steps. The IM3 product at the lower level lies 83 dB below the
IF tones, where the step's error shows first. On that netlist it made the lower
level 2.8 times as long.
On the capacitance-only netlist, where the 318 extracted MOS set the pace, a
nanosecond takes about 2.3 s. The short form of
those rows therefore needs either a block that simulates several times
faster (a leaner ``VSS`` network and fewer extracted devices in the limiter)
or a narrower locked short form, which only the specification's owners can
decide; until then the rows stay open.

Figures so far
--------------

Each row names the ``signoff sim`` run that made it, all on 2026-12-23. The
runs on working copies used the sources of the commit named with the benches
of this guide.

.. list-table::
   :header-rows: 1

   * - Bench, netlist
     - Run
     - Figures
     - Source
   * - ``limiter``, with resistance
     - tt
     - 49.43 % and 49.18 %, 1.91 mA
     - working copy of 850eac4
   * -
     - ss_hot
     - no toggling (``LOP_D`` never crosses vdd/2), so no value
     - working copy of 850eac4
   * -
     - ff_cold
     - 51.36 % and 50.57 %, 2.42 mA
     - working copy of 850eac4
   * -
     - 10 samples at tt
     - 33.7 % to 65.1 % (9 of 10 outside 47 % to 53 %), 1.90 mA to 1.96 mA
     - working copy of 850eac4
   * - ``conversion``, capacitance only, 2 ps steps
     - tt
     - gain -2.57 dB against the pins (-4.28 dB against the EMF); IIP3
       +20.62 dBm from -20.30 dBm and +23.39 dBm from -10.30 dBm; slope 2.45
     - working copy of d40aa49
   * - ``conversion``, with resistance, 5 ps steps
     - tt
     - gain -2.59 dB against the pins (-4.20 dB against the EMF) at
       -20.20 dBm; IIP3 +14.14 dBm from -20.20 dBm and +19.04 dBm from
       -10.20 dBm; slope 2.02. The 5 ps steps moved the intercept by 0.55 dB
       on the capacitance-only netlist (section Simulation time), so these
       intercepts carry that uncertainty at least
     - working copy of 850eac4
   * - ``isolation``, capacitance only
     - 10 samples at tt
     - 57.5 dB to 75.3 dB; drift of the RF pins at most 8.3 nV
     - working copy of 850eac4

The first conversion runs began 0.42 ps after 40 ns, because the deck then
recorded from 40 ns; their figures were read with one point added at 40 ns by
linear extrapolation. A rerun of the capacitance-only netlist recording from
39 ns gave the same figures within 0.001 dB, and the deck now records from
39 ns. Samples of
different netlists draw their mismatch onto devices in a different order, so
only the nominal runs compare across netlists.

The decoupling on ``VDD`` is not drawn yet (``okelay:decoupling`` in
``signoff/pending``).
