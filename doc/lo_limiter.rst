LO limiter
==========

The limiter squares the 1 GHz LO sine of 100 mV peak differential into two
complementary rail-to-rail drives for the switch gates. Three resistively
loaded NMOS pairs amplify the sine, and each hands it on to the next through
a series capacitor, so that no stage passes its DC offset on. Two
mirror-loaded pairs with swapped inputs take the third stage's output, also
through capacitors. Each of them is coupled into a CMOS inverter whose input
is held at the inverter's own switching threshold by a replica inverter, a
pair of weak cross-coupled inverters holds the two phases complementary, and
two buffer inverters drive each phase into the gates. A second cross-coupled
pair sits on the outputs ``LOP_D`` and ``LON_D``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``LOP``, ``LON``
     - input
     - LO sine, AC-coupled outside the block; the limiter sets the common mode (0.9 V at tt)
   * - ``LOP_D``, ``LON_D``
     - output
     - gate drive of the switch quad, 0 V to vdd
   * - ``VDD``, ``VSS``
     - supply
     - every bias is taken from these pins

Design
------

``python -m okelay.blocks.lo_limiter_sizing`` prints the hand calculation.

Each gain stage takes 200 uA into a 4 kohm rppd load. The first stage uses
32 um by 0.35 um per side (11.2 um2), the others 8 um by 0.35 um. The
coupling capacitors are cap_cmim units of 10 um (152 fF), and each following
input is biased through 11.4 kohm of rppd (0.5 um by 22 um), which puts the
high-pass corner at 92 MHz, a decade below the LO. The LO inputs are biased
through the same resistors. A divider of rppd from the supply sets the common
mode of the gain stages at 0.75 vdd and that of the converters at 0.65 vdd.
The converters' pairs need the lower one, because their mirror loads hold
their drains near vdd minus a PMOS gate voltage.

Coupling removes the offset of every stage ahead of the converters from the
duty cycle. A linear stage passes the sine's zero crossings unchanged, and
the capacitor blocks the DC that its offset adds. Only the converters' own
offsets remain, against a signal of about 250 mV peak differential at their
inputs. The converters use 16 um by 0.35 um for the NMOS pairs and the PMOS
mirror loads alike, which gives 2.7 mV of offset sigma and at most 0.34 % of
duty sigma. Every device ahead of the CMOS inverters is at 0.35 um or longer.

The converters' outputs are coupled through cap_cmim units of 7.5 um into the
first inverters (2 um and 6 um), whose inputs rest at the output of a replica
inverter (0.6 um and 1.8 um, drawn as two halves) with its input tied to its
output. With the LO absent, every
inverter of the chain therefore rests at its switching threshold, where the
two cross-coupled pairs decide, and the drive nets settle on opposite rails.
The cross-coupled pair behind the first inverters is 0.3 um by 0.9 um, weak
enough that the first inverters flip it on the schematic at ss_hot, where the
converters swing least. After extraction they no longer do at ss_hot (see
below).

Every tail is a mirror of one sg13_lv_nmos of 10 um by 1 um per unit, 68 uA
in and 200 uA out. The five tails share one reference, two rppd units of
0.5 um by 9 um in parallel from the supply. The tails of the first design were
low-voltage cascodes, whose bottom devices sat in triode at tt (0.12 V on the
drains with 0.67 V on the gates). The kit's model does not let a device saturate with less than about 5 kT/q
across it even in weak inversion (0.11 V at -40 C, 0.18 V at 125 C), so a
cascode under a pair needs 0.36 V to 0.46 V with the 50 mV margin, which a
1.08 V supply does not leave under a pair whose gates sit near 0.8 V. A
single long device needs half of that.

Each pair side and each mirror branch is split into unit devices in the
netlist as in the primitives' layouts. The stages and the converters are cells
of the ``diff_pair`` primitive with two fingers a unit, and the tail is a cell
of the ``cascode_mirror`` primitive in its one-row mode without cascodes.

The test of the sizing module runs a 40-sample schematic Monte Carlo of the
input pair alone (``tests/test_lo_limiter_sizing.py``, commit 28d4b53): the
offset sigma is 1.36 mV against 1.65 mV in the hand calculation, with a
worst sample of 4.47 mV. The sigma of 40 samples carries a statistical error
of about 11 %, so the two agree within twice that, and the test allows 35 %.

Layout
------

``okelay.blocks.lo_limiter.layout`` places the limiter's cells in six rows and
routes every net in the channels between them. Each pin is taken up on a via
stack to a Metal5 riser, and each riser to a Metal4 track of its net in the
channel above or below its row. A net whose pins no single channel serves, the
supplies and the bias nets, runs on a Metal5 spine to the right of the rows.
The router refuses a riser or a track that would touch another net, and names
that net.

.. list-table:: Rows, bottom first
   :header-rows: 1

   * - Row
     - Cells
   * - 1
     - tails of the converters, bias divider
   * - 2
     - tails of the three gain stages
   * - 3
     - each gain pair (``diff_pair``) beside its two load resistors (``rppd_array``)
   * - 4
     - each coupling capacitor pair (``cap_cmim``) beside the two bias resistors of the next input
   * - 5
     - converter pairs between their PMOS mirror loads (``diff_pair``)
   * - 6
     - CMOS drivers, the inverters' coupling capacitors and bias resistors, tail reference

Every matched pair of transistors is a common-centroid ``diff_pair`` with a
dummy unit at each end, and every tail a one-row ``cascode_mirror`` with
dummies. Each pair of resistors is one ``rppd_array`` of two units with a dummy
at each end. The two capacitors of each coupling are mirror images side by side
without dummies. Their mismatch only scales the signal, because neither
resistors nor capacitors carry an offset past the next coupling capacitor. The
bias divider is one array of 20 equal rppd units of 0.5 um by 3.75 um in
series, tapped after 5 and 7 units, so that its ratio comes from the unit
count.

The CMOS drivers are one cell drawn as a left half and its mirror image about
the cell's axis, with every P net exchanged for its N net. The two first
inverters and the two halves of their replica are therefore mirror images, not
common-centroid pairs, so a gradient across the 35 um row shifts one phase's
threshold against the other's. The cross-coupled
pairs join the two halves through a crossing at the axis, where one net climbs
to Metal4 and the other stays on Metal3, so that both nets have the same
length of wire. The bench ``drive_load`` reads the extracted netlist and
prints the wiring capacitance of both drive nets. An own row holds their
difference to 1 fF. The parameter object lists the dummies of the limiter's
own cells (``LimiterParams.required_dummies``): one NMOS and one PMOS at each
end of the driver row and one unit at each end of the divider.

.. list-table:: The layout at the commit of this text, ``python -m okelay.build`` and ``signoff extract``
   :header-rows: 1

   * - Figure
     - Value
   * - bounding box
     - 132.9 um by 153.3 um, 20,369 um2
   * - extracted devices
     - 282 MOS (one per finger), 58 rppd, 8 cap_cmim
   * - extracted parasitics
     - 4,338 resistors and 1,465 capacitors
   * - wiring capacitance of ``LOP_D`` and ``LON_D``
     - 14.17 fF and 14.28 fF, 0.11 fF apart

The limiter alone takes more than the 20,000 um2 that the specification allows
the block, against the 2,000 um2 of the first estimate. Most of it is channel
and empty row space around cells of unequal height, the tall rppd arrays of
the coupling resistors, and the ptap ring of every primitive cell. The block's
``area`` row cannot be met with this floorplan. The extracted netlist drives the
simulation time of the short form. One run of the limiter bench took about
8 minutes on one core with the 5 ps step limit and the record to 30.5 ns of
the bench's first version, and takes about 3.5 minutes with the 10 ps limit
and the record to 26 ns of this one, against about 40 seconds with the
schematic limiter.

Duty cycle after extraction
---------------------------

The bench ``limiter_core`` drives the gates of the extracted ``ring_mixer``
from the extracted limiter. The duty cycle is the high time at vdd/2 of each
drive net, averaged over six LO periods from 20 ns, and the supply current is
averaged over the same window. Own rows in ``signoff/rx_mixer_ci.toml`` held
both phases within 47 % to 53 % at tt, ss_hot and ff_cold and in 10 samples,
and the supply current under 3 mA, until the block was drawn. The locked rows
``lo_duty_cycle``, ``lo_duty_cycle_mismatch`` and ``lo_drive_current`` now
hold the same limits at the same corners and samples on the whole extracted
block, through its bench ``limiter`` (Receiver block, section Benches), so the
own rows and their 13 runs were dropped from CI. ``limiter_core`` stays in
``signoff/rx_mixer.toml`` for ``make stage-mc`` and for probing. The table
below is its last run in CI.

.. list-table:: Extracted limiter and extracted ``ring_mixer``, the clean-clone CI run of commit d1d9949 (``signoff run signoff/rx_mixer_ci.toml``), 2026-12-23
   :header-rows: 1

   * - Run
     - Duty, LOP_D
     - Duty, LON_D
     - Supply current
   * - tt
     - 49.54 %
     - 49.82 %
     - 1.98 mA
   * - ss_hot
     - no toggling (``LOP_D`` never crosses vdd/2)
     -
     -
   * - ff_cold
     - 50.64 %
     - 50.15 %
     - 2.51 mA
   * - 10 samples at tt
     - 41.73 % to 49.76 %
     - 47.39 % to 59.36 %
     - 1.97 mA to 2.00 mA

Five of the ten samples lie outside 47 % to 53 % in at least one phase. The
bench's 10 ps step limit gave the duty cycle at tt within 0.03 % of a 5 ps
limit and of ``reltol`` 1e-5 with a 2 ps limit (49.538 %, 49.563 % and
49.560 % for ``LOP_D``), in runs of that netlist on a working copy. One run
takes about 3.5 minutes on one core.

The limiter misses the duty rows after extraction, and they stand in
``signoff/pending``. At ss_hot the chain no longer toggles, and in the samples
at tt the duty cycle spreads over about ten times the schematic's range. Both
come from the gain at 1 GHz. The wiring adds 20 fF to 60 fF to every node of
the chain. Each gain stage then gains about 1.2 at tt and about 1 at ss_hot,
against 1.6 on the schematic, and the first inverters see about 0.2 V peak to
peak in place of 0.64 V. A threshold mismatch of a few millivolts between the
first inverters and their replica then moves the duty cycle by several percent.
The first extraction showed where the capacitance sits. About a third of it is
inside the ``diff_pair`` cells, between each drain trunk and the gate trunk
beside it (4 fF for the 8 um pair) and under the Metal4 source plate (3.8 fF).
The rest is in the channels and risers between the cells.

.. list-table:: Attempts at the duty cycle after extraction, ``limiter_core`` through ``okelay.measure.duty``
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_hot
     - ff_cold
   * - 1
     - first floorplan (19,007 um2): one array for all loads and one for all couplings, long tracks (s1n 50 fF, g4p 61 fF); tails of 150 uA, couplings of 20.8 kohm
     - does not toggle
     - does not toggle
     - toggles
   * - 2
     - each stage's loads beside its pair and its coupling right above it, 200 uA tails from one reference, 10.4 kohm couplings, 7.5 um inverter capacitors
     - does not toggle (0.46 V at the first inverters' outputs)
     - does not toggle
     - toggles
   * - 3
     - first inverters at 2 um by 6 um, converter pairs between their mirror loads
     - 49.73 % and 49.59 %, samples 43.8 % to 59.4 %
     - does not toggle
     - 50.67 % and 50.15 %

Attempts 1 and 2 were probed on working copies with a deck that records every
node of the chain, attempt 3 is the design of this text with 10.4 kohm
couplings, in a ``signoff run signoff/rx_mixer_ci.toml`` of the working copy on
2026-12-23, read again with ``okelay.measure.duty``. A lumped model of attempt
2 (the schematic with each net's extracted capacitance to ground) reproduced
the extracted swings within 10 %, and in it the limiter toggles at ss_hot only
with less than a third of that capacitance, even with the tails at 250 uA. A
fourth gain stage on the same capacitance adds nothing, because each stage
then gains about 1. The next design therefore needs gain stages with less
capacitance per unit of transconductance (pairs without the full source plate,
shorter couplings) rather than more of the same stages.

Duty cycle on the schematic
---------------------------

The same bench with ``--schematic`` runs the schematic limiter and the
schematic ring mixer. It shows what the circuit does without wiring.

.. list-table:: ``signoff sim signoff/rx_mixer.toml limiter_core --schematic`` at commit d1d9949, 2026-12-23
   :header-rows: 1

   * - Corner
     - Duty, LOP_D
     - Duty, LON_D
     - Supply current
   * - tt
     - 50.21 %
     - 50.22 %
     - 1.90 mA
   * - tt_cold
     - 50.25 %
     - 50.25 %
     - 1.85 mA
   * - tt_hot
     - 50.50 %
     - 50.51 %
     - 2.00 mA
   * - ss_cold
     - 50.64 %
     - 50.64 %
     - 1.35 mA
   * - ss_hot
     - 50.44 %
     - 50.46 %
     - 1.49 mA
   * - ff_cold
     - 49.91 %
     - 49.92 %
     - 2.48 mA
   * - ff_hot
     - 50.47 %
     - 50.48 %
     - 2.71 mA

Over 40 samples of mismatch at tt, both phases lie between 49.34 % and
51.33 % with a sigma of 0.38 %, and the supply current between 1.88 mA and
1.91 mA, in the same run. The first design spanned 46.64 % to 52.52 % with a
sigma of 1.2 % in the same bench at commit b6fdaed, one sample below 47 %.

``make stage-mc`` runs the schematic in 40 samples with mismatch drawn in one
group of stages only, through netlists in which every other device has
``mm_ok=0``. At commit 58ccb6b, the design before the layout, the gain stages
contributed 0.01 % of sigma and the first inverters with their replica and
cross-coupled pair 0.55 %, the most of any group. In the first design the gain
stages alone gave 1.19 %, twice what the input pair's offset explains, because
the DC gain of the chain (about 100) amplified each stage's offset more than
the gain at 1 GHz (about 30) amplified the sine. The coupling capacitors take
that term out.

LO absent
---------

With the LO absent the limiter must hold one static state. The bench
``lo_absent`` holds both LO sources at 0 V from the operating point, runs
40 ns and judges the window from 20 ns to 40 ns: each drive net must stay
within 10 % of its rail, the two on opposite rails, with no crossing of
vdd/2. A limiter that oscillates, or a loop that parks both nets at mid-rail,
fails. Own rows in ``signoff/rx_mixer_ci.toml`` and ``signoff/rx_mixer.toml``
hold it at every corner and in every sample.

After extraction (the clean-clone CI run of commit d1d9949), the drive nets
lie within 0.89 % of their rails at tt and 1.47 % at ff_cold, and within 0.92 %
in all 10 samples at tt, with no crossing. At ss_hot they are still 86.5 % of
vdd away from their rails in the window and cross once: the chain with its
wiring resolves its rest state too slowly there, as it fails to toggle with the
LO. The rest state is marginal at tt as well. The clean-clone run of commit
0a66675, with the same design, gave the same figures at the three corners
(86.1 % at ss_hot) but put sample 10 98.2 % from its rails with two crossings,
because Magic's extraction of one GDS differs from run to run and the samples
then start from slightly different netlists. All four rows stand in
``signoff/pending``.

On the schematic of the previous design (``signoff sim signoff/rx_mixer.toml
lo_absent``, seven corners and 40 samples, netlist of commit 58ccb6b), the
state was not the same everywhere: ``LOP_D`` rested high at five corners and
``LON_D`` at ss_cold and ff_hot, and the samples divided between the two.
Without mismatch the chain rests at its switching thresholds at the operating
point, and the solver's residue tips it within a few nanoseconds. The rows do
not tell this apart from a state that an asymmetry of the circuit sets, and in
silicon noise takes the residue's place.

Tails
-----

``tests/test_lo_limiter_headroom.py`` solves the operating point at the seven
corners of the full form and requires Vds - Vdsat of at least 50 mV, with the
model's own Vdsat, for every device of every tail.

.. list-table:: Least Vds - Vdsat over the 40 tail devices, ``tests/test_lo_limiter_headroom.py`` at commit d1d9949
   :header-rows: 1

   * - Corner
     - Margin
     - Device
   * - tt
     - 149 mV
     - converter tail, output unit
   * - tt_cold
     - 158 mV
     - converter tail, output unit
   * - tt_hot
     - 124 mV
     - first stage tail, input unit
   * - ss_cold
     - 70 mV
     - converter tail, output unit
   * - ss_hot
     - 51 mV
     - converter tail, output unit
   * - ff_cold
     - 223 mV
     - first stage tail, input unit
   * - ff_hot
     - 95 mV
     - first stage tail, input unit

The mirror's own row (``tail_headroom`` in ``signoff/primitives.toml``) holds
the extracted tail's output at 0.2 V with 68 uA in. In the clean-clone CI run of commit d1d9949 its ratio is 5.6 % (ff_hot) to 12.7 % (ss_cold) off, against a limit of 1 %. The output
devices then sit 70 to 80 mV above saturation while the input devices sit at
their gate voltage. The row stands open in ``signoff/pending``.

Faults and the first design
---------------------------

The mis-sized output PMOS of ``tests/faults/output_pmos.patch`` (the buffer
that drives ``LOP_D`` at a quarter of its PMOS width), run in a patched copy
of commit 58ccb6b with ``signoff/rx_mixer_ci.toml``, moved the duty cycle of
``LOP_D`` of the schematic limiter to 42.9 % at tt, 38.7 % at ss_hot and
45.3 % at ff_cold. No correction hides it. The patch was written against the
netlist-only limiter and no longer applies to the mirrored drivers, and it is
listed in ``signoff/pending`` until it is drawn again with its ``[[fault]]``
entry.

The first design also tried a duty-cycle correction loop on a working copy
(each phase averaged through 20 kohm and 0.6 pF, steering stage 1 with a 4 um
pair on 150 uA). It brought both phases to 50.00 % with the LO, but without
the LO it oscillated near 310 MHz, because it wrapped DC negative feedback
around two latches, and its loop gain rose by the chain's small-signal gain.
The coupled chain needs no loop.
