LO limiter
==========

The limiter squares the 1 GHz LO sine of 100 mV peak differential into two
complementary rail-to-rail drives for the switch gates. Three resistively
loaded NMOS pairs raise the signal to about 0.6 V differential, two
mirror-loaded pairs with swapped inputs convert it to CMOS levels, a pair of
cross-coupled inverters holds the two phases complementary, and two buffer
inverters drive each phase into the gates. A second cross-coupled pair sits on
the outputs ``LOP_D`` and ``LON_D``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``LOP``, ``LON``
     - input
     - LO sine, AC-coupled outside the block; the limiter sets the common mode (0.8 V at tt)
   * - ``LOP_D``, ``LON_D``
     - output
     - gate drive of the switch quad, 0 V to vdd
   * - ``VDD``, ``VSS``
     - supply
     - every bias is taken from these pins

Sizing
------

``python -m okelay.blocks.lo_limiter_sizing`` prints the hand calculation.
Each stage takes 150 uA into a 4 kohm rppd load. The first stage uses
32 um by 0.35 um per side, the others 8 um by 0.35 um, so that the kit's
threshold mismatch (3.9 mV um per device) and its 2 nm length sigma per
instance give an input-referred offset sigma of about 1.7 mV, or 0.54 % of
duty cycle at 0.32 % per mV. The supply current in the hand calculation is 1.4 mA of the
3 mA budget.

The test of the sizing module runs a 40-sample schematic Monte Carlo of the
input pair alone (``tests/test_lo_limiter_sizing.py``, commit 28d4b53): the
offset sigma is 1.36 mV against 1.65 mV in the hand calculation, with a
worst sample of 4.47 mV. The sigma of 40 samples carries a statistical error
of about 11 %, so the two agree within twice that, and the test allows 35 %.

Every tail comes from a resistor-referenced low-voltage cascode with a
resistor bias for the cascode gates. The tails use a cascode of their own,
not the ``cascode_mirror`` primitive, because the primitive's 3 um bottom
devices need about 1 V at the input and the resistor reference leaves too
little of a 1.08 V supply for them. This stands open in ``signoff/pending``
(``okelay:lo_limiter_bias``).

Results on the schematic
------------------------

The layout of the limiter is not drawn yet, so the bench ``limiter_core``
runs the limiter from its schematic, driving the gates of the extracted
``ring_mixer``. The duty cycle is the high time at vdd/2 of each drive net,
averaged over ten LO periods after 20 ns.

.. list-table:: ``signoff sim signoff/rx_mixer.toml limiter_core`` at commit 28d4b53, 2026-12-22
   :header-rows: 1

   * - Corner
     - Duty, LOP_D
     - Duty, LON_D
     - Supply current
   * - tt
     - 50.05 %
     - 50.12 %
     - 1.70 mA
   * - tt_cold
     - 50.23 %
     - 50.30 %
     - 1.73 mA
   * - tt_hot
     - 50.18 %
     - 50.25 %
     - 1.66 mA
   * - ss_cold
     - 50.59 %
     - 50.65 %
     - 1.28 mA
   * - ss_hot
     - 50.29 %
     - 50.37 %
     - 1.25 mA
   * - ff_cold
     - 50.17 %
     - 50.24 %
     - 2.27 mA
   * - ff_hot
     - 50.28 %
     - 50.36 %
     - 2.15 mA

With mismatch at tt, at the same commit, the duty cycle of the two phases
spans 48.64 % to 51.47 % over 10 samples (``signoff/rx_mixer_ci.toml``,
sigma 0.71 %) and 47.21 % to 52.68 % over 40 samples
(``signoff/rx_mixer.toml``, sigma 1.15 %). The 40-sample run keeps only
0.2 % to the 47 % limit, and the measured sigma is twice the 0.54 % that the
input stage alone would give, so the converter and inverter stages add about
as much as the input. The schematic draws mismatch once for each device, and
the extracted layout will draw it once for each finger, so the post-layout
spread is expected to be smaller. A duty-cycle correction loop is the design
change to make if it is not.

The mis-sized output PMOS of ``tests/faults/output_pmos.patch`` (the buffer
that drives ``LOP_D`` at a quarter of its PMOS width), run in a patched copy
of commit 28d4b53 with ``signoff/rx_mixer_ci.toml``, moves the duty cycle of
``LOP_D`` to 43.2 % at tt, 39.5 % at ss_hot and 45.6 % at ff_cold.
