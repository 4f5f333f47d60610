Comparator
==========

The comparator is a StrongARM latch that evaluates while clkc is high. Its input pair MN2 and MN3
(16/0.5 um, four fingers each) integrates onto the drain nodes drain_p and drain_n, which carry
C1 and C2 (100 um2 of cap_cmim each) so that the integration lasts long enough for the pair's noise
to average. The cross-coupled pairs MN4, MN5, MP4 and MP5 then regenerate onto latch_p and latch_n,
and MP6 to MP9 reset all four nodes to vdd while the clock is low. C3 and C4 (6.25 um2 each) couple
the rising internal clock into the inputs and put back the charge that the tail's fall draws
through the pair's gate capacitance, which matters on the floating top plate (note "Comparator
kickback on the floating top plate"). Each latch node drives its own inverter into a set-reset
latch, whose q drives a spare inverter so that both sides carry the same load (note "Comparator
decision following the previous one"), and qb drives the output inverter. A two-inverter clock
buffer makes clk_int from clkc.

The ports are those of the channel's comparator instance.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - inp
     - in
     - top plate of the DAC
   * - inn
     - in
     - vcm, 0.6 V
   * - clk
     - in
     - clkc from the controller, evaluation while high
   * - out
     - out
     - comp, high when inp is above inn

Layout
------

layout/comparator.tcl draws the cell in Magic with the kit's device generators, as
layout/driver_core.tcl draws the driver core, and both take their geometry helpers from
layout/cells.tcl. Every pair of the two halves is a mirror image about one vertical axis. The pair
row holds dummy, MN2, MN3, dummy, MN1, dummy, MN3, MN2 and dummy, so MN2 and MN3 are
common-centroid, each in two units of two 4 um fingers, with the tail between dummies at the
centre. MN4 and MN5 sit above the pair row, then a flipped PMOS row with MP4 to MP9. C1 and C2 lie
side by side over the latch and load rows, one on each side of the axis, and C3 and C4 over the pair
row. The set chain stands beside the left half and the mirrored reset chain beside the right, and
the clock buffer is at the far left. The clock reaches the axis on Metal4 over the vdd strap and
runs down the axis to the tail's gate, the reset gates take it from a Metal4 bus along their gate
bars, and C3 and C4 meet on Metal5 across the axis. Each drain track runs between two vss tracks.
Every port and the internal nets drain_p, drain_n, latch_p, latch_n, q and qb are labelled in the
top cell, so benches can probe them on the extraction.

.. image:: comparator_layout.png
   :width: 400

The cell is 25.43 by 23.08 um, 586.42 um2 (comparator.area_um2 of ``signoff run
signoff/comparator.toml`` on commit 7d37821). DRC and LVS pass, and ``make rules`` gives 4.125 um
as the largest distance from N+ outside a well to a substrate tie (LU.b, at most 20 um) and a margin
of 0.400 um beside wide metal (0.900 um on Metal5). Symmetric devices alone left an offset of
6.3 mV on the floating plate in the first drawing, because the clock and drain wiring coupled
unequally into the two halves. The note "Comparator layout offset from unequal coupling" gives the
extracted couplings and the fix.

signoff/comparator.toml judges the locked comparator_noise row on the extracted cell alone. The
channel's configuration lists the comparator with its layout too, with the fingers of each
transistor merged as for the driver core (layout/merge_fingers.py), so every channel row simulates
the drawn driver core and the drawn comparator, with the DAC and switches on the schematic.

Noise
-----

ngspice cannot run .noise on a clocked circuit, so bench comparator estimates the input-referred
noise from two parts. The first is a replica of the input pair and tail at the integration bias
(clock high, drains about 0.2 V below vdd), whose input-referred density at 100 MHz is integrated
over the noise bandwidth 1/(2 t_int) of the integration window. The second is the reset noise of
the drain nodes, 2kT/C across the pair, divided by the integration gain gm t_int / C. The
integration time t_int (clock edge to the fall of the latch nodes' common mode by 0.4 V) and the
drain capacitance C (an AC probe on drain_p and drain_n while the cell resets) are measured on the
comparator cell itself, so both follow its extraction, and only gm and the density come from the
replica.

.. list-table:: Bench comparator at tt_1v20_27
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - t_int_ns
     - 0.627
     - 0.715
   * - drain_ff
     - 164.9
     - 181.1
   * - integration_gain
     - 9.99
     - 10.37
   * - pair_noise_mv
     - 0.0943
     - 0.0883
   * - reset_noise_mv
     - 0.0224
     - 0.0206
   * - noise_mv
     - 0.0970
     - 0.0907

The extracted column is ``signoff sim signoff/comparator.toml comparator --corner tt_1v20_27`` and
the schematic one the same bench through signoff/atisar.toml before the comparator was listed
there, both on the bench of commit f4738be. In the sign-off run that ``.ci/run`` made on a clean
clone of commit a268cd9 the comparator_noise row reads 0.091, 0.065 and 0.118 mV at tt_1v20_27,
ss_1v14_m40 and ff_1v26_85, against 0.2 mV.

Turn, decision time and kick
----------------------------

``make comparator_records`` runs two benches of benches/crossings.toml on the extracted comparator
at the three corners and writes doc/comparator_records.rst. Bench offset puts inp on a floating
plate of the DAC's 2.15 pF and inn on vcm through 50 Ohm, as in the channel, and bisects the
plate's voltage against vcm just before the second clock edge of a run, which is the top plate's
level at which the decision turns (offset_mv). Bench decision drives both inputs through 50 Ohm and
bisects the turn after a low decision and after a high one, whose difference is the hysteresis. It
then measures the clock-to-output delay for an input 1 LSB and 0.1 LSB (0.586 and 0.059 mV) past
each turn, the slower of rise and fall, and the largest excursion that one decision gives the
floating plate while the clock is high (kick_peak_mv) with what stays on it after reset
(kick_residual_uv).

.. list-table:: Extracted comparator (``make comparator_records`` on the tree of commit f4738be)
   :header-rows: 1

   * - Figure
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - turn on the floating plate
     - 0.428 mV
     - -0.734 mV
     - 1.762 mV
   * - turn with driven inputs, after a low and a high decision
     - -112 and -118 uV
     - -126 and -128 uV
     - -95 and -95 uV
   * - hysteresis (bisection step 2 uV)
     - 6 uV
     - 2 uV
     - 0 uV
   * - decision time at 1 LSB of overdrive
     - 1.33 ns
     - 2.00 ns
     - 0.98 ns
   * - decision time at 0.1 LSB of overdrive
     - 1.44 ns
     - 2.29 ns
     - 1.05 ns
   * - kick on the plate, peak
     - 14.0 mV
     - 10.4 mV
     - 18.4 mV
   * - kick on the plate, left after reset
     - -5.0 uV
     - -3.7 uV
     - -7.0 uV

The decision time at 0.1 LSB stays well inside the 6.25 ns half period of the 80 MHz clock at every
corner. The turn on the plate differs from the driven turn by the kick, which the floating plate
keeps and the 50 Ohm of vcm takes away, and it moves from -0.73 to +1.76 mV over the corners. Every
channel conversion sees it as an offset, which the endpoint trim removes, and the model takes the
turn from the converting channel itself (the model description, top plate and comparator). With
the comparator extracted, the channel's largest error after the endpoint trim at ff_1v26_85 rose
from 1.02 to 2.04 LSB (sign-off runs of d2a68a2 and a268cd9), within the 3 LSB of that row, and the
turn that top_step.sp measures there dips by about 0.5 mV at mid-span against both ends. The
peak kick returns to within a few microvolts once the comparator resets, so a decision leaves the
next one almost undisturbed.

Operating range
---------------

``make comparator_crossings`` runs bench comparator and bench offset on the extracted comparator
at every crossing of 1.14 and 1.26 V with -40 and 85 C, for tt, ss and ff with their passives and
for fast MOS with wcs passives and slow MOS with bcs passives, and writes
doc/comparator_crossings.rst. In its run on the tree of commit 0ffb275 the noise estimate stays
between 0.065 mV (ss, 1.14 V, -40 C) and 0.118 mV (ff, 1.26 V, 85 C) against the specification's
0.2 mV, the decision time in the bench between 0.94 and 2.04 ns, and the turn on the floating
plate between -1.11 mV (ss, 1.26 V, -40 C) and 2.03 mV (ff, 1.14 V, 85 C). Noise rises with
temperature, and the plate turn with temperature and with lower supply.

Mismatch
--------

``make mc`` runs bench offset over 30 fixed-seed mismatch samples at tt_1v20_27 on the extracted
comparator and prints the mean, the sigma and the sample with the largest magnitude
(benches/mc_worst.tcl).

On the tree of commit f4738be, the turn on the plate has a mean of
0.15 mV and a sigma of 2.17 mV, and the largest is 5.93 mV in sample 27. No row of the
specification bounds it, because the endpoint trim removes it with the rest of the channel's
offset. The largest sample moves the codes by about 10 LSB, which the eight levels of the
conversion bench, whose codes run from about 16 to 1008, keep clear of both ends of the code range.
