Ring mixer
==========

The ring mixer is the switch quad with its IF load. Each IF pin has one rppd
unit and four cap_cmim units to ``VSS``, so the switches carry no DC current
and the RF and IF nodes sit at 0 V. The cell ``ring_mixer`` uses the devices
of ``switch_quad_small``, and ``ring_mixer_wide`` is the same cell with those
of ``switch_quad_large``. In both, the switch row sits inside an NBL guard
ring (see the Guard ring guide), so its p-well is isolated from the substrate
that the limiter shares.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``RFP``, ``RFN``
     - input
     - differential RF, AC-coupled outside the cell, on Metal4 at the left and right ends of the quad
   * - ``IFP``, ``IFN``
     - output
     - differential IF across the RC load, on Metal4 at the right and left ends of the quad's outer IF trunk
   * - ``LOP_D``, ``LON_D``
     - input
     - LO drive at the switch gates, 0 V to vdd, on Metal4 at the quad's axis, a switch is on while its gate is high
   * - ``VSS``
     - supply
     - substrate, the switches' isolated p-well, rings, load return
   * - ``VDD``
     - supply
     - NWell and nBuLay of the guard ring, on the lower ntap strip's Metal1; it carries no current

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

Floorplan
---------

The load hangs below the quad, and everything the cell draws around the quad
mirrors about the quad's axis with ``IFP`` and ``IFN`` swapped. The quad
itself maps onto itself under the same mirror, with ``RFP`` and ``RFN``
swapped too (Switch quad, section Arrangement).

The eight capacitor units form an interleaved ``cmim_array`` of two rows and
no dummy. The lower row holds ``IFP`` on its left half and ``IFN`` on its
right, the upper row the reverse, so both nets share the array's centre and
each has one corner unit in each row. Every unit leads straight out of its
row on TopMetal1, and the leads of each half row end on one TopMetal1 bar.
The upper bars are fed from Metal5 and taken straight up to the quad's outer
IF trunk, ``IFN`` on the left and ``IFP`` on the right. The lower bars are
taken up the sides on Metal4 to the quad's inner IF trunk, ``IFP`` on the
left and ``IFN`` on the right. The bottom plates are one Metal5 sheet.

The resistor array stands under the MIM, centred on the axis. Its left unit
belongs to ``IFN`` and its right unit to ``IFP``, and each lead runs up on
Metal2 under the bottom plates to the Metal5 feed of its own upper bar. The
resistor ends, the resistors' ptap ring and the quad's ptap ring are tied to
the bottom-plate sheet with via stacks on both sides. The quad's ties run on
Metal2 over the guard ring's ntap ring.

.. list-table:: Area of the bounding box, figure ``ring_mixer.area_um2`` of ``signoff run signoff/rx_mixer_ci.toml``
   :header-rows: 1

   * - Floorplan
     - ``ring_mixer``
     - ``ring_mixer_wide``
     - MIM array cell, leads included
   * - load beside the quad, 4 by 7 array with a dummy ring (commit 00c8dd0)
     - 7,543 um2
     - 7,543 um2
     - 3,812 um2, 20 of 28 units dummies
   * - load below the quad, interleaved 2 by 4 array over the resistors (commit 155ec1e)
     - 2,438 um2
     - 2,555 um2
     - 1,110 um2, no dummy

Balance
-------

Own rows hold five figures of the extracted wiring to 1 fF each, with the
kit's devices left out. ``okelay.measure.balance`` reads them from the netlist
that signoff extracts, in the bench ``balance`` of
``signoff/rx_mixer_ci.toml`` and ``signoff/rx_mixer.toml`` and the bench
``balance_wide`` of ``signoff/primitives.toml``.

.. list-table:: ``signoff run signoff/rx_mixer_ci.toml`` and ``signoff/primitives.toml``, extracted by Magic with resistance
   :header-rows: 1

   * - Figure
     - ``ring_mixer``, commit 00c8dd0
     - ``ring_mixer``, commit 155ec1e
     - ``ring_mixer_wide``, commit 155ec1e
   * - C(LOP_D,IFP) - C(LON_D,IFP) - C(LOP_D,IFN) + C(LON_D,IFN)
     - 1.17 fF
     - 0.00 fF
     - 0.00 fF
   * - LO coupling into ``IFP`` minus LO coupling into ``IFN``
     - 16.94 fF
     - 0.00 fF
     - 0.00 fF
   * - ``IFP`` total minus ``IFN`` total
     - 18.51 fF
     - 0.07 fF
     - 0.07 fF
   * - ``RFP`` total minus ``RFN`` total
     - 10.76 fF
     - 0.27 fF
     - 0.27 fF
   * - ``LOP_D`` total minus ``LON_D`` total
     - 0.66 fF
     - 0.19 fF
     - 0.18 fF

In the new floorplan each LO net couples 0.32 fF into each IF net (9.36 fF
from ``LOP_D`` into ``IFP`` before), and ``IFP`` and ``IFN`` carry 45.62 fF
and 45.55 fF of wiring capacitance (88.85 fF and 70.34 fF before). The
remaining RF and IF imbalances come from the crossings, where one net of
each pair jumps on Metal3 and the other on Metal5. The 00c8dd0 figures were
computed from the netlist of that commit, which is kept as a test fixture.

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

.. list-table:: ``signoff sim signoff/rx_mixer_ci.toml mixer_core``, extracted with resistance, 2026-12-23, at commit 36d931d, and at commit fba1213 for the first floorplan
   :header-rows: 1

   * - Corner
     - Gain to pins
     - Gain to EMF
     - IIP3 from -20 dBm
     - IIP3 from -10 dBm
     - IM3 slope
     - LO at IF below the gate drive
   * - tt
     - -2.66 dB
     - -4.27 dB
     - +24.1 dBm
     - +26.0 dBm
     - 2.62
     - 108.1 dB
   * - ss_hot
     - -2.63 dB
     - -4.25 dB
     - +21.8 dBm
     - +23.1 dBm
     - 2.74
     - 108.0 dB
   * - ff_cold
     - -2.78 dB
     - -4.33 dB
     - +23.6 dBm
     - +27.5 dBm
     - 2.22
     - 107.9 dB
   * - tt, first floorplan
     - -2.61 dB
     - -4.26 dB
     - +24.0 dBm
     - +25.9 dBm
     - 2.63
     - 70.7 dB
   * - tt, M1 at half width
     - -2.75 dB
     - -4.31 dB
     - +22.3 dBm
     - +25.4 dBm
     - 2.38
     - 54.1 dB

The last row is the same bench on a copy of commit 36d931d patched with
``tests/faults/half_width_switch.patch`` (switch M1 at half width in layout
and netlist). With the first floorplan the same patch gave 55.9 dB. Gain and
IIP3 moved by less than 0.1 dB from the first floorplan, whose extracted Ron
was 1.5 ohm lower.

With the ideal LO the leakage is about 6 uV, and the bins 2.5 MHz either side
of the LO hold about 0.3 uV, 23 to 28 dB below it. They are what remains of
the RF pins settling through their 10 nF capacitors after 40 ns, so the
measurement refuses a leakage less than 20 dB above them, where they could
move the figure by more than 0.92 dB. The bench is a diagnostic that no row
reads. One run of it (three transients of 441 ns with 2 ps steps at most and
``reltol`` 1e-5) took 18 min 27 s of wall time with the three corners in
parallel and the patched copy beside them on four cores.

LO leakage with the limiter
---------------------------

At commit 155ec1e the bench ``limiter_core`` drove the extracted
``ring_mixer`` from the schematic ``lo_limiter`` with a 1 GHz sine of 100 mV
peak differential, AC-coupled through 10 pF, with no RF, the RF pins on 50 ohm
and 100 fF on each IF pin, and its post script ``okelay.measure.limiter_core``
printed ``lo_if_db``, the differential LO at the limiter inputs over the
differential IF component at 1 GHz, over the ten LO periods from 20 ns to
30 ns. This is the quantity of the isolation row, measured here before the
block exists. The bench now runs the extracted limiter and prints only the duty
cycle and supply current (LO limiter, section First design),
and the isolation bench of the block takes over the leakage. The bench's settings (5 ps steps, default tolerances) gave
83.302 dB at tt, and ``reltol`` 1e-5 with 2 ps steps gave 83.317 dB on a copy
at the same commit.

.. list-table:: ``signoff sim signoff/rx_mixer_ci.toml limiter_core`` at tt, nominal and with ``--samples 10``, 2026-12-23, at commit 155ec1e, and the same bench on the first floorplan (commit 00c8dd0)
   :header-rows: 1

   * - Run
     - Duty, LOP_D
     - Duty, LON_D
     - Supply current
     - LO at IF below the limiter input
     - First floorplan
   * - nominal
     - 49.65 %
     - 49.73 %
     - 1.755 mA
     - 83.3 dB
     - 44.6 dB
   * - sample 1
     - 47.72 %
     - 51.22 %
     - 1.751 mA
     - 70.4 dB
     - 44.2 dB
   * - sample 2
     - 50.95 %
     - 48.56 %
     - 1.748 mA
     - 76.9 dB
     - 45.5 dB
   * - sample 3
     - 50.93 %
     - 48.87 %
     - 1.747 mA
     - 84.0 dB
     - 45.9 dB
   * - sample 4
     - 47.90 %
     - 51.26 %
     - 1.758 mA
     - 77.9 dB
     - 44.2 dB
   * - sample 5
     - 50.65 %
     - 49.12 %
     - 1.748 mA
     - 67.3 dB
     - 46.1 dB
   * - sample 6
     - 46.64 %
     - 52.52 %
     - 1.761 mA
     - 59.5 dB
     - 43.9 dB
   * - sample 7
     - 51.43 %
     - 48.02 %
     - 1.756 mA
     - 83.8 dB
     - 44.8 dB
   * - sample 8
     - 49.32 %
     - 49.95 %
     - 1.751 mA
     - 74.0 dB
     - 45.3 dB
   * - sample 9
     - 49.83 %
     - 49.56 %
     - 1.754 mA
     - 85.8 dB
     - 45.9 dB
   * - sample 10
     - 49.65 %
     - 49.83 %
     - 1.753 mA
     - 63.2 dB
     - 43.9 dB

The worst sample is 59.5 dB, 19.5 dB above the 40 dB row, where the first
floorplan's worst was 43.9 dB. On a copy of commit 155ec1e patched with
``tests/faults/half_width_switch.patch``, the bench gives 29.7 dB at tt and
29.5 dB to 30.0 dB over the same 10 samples, so the half-width fault takes
every sample below the row. The duty cycle is the limiter's own (LO limiter,
section Results on the schematic), and sample 6 lies below 47 % on either
floorplan.

The spread over the samples is the random mismatch of the switches and of
the limiter's output phases, which the layout no longer hides under a
systematic leak. Each run took about 40 s, and the 10 samples about 2.6
minutes on four cores.

Findings
--------

The IM3 slope lies between 2.2 and 2.8, not 3, so the two levels give
intercepts up to 4 dB apart. Both are printed and both would be judged.

The first floorplan ran ``IFP`` beside the LO trunks and ``IFN`` away from
them, which left the isolation about 4 dB above the 40 dB row with the
schematic limiter. A VSS trunk on Metal4 between ``IFP`` and the LO trunks,
tied to the quad's ring at both ends, made it worse (62.3 dB instead of
70.7 dB below the gate drive with the ideal LO at commit 8fe5e78), because
the shield collected LO current from the gate columns under it and returned
it through the ``VSS`` network that the IF load returns through. The current
floorplan keeps every IF conductor away from every LO conductor instead, and
makes each LO net see ``IFP`` and ``IFN`` alike.

The planted case ``tests/faults/if_riser_on_ifn.patch``, the random-draw
survivor of the first floorplan carried over to this one, is not caught. Its
Metal5 feed over the ``IFN`` trunk adds about 1.0 fF to each IF net, nearly
all of it between the two, and the IF pair balance row leaves coupling
between the two nets out by its definition. It stands as a listed miss in
``signoff/pending``.
