Ring mixer
==========

The ring mixer is the switch quad with its IF load. Each IF pin has one rppd
unit and four cap_cmim units to ``VSS``, so the switches carry no DC current
and the RF and IF nodes sit at 0 V. The cell ``ring_mixer`` uses
``switch_quad_small``, and ``ring_mixer_wide`` is the same cell with
``switch_quad_large``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``RFP``, ``RFN``
     - input
     - differential RF, AC-coupled outside the cell
   * - ``IFP``, ``IFN``
     - output
     - differential IF across the RC load
   * - ``LOP_D``, ``LON_D``
     - input
     - LO drive at the switch gates, 0 V to vdd, a switch is on while its gate is high
   * - ``VSS``
     - supply
     - substrate, rings, load return

Load
----

``python -m okelay.blocks.ring_mixer_sizing`` prints the hand calculation of
the load. The resistor is one rppd unit of 1 um by 7.5 um, 1950 ohm from the
sheet resistance of the SG13G2 Open Source Process Specification, section 2.8
Rppd. The capacitor is four cap_cmim units of 9.2 um, 514 fF from the area and
perimeter capacitance of section 2.12 MIM Capacitor. With the 100 fF of the
next stage, the IF pole lies near 3 GHz, because the on switches drive the IF
node from the source through Rs + Ron. The RL C product (133 MHz) is not the
IF pole.

The capacitor array holds eight signal units in two 2 by 2 groups with a ring
of dummy units. The upper row of units is joined to ``IFP`` and the lower row
to ``IFN`` on TopMetal1 bars, which reach the two IF buses on Metal5 between
the quad and the resistors. The bottom plates are one Metal5 sheet, tied to
the resistors' ptap ring.

Mixer core with an ideal LO
---------------------------

The bench ``mixer_core`` drives the extracted ``ring_mixer`` with an ideal
complementary square LO from 0 V to vdd with 30 ps edges, RF from 50 ohm per
side through 10 nF, and 100 fF on each IF pin. Two RF tones at 1010 and
1012.5 MHz give IF tones at 10 and 12.5 MHz and IM3 at 7.5 and 15 MHz, clear
of every second-order product in the 400 ns window. The two levels are -20 and
-10 dBm per tone at the pins. A third run with the LO alone gives the LO
leakage at IF. The gain is referred to the RF pins, as the specification
defines it, and also given against the source EMF.

.. list-table:: ``signoff sim signoff/rx_mixer_ci.toml mixer_core`` at commit fba1213, extracted with resistance, 2026-12-22
   :header-rows: 1

   * - Corner
     - Gain to pins
     - Gain to EMF
     - IIP3 from -20 dBm
     - IIP3 from -10 dBm
     - IM3 slope
     - LO at IF below the gate drive
   * - tt
     - -2.61 dB
     - -4.26 dB
     - +24.0 dBm
     - +25.9 dBm
     - 2.63
     - 70.7 dB
   * - ss_hot
     - -2.60 dB
     - -4.24 dB
     - +21.7 dBm
     - +23.0 dBm
     - 2.75
     - 69.5 dB
   * - ff_cold
     - -2.73 dB
     - -4.32 dB
     - +23.5 dBm
     - +27.6 dBm
     - 2.17
     - 71.5 dB

The same bench at tt on a copy of commit fba1213 patched with
``tests/faults/half_width_switch.patch`` (switch M1 at half width in layout and
netlist) gives 55.9 dB of LO leakage below the gate drive, -2.71 dB of gain to
the pins and +22.6 and +25.3 dBm of IIP3.

One run of the bench (three transients of 441 ns with 2 ps steps at most and
``reltol`` 1e-5) took 11 min 15 s of wall time at each corner, with the three
corners and the patched copy running together on 8 cores.

The gain model of ``okelay.measure.gain_model`` with the extracted Ron of the
small quad at tt (39.2 ohm, bench ``quad_small``), the extracted load resistor
(2017 ohm, bench ``rppd_small``), 0.69 pF per side (514 fF of cap_cmim, about
80 fF of extracted wiring and 100 fF of next stage) and 24 ps edges (10 to
90 %) gives -2.68 dB to the pins and -4.24 dB to the EMF. The FFT gain at tt
is 0.07 dB above it.

Findings
--------

The IM3 slope lies between 2.2 and 2.8, not 3, so the two levels give
intercepts up to 4 dB apart. Both are printed and both would be judged.

With both phases driven exactly alike, the LO still reaches the IF port 70.7 dB
below the gate drive at tt. The cause is in the wiring. ``IFP`` runs above the
quad beside the LO trunks and ``IFN`` below it, and the extraction gives
``IFP`` 88.8 fF of wiring capacitance against 70.3 fF on ``IFN``. Referred to
the limiter input through its 23.7 dB of gain, this is about 47 dB before any
mismatch, so the block's 40 dB isolation row leaves little room.

A VSS trunk on Metal4 between ``IFP`` and the LO trunks, tied to the quad's
ring at both ends, made it worse. The same bench at commit 8fe5e78 gave
62.3 dB at tt (61.1 dB at ss_hot, 63.1 dB at ff_cold) and 50.9 dB with M1 at
half width, so the shield was taken out again. A likely cause is the LO
current that the shield collects from the gate columns crossing under it,
which returns through the extracted ``VSS`` network that the IF load returns
through too. The LO coupling into the IF nets is still open under
``okelay:lo_coupling_check`` in ``signoff/pending``, and the next attempt
must route the LO drive so that it couples to ``IFP`` and ``IFN`` alike
rather than into a shared return.
