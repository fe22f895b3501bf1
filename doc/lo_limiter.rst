LO limiter
==========

The limiter squares the 1 GHz LO sine of 100 mV peak differential into two
complementary rail-to-rail drives for the switch gates of the ring mixer. This
guide describes the second design, which the block ``rx_mixer`` holds as its
cell ``lo_limiter``. It is sized so that it still works with the wiring that a
compact layout adds to every node, and it is drawn in signal order inside one
tap ring. The first design, whose generator is removed, is described with its
figures in section First design at the end.

Three resistively loaded NMOS pairs of 0.13 um amplify the sine. Each hands it
on to the next through a cap_cmim coupling, so that no stage passes its DC
offset on, and the last couples into a self-biased CMOS inverter in each
phase. A decision, a pre-driver and a driver inverter follow in each phase. A
latch between the two decision nodes holds the phases apart. With the LO
absent, it holds them on opposite rails once a transient has left its
balanced point. A small series stack, which conducts while both phases sit
near mid-rail, tilts the latch toward a low ``dp``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``LOP``, ``LON``
     - input
     - LO sine, AC-coupled outside the block; the limiter sets the common mode (1.04 V at tt)
   * - ``LOP_D``, ``LON_D``
     - output
     - gate drive of the switch quad, 0 V to vdd, ``LOP_D`` high while ``LOP`` is high
   * - ``VDD``, ``VSS``
     - supply
     - every bias is taken from these pins

Design
------

``okelay.blocks.lo_limiter_fast`` writes the netlist from
``FastLimiterParams``, whose sizes are in nm, and
``okelay.blocks.lo_limiter_fast_layout`` draws it (section Layout). Every
device is a kit device. The same netlist stands in ``signoff/rx_mixer.toml``
as the schematic-only cell ``lo_limiter_fast`` for the sizing benches.

.. list-table:: Devices of ``FastLimiterParams()``
   :header-rows: 1

   * - Part
     - Devices
   * - gain pairs, three
     - sg13_lv_nmos, two units of 4 um by 0.13 um a side in the order ABBA, a dummy at each end
   * - loads
     - rppd 1 um by 12 um (3.1 kohm) from each output to VDD
   * - tails
     - three sg13_lv_nmos units of 20 um by 1 um a stage, mirrored from one diode of 10 um by 1 um
       fed through rppd 0.5 um by 40 um (two segments of 20 um) from VDD; a dummy unit at each end of the row
   * - common mode
     - rppd divider 0.5 um by 8 um over 0.5 um by 52 um (four segments of 13 um), 0.87 vdd at ``vcm``
   * - couplings between pairs
     - cap_cmim 8 um (97 fF) in series, rppd 0.5 um by 20 um (10.4 kohm) from ``vcm`` to the next input;
       the LO inputs are biased through the same resistors
   * - coupling into the inverters
     - cap_cmim 11 um (183 fF)
   * - self-biased inverters
     - 3 um and 6 um (0.13 um), rppd 0.5 um by 40 um (20.8 kohm, two segments of 20 um) from output to input
   * - decision inverters
     - 2 um and 4 um
   * - latch
     - two inverters of 1.5 um and 3 um, cross-coupled between the decision nodes ``dp`` and ``dn``
   * - rest stack
     - two sg13_lv_nmos of 0.5 um in series from ``dp`` to VSS, gates on the two self-biased outputs ``ap`` and ``an``
   * - pre-drivers
     - 4 um and 8 um
   * - drivers
     - 8 um (2 fingers) and 13 um (4 fingers)
   * - driver row dummies
     - 1 um NMOS and 3 um PMOS at each end

The limiter holds 70 MOS fingers, dummies included, against a budget of 80.
A resistor longer than 20 um is written as equal segments in series
(``Rppd.segments``), so that every body fits the rows of the layout. The
joins between segments are nets of their own (``rref_1``, ``rv2_1`` to
``rv2_3``, ``rfp_1`` and ``rfn_1``). With the segments, ``fast_sizing`` gave
49.84 % and 50.18 % at tt, 50.06 % and 50.50 % at ss_cold and 2.37 mA at
ff_hot on commit df693c1, against 49.83 %, 50.55 % and 2.39 mA with the
straight bodies of commit 150d01e.

The gain pairs use the shortest gate, because each stage is AC-coupled to the
next and no offset of a pair reaches the duty cycle. Gain per femtofarad is
therefore what counts. Only the tails and their reference are long (1 um),
for current accuracy and to keep them in saturation. The first stage sees
the input sine and stays linear, and the third limits. The coupling into the
inverters delivers 0.48 V peak to peak to each self-biased inverter at
ss_cold and 0.20 V at ff_hot, where the inverters have gain to spare.
Self-biased inverters are not gain stages here. At 1.08 V and the ss corners
they rest at mid-rail with both devices near threshold, so they are driven
only with a swing that switches them. In the design study on a working copy
the same chain with two pairs stopped toggling at ss_cold between 10 fF and
20 fF on every net, and the third pair moves that limit past 20 fF.

The input common mode is 0.87 vdd. It keeps every tail at least 100 mV above
saturation at ss_hot, where the model's Vdsat is largest, and the pairs'
drains sit low enough that the pairs at ff_hot work partly in triode there.
The tails come from a resistor reference, so their current rises with vdd:
220 uA a stage at ss_cold, 302 uA at tt and 407 uA at ff_cold. A
threshold-referenced source was tried on a working copy to turn that round,
and it did not start at 1.08 V, because it stacks a PMOS diode on two NMOS
gate voltages.

The swings and tail currents in this section come from a transient of the
``fast_sizing`` circuit that also records the inner nets, on the netlist of
commit 150d01e with the budget added.

A rest state that the circuit sets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the LO absent, every stage of an AC-coupled chain rests at its own bias
point. The self-biased inverters rest at their threshold, both decision
inverters at theirs, and the latch between them has a balanced state. An
operating point of the block taken with the LO absent lands in that state at
most corners and samples. Both drives then sit high, so all four switches of
the quad conduct, and the pre-drivers sit between the rails. Note this before
you use such an operating point, for example as the static switch state of a
``.noise`` run or for a static supply current.

The balanced state is unstable. A transient started from it leaves it before
the ``lo_absent`` window opens at 20 ns, and the drives then rest on opposite
rails. The rest stack tilts the latch but does not remove that state. While
both self-biased outputs sit near mid-rail, its two devices conduct and pull
``dp`` toward VSS, but they are small against the decision and latch
inverters, so they move the balanced point only a little. While the LO runs,
``ap`` and ``an`` are complementary and the stack conducts only while both
pass mid-rail at a crossing.

That brief current is a tilt that acts while the LO runs. The sizing module
estimates it at 0.16 % of duty per phase, from the stack's current against
the decision inverter's drive over the time both gates stay above threshold.
Runs of ``fast_sizing`` at tt, ss_cold, ss_hot, ff_cold and ff_hot measure
0.10 % to 0.26 % a phase, the most at ff_hot. With the gate of the stack's
upper device tied to VSS (an edit of ``build/spice/lo_limiter_fast.spice`` in
a copy of commit 150d01e) they give 49.98 % and 50.03 % at tt, against 49.83 %
and 50.16 % with the stack. The latch decides which phase rests high. At the
seven corners ``LOP_D`` rests low at five and high at tt_cold and ss_cold, and
the samples divide between the two, but the two drive nets always rest on
opposite rails.

Several rest-state circuits were tried in the design study on a working copy
before this one. A weaker latch of 0.3 um and 0.6 um beside two stacks
settled at its balanced point in 20 of 40 samples, and a latch alone of 1 um
and 2 um did so at ss_cold. Two stacks without a latch, large enough to hold
every sample, cost up to 2.2 % of duty at ff_hot. A detector of the LO
(NAND and NOR gates of ``ap`` and ``an`` enabling a small current into the
inverters' inputs) did not tell a slow crossing from a missing LO at ff_hot,
and a static tilt of the pre-drivers behind an AC-coupled decision cost 1.8 %
to 3.6 % of duty.

Hand calculation
~~~~~~~~~~~~~~~~

``python -m okelay.blocks.lo_limiter_fast_sizing`` prints the hand
calculation: the tail current from the reference, each pair's
transconductance, output resistance and node capacitance with the wiring
budget, the gain of each stage at 1 GHz with the budget and with twice the
budget, the corners of the couplings, the tilt of the rest stack, the finger
count, the supply current at every corner's supply, and the budget of every
net.

.. list-table:: Hand figures against simulation at tt
   :header-rows: 1

   * - Figure
     - Hand
     - Simulation
   * - stage 1 differential gain at 1 GHz, every net at its budget
     - 2.64
     - 2.64 (``tests/test_lo_limiter_fast_sizing.py``, AC at 1 GHz)
   * - gm of one pair side
     - 1.94 mS (square law fitted to IDSN013)
     - 1.59 mS (operating point of the two units of one side)
   * - tail current of one stage
     - 239 uA
     - 302 uA (operating point of the three tail units)
   * - supply current, tt
     - 1.30 mA
     - 1.62 mA (``fast_sizing``)
   * - supply current, ff_hot, with the budget
     - 1.99 mA
     - 2.39 mA (``fast_sizing``)

The gain agrees by a cancellation. The square law overestimates gm by 22 %,
and the output resistance taken from an intrinsic gain of 5 and the
capacitance estimates (1 fF per um of drain, 0.5 fF per um of gate) are
rough. The test allows 30 % and would catch a factor of 2. The hand supply
current is 20 % low, mostly because the reference diode's gate voltage and
the mirror's drain voltage are estimates, so the design target of 2.5 mA at
ff_hot is judged on the sizing bench, which gives 2.39 mA.

Wiring budget
-------------

Every net of the limiter that is not a port has a wiring budget, which
``okelay.blocks.lo_limiter_fast_sizing.budgets`` gives and the hand
calculation prints. Every signal net of the chain gets 10 fF, the two bias
nets ``ref`` and ``vcm`` 50 fF, and the node inside the rest stack 5 fF. The
budget is set so that the duty cycle still holds at every corner of the full
form with twice the budget on every net. At ss_cold, the corner with the
least gain, the limiter toggles with 20 fF on every signal net and stops near
25 fF in the design study on a working copy, so twice a 10 fF budget keeps
only that margin. The layout must therefore keep every signal net within
10 fF of extracted wiring, and the node budget row prints each net's figure
against its budget (section Node wiring). A join between two segments of a
resistor gets 50 fF, as the bias nets do.

The capacitors live only in the sizing benches. The command
``okelay.measure.budget`` reads the schematic netlist that signoff gives,
adds a capacitor from every inner net to VSS at its budget (or a multiple of
it), and runs the bench's deck on it on one thread. It refuses a netlist in
which a net has no budget or a budget names a net that the netlist lacks, so
a new net cannot slip past the budget.

Sizing runs
-----------

The four sizing benches are in ``signoff/rx_mixer.toml``: ``fast_sizing``
(budget), ``fast_sizing_twice`` (twice the budget), ``fast_absent`` (budget,
LO at 0 V) and ``fast_tails`` (budget, operating point). Each drives the
gates of the schematic ``ring_mixer``, as the limiter bench of the block does,
with the stimulus, window and step limit of that bench. Run one with, for
example::

    signoff sim signoff/rx_mixer.toml fast_sizing --schematic
    signoff sim signoff/rx_mixer.toml fast_sizing --schematic --samples 40

The tables are from those commands at commit 150d01e, 2026-12-23, seven
corners each, and 40 samples at tt.

.. list-table:: Duty cycle and supply current, ``fast_sizing`` and ``fast_sizing_twice``
   :header-rows: 1

   * - Corner
     - LOP_D, budget
     - LON_D, budget
     - Current, budget
     - LOP_D, twice
     - LON_D, twice
     - Current, twice
   * - tt
     - 49.83 %
     - 50.16 %
     - 1.62 mA
     - 49.75 %
     - 50.33 %
     - 1.70 mA
   * - tt_cold
     - 49.84 %
     - 50.13 %
     - 1.61 mA
     - 49.82 %
     - 50.30 %
     - 1.69 mA
   * - tt_hot
     - 49.87 %
     - 50.31 %
     - 1.69 mA
     - 49.76 %
     - 50.53 %
     - 1.79 mA
   * - ss_cold
     - 49.95 %
     - 50.32 %
     - 1.23 mA
     - 50.52 %
     - 52.01 %
     - 1.29 mA
   * - ss_hot
     - 50.04 %
     - 50.55 %
     - 1.26 mA
     - 49.88 %
     - 51.30 %
     - 1.33 mA
   * - ff_cold
     - 49.78 %
     - 50.03 %
     - 2.14 mA
     - 49.74 %
     - 50.15 %
     - 2.25 mA
   * - ff_hot
     - 49.90 %
     - 50.39 %
     - 2.39 mA
     - 49.79 %
     - 50.61 %
     - 2.52 mA
   * - 40 samples at tt
     - 48.85 % to 50.44 %
     - 49.45 % to 50.83 %
     - 1.59 mA to 1.64 mA
     -
     -
     -

The design targets are met. With the budget, both phases lie within 48.5 %
to 51.5 % at every corner and in every sample (sigma 0.34 % for ``LOP_D`` and
0.36 % for ``LON_D``). With twice the budget they lie within 47 % to 53 % at
every corner, ss_cold and tt_cold included. The supply current at ff_hot is
2.39 mA against the design target of 2.5 mA. ``LON_D`` sits 0.25 to 0.51 point
above ``LOP_D`` with the budget, from the rest stack and the latch, and 1.5
points at ss_cold with twice the budget.

.. list-table:: LO absent (``fast_absent``) and tails (``fast_tails``)
   :header-rows: 1

   * - Corner
     - Largest distance from the rails
     - Crossings
     - Least Vds - Vdsat of the nine tail devices
   * - tt
     - 0.0001 %
     - 0
     - 216 mV
   * - tt_cold
     - 0.00001 %
     - 0
     - 220 mV
   * - tt_hot
     - 0.0003 %
     - 0
     - 201 mV
   * - ss_cold
     - 0.00006 %
     - 0
     - 122 mV
   * - ss_hot
     - 0.00009 %
     - 0
     - 105 mV
   * - ff_cold
     - 0.0003 %
     - 0
     - 322 mV
   * - ff_hot
     - 0.0013 %
     - 0
     - 294 mV
   * - 40 samples at tt
     - 0.0002 % at most
     - 0
     -

The specification's samples are drawn at tt only. To see whether the rest
state holds away from it, the same run drew 10 samples at each of the other
six corners (``--corner ss_cold --samples 10`` and so on). Every one of those
60 samples rested on opposite rails within 0.002 % with no crossing.

Stages in Monte Carlo
~~~~~~~~~~~~~~~~~~~~~

``make stage-mc`` runs ``fast_sizing`` in 40 samples at tt once for each
group of stages, with mismatch drawn in that group only: every other device
gets ``mm_ok=0`` (``okelay.blocks.lo_limiter_fast.mismatch_only``). The groups
are those of ``GROUPS`` in the same module.

.. list-table:: Duty sigma by group, ``make stage-mc`` on the netlist of commit 150d01e
   :header-rows: 1

   * - Group
     - Devices
     - Sigma, LOP_D
     - Sigma, LON_D
   * - input
     - stage 1 pair, its loads, the input bias
     - 0.018 %
     - 0.018 %
   * - gain
     - stages 2 and 3, their loads, couplings and bias
     - 0.066 %
     - 0.067 %
   * - inverters
     - couplings into the inverters, self-biased inverters and their feedback
     - 0.164 %
     - 0.162 %
   * - decision
     - decision inverters, latch, rest stack
     - 0.261 %
     - 0.296 %
   * - drivers
     - pre-drivers, drivers, row dummies
     - 0.121 %
     - 0.115 %
   * - bias
     - tails, reference, divider
     - 0.014 %
     - 0.013 %

Their sum in quadrature, 0.34 % for ``LOP_D``, is the sigma of the whole run.
The couplings keep the pairs out of the duty cycle, as designed, and the
decision with its latch contributes most. The kit draws mismatch once a
device instance, so each gain pair side counts as two units here. The
extracted layout draws it once a finger, which for these single-finger units
is the same.

Layout
------

``okelay.blocks.lo_limiter_fast_layout`` places two rows, drawn by
``lo_limiter_fast_gain`` and ``lo_limiter_fast_phases``, into one cell and
draws one ptap ring around both. The rows are merged flat, so that the text
of every inner net reaches the extraction, which reads only the top cell.
The cell is 60.8 um by 60.5 um (3,681 um2, against a budget of 5,000 um2).

.. list-table:: Floorplan, bottom to top
   :header-rows: 1

   * - Row
     - Contents
   * - gain section, tail row
     - ``XTD0``, ``XMREF``, the nine tails and ``XTD1``, 20 um tall, each stage's middle tail turned round
       so that drains face drains; a column of 20 um resistors at each end (reference, input and stage 2
       bias on the left, stage 3 bias and feedback on the right)
   * - gain section, upper band
     - the divider column, then each stage's ABBA pair with its end dummies over an inner ptap strip, its
       two loads beside it; the coupling capacitors of each stage over its devices, P above N
   * - channel
     - Metal2 jogs from the gain section's ``ip``, ``in``, ``ap`` and ``an`` stubs to the phases row
   * - phases row
     - four Metal3 tracks, a ptap rail, the NMOS row, the PMOS row and an ntap rail; from the axis
       outward the rest stack, latch, decision, self-biased, pre-driver and driver inverters and a dummy
       pair, the right half the mirror image of the left with every p net swapped for its n net
   * - ring
     - ptap, 0.78 um wide, 1 um from the rows; the drive risers and two VDD stubs cross it on Metal5

Signal nets stay on Metal1 to Metal3 within their stage, and the channel
tracks carry bias and supply only. The two drive outputs leave the phases row
on 1 um Metal5 risers, mirror images about its axis, which is the block's
axis for the mixer. The phases row is centred between the gain section's
``ip`` and ``in`` stubs, so that the two phases' joins are mirror images too.

Every tap strip of the limiter, its ring included, is drawn by
``rings.tap_strip`` with one row of contacts at most 10 um apart rather than
the kit PCell's contact every 0.34 um. Magic's resistance extraction puts a
node at every tap contact, and the kit's latch-up rules (LU.d and LU.d1) allow
6 um of tie beyond a contact. On the first drawing of this layout the dense
strips gave 967 resistors, 604 of them on ``VSS``. Sparse strips brought
that to 703 with contacts up to 11.8 um apart, and to 765 once every step was
held within 10 um. The count is now set by the terminals of the devices on
``VSS`` (118 of them), each of which Magic joins to the net with resistors of
its own. Contacts 20 um apart fail LU.d and LU.d1 and saved only 57 more.

.. list-table:: Budgets of the drawn limiter
   :header-rows: 1

   * - Figure
     - Budget
     - Drawn
   * - MOS fingers
     - 80
     - 70
   * - area
     - 5,000 um2
     - 3,681 um2
   * - extracted resistors
     - 500
     - 765, not met
   * - resistors of the block, mixer included
     - 1,000
     - 1,170, not met
   * - MOS fingers of the block
     - 150
     - 106

The resistor counts come from Magic's extraction in the clean-clone CI run of bc464c4. The
resistor budgets are not met, and ``signoff/pending`` holds them.

Node wiring
-----------

The ``node_budget`` bench of both forms reads the extracted limiter and
prints each inner net's wiring capacitance to every other net, devices left
out, against its budget. The row ``limiter_node_budget`` holds the largest
excess at or below 0 fF. The signal nets in the clean-clone CI run of bc464c4:

.. list-table::
   :header-rows: 1

   * - Nets
     - Wiring, fF
   * - ``t1``, ``t2``, ``t3``
     - 9.63, 9.40, 9.53
   * - ``s1p`` to ``s3n``
     - 6.29 to 7.02
   * - ``g2p`` to ``g3n``
     - 5.95 to 7.29
   * - ``ip``, ``in``
     - 9.90, 9.75
   * - ``ap``, ``an``
     - 8.40, 7.79
   * - ``dp``, ``dn``
     - 8.41, 8.37
   * - ``ep``, ``en``
     - 5.66, 5.61
   * - ``xr``
     - 0.34 (budget 5 fF)

About two thirds of each tail node's capacitance is the kit PCell's own 20 um
source and drain strips, which no layout removes. ``ip`` and ``in`` come
closest to their budget, because their stubs climb the whole upper band next
to those of ``ap`` and ``an``. The stubs are 0.2 um wide for that reason: at
0.3 um ``ip`` reached 10.05 fF.

After extraction
----------------

The limiter bench (the block) and the LO-absent bench (the extracted limiter
driving the extracted ring mixer) ran on the full form's seven corners with
``signoff sim`` on commit 206e8f1:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``LOP_D``, %
     - ``LON_D``, %
     - Supply, mA
     - LO absent, % from the rails
   * - tt
     - 49.42
     - 49.50
     - 1.52
     - 0.94
   * - tt_cold
     - 49.47
     - 49.53
     - 1.51
     - 0.87
   * - tt_hot
     - 49.61
     - 49.73
     - 1.59
     - 1.30
   * - ss_cold
     - 48.96
     - 49.17
     - 1.19
     - 0.82
   * - ss_hot
     - 49.45
     - 49.55
     - 1.22
     - 0.93
   * - ff_cold
     - 49.59
     - 49.66
     - 1.95
     - 1.60
   * - ff_hot
     - 49.84
     - 50.02
     - 2.16
     - 1.78

No corner crossed vdd/2 with the LO absent. In the short form's 10 samples
at tt the duty cycle spread from 48.99 % to 50.17 % and the LO-absent
distance from the rails stayed within 1.19 % (the clean-clone CI run of bc464c4). The first
limiter spread from 33.7 % to 65.1 % in the same bench.

Output PMOS fault
-----------------

``tests/faults/output_pmos.patch`` keeps one of the four fingers of the PMOS
that drives ``LOP_D`` (3.25 um of 13 um), in the netlist and the layout alike,
so that the fault copy still passes LVS. Its ``[[fault]]`` entry in both forms
must fail ``spec:lo_duty_cycle``. In the clean-clone CI run of bc464c4 it moved ``LOP_D`` to 40.36 % at tt, 35.17 % at ss_hot and 43.62 % at ff_cold, so the fault is caught.

On the schematic with the wiring budget, an earlier form of the patch (3.25 um
in two fingers) moved ``LOP_D`` to 44.82 % at tt (from 49.83 %), 42.66 % at
ss_hot and 46.35 % at ff_cold with ``fast_sizing`` on commit 150d01e, and
``LON_D`` stayed within 0.03 point. The limiter has no correction loop to hide
it.

First design
------------

The first limiter was drawn at commit b367540 and its generator was removed
when the block was redrawn on the second. Three resistively loaded pairs of 0.35 um with 200 uA tails fed two
mirror-loaded converters, each coupled into a CMOS inverter held at its
threshold by a replica, followed by cross-coupled pairs and two buffers a
phase. Every stage was AC-coupled, and every primitive sat in its own tap
ring, placed in six rows and routed in channels (282 MOS fingers, 58 rppd,
8 cap_cmim).

On the schematic it met every duty row: 49.91 % to 50.64 % over the seven
corners and 49.34 % to 51.33 % (sigma 0.38 %) over 40 samples at tt, at 1.35
to 2.71 mA (``limiter_core``, commit d1d9949). After extraction it did not.
In the clean-clone CI run of commit d1d9949 the extracted limiter driving the
extracted ring mixer (``limiter_core``) gave 49.54 % and 49.82 % at tt and
50.64 % and 50.15 % at ff_cold, did not toggle at ss_hot, and spread from
41.7 % to 59.4 % over 10 samples at tt. The block's own bench ``limiter``,
run with ``signoff sim`` on a working copy of commit 850eac4 (Receiver block,
section Figures so far), gave 49.43 % and 49.18 % at tt, 51.36 % and 50.57 %
at ff_cold, no toggling at ss_hot and 33.7 % to 65.1 % over its 10 samples.
The two spreads differ because each bench draws its samples on a different
extracted netlist (the separate cells, or the whole block), and mismatch
falls on the devices in the order of each netlist.

The layout added 20 fF to 60 fF to every node, a third of it inside the
``diff_pair`` cells (4 fF between each drain trunk and the gate trunk, 3.8 fF
under the source plate) and the rest in the channels. Each 0.35 um stage then
gained about 1 at 1 GHz at ss_hot. The limiter took 20,369 um2 (132.9 um by
153.3 um) against the 20,000 um2 that the specification allows the whole
block. Its extracted netlist held 4,340 resistors, 3,196 of them on ``VSS``
across the rings of every primitive, in the extraction of the Receiver block
guide's section Simulation time (4,338 in the extraction made when the layout
was drawn, because Magic's extraction of one GDS differs from run to run),
and the block simulated at 258 s per 20 ns on one core. The second design removes both causes: short gain
pairs whose gain per femtofarad is highest, and a wiring budget on every node
that the layout must keep. The first design also tried a duty-cycle
correction loop, which oscillated near 310 MHz with the LO absent.
