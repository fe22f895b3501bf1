LO limiter
==========

The limiter squares the 1 GHz LO sine of 100 mV peak differential into two
complementary rail-to-rail drives for the switch gates. Three resistively
loaded NMOS pairs amplify the sine, and each hands it on to the next through
a series capacitor, so that no stage passes its DC offset on. Two
mirror-loaded pairs with swapped inputs take the third stage's output, also
through capacitors, and swing nearly rail to rail. Each of them is coupled
into a CMOS inverter whose input is held at the inverter's own switching
threshold by a replica inverter, a pair of weak cross-coupled inverters holds
the two phases complementary, and two buffer inverters drive each phase into
the gates. A second cross-coupled pair sits on the outputs ``LOP_D`` and
``LON_D``.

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

Each gain stage takes 150 uA into a 4 kohm rppd load. The first stage uses
32 um by 0.35 um per side (11.2 um2), the others 8 um by 0.35 um. The
coupling capacitors are cap_cmim units of 10 um (152 fF), and each following
input is biased through 20.8 kohm of rppd, which puts the high-pass corner
at 50 MHz and loses 1.6 dB into the next pair. A divider of rppd from the
supply sets the common mode of the gain stages at 0.75 vdd and that of the
converters at 0.65 vdd. The converters' pairs need the lower one, because
their mirror loads hold their drains near vdd minus a PMOS gate voltage.

Coupling removes the offset of every stage ahead of the converters from the
duty cycle. A linear stage passes the sine's zero crossings unchanged, and
the capacitor blocks the DC that its offset adds. Only the converters' own
offsets remain, against a signal of about 250 mV peak differential at their
inputs. The converters use 16 um by 0.35 um for the NMOS pairs and the PMOS
mirror loads alike, which gives 2.7 mV of offset sigma and at most 0.34 % of
duty sigma. Every device ahead of the CMOS inverters is at 0.35 um or longer.

The converters' outputs are coupled through cap_cmim units of 5 um into the
first inverters, whose inputs rest at the output of a replica inverter of half
their width with its input tied to its output. With the LO absent, every
inverter of the chain therefore rests at its switching threshold, where the
two cross-coupled pairs decide, and the drive nets settle on opposite rails.
The cross-coupled pair behind the first inverters is 0.3 um by 0.9 um, weak
enough that the first inverters flip it at ss_hot, where the converters swing
least.

Every tail is a mirror of one sg13_lv_nmos of 10 um by 1 um per unit, 50 uA
in and 150 uA out, fed from the supply through an rppd reference of 0.5 um by
30 um. The tails of the first design were low-voltage cascodes, whose bottom
devices sat in triode at tt (0.12 V on the drains with 0.67 V on the gates).
The kit's model does not let a device saturate with less than about 5 kT/q
across it even in weak inversion (0.11 V at -40 C, 0.18 V at 125 C), so a
cascode under a pair needs 0.36 V to 0.46 V with the 50 mV margin, which a
1.08 V supply does not leave under a pair whose gates sit near 0.8 V. A
single long device needs half of that.

Each pair side and each mirror branch is split into unit devices in the
netlist as in the primitives' layouts. The stages and the converters are cells
of the ``diff_pair`` primitive. The tail is a cell of the ``cascode_mirror``
primitive in its mode without cascodes, which has a netlist only until the
limiter's layout is drawn.

The test of the sizing module runs a 40-sample schematic Monte Carlo of the
input pair alone (``tests/test_lo_limiter_sizing.py``, commit 28d4b53): the
offset sigma is 1.36 mV against 1.65 mV in the hand calculation, with a
worst sample of 4.47 mV. The sigma of 40 samples carries a statistical error
of about 11 %, so the two agree within twice that, and the test allows 35 %.

Duty cycle over corners and mismatch
------------------------------------

The bench ``limiter_core`` runs the limiter from its schematic, driving the
gates of the extracted ``ring_mixer``. The duty cycle is the high time at
vdd/2 of each drive net, averaged over ten LO periods after 20 ns, and the
supply current is averaged over the same window.

.. list-table:: ``signoff sim signoff/rx_mixer.toml limiter_core`` on the netlist of commit 58ccb6b, 2026-12-23
   :header-rows: 1

   * - Corner
     - Duty, LOP_D
     - Duty, LON_D
     - Supply current
   * - tt
     - 50.02 %
     - 50.03 %
     - 1.71 mA
   * - tt_cold
     - 50.14 %
     - 50.15 %
     - 1.67 mA
   * - tt_hot
     - 50.42 %
     - 50.44 %
     - 1.79 mA
   * - ss_cold
     - 50.78 %
     - 50.82 %
     - 1.24 mA
   * - ss_hot
     - 50.53 %
     - 50.70 %
     - 1.37 mA
   * - ff_cold
     - 49.91 %
     - 49.91 %
     - 2.20 mA
   * - ff_hot
     - 50.41 %
     - 50.43 %
     - 2.34 mA

Over 40 samples of mismatch at tt, both phases lie between 48.46 % and
51.37 % with a sigma of 0.56 %, and the supply current between 1.70 mA and
1.72 mA (``signoff sim signoff/rx_mixer.toml limiter_core --samples 40`` on
the netlist of commit 58ccb6b). The first design spanned 46.64 % to 52.52 %
with a sigma of 1.2 % in the same bench at commit b6fdaed, one sample below
47 %.

``make stage-mc`` runs the same 40 samples with mismatch drawn in one group
of stages only, through netlists in which every other device has ``mm_ok=0``.
The extracted ring mixer keeps its own mismatch in every run, so the bias
group's small figure bounds that of the load.

.. list-table:: Duty cycle of both phases over 40 samples at tt, ``make stage-mc`` at commit 58ccb6b (this design) and the same groups of stages on a copy of commit b6fdaed (the first design), 2026-12-23
   :header-rows: 1

   * - Mismatch drawn in
     - First design, sigma
     - First design, range
     - This design, sigma
     - This design, range
   * - gain stages (pairs, loads, couplings)
     - 1.19 %
     - 46.69 % to 52.69 %
     - 0.01 %
     - 49.99 % to 50.05 %
   * - converters (pairs, mirror loads, couplings)
     - 0.27 %
     - 49.06 % to 50.35 %
     - 0.13 %
     - 49.75 % to 50.35 %
   * - first inverters, replica and cross-coupled pair
     - 0.31 %
     - 48.97 % to 50.54 %
     - 0.55 %
     - 48.70 % to 51.37 %
   * - buffers and output pair
     - 0.19 %
     - 49.24 % to 50.10 %
     - 0.20 %
     - 49.58 % to 50.44 %
   * - bias (tails, references, divider)
     - 0.07 %
     - 49.52 % to 49.88 %
     - 0.01 %
     - 50.00 % to 50.05 %
   * - every device
     - 1.20 %
     - 46.64 % to 52.52 %
     - 0.56 %
     - 48.46 % to 51.37 %

The remaining spread sits in the first inverters. Their thresholds, at
0.13 um, differ from the replica's by several millivolts, against a slope of
a few volts per nanosecond at their inputs. Longer first inverters and their
replica, with a larger coupling capacitor, are the next step where more
margin is wanted.

In the first design the gain stages alone gave 1.19 % of sigma, twice the
0.54 % that the input pair's offset explains, because the DC gain of the
chain (about 100) amplified each stage's offset more than the gain at 1 GHz
(about 30) amplified the sine. The coupling capacitors take that term out.

LO absent
---------

With the LO absent the limiter must hold one static state. The bench
``lo_absent`` holds both LO sources at 0 V from the operating point, runs
40 ns and judges the window from 20 ns to 40 ns: each drive net must stay
within 10 % of its rail, the two on opposite rails, with no crossing of
vdd/2. A limiter that oscillates, or a loop that parks both nets at mid-rail,
fails. Own rows in ``signoff/rx_mixer_ci.toml`` and ``signoff/rx_mixer.toml``
hold it at every corner and in every sample.

On the schematic (``signoff sim signoff/rx_mixer.toml lo_absent``, seven
corners and 40 samples, netlist of commit 58ccb6b), every net lies within
0.002 % of its rail and no net crosses. The state is not the same everywhere:
``LOP_D`` rests high at five corners and ``LON_D`` at ss_cold and ff_hot, and
the samples divide between the two. Without mismatch the chain rests at its
switching thresholds at the operating point, and the solver's residue tips it
within a few nanoseconds. The rows do not tell this apart from a state that an
asymmetry of the circuit sets, and in silicon noise takes the residue's place.

Tails
-----

``tests/test_lo_limiter_headroom.py`` solves the operating point at the seven
corners of the full form and requires Vds - Vdsat of at least 50 mV, with the
model's own Vdsat, for every device of every tail.

.. list-table:: Least Vds - Vdsat over the 40 tail devices, ``tests/test_lo_limiter_headroom.py`` at commit 58ccb6b
   :header-rows: 1

   * - Corner
     - Margin
     - Device
   * - tt
     - 165 mV
     - converter tail, output unit
   * - tt_cold
     - 170 mV
     - converter tail, output unit
   * - tt_hot
     - 111 mV
     - first stage tail, input unit
   * - ss_cold
     - 78 mV
     - converter tail, output unit
   * - ss_hot
     - 70 mV
     - converter tail, output unit
   * - ff_cold
     - 216 mV
     - first stage tail, input unit
   * - ff_hot
     - 82 mV
     - first stage tail, input unit

The mirror's own row (``tail_headroom`` in ``signoff/primitives.toml``)
holds its output at 0.2 V, just under the lowest tail node of the limiter
(0.197 V at the converters at ss_cold), with 50 uA in. Its ratio is 4.0 % to
13.0 % off over the seven corners, 13.0 % at ss_cold, because the output
device then sits 70 to 80 mV above saturation while the input device sits at
its gate voltage. The stage currents at ss_cold are low by that much, which
the duty cycle at ss_cold (50.8 %) does not show. The row stands open in
``signoff/pending``.

Faults and the first design
---------------------------

The mis-sized output PMOS of ``tests/faults/output_pmos.patch`` (the buffer
that drives ``LOP_D`` at a quarter of its PMOS width), run in a patched copy
of commit 58ccb6b with ``signoff/rx_mixer_ci.toml``, moves the duty cycle of
``LOP_D`` to 42.9 % at tt, 38.7 % at ss_hot and 45.3 % at ff_cold. No
correction hides it.

The first design also tried a duty-cycle correction loop on a working copy
(each phase averaged through 20 kohm and 0.6 pF, steering stage 1 with a 4 um
pair on 150 uA). It brought both phases to 50.00 % with the LO, but without
the LO it oscillated near 310 MHz, because it wrapped DC negative feedback
around two latches, and its loop gain rose by the chain's small-signal gain.
The coupled chain needs no loop.
