Class-AB drive of the output source
===================================

With M7 a class-A source of 400 uA, the extracted core missed settling at 1.14 V and 85 C at every
process corner: 0.455 mV at tt, 0.582 mV at ss (falling step, decaying with about 8 ns) and
0.375 mV at ff (rising step ringing), and 2.741 mV with fast MOS and wcs passives, where the rising
step overshoots by 28 mV (``make crossings`` of commit acb1b01). The rising step slews on M7's
fixed current, and the second pole falls when hot, so no setting of Cc and Rz served both the
slow-hot and the fast-hot cases (the slow and hot settling note).

The change tried here couples out1 to M7's gate through CB, while the gate's DC comes from the
filtered bias line through R1. A rising step pulls out1 down and M7's gate with it, so M7 sources
the step's charge, and at the second pole gm7 adds to gm6. M7 is made short (0.5 um) so that its gate, 0.6 pF, lets CB couple about 0.83 of
out1's swing, and Rz falls to 0.3 kOhm, because with gm6 + gm7 a 1 kOhm Rz puts the zero low and
leaves the slow-hot case overdamped.

Attempts, each on a copy of the extracted core with the change added by hand (not redrawn), with
``signoff sim`` of the settling, stability, openloop and noise benches:

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Change
     - Result
     - Why it was left
   * - C1 removed, R1 150 kOhm, CB 4 pF, M7 as drawn (320 um by 1 um), Rz 1.0 kOhm
     - 0.183 and 0.150 mV at tt and ff, 1.14 V, 85 C, but 1.386 mV at ss, 1.14 V, 85 C (margin
       80 deg). 65.4 deg, 0.247 mV and 67.3 dB at ff_1v26_85
     - The larger gm lowers the nulling zero, and M7's 2.3 pF gate loads out1, so the slow-hot case
       is overdamped
   * - the same with Rz 0.75 and 0.6 kOhm
     - margin at ff_1v26_85 62.7 and 60.9 deg, slow-hot case still slow
     - the same trade as the class-A design
   * - M7 160 um by 0.5 um, CB 2 pF, R1 150 kOhm, Rz 1.0 and 0.6 kOhm
     - margin 70.3 and 65.3 deg at ff_1v26_85, 83.8 and 78.1 deg at ss, 1.14 V, 85 C
     - overdamped at the slow-hot case
   * - the same with Rz 0.3 kOhm
     - 0.275 mV at ss, 1.14 V, 85 C, 61.4 deg and 0.244 mV at ff_1v26_85
     - a tail of about 0.2 mV from the gate's 0.39 us time constant
   * - Cc 1.8 pF with Rz 0.3 and 0.45 kOhm
     - margin 58.7 and 60.8 deg at ff_1v26_85
     - the first misses the margin row, the second has none in hand
   * - CB 4 pF, R1 300 kOhm, M7 160 um by 0.5 um, Rz 0.3 kOhm, M6 of 6 fingers of 6.3 um by 0.7 um
     - 0.181 mV at ss, 1.14 V, 85 C, but 65.3 dB at ff_1v26_85 (58.7 dB at 0.9 V output)
     - the lower out1 puts the NMOS cascode M11 in triode
   * - CB 4 pF, R1 300 kOhm, M7 180 um by 0.5 um, Rz 0.3 kOhm, with Cc 2.2 pF and a 220 uA tail
     - 0.237 mV and 63.5 deg at ff_1v26_85, but 65.95 dB
     - the DC gain row
   * - CB 4 pF, R1 300 kOhm, M7 180 um by 0.5 um, Rz 0.3 kOhm
     - 0.150, 0.247 and 0.108 mV at tt, ss and ff at 1.14 V and 85 C, 0.316 mV with fast MOS and wcs
       passives there; 62.5 deg, 66.9 dB and 0.244 mV at ff_1v26_85
     - drawn, and left after review (below)

R1 is 300 kOhm so that the gate's time constant, about 1.4 us with CB and M7's gate, leaves a drift
of under 0.1 mV from 60 to 80 ns after a step.

The last variant was drawn (M7 at 44 fingers so that its four units in the rows are alike, R1 as 58
segments of 10 um in a row of its own, CB over the logic row) and passed DRC and LVS at 24972 um2.
With a quarter-size top-plate switch in the DAC, ``tclsh benches/crossings.tcl`` on its extraction
read 0.175, 0.133 and 0.182 mV at ss, ff and tt at 1.14 V and 85 C, 0.071, 0.049 and 0.156 mV at the
three corners, and 61.96 deg at ff_1v26_85, so it met the row at 1.14 V and 85 C.

It was not taken, because the review of the change (R4 to R8 of the design review) showed two
faults that no bench of the project had caught:

- The gate's memory is long. The loop moves out1 against the gate as it relaxes, which multiplies
  CB by about 1 + gm7/gm6, so the time constant is 2.6 to 3.9 us rather than 1.4 us. The settling
  bench takes its final value 300 ns after the edge, inside that tail. Against the value reached
  after 7 us the error at 50 ns is 0.191 mV at ff_1v26_85 where the bench reads 0.125 mV, and a
  rising step after 7 us at the bottom of the span reads 0.332 mV at ss, 1.14 V and 85 C.
- A column outside the span for 7 us pins out1, and the gate moves by about 110 mV. Back in the
  span, the error at 50 ns is 7.5 mV at ff_1v26_85 and the output takes 3.67 us (18 conversions) to
  come within 0.29 mV, against 48 ns with the class-A source.

A class-AB control that is coupled at DC (a translinear loop between out1 and M7's gate) has no
such memory, and is the next attempt. Its benches need a final value taken after the slowest time
constant of the output stage, and a recovery from a column outside the span.
