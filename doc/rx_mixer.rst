Receiver block
==============

``rx_mixer`` is the first block: the LO limiter squares a small LO sine into
the complementary drive ``LOP_D`` and ``LON_D``, and the ring mixer commutates
the RF input into its RC load with it. The top cell holds ``lo_limiter`` and
``ring_mixer`` as they are built and checked on their own (DRC, LVS and
extraction), the wiring between them and the decoupling on ``VDD``. It meets
its duty, supply, LO-absent and area rows after extraction in the short form.
Its conversion and isolation rows run only in the full form, so it is not
signed off.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``VDD``, ``VSS``
     - supply
     - 1.2 V nominal; both on Metal5 at the right of the block, ``VDD`` in the gap under the mixer and ``VSS`` beside the limiter
   * - ``LOP``, ``LON``
     - input
     - LO sine, 1 GHz, 100 mV peak differential, AC-coupled outside the block, on the limiter's Metal3 pins at its left edge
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
edge, and the quad's axis lies on the axis of the limiter's phases row. Each
drive riser of the limiter continues on Metal5 straight up to the mixer's
trunk of its net and on over the other, so that the two risers are mirror
images about that axis over the same height. The quad swaps its two trunks
between bands at two crossings, so the via of each riser lands on the band
that its net holds where the riser meets it (``rx_mixer._trunk``). The
mixer's ptap and ntap rings are taken up to Metal5 on their right sides, at
the places that the quad's parameters give (``switch_quad.ring_sides``), and
both supplies come down the mixer's right side on Metal5: ``VDD`` into the
gap under the mixer and onto the limiter's right VDD stub, ``VSS`` outside it
to the stack on the right side of the limiter's ring.

The bounding box is 69.15 um by 113.62 um, 7,856.8 um2, against the area row's
20,000 um2 (figure ``rx_mixer.area_um2``), decoupling included. The cell
passes DRC in the kit's decks and LVS with sizes, and is extracted with
resistance.

Decoupling
----------

Two cap_cmim capacitors hold ``VDD`` to ``VSS`` where the block's box has room
for them: 15 um by 50 um left of the mixer over bare substrate, with its top
plate led to a pad on a strap from the limiter's left VDD stub, and 12.5 um by
38 um over the empty right end of the limiter's ring, with its bottom plate on
the ring's VSS landing. Together they hold 1.85 pF and add nothing to the
area.

They are sized from the limiter bench's ``switching_charge_fc``, the charge
that the block draws above its mean supply current in one LO period. The
largest of the seven corners, 356 fC at ff_cold on the block of commit
078add2 before the decoupling was drawn (ff_hot 323 fC, tt 259 fC), comes in
two edges, so the decoupling must supply 178 fC between edges. Within 10 % of
1.32 V that asks for 1.35 pF (``decoupling_f`` in
``okelay.blocks.lo_limiter_fast_sizing``, tested against the drawn
capacitors). With the decoupling drawn, the same bench at ff_cold gave
300.5 fC at ff_cold (seven-corner run on 206e8f1) drawn from the pin, because the bench's supply is ideal
and the capacitors smooth only what the block's own wiring sees.

Benches
-------

Three benches in ``benches/`` instantiate the extracted block and print the
figures that the locked rows read, and ``lo_absent`` drives the extracted
ring mixer from the extracted limiter with the LO at 0 V. Every one drives ``LOP`` and ``LON`` with a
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

``limiter`` and ``lo_absent`` run in the short form of CI. ``conversion`` and
``isolation`` stand in ``signoff/rx_mixer.toml``, the full form, because they
do not fit CI's hour (next section), and their rows stand in
``signoff/pending``.

Simulation time
---------------

Two netlists of the block were timed side by side on one machine, one thread
each, with ``conversion_piece``, the conversion deck's lower level cut to 20 ns
(2 ps steps, ``reltol`` 1e-5), at tt: ``signoff sim signoff/rx_mixer.toml
conversion_piece --corner tt`` in this project at commit 078add2 and in a
working copy of b367540, the first block, started within 6 s of each other.

.. list-table::
   :header-rows: 1

   * - Block
     - Extracted elements
     - 20 ns
   * - first block (working copy of b367540)
     - 318 MOS, 4,606 resistors, 1,577 capacitors
     - 398.6 s
   * - second block (078add2)
     - 106 MOS, 1,132 resistors, 1,262 capacitors
     - 78.0 s

The second block runs 5.1 times faster, against a target of 8. The same
netlist of the second block, edited and run alone on one thread with the same
deck, shows where the rest goes:

.. list-table::
   :header-rows: 1

   * - Netlist
     - 20 ns
   * - as extracted
     - 78.0 s
   * - ``VSS`` and ``VDD`` each merged into one node (385 resistors left)
     - 27.4 s
   * - every resistor merged away
     - 18.1 s
   * - every capacitor under 0.1 fF dropped (1,132 resistors, 399 capacitors)
     - 38.3 s

The supply networks' 785 resistors cost about 50 s of the 78 s. Magic's
extraction joins every device terminal on ``VSS`` to the net with resistors of
its own, so the limiter's 118 terminals there set most of its count once the
tap strips are sparse (LO limiter guide, section Layout), and the mixer's
rings give 279 more. The factor of 8 stays open in ``signoff/pending``
(``okelay:block_speed``), with the resistor budgets.

KLU with ``pivrel=0.1`` (``[spice] options``) was compared with the default
solver on the same netlist of commit 206e8f1, each with ``signoff sim`` of
the short form's ``limiter`` and ``lo_absent`` (three corners and 10 samples)
and ``conversion_piece`` at tt, ss_hot and ff_cold. It ran each piece in
31 s to 34 s against 111 s to 128 s for the default solver in the same set of
runs. The two sets ran at different times while other simulations loaded
the machine, so their ratio of about 3.5 is only a rough figure. KLU gave the
same duty cycle within 0.0016 point and the same supply current within
0.0002 mA in all 13 limiter runs, and the same IF swings to six digits in the
pieces. In ``lo_absent`` at tt, however, it settled the rest state on the
other rails (``LOP_D`` at 1.186 V instead of 0.011 V), 1.19 % from the rails
instead of 0.94 %. Both states meet the rows, because the latch decides which
phase rests high, but the figures are not the same, so KLU is not adopted and
no time in section CI of the README counts on it.

Block against its cells
-----------------------

The conversion deck ran at tt at both levels on the extracted block
(``conversion``) and on the extracted limiter and mixer instanced side by side
with the same plan, levels and 2 ps steps (``conversion_cells``), each with
``signoff sim`` of the full form on commit 206e8f1:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Gain
     - IIP3 from the lower level
     - IIP3 from the upper level
     - Slope
   * - block (``conversion``)
     - -2.5896 dB
     - +17.78 dBm from -20.29 dBm
     - +25.40 dBm from -10.29 dBm
     - 1.48
   * - cells side by side (``conversion_cells``)
     - -2.5894 dB
     - +17.98 dBm from -20.29 dBm
     - +25.14 dBm from -10.29 dBm
     - 1.57

The block and its cells agree within 0.0002 dB of gain and 0.26 dB of
IIP3, inside the 1 dB that calls for a trace, so the top cell's wiring and
shared supplies move neither figure. The first block's 10.8 dB gap between
block and cells (section First block) does not recur. Both netlists give an
IM3 slope near 1.5 rather than the 2 to 2.5 of the first block and of the
mixer with an ideal LO, so the intercept from the lower level sits 7 dB below
that from the upper one. The run took 33 minutes for the lower level and
33 minutes for the upper on the block, on a machine that ran other
simulations at the time.

Figures so far
--------------

Every figure below comes from the extracted netlists with resistance.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
     - Source
   * - ``limiter``
     - tt, ss_hot, ff_cold
     - 49.42 % to 49.66 % of duty, 1.22 mA to 1.95 mA
     - clean-clone CI run of bc464c4
   * -
     - 10 samples at tt
     - 48.99 % to 50.17 %
     - clean-clone CI run of bc464c4
   * -
     - seven corners
     - 48.96 % (ss_cold) to 50.03 % (ff_hot), 1.19 mA to 2.16 mA (ff_hot)
     - ``signoff sim`` of the full form on 206e8f1
   * - ``lo_absent``
     - tt, ss_hot, ff_cold and 10 samples
     - at most 1.60 % from the rails (ff_cold), no crossing
     - clean-clone CI run of bc464c4
   * -
     - seven corners
     - at most 1.78 % (ff_hot), no crossing
     - ``signoff sim`` of the full form on 206e8f1
   * - ``isolation``
     - tt
     - 71.67 dB, drift of the RF pins 9.1 nV
     - ``signoff sim`` of the full form on 206e8f1
   * - ``conversion``
     - tt, both levels
     - gain -2.59 dB against the pins (-4.29 dB against the EMF); IIP3
       +17.78 dBm from -20.29 dBm and +25.40 dBm from -10.29 dBm; slope 1.48
     - ``signoff sim`` of the full form on 206e8f1

First block
-----------

The first block (commit b367540) stood the mixer on the first limiter, 138.4
um by 206.4 um (28,564 um2). Its extracted netlist held 318 MOS and 4,610
resistors, 3,301 of them on ``VSS``, and the conversion deck took 258 s per
20 ns at 5 ps steps on one core (working copy of 850eac4), so neither
conversion nor isolation fitted CI. Its figures, all from ``signoff sim`` on
working copies:

.. list-table::
   :header-rows: 1

   * - Bench, netlist
     - Run
     - Figures
     - Source
   * - ``limiter``, with resistance
     - tt, ss_hot, ff_cold
     - 49.43 % and 49.18 % at 1.91 mA; no toggling at ss_hot; 51.36 % and
       50.57 % at 2.42 mA
     - working copy of 850eac4
   * -
     - 10 samples at tt
     - 33.7 % to 65.1 % (9 of 10 outside 47 % to 53 %)
     - working copy of 850eac4
   * - ``conversion``, capacitance only, 2 ps steps
     - tt
     - gain -2.57 dB against the pins; IIP3 +20.62 dBm from -20.30 dBm and
       +23.39 dBm from -10.30 dBm; slope 2.45
     - working copy of d40aa49
   * - ``conversion``, with resistance, 5 ps steps
     - tt
     - gain -2.59 dB; IIP3 +14.14 dBm from -20.20 dBm and +19.04 dBm from
       -10.20 dBm; slope 2.02
     - working copy of 850eac4
   * - ``isolation``, capacitance only
     - 10 samples at tt
     - 57.5 dB to 75.3 dB
     - working copy of 850eac4

Steps of 5 ps were not exact enough for the intercept: on the
capacitance-only netlist of d40aa49 at tt they moved the intercept from the
lower level by 0.55 dB against 2 ps steps, with the gain within 0.001 dB, so
the deck uses 2 ps steps. A second simulation of the first block's cells side
by side gave +24.9 dBm of IIP3 at -20 dBm and +20.8 dBm at -10 dBm, 10.8 dB
above the block's +14.1 dBm at -20 dBm.
