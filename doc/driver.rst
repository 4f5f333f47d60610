Driver
======

The driver is an inverting amplifier with a gain of -2 about vr4 (0.4 V). It takes the column
through the column's own 2 kOhm and drives the DAC's bottom plates through the track switches. It is
a two-stage Miller op-amp (``ota``) biased by a beta multiplier (``bias``), closed by a continuous
rppd string that carries the gain trim (``driver_network``). ``driver_core`` in
``spice/driver_core.spice`` joins the three.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - col
     - in
     - column, through the column's 2 kOhm outside the core
   * - vr4
     - in
     - 0.4 V reference, the non-inverting input
   * - out
     - out
     - to the track switches and the string
   * - gain2, gain1, gain0
     - in
     - gain trim code, logic levels, code 4 nominal

Amplifier
---------

The first stage is a PMOS pair (M1, M2, 96 um by 0.5 um, 100 uA each) with PMOS cascodes (M8, M9)
and a wide-swing NMOS cascode mirror (M10, M11 over M3, M4). The lv NMOS devices have an intrinsic
gain of only 20 to 45 at 0.2 to 0.35 V of Vds, even 8 um long, so a plain mirror cannot serve as the
load. With the cascodes the first stage gives 50 dB at the typical corner.

The PMOS cascode gate vpc is one bias unit into 13 kOhm of rppd (0.13 V at the typical corner). The
cascode wells sit on the tail, as do the pair's, so the input devices keep about 0.2 V of Vsd. The
NMOS cascode gate vnc comes from a replica stack (M13 over M14) in which the lower device runs in
triode, so M3 and M4 sit just above their saturation voltage. M3 and M4 run in strong inversion
(2 um long) to keep the mirror's share of the noise small.

The second stage is M6 (gm 3.7 mS) with the source M7 (400 uA). M7's gate takes pbias through
2.2 kOhm and 1.4 pF to vdd. A slower filter (52 kOhm) lowered the noise by less than 1 percent and
left a settling tail, because the output's swing couples into that node through M7's Cgd.

The compensation follows the rule for a two-stage op-amp used at a closed-loop gain A0 (Frequency
Compensation, AMPAD lecture notes, section "Choosing the value of Cc based on closed-loop gain",
case (i)): Cc = 1.73 gm1/(A0 omega2) for 60 degrees, with omega2 = gm6/(C_E + C_L). A0 is the noise
gain in use, 3 for an inverting gain of -2, and C_L is the load in track (the DAC, its switches, Cf
and the wiring, about 3 pF). With the operating point below (gm1 1.34 mS, gm6 3.74 mS, C_E about
0.4 pF) omega2 is near 1.1e9 rad/s and the rule gives about 0.7 pF. A Cc sized for unity gain
would be three times larger. The first cut carries 1.65 pF, between the two, because the first stage's
noise goes as kT/Cc and the driver noise row binds. The noise and stability benches at tt_1v20_27,
run on a copy of the schematic with Cc at 0.8 pF (23 um square), gave 0.317 mV of noise against the
0.25 mV row, and 55 degrees at 0.9 V output with a crossover of 70 MHz. With Rz the margin is then 78 degrees at the
typical corner, well above the 60 degrees that the rule aims at, and the crossover is 38 MHz. Moving
Cc toward the rule's value buys bandwidth for the slow corner's settling only if the noise is
lowered elsewhere, which is the main trade of the corner work.

Cc is 1.65 pF (cap_cmim, 33 um square) and Rz is 0.85 kOhm (rppd). Rz sits below the 1 to 1.5 kOhm
of the plan because the margin is already near 80 degrees and a larger Rz raised the integrated
noise. Cf (0.3 pF across the string) cancels the input pair's pole against the source resistance and
narrows the noise bandwidth.

Bias
----

The beta multiplier sets a 10 uA unit at the typical corner with 6.8 kOhm of rppd and a ratio of 4.
Both NMOS devices carry long-channel cascodes (M8, M9, 5 um long). The reverse short-channel effect
puts their threshold near 0.2 V, so the mirror drains sit about 0.25 V up and follow each other,
and the unit current moves by 2 to 3 percent over the top 10 percent of the supply. Without them it
moved by 6 to 9 percent, which fails the start-up row on a 1 ms ramp.

The start-up device M7 pulls pbias into nbias while the sense node is high. A weak PMOS (0.6 uA)
holds sense high until nbias rises, and M6 then pulls sense to ground, so M7 carries femtoamperes
once running.

Gain trim
---------

The string runs from out to col: 5.8 kOhm, seven 50 Ohm steps, and 0.85 kOhm. The amplifier's inverting
input selects one of the eight taps through a three-level tree of NMOS switches (8 um, 0.13 um). No
DC current flows in the tree, so its on-resistance does not enter the gain. Each code line drives an
inverter pair inside the core.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Gain, tt_1v20_27
     - 1.806
     - 1.850
     - 1.896
     - 1.943
     - 1.992
     - 2.043
     - 2.095
     - 2.150

The gains were taken from a DC sweep of the column from 0.2 to 0.4 V at each code, with the
schematic, outside the sign-off benches.

Operating point
---------------

At tt_1v20_27 with the output at 0.6 V, from an operating point of the schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply current of the core
     - 622 uA
   * - Bias unit
     - 9.7 uA
   * - Tail, second stage
     - 191 uA, 392 uA
   * - gm1, gm6, gm of M3
     - 1.34 mS, 3.74 mS, 0.80 mS
   * - tail, out1, vpc, vnc
     - 0.861 V, 0.423 V, 0.130 V, 0.646 V

Results
-------

All figures are from the schematic with estimated wire loads, by ``signoff sim signoff/atisar.toml
BENCH --corner CORNER``. Noise figures are .noise estimates.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - dc_gain (openloop)
     - at least 66 dB
     - 72.9
     - 76.6
     - 57.3, missed
   * - phase_margin (stability)
     - at least 60 deg
     - 78.4
     - 84.9
     - 70.5
   * - phase_margin_hold (stability)
     - at least 45 deg
     - 90.4
     - 97.6
     - 82.7
   * - driver_noise (noise)
     - at most 0.25 mV
     - 0.235
     - 0.193
     - 0.268, missed
   * - startup (startup)
     - at most 2 us
     - 1.08
     - 1.06
     - 1.06
   * - settling (settling)
     - at most 0.29 mV
     - 0.081
     - 0.735, missed
     - 0.086
   * - settling_mismatch, worst of 30 (settling)
     - at most 0.29 mV
     - 0.166
     - 2.24, missed
     - 0.166
   * - settling time (settling)
     -
     - 36.1 ns
     - 56.6 ns
     - 26.0 ns

The crossover at tt_1v20_27 is 38 MHz, and the lowest margin falls at 0.9 V output. With the start-up
device's gate tied to vss (tests/faults/no_startup.patch), startup reads 1020 us at tt_1v20_27 and
ss_1v14_m40.

Corners
-------

At ss_1v14_m40 the bias unit falls to 7.1 uA (0.73 times typical), so the second stage slews at
about 0.7 times its typical rate and the crossover drops to 34 MHz with 85 degrees of margin. The
full-scale step then settles in 57 ns against 50 ns.

At ff_1v26_85 the first stage's stack (input pair, PMOS cascode, NMOS cascode, mirror) needs about
0.9 V between the tail and ground, and the tail sits at 0.82 V, so M9 and M11 leave saturation and
the first stage falls to 35 dB. The same corner carries 1.3 times the typical bias current and 1.19
times the typical kT, which puts the noise at 0.268 mV. Wider devices in the stack lower the
saturation voltages at the cost of capacitance on out1 and of more mirror noise.

The slow corner wants more bandwidth and the hot corner less, so the spread of the bias current
between the two (0.73 to 1.34 times typical) is what leaves no common setting of Cc. A bias whose
current moves less across process and temperature is the main lever for the corner work.
