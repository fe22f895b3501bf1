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

The stages and the converter are cells of the ``diff_pair`` primitive
(32 um, 8 um and 8 um by 0.35 um per side for the stages, 8 um by 0.13 um for
the converter's NMOS pairs and its PMOS mirror loads), and every tail is a
cell of the ``cascode_mirror`` primitive, fed from the supply through an rppd
reference of 0.5 um by 14 um. The tails use the primitive at lower headroom
than its own cells (2 um by 1 um bottom units and 1 um by 0.35 um cascodes,
the resistor bias at 0.5 um by 2 um), because the 3 um bottom devices of
``cascode_mirror_small`` need about 1 V at the input, which a resistor
reference cannot leave from a 1.08 V supply. Each pair side and each mirror
branch is split into unit devices in the netlist as in the primitives'
layouts.

Results on the schematic
------------------------

The layout of the limiter is not drawn yet, so the bench ``limiter_core``
runs the limiter from its schematic, driving the gates of the extracted
``ring_mixer``. The duty cycle is the high time at vdd/2 of each drive net,
averaged over ten LO periods after 20 ns. The tables below were made with the
first floorplan of the ring mixer. The same bench also gives the LO leakage at
IF, which is recorded with the ring mixer's floorplan (Ring mixer, section LO
leakage with the limiter).

.. list-table:: ``signoff sim signoff/rx_mixer.toml limiter_core`` at commit 776065c, 2026-12-22
   :header-rows: 1

   * - Corner
     - Duty, LOP_D
     - Duty, LON_D
     - Supply current
   * - tt
     - 49.64 %
     - 49.71 %
     - 1.74 mA
   * - tt_cold
     - 49.84 %
     - 49.92 %
     - 1.76 mA
   * - tt_hot
     - 49.75 %
     - 49.84 %
     - 1.70 mA
   * - ss_cold
     - 50.00 %
     - 50.07 %
     - 1.28 mA
   * - ss_hot
     - 49.61 %
     - 49.71 %
     - 1.26 mA
   * - ff_cold
     - 49.90 %
     - 49.97 %
     - 2.33 mA
   * - ff_hot
     - 49.98 %
     - 50.07 %
     - 2.22 mA

With mismatch at tt, at the same commit, the duty cycle of the two phases
spans 46.62 % to 52.50 % over 10 samples (``signoff/rx_mixer_ci.toml``,
sigma 1.48 %) and over 40 samples (``signoff/rx_mixer.toml``, sigma 1.2 %).
One sample falls below the 47 % limit in both runs, so the mismatch rows are
not met on the schematic. The measured sigma is twice the 0.54 % that the
input stage alone gives, so the converter and inverter stages contribute as
much as the input. The same limiter with device-level tails and 4 um
converter pairs (commit 28d4b53) spanned 47.21 % to 52.68 % over 40 samples
with a sigma of 1.15 %, which is the same spread drawn differently. A
duty-cycle correction loop is the design change that this calls for, and it
stands open in ``signoff/pending`` (``okelay:duty_correction``). A trial on a
working copy, not in the repository, averaged both phases through 20 kohm and
0.6 pF and steered stage 1 with a 4 um pair on 150 uA. It brought 9 of 10
samples to 48.96 % to 50.29 %, but one sample found no operating point. With
the loop closed and no LO, the limiter's only DC solution is the metastable
one, so the loop needs a start-up scheme before it can serve a bench that
settles from an operating point. The
schematic draws mismatch once for each unit device, as the primitives' layouts
split them, so the post-layout spread is not expected to be much smaller.

The mis-sized output PMOS of ``tests/faults/output_pmos.patch`` (the buffer
that drives ``LOP_D`` at a quarter of its PMOS width), run in a patched copy
of commit 776065c with ``signoff/rx_mixer_ci.toml``, moves the duty cycle of
``LOP_D`` to 43.2 % at tt, 39.4 % at ss_hot and 45.5 % at ff_cold. A
duty-cycle correction loop would hide most of this, and the fault is then to
be listed as a miss.
