Design review
=============

The design review of the first release raised nine findings against okelay
architecture before any layout was drawn. The table below gives each finding
with the test or run that covers it, and it is kept up to date as the steps of
okelay architecture, section Order of work, land. Steps 1 to 4 (the switch
quad, the arrays, the ring mixer and its balanced floorplan, and the LO
limiter's primitives) are done. The first limiter is drawn and extracted,
and its duty cycle and LO-absent rows after extraction stand open with their
figures (LO limiter, section First design). The second limiter, step 8,
meets its targets on the schematic. Many of the covering tests belong to
later steps. Every open item is held in the pending list under the key named
in its row, and you can follow it there until its step closes it.

The checks that exist so far are the unit tests under ``tests/`` and the
signoff configurations ``signoff/primitives.toml`` and
``signoff/rx_mixer_ci.toml``, which ``make check`` runs.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 9 6 30 28 24 14

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - 1
     - Gain reference
     - high
     - The specification measures gain at the RF pins, while the first gain
       formula referred it to the source EMF. At tt with four 20/0.13 um
       switches, 2 kohm and 0.6 pF per side and an ideal LO, the gain is
       -4.28 dB against the EMF and -2.77 dB against the pins, because the IF
       capacitor loads the RF port at the LO sidebands (Zin about
       171 - j147 ohm per side). A model built on -4.3 dB misses the bench by
       about 1.5 dB, which is beyond the 1 dB acceptance.
     - The sizing module and the numpy gain model compute the pin-referred
       gain from Rs, Ron and the load impedance at every odd LO sideband,
       driven by the measured gate waveforms. The EMF figure is printed
       beside it for reference, and no test treats -3.92 dB as a ceiling
       (okelay architecture, section Sizing and budgets).
     - ``tests/test_gain_model.py`` compares the model with the closed form
       (2/pi) sin(pi D) RL / (RL + Rs + Ron) for a resistive load within
       0.01 dB. At the tt point the model gives Zin = 170.8 - j146.9 ohm and
       -4.28 dB against the EMF, as the review did, but -2.86 dB against the
       pins with ideal edges, not -2.77 dB. The review's Zin and EMF gain
       imply -2.86 dB, and the model does not show slower edges lowering the
       gain, because it leaves out charge injection and gate coupling. On the
       extracted ring mixer with an ideal LO at tt, the FFT gain is 0.07 dB
       above the model's (Ring mixer, section Mixer core with an ideal LO).
       The comparison on the whole block follows in step 4.
     - Unit test done. The comparison on the block is open under
       ``okelay:gain_model``.
   * - 2
     - IIP3 slope
     - high
     - The IM3 slope of this mixer is about 2.5, not 3, because source and
       drain sit at 0 V and the conducting terminal flips with the signal.
       Extrapolation at -30, -20 and -10 dBm per tone gives +21.1, +23.9 and
       +26.1 dBm, which are 2.2 to 3.6 dB apart. A rule that reports IIP3
       only where two levels agree within 1 dB would withhold a figure 16 dB
       above the limit.
     - The conversion bench prints ``iip3_dbm`` from each of its two levels,
       and both are judged. The measured slope is printed as a figure of its
       own (``im3_slope``). The iip3 row of the specification states this.
     - ``tests/test_spectrum.py`` runs the IIP3 code on a synthetic cubic
       with a known intercept (5.229 dBm) at two levels 10 dB apart and reads
       5.227 and 5.216 dBm with a slope of 3.000. The conversion bench at
       three corners needs the block.
     - Unit test done. The bench is open under ``rx_mixer_ci:spec:iip3``.
   * - 3
     - Offset and duty budget
     - high
     - The kit gives every device instance an absolute length sigma of 2 nm,
       which does not shrink with area. At L = 0.13 um a 75 uA pair moves
       2.1 mV per 2 nm, so its offset sigma is at least 2.9 mV at any width.
       A 40-sample run at W = 10 um gave a sigma of 5.1 mV and a worst sample
       of 11.6 mV, which is 3.7 % of duty at 100 mV input. The first plan
       also ruled out duty correction for the sake of the planted PMOS fault.
     - Every device ahead of the CMOS inverters is at 0.35 um or longer, the
       input stage at 11.2 um2 per side, and the gain stages are coupled to
       each other and to the converters through capacitors, so that only
       the converters' own offsets move the duty cycle. No correction loop
       is used, and the planted PMOS fault stays visible.
     - The first limiter's tests compared its sizing printout with a
       40-sample schematic Monte Carlo of the input pair (1.36 mV against
       1.65 mV) and checked the lengths, the input area and that every later
       pair input is reached only through a capacitor; they went with its
       generator. The second limiter keeps the capacitor between stages
       (``tests/test_lo_limiter_fast.py``). The limiter bench on the schematic gives 48.46 % to
       51.37 % over 40 samples at tt (sigma 0.56 %) and 49.91 % to 50.82 %
       over the seven corners, at an earlier commit of the first design
       (LO limiter, section First design, gives the last figures).
     - Closed by the second limiter, whose duty cycle on the extracted
       block spreads from 48.99 % to 50.17 % over the short form's
       10 samples (the clean-clone CI run of bc464c4).
   * - 4
     - Isolation margin
     - medium
     - Random length mismatch of the 0.13 um switches gives about 0.37 fC of
       differential gate charge sigma, against 7.6 fC removed by the
       half-width fault. The worst of 40 samples lands near 47 to 49 dB, not
       above 70 dB. About 1.2 fF of unmatched coupling from the LO drive nets
       into IFP and IFN (6 to 15 um of unmatched parallel Metal2) then takes
       every sample below 40 dB.
     - The quad maps onto itself under a mirror that swaps IFP with IFN and
       RFP with RFN, so each IF net sees both LO phases alike, and no IF
       conductor runs beside an LO conductor (finding 10). The LO-to-IF
       coupling in the extracted netlist is held to 1 fF by own rows.
     - The rows ``lo_if_coupling_differential`` and
       ``lo_if_coupling_common`` of ``signoff/rx_mixer_ci.toml`` on the
       extracted ring mixer, whose measurement
       (``okelay.measure.balance``) is tested with cases at 0.98 and 1.02 fF
       in ``tests/test_balance.py``. The schematic limiter driving the
       extracted ring mixer puts the LO 83.3 dB below the limiter input at
       tt and 59.5 dB in the worst of 10 samples, and 29.7 dB with switch M1
       at half width (Ring mixer, section LO leakage with the limiter). The
       isolation row on the whole block follows with the block.
     - Coupling rows met. The block's isolation row is open under
       ``rx_mixer_ci:spec:lo_if_isolation``.
   * - 5
     - CI time
     - medium
     - One 220 ns transient of the four switches alone took 12.4 s. An
       extracted block of about 100 device instances takes minutes for each
       run, so the short form needs 80 to 95 core-minutes before noise. A
       noise figure within 1 dB from transient noise needs a record of
       several microseconds. If ``make`` ran signoff and every fault's build
       called ``make``, the short form would run several times over.
     - ``make build`` only builds, and it is what ``make check`` and the
       build line of every fault call. ``make check`` runs the unit tests and
       every signoff configuration. One extracted conversion run is timed
       first and the benches are sized from that figure. The CI noise bench
       averages over a wide flat band and prints its own statistical error,
       the long transient-noise agreement test runs in the full form, and
       the stretch rows run at tt only in the short form.
     - The CI time recorded with the run that made it in the okelay README,
       section CI. The timing of the extracted block in the Receiver block
       guide, section Simulation time: 258 s for 20 ns on Magic's netlist
       with resistance, 46.3 s without it, one conversion level of 340 ns in
       13.5 minutes on the latter.
     - Partly done. The build split, the recorded CI time and the timing are
       in place. The timing shows that the short form's conversion and
       isolation rows need about 680 core-minutes on the extracted block
       against 120 in CI's hour, so those benches stand in the full form
       only, and their rows stay open under
       ``rx_mixer_ci:spec:conversion_gain``, ``iip3`` and
       ``lo_if_isolation``.
   * - 6
     - Datasheet input
     - medium
     - ``signoff run`` empties its folder and CI runs only the short form, so
       the full form's ``spec/values.csv`` never exists on a clean checkout.
       The datasheet would then fail, or be built from the short form and
       differ from the committed one.
     - ``make signoff-full`` copies the table of the full run into a
       committed file that names the run. The datasheet is built only from
       that file and fails when it is absent.
     - A datasheet test with the file missing and with it garbled, and a
       ``[[rebuilt]]`` entry on the datasheet (step 8).
     - Open. Pending as ``okelay:datasheet``.
   * - 7
     - Extraction fallback
     - medium
     - Where klayout-pex fails on a cell, the first plan left that cell on
       Magic's netlist alone. The net-by-net comparison then had no second
       netlist and would be skipped without notice, although the requirement
       asks for the project's own klayout.db extractor in that case.
     - The fallback is the project's own klayout.db extractor, with its
       area, fringe and sheet coefficients stated in one table and tested
       against a hand calculation. The comparison fails, or lists a miss,
       when either netlist is missing.
     - An extractor test on a plate and a wire of known size, and the
       comparison test with a missing netlist (step 6).
     - Open. Pending as ``okelay:own_extraction``.
   * - 8
     - IF load pole
     - medium
     - The IF node is driven through the on switches from the source, so its
       pole is set by Rs + Ron (about 83 ohm) and 0.6 pF, near 3 GHz, and
       not by 2 kohm and 0.6 pF. The gain is flat within 0.1 dB up to half
       the LO frequency, and the bandwidth bench finds no -3 dB point. The
       sum product at 2.01 GHz is only 1.6 dB below the IF.
     - The bandwidth bench prints the highest swept IF as a lower bound
       where no crossing exists, and the if_bandwidth row of the
       specification states this. The sizing module sizes the IF capacitor
       against Rs + Ron where the sum product must be filtered.
     - ``okelay.blocks.ring_mixer_sizing`` prints the IF pole from
       Rs + Ron and the IF capacitance (2.95 GHz for 37.6 ohm and 615 fF)
       beside the RL C figure, and ``tests/test_ring_mixer_sizing.py``
       checks it against the hand figure. The bandwidth code and bench
       follow in step 7.
     - Sizing done. Open under ``okelay:bandwidth_bench``.
   * - 9
     - Tone plan
     - low
     - With a 200 ns window and IF tones at 10 and 15 MHz, 2f1 - f2 = 5 MHz
       is also f2 - f1, and 2f2 - f1 = 20 MHz is also 2f1. Second-order
       products from layout imbalance therefore sit on the IM3 bins.
     - Tones are chosen so that no IM3 bin holds a second-order product, for
       example a 400 ns window with IF tones at 10 and 12.5 MHz (IM3 at 7.5
       and 15 MHz).
     - ``tests/test_spectrum.py`` refuses the 200 ns plan with 10 and 15 MHz
       and passes the 400 ns plan with 10 and 12.5 MHz.
     - Done.

Cases from a second review
--------------------------

Two further cases were found after the findings above, and each one adds a
rule to a later step. Nothing has been simulated for either case, because the
block and its benches do not exist at this step. The figures are the
arithmetic of the case itself.

.. list-table::
   :header-rows: 1
   :widths: 4 14 36 30 16

   * - Case
     - Title
     - Failing case
     - Rule
     - State
   * - 1
     - The isolation bench can pass before the RF coupling capacitors have
       charged
     - An unmatched 1 fF from LOP_D to IFP carries 1.2 fC per LO cycle into
       RFP and out of RFN, which is 1.2 uA. The source coupling capacitors
       block DC, so the RF pins drift apart until the load carries that
       current. With 2 kohm and a commutated 0.6 pF per side (about 690 ohm
       differential) the drift ends near 0.83 mV, which the switches chop
       into about 1 mV at 1 GHz on IF. That is 40 dB before mismatch and
       about 37 dB with it. A run that starts from the operating point sees
       only the direct 0.4 mV (about 48 dB). With 10 nF coupling capacitors
       the drift takes about 3.5 us.
     - The isolation bench (step 4) states the value of its RF coupling
       capacitors. Isolation is measured only after the differential DC
       voltage between RFP and RFN has settled, or is taken from its solved
       steady value. The run fails while that voltage still drifts.
     - Built in the ``isolation`` bench: 20 pF per side, stated in the deck,
       a window from 90 ns after a time constant of 7.74 ns printed by the
       sizing module, and an absolute drift bound of 7.9 uV
       (``tests/test_isolation.py``, with drifts of 7.85 and 7.95 uV, and a
       window starting just before ten time constants, which fails). In ten
       samples on the capacitance-only netlist the drift was at most 8.3 nV.
       The bench runs in the full form only (finding 5).
   * - 2
     - Sign-off may use a netlist with half the parasitics
     - The rule that the project's netlist must hold at least half of
       Magic's capacitance (okelay architecture, section Extraction) lets it
       hold 0.7 fF of LO-to-IF coupling where Magic finds 1.4 fF. Isolation
       then reads 43 dB instead of 37 dB. A test on total capacitance cannot
       protect a row that depends on 1 fF.
     - In step 6, every binding row of the specification and the 1 fF LO
       coupling check must pass on Magic's netlist and on the project's.
       Where Magic's netlist cannot be simulated, a ``tool:`` row stays
       open.
     - Not built yet. Pending as ``okelay:both_extractions``.

Findings after the first cells
------------------------------

A layout and circuit audit of the first cells, and a random draw of small
faults, found the following in the ring mixer and the LO limiter. The table
keeps the numbering of the project's review record.

.. list-table::
   :header-rows: 1
   :widths: 3 9 6 30 28 24 14

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - 10
     - Quad floorplan leaks LO into IFP alone
     - high
     - The LO trunks lay beside ``IFP``, and all sixteen gate columns ran
       under ``IFP`` and ``RFP``. Extracted, ``IFP`` had 9.36 fF to
       ``LOP_D`` and 8.19 fF to ``LON_D``, and ``IFN`` 0.31 fF and 0.30 fF.
       The schematic limiter driving the extracted mixer gave 44.6 dB of
       isolation at tt and 43.9 dB in the worst of 10 samples.
     - LO trunks outermost on the gate side, RF trunks between them and the
       row, both IF trunks below the row. The right half of the row is the
       left half mirrored with IFP and IFN, RFP and RFN swapped, and each
       pair of trunks changes tracks so that every net has as many near as
       far columns (Switch quad, section Arrangement).
     - The five coupling and balance rows on the extracted ``ring_mixer``
       (0.0, 0.0, 0.07, 0.27 and 0.19 fF) and on ``ring_mixer_wide``, and
       the limiter bench on the extracted mixer (83.3 dB at tt, 59.5 dB
       worst of 10 samples). ``tests/test_switch_quad.py`` checks the mirror
       symmetry with swapped nets and the equal counts of near and far
       columns.
     - Done.
   * - 11
     - Correction-loop trial oscillates with the LO absent
     - high
     - The trial loop (20 kohm and 0.6 pF averages, 0.6 V of range at
       stage 1) held 50.00 % with the LO, and swung rail to rail near
       310 MHz with the LO at 0 V, putting 2.1 mV peak to peak on the IF.
     - No loop. The spread is removed at its source (finding 3), and an own
       bench requires a static state with the LO absent.
     - The ``lo_absent`` rows of ``signoff/rx_mixer_ci.toml`` and
       ``signoff/rx_mixer.toml``: each drive net within 10 % of its rail,
       the two on opposite rails, and no crossing, at every corner and in
       every sample. ``tests/test_lo_absent.py`` fails a record with one
       crossing, one with both nets at mid-rail, and a missing one. On the
       extracted limiter (clean-clone CI run of commit d1d9949) every net
       lies within 1.47 % of its rail at tt and ff_cold and in 10 samples,
       and at ss_hot 86.5 % away with one crossing.
     - Met after extraction at tt, ff_cold and in the samples. The ss_hot
       corner stands open in ``signoff/pending``.
   * - 12
     - IF capacitors not common-centroid, mostly dummies
     - medium
     - Every ``IFP`` unit sat in the upper row and every ``IFN`` unit in the
       lower. 20 of 28 units were dummies, and the array took 3,814 of the
       mixer's 7,543 um2.
     - The interleaved mode of ``cmim_array``: two rows, ``IFP`` on the left
       of the lower row and the right of the upper, ``IFN`` the reverse,
       with no dummy. Each net has one corner unit in each row. The array
       hangs below the quad over the resistors, mirrored about the quad's
       axis with IFP and IFN swapped. Every primitive's parameter object
       lists the dummies it requires.
     - ``tests/test_cmim_array.py`` (both nets share the centroid, the
       corners and the neighbour count, and every lead is drawn alike),
       ``tests/test_ring_mixer.py`` (every shape of the load has its mirror
       image on the other IF net), ``tests/test_dummies.py``, and the IF
       pair balance row. ``ring_mixer`` is 2,438 um2.
     - Done. The layout rule check that reads the dummy lists follows with
       the guard ring.
   * - 13
     - Limiter tails out of saturation
     - medium
     - At tt the bottom devices of tail 1 had 0.665 V on the gate and
       0.121 V to 0.131 V on the drains, and the converter's tail node sat
       at 0.253 V. The signed-off mirror cells are measured at vdd/2.
     - Single devices of 10 um by 1 um per unit in place of the cascodes,
       which the model's saturation voltage (about 5 kT/q in weak inversion)
       does not leave room for at 1.08 V. The gain stages' inputs sit at
       0.75 vdd and the converters' at 0.65 vdd. An own row measures the
       tail mirror at the lowest tail node.
     - ``tests/test_lo_limiter_headroom.py`` at the seven corners: the
       least Vds - Vdsat is 51 mV (ss_hot, tails of 200 uA), and a tail of
       0.5 um units fails it. The ``tail_headroom`` row of
       ``signoff/primitives.toml`` reads 5.6 % to 12.7 % of ratio error at
       0.2 V on the extracted tail with 68 uA in.
     - Saturation met. The mirror row stands open in ``signoff/pending``
       with its figure.
   * - 14
     - Random-draw survivor
     - medium
     - Moving the ``IFP`` Metal5 riser of the IF load onto the span of the
       ``IFN`` trunk added 3.7 fF to ``IFP`` and 2.6 fF to ``IFN``, and
       passed DRC, LVS, the unit tests and every CI row.
     - The pair balance rows, with the same change to the new load kept as
       a planted case (``tests/faults/if_riser_on_ifn.patch``: the Metal5
       feed of the upper ``IFP`` bar runs on past its trunk over the ``IFN``
       trunk).
     - The ``[[fault]]`` entry against ``spec:if_pair_balance`` in the
       short and the full form. The moved feed adds about 1.0 fF to each
       net, nearly all of it between the two, which the row cancels by its
       definition. The imbalance moves from 0.07 fF to 0.20 fF.
     - Missed, and listed in ``signoff/pending``.
   * - 15
     - A limited-range correction loop has no static state without LO
     - high
     - With the LO running the correction's gain to the duty average is
       about 7.7, and without it the chain's small-signal gain, about
       6,750. A loop that settles in 50 ns with the LO oscillates without
       it, and one slow enough to be stable parks both nets at mid-rail.
     - The limiter has no loop (finding 11). Its chain rests at the
       inverters' thresholds without LO, where the cross-coupled pairs put
       the drive nets on opposite rails.
     - The ``lo_absent`` rows, as for finding 11. A mid-rail record gives
       about 50 % in ``tests/test_lo_absent.py``.
     - As for finding 11.
   * - 16
     - Both netlists double CI's simulation
     - high
     - 80 to 95 core-minutes of short-form simulation per netlist become 160
       to 190 with two netlists, at least 80 minutes on 2 cores before
       faults, installs and DRC.
     - CI simulates the rows on Magic's netlist and checks the project's
       netlist with the coupling, balance and net-by-net figures;
       ``make signoff-full`` runs every row on both.
     - The CI time with its run in the okelay README, section CI. The
       project's own netlist does not exist yet.
     - Open under ``okelay:own_extraction`` and ``okelay:both_extractions``.
       Magic's netlist alone already exceeds CI's hour for the conversion and
       isolation rows (finding 5).
   * - 17
     - A relative settling bound fails well-balanced runs
     - medium
     - The differential DC between ``RFP`` and ``RFN`` is about 0.19 times
       the IF leakage, so a 1 % relative bound falls below ngspice's vntol
       in the best-balanced runs, which would fail surest.
     - An absolute bound: at most 7.9 uV of drift over the window, after at
       least ten time constants of the RF coupling.
     - ``tests/test_isolation.py`` (drifts of 7.85 uV, which pass, and
       7.95 uV, which fail, rising and falling; a settling exponential;
       a window before ten time constants); the time constant against a
       hand figure in ``tests/test_ring_mixer_sizing.py``.
     - Built; the isolation row stays open as for finding 5.
   * - 18
     - Interleaved array against the dummy rule
     - medium
     - A 2 by 4 checkerboard of IF capacitors needs no dummy, but a rule
       check that demands dummy rows everywhere either fails a correct mixer
       or exempts the array, and then a removed dummy is never caught.
     - Every parameter object lists the dummies it requires
       (``required_dummies``), the interleaved array an empty list and the
       limiter the end dummies of its driver row and divider. The layout
       rule check reads that list.
     - ``tests/test_dummies.py`` (every listed dummy is an instance of the
       drawn cell and a dummy line of the netlist, for every primitive
       cell) and ``tests/test_lo_limiter_layout.py`` for the limiter's two
       rows.
       The layout rule check (``tests/test_layout_rules.py``) finds each
       listed dummy by its instance name in the GDS, and the own rows
       ``layout_missing_dummies`` hold the count at 0. The faults
       ``dummy_row_removed`` (switch quad) and ``cap_dummy_removed`` (the
       plain capacitor array, because the interleaved one lists none) must
       fail that row.
     - Closed.

Review of the block's first drawing
-----------------------------------

The first drawing of the block was reviewed after it was measured, and the
plan was changed for the limiter, the CI hour and the tone plan. The rows
below are those that the second limiter, its layout, the block redrawn on it
and the repairs answer.

.. list-table::
   :header-rows: 1
   :widths: 3 9 6 30 28 24 14

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - 20
     - The limiter works on the schematic only
     - high
     - After extraction the first limiter does not toggle at ss_hot and its
       samples at tt spread over tens of points of duty, because its layout
       adds 20 fF to 60 fF to every node and each 0.35 um stage then gains
       about 1 at 1 GHz.
     - A second limiter: three 0.13 um pairs coupled through cap_cmim,
       self-biased inverters only behind the gain, a wiring budget on every
       net, and a layout in signal order in one tap ring.
     - The sizing benches with the budget at seven corners and in 40 samples
       (LO limiter, section Sizing runs, commit 150d01e); the node budget row
       ``limiter_node_budget`` and the duty rows on the extracted block in
       both forms (LO limiter, sections Node wiring and After extraction).
     - Closed.
   * - 21
     - The block does not fit the area row
     - high
     - The first limiter took 20,369 um2 and the block 28,564 um2 against
       20,000 um2.
     - The second limiter in one ptap ring with sparse tap strips, 3,681 um2
       against its budget of 5,000 um2; the mixer placed on the drivers; the
       decoupling over free space inside the block's box.
     - The ``area`` row: 7,856.8 um2 (the clean-clone CI run of bc464c4).
     - Closed.
   * - 22
     - The extracted block is too slow for CI
     - high
     - The conversion deck took 408 s per 20 ns at 2 ps steps on one core,
       about 1,020 core-minutes for the short form.
     - Budgets of 150 MOS fingers and 1,000 resistors for the block, KLU
       adopted only after a comparison, a table of the short form's runs.
     - The side-by-side timing: 78.0 s on the new block against 398.6 s on
       a working copy of b367540, 5.1 times faster; 106 MOS fingers and
       1,170 resistors. KLU with ``pivrel=0.1`` matched the limiter
       bench within 0.002 point of duty but put the LO-absent rest state at
       tt on the other rails, so it is not adopted (Receiver block guide,
       section Simulation time). The README's CI table holds the seconds per
       nanosecond.
     - Open: the resistor budget and the factor of 8 are not met
       (``okelay:block_resistors``, ``okelay:block_speed``), and conversion
       and isolation still stand outside CI.
   * - 23
     - The block's IIP3 disagrees with its cells
     - medium
     - The first block gave +14.1 dBm at -20 dBm; its cells side by side gave
       +24.9 dBm in a second simulation.
     - The conversion bench on the extracted block against the extracted
       limiter and mixer side by side (``conversion_cells``), same plan,
       level and step, once per design change, with any difference over
       1 dB traced.
     - ``conversion`` and ``conversion_cells`` at tt on 206e8f1: -2.5896 dB
       and -2.5894 dB of gain, +17.78 dBm and +17.98 dBm of IIP3 from the
       lower level, +25.40 dBm and +25.14 dBm from the upper (Receiver block
       guide, section Block against its cells).
     - Closed for this drawing: within 0.26 dB, nothing to trace.
   * - 24
     - Layout changes that no functional check sees
     - low
     - A random fault draw at review (seed 20261223) found two layout changes
       that keep every connection and every measured figure. The Metal3 gate
       riser of every ``diff_pair`` unit drawn 200 nm higher, past its Metal4
       trunk, grows each pair from 10.64 um to 11.04 um and ``rx_mixer`` by
       55 um2 (28,564 to 28,620 um2, from the built bounding boxes). The
       ``vm`` and ``ip`` tracks of the first limiter's drivers swapped moved
       the duty cycle of ``LOP_D`` at tt by 0.11 point in the draw. With the
       first limiter gone, the planted case now swaps the ``ip`` and ``ap``
       tracks of the second limiter's phases row, which still passes DRC and
       LVS (kit decks on a patched copy of the limiter).
     - A committed geometry view of every cell, written by ``make build``
       into ``views/geometry/``: for each GDS layer of the flattened cell,
       kit devices included, its shape count, merged area, bounding box and a
       hash of its sorted shapes.
     - ``tests/test_views.py`` compares every rebuilt view with the committed
       one and applies ``tests/faults/gate_riser_moved.patch`` and
       ``tests/faults/driver_tracks_swapped.patch`` to copies, where the
       views of the pairs and of ``lo_limiter`` differ on Metal3 and the
       layers around it. ``make check`` fails when the build changed a
       committed view.
     - Both cases stay misses of every functional check and are caught only
       by the views, which catch every geometry change, intended or not.
   * - 25
     - A node budget at the study's edge
     - high
     - The study's design toggled at ss_cold only up to 20 fF a node, so a
       20 fF budget passes CI's three corners and fails the full form at
       ss_cold.
     - Each net's budget is set so that the duty cycle holds at every corner
       with twice the budget, ss_cold and tt_cold included: 10 fF on every
       signal net, 50 fF on the two bias nets.
     - ``fast_sizing_twice`` at seven corners: 49.74 % to 52.01 %, the
       highest at ss_cold (commit 150d01e). ``tests/test_lo_limiter_fast_sizing.py``
       fails when a net of the netlist has no budget, and the bench command
       refuses such a netlist (``tests/test_budget.py``).
     - Met on the schematic.
   * - 26
     - The limiter's weakest corners are not in CI
     - high
     - ss_cold (gain), tt_cold (rest state) and ff_hot (current) lie outside
       the short form, so a limiter that passes CI can miss at release.
     - The sizing module prints the supply current at every corner and at
       ff_hot with the budget against a target of 2.5 mA, and every change of
       the drawn limiter is followed by the limiter and LO-absent benches on
       the extracted block at all seven corners.
     - ``python -m okelay.blocks.lo_limiter_fast_sizing``; the seven-corner
       runs of 206e8f1 (LO limiter, section After extraction):
       duty cycle 48.96 % (ss_cold) to 50.03 % (ff_hot), supply 1.19 mA to 2.16 mA (ff_hot), and the drive nets with the LO absent at most 1.78 % from their rails (ff_hot) with no crossing.
     - Closed for the present drawing; repeated with every change of it.
   * - 27
     - The CI hour does not add up
     - high
     - With the first budgets the block comes to about 4.4 times faster, not
       8, and conversion, isolation, limiter and the half-width fault alone
       need about 125 core-minutes.
     - The resistor budget covers the whole block, KLU counts only once
       adopted, and the fault runs and the second extraction are in the CI
       table from the start.
     - The README's CI table, with seconds per nanosecond measured on the
       new block: the short form's runs, faults included, come to
       about 257 core-minutes against 120.
     - Open: conversion, isolation and the half-width fault wait for a
       faster block or a shorter plan, which the block's short form still
       has to settle.
   * - 28
     - A shorter tone plan changes what IIP3 measures
     - medium
     - Moving from 3.33 MHz to 15 MHz of tone spacing lowers the RF pins'
       impedance at the difference frequency to about a third.
     - The 200 ns plan is adopted only after a comparison with the 300 ns
       plan at tt and ss_hot at both levels, within 0.5 dB.
     - No bench uses the 200 ns plan: ``conversion`` keeps the 300 ns plan,
       so the comparison has not been run.
     - Open until a bench moves to the 200 ns plan.
   * - 29
     - A duty loop could hide the output-PMOS fault
     - medium
     - A trial loop brought a quarter-width output PMOS from 42.9 % to
       50.00 %, and its 12 ns filter settled inside the bench's window.
     - The second limiter has no loop. A latch holds its rest state, and a
       stack that conducts while both phases sit near mid-rail tilts the
       latch.
     - ``tests/faults/output_pmos.patch``, in layout and netlist alike, with
       its ``[[fault]]`` entry against ``spec:lo_duty_cycle`` in both forms:
       ``LOP_D`` at 40.36 % at tt, 35.17 % at ss_hot and 43.62 % at ff_cold
       in the clean-clone CI run of bc464c4.
     - Closed.

Parameters that the primitives refuse
-------------------------------------

Trying the library as a new user would found parameter sets that the
generators accepted and then drew wrong or failed on late. Every parameter
object now refuses them when it is made, before any GDS or netlist is
written, with a message that names the parameter and the rule. Each case is
tested with one value just past the limit and one just inside it, in
``tests/test_parameters.py``.

.. list-table::
   :header-rows: 1

   * - Case
     - Before
     - Now
     - Test
   * - cmim unit longer than it is wide (6.5 um by 9 um)
     - drawn, then DRC failed TM1.b, because the row gap used the plate's
       inset in x for both directions
     - the gaps follow the inset in each direction, and the unit draws clean
     - ``test_cmim_unit_not_square_keeps_tm1_b``
   * - MOS finger of no whole nm (8 um over 24 fingers)
     - refused by the layout, or with a grid message
     - refused with the finger width it would give
     - ``test_finger_of_no_whole_nm``, ``test_finger_of_whole_nm``
   * - width of 20001 nm
     - rounded down to whole units in netlist and layout
     - refused off the 5 nm grid, and every nm kept in the kit's parameters
     - ``test_width_off_grid_refused``, ``test_width_exact_in_netlist``,
       ``test_kit_string_keeps_every_nm``
   * - negative width
     - reported as an unreadable kit length
     - refused as not positive
     - ``test_width_not_positive``
   * - ``fingers=0``
     - ZeroDivisionError
     - refused as not positive
     - ``test_fingers_zero``
   * - a string or a float where a count goes
     - TypeError without the parameter's name, or a late kit failure
     - TypeError naming the parameter
     - ``test_wrong_type``
   * - rppd width off the grid
     - failed in the layout
     - refused off the 5 nm grid
     - ``test_resistor_width_off_grid``

   * - guard ring of 1 um ntap strips whose side strips put contacts under
       Cnt.b at the corners (side strips of 8.82 um)
     - not drawn before
     - ``GuardRingParams`` refuses it, and its default strips of 1.1 um draw
       clean at every length
     - ``test_corner_refusal_agrees_with_deck`` (the kit's deck agrees at a
       refused and an accepted length), ``test_refused``,
       ``test_accepted_at_the_limit`` (``tests/test_guard_ring.py``)
   * - a length with no upper bound (a pair side of 10 m)
     - ran for more than 9.5 minutes at creation with no message
     - refused at once past the kit's largest device (10 um gate, 10 um
       finger, 100 fingers, 1 mm rppd and cmim) or past 20,000 um2 of
       devices in one primitive
     - ``test_pair_width_of_ten_metres``, ``test_length_bound``
   * - mirror ratio of 1000, input current of 50 (taken as 50 A)
     - accepted, and the layout still ran after 25 s
     - ratio at most 32, input current from 1 uA to 3 mA in A, output at
       most 3 mA
     - ``test_mirror_ratio_of_a_thousand``, ``test_mirror_ratio_bound``,
       ``test_input_current_of_fifty``, ``test_input_current_range``,
       ``test_mirror_output_current``
   * - guard ring with a ptap ring of 0.3 um
     - accepted, then 12 M1.a and 4 M1.b errors in the kit's deck
     - refused under 0.34 um; the deck is clean at 0.34 um and fails below
     - ``test_guard_ring_ptap_of_300``, ``test_guard_ring_ptap_bound_agrees_with_deck``
   * - guard ring of 1 um by 1 um
     - refused only by the layout
     - refused when made, with the least width (1.23 um, Act.b) and height
       (3.11 um, Gat.d) that hold the probe
     - ``test_guard_ring_of_one_micron``, ``test_guard_ring_probe_room_agrees_with_deck``
   * - pmos pair of 12 um a side, 0.35 um long
     - accepted, then 28 Cnt.b errors at the ntap ring's corners
     - drawn clean: the ring grows by a few grid steps where the ntap1
       PCell's centred contacts would clash; every existing cell draws as
       before
     - ``test_pmos_pair_of_12um_drawn_clean``, ``test_pmos_pair_ring_grows_at_known_clashes``
   * - gate length of 0.1 um, rppd width of 0.1 um
     - a ``PCellError`` naming the PCell's ``l`` or ``w``
     - a ``LayoutError`` (and still a ``PCellError``) naming ``length`` or
       ``width`` and Gat.a1 or Rppd.a
     - ``test_pair_length_of_100``, ``test_resistor_width_of_100``,
       ``test_kit_minimum_names_the_parameter``
