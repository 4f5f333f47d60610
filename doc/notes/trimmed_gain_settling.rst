Settling at the fast corner's trimmed gain code
===============================================

The conversion bench trims the gain at its own corner and finds code 6 at ff_1v26_85, while the
settling, stability, open-loop and noise decks held code 4 at every corner. Once they ran the same
search (benches/gain_search.spice), the settling bench read 0.5085 mV at 50 ns at ff_1v26_85 on the
rising step with code 6 (``signoff sim signoff/atisar.toml settling --corner ff_1v26_85 --samples
0`` at commit b3fa887, extracted core), inside 0.29 mV only from 51.0 ns, against 0.161 mV with code
4 in the sign-off run of a268cd9. At the same code the driver noise was 0.2479 mV, the phase margin
62.9 degrees and the DC gain 67.4 dB. Code 6 makes the output step about 5 percent larger and the
feedback factor about 3 percent smaller, and at code 4 the step had entered the band at 49.4 ns, so
there had been no time in hand.

Cause
-----

A copy of the settling deck with the op-amp's nodes saved showed the rising step slewing at about
40 V/us from 6 to 17 ns, overshooting by 64 mV at 22 ns and ringing near the crossover through
-3 to -5 mV at 40 ns. The output's swing left three kicks on the op-amp's bias nodes.

- vnc, the NMOS cascodes' gate, fell by 58 mV when the mirror's sources dropped and came back over
  some tens of ns through the 1/gm of the replica M13, which left a slow tail on the error.
- vpc, the PMOS cascodes' gate on 19 kOhm, fell by 60 mV when the tail followed the inverting input
  down.
- M7's gate rose by about 6 mV for the whole slew. The displacement current of M7's gate-drain
  capacitance and the wiring beside it, an estimated 8 uA, flowed through R1 (0.6 kOhm), so M7 lost
  part of its current while it slewed.

Attempts
--------

Each attempt is the settling deck of ``signoff sim signoff/atisar.toml settling --corner C
--samples 0`` run on a copy of the extracted netlist with the named device values changed, error at
50 ns at the corner's trimmed code (6, 1 and 4 at ff_1v26_85, ss_1v14_m40 and tt_1v20_27).
The capacitors are the kit's MOS devices added to the netlist, and the last row is on the core
redrawn with the capacitor on vnc and the smaller R1.

.. list-table::
   :header-rows: 1

   * - Change
     - ff_1v26_85
     - ss_1v14_m40
     - tt_1v20_27
   * - none
     - 0.5085 mV
     - 0.1189 mV
     - 0.0703 mV
   * - Cf 0.5 pF and 2.2 pF of NMOS capacitor on vnc
     - 0.0982 mV
     - 1.099 mV
     - 0.2185 mV
   * - 4.4 pF of NMOS capacitor on vnc
     - 0.1730 mV, from 49.3 ns
     - 0.1117 mV
     - 0.0538 mV
   * - the same with Rz 1.2 kOhm
     - 0.1646 mV
     - 0.2019 mV
     - 0.0592 mV
   * - the same with M6 33 um wide
     - 0.1630 mV
     - 0.1174 mV
     - 0.0466 mV
   * - the same with out1 held above 0.28 to 0.33 V by an ideal clamp
     - 0.35 to 0.56 mV
     -
     -
   * - the same with M7 10 percent wider
     - 0.0782 mV, from 47.9 ns
     -
     -
   * - the same with R1 at 0.12 kOhm
     - 0.0525 mV, from 48.2 ns
     - 0.1388 mV
     - 0.0566 mV
   * - the same with 1.8 pF of PMOS capacitor from vpc to vdd
     - 0.0271 mV, from 48.1 ns
     - 0.0653 mV
     - 0.0248 mV

A larger Cf puts a lead in the feedback factor (63 to 68 degrees and 0.235 mV of noise at ff), but
its pole RfCf of about 3 ns lies in the signal path and slows the falling step at the cold corner.
A larger Rz or a wider M6 buys about a quarter of a nanosecond, and Rz slows the cold corner. The
clamp kept M6 on while the output slewed and took current from M7. A wider M7 would cost about
40 uA of supply current. The capacitor on vnc alone raised the noise at ff_1v26_85 by 0.2 uV, the
smaller R1 took 0.2 uV off and the capacitor on vpc 0.3 uV.

Fix
---

At 1.14 V and 85 C the unchanged core read 0.480, 0.307 and 0.922 mV at tt, ss and ff (codes 3, 1
and 6), and the same kicks were its cause there.

The design takes M17 (an NMOS capacitor of 40 um by 10 um in four fingers, about 4.4 pF) on vnc,
M18 (a PMOS capacitor of 16 um by 9 um in four fingers, about 1.8 pF) from vpc to vdd, and R1 5 um
wide (about 0.12 kOhm), drawn in layout/driver_core.tcl. On the redrawn, extracted core, with
``signoff sim signoff/atisar.toml BENCH --corner C --samples 0`` at commit 33ebd13:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27 (code 4)
     - ss_1v14_m40 (code 1)
     - ff_1v26_85 (code 6)
   * - Settling at 50 ns
     - 0.0195 mV, from 36.4 ns
     - 0.0577 mV, from 42.8 ns
     - 0.0233 mV, from 48.1 ns
   * - Settling at 1.14 V and 85 C
     - 0.1312 mV (code 3)
     - 0.2260 mV (code 1)
     - 0.2246 mV (code 6)
   * - Driver noise
     - 0.2184 mV
     - 0.1704 mV
     - 0.2478 mV
   * - Phase margin in track
     - 74.4 deg
     - 86.2 deg
     - 63.5 deg
   * - DC gain at 0.6 V output
     - 71.16 dB
     - 72.82 dB
     - 67.41 dB

With the column's edge at 1 ns in place of 0.1 ns, starting at the track edge (a copy of the same
decks with the column source's two edges changed), the error at 50 ns is 0.0192, 0.0640 and
0.0593 mV at tt, ss and ff, inside 0.29 mV from 36.8, 43.3 and 48.6 ns.
