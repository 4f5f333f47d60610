Driver
======

The driver is an inverting amplifier with a gain of -2 about vr4 (0.4 V). It takes the column
through the column's own 2 kOhm and drives the DAC's bottom plates through the track switches. It is
a two-stage Miller op-amp (``ota``) biased by a beta multiplier with a CTAT share (``bias``), closed
by a continuous rppd string that carries the gain trim (``driver_network``). ``driver_core`` in
``spice/driver_core.spice`` joins the three, and is the drawn block (layout/driver_core.tcl).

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
     - the op-amp's output, to the track switches
   * - sense
     - in
     - top of the feedback string and of Cf, tied to out at the DAC by the level above
   * - pbias
     - out
     - the bias unit's gate line, for monitoring (a PMOS of 8 um by 1 um on it carries the unit)
   * - gain2, gain1, gain0
     - in
     - gain trim code, logic levels

Amplifier
---------

The first stage is a PMOS pair (M1, M2, 96 um by 0.5 um, 100 uA each, weak inversion) with PMOS
cascodes (M8, M9) and a wide-swing NMOS cascode mirror (M10, M11 over M3, M4). The lv NMOS devices
have an intrinsic gain of only 20 to 45 at 0.2 to 0.35 V of Vds, so a plain mirror cannot serve as
the load. The second stage is M6 with the source M7 (400 uA).

The stack under the tail is the tight spot. The tail sits at vr4 plus the pair's Vsg, 0.78 V at
ff_1v26_85, and the four devices under it need about 0.17 V each at 85 C. The NMOS cascodes are
wide and 1 um long, the mirror is 40 um by 2 um, a replica (M13 over the triode device M14) holds
the mirror just above its Vdsat, M6 is narrow enough that out1 (its Vgs) sits above the NMOS stack
when hot, and vpc (one unit into 19 kOhm) keeps M9 saturated above out1. The headroom note gives
Vds - Vdsat per device.

The op-amp's sources (M5, M12, M15) hang on pbias_filtered, which 5 kOhm (R4) and a MOS capacitor
(M16, 64 um by 25 um, about 24 pF) take from pbias, and M7's gate hangs on it through 0.12 kOhm (R1)
with 3 pF to vdd. The output's swing kicks M7's gate through its gate-drain capacitance and the
wiring beside it, and the loop suppresses a bias error that decays over some tens of ns poorly. The
filtered line keeps the kick small and spreads it over about 170 ns, which the loop holds, and
filters the bias core's noise. R1 is small because the displacement current of that capacitance
flows through it for the whole slew and would lift M7's gate, and with it take current from M7,
while the output rises.

The cascode gates are held by MOS capacitors: M17 (40 um by 10 um, about 4.4 pF) from vnc to vss
and M18 (16 um by 9 um, about 1.8 pF) from vpc to vdd. A full-scale step moves the mirror's sources
and the tail by about 0.1 V, which the cascodes' gate-source capacitance would otherwise pass to vnc
and vpc, and vnc then returns only through the replica's 1/gm, over some tens of ns. The capacitor
on vpc also filters the noise of R3 and M15.

Compensation
------------

The rule for a two-stage op-amp used at a closed-loop gain A0 (Frequency Compensation, AMPAD
lecture notes, section "Choosing the value of Cc based on closed-loop gain", case (i)) gives
Cc = 1.73 gm1/(A0 omega2) for 60 degrees, with omega2 = gm6/(C_E + C_L) (H. Aboushady, Stability
and Frequency Compensation, "Pole Splitting"). A0 is the noise gain in use, 3 for an inverting gain
of -2. The rule gives the least Cc for 60 degrees. The input pair's integrated noise goes as the
noise gain times kT/Cc whatever its bias, so the noise row sets Cc above it: 2.0 pF (cap_cmim,
36.5 um square). Rz (1.0 kOhm of rppd) puts a left-half-plane zero near the second pole, which holds
the margin at 0.9 V output when hot. A larger Rz holds more margin there, but at the cold corner,
where rppd is high and 1/gm6 low, it brings the zero near the crossover and slows the settling
(the cold-corner settling note). Cf (0.3 pF across the string) cancels the input pair's pole
against the source resistance.

The quantities of the rule at each corner come from ``make loop_table``, which runs
benches/loop_table.sp on the schematic (doc/loop_table.rst, at commit 33ebd13): gm1 and gm6 at the
operating point with about 0.6 V out, C_E summed from the device capacitances on out1, C_L as the
admittance of a copy of the load in track at 1 MHz (string, Cf, DAC, switches and wiring), and the
drawn Cc as a lone cap_cmim at the corner. Crossover and margin are the stability bench's on the
extracted core, from the sign-off run that the README names. Every figure is at the corner's gain
code.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - Gain code
     - 4
     - 1
     - 6
   * - gm1, gm6
     - 1.36 mS, 3.30 mS
     - 1.61 mS, 4.14 mS
     - 1.17 mS, 2.68 mS
   * - C_E, C_L
     - 0.13 pF, 3.59 pF
     - 0.13 pF, 3.69 pF
     - 0.13 pF, 3.41 pF
   * - omega2
     - 8.9e8 rad/s
     - 10.9e8 rad/s
     - 7.5e8 rad/s
   * - Cc by the rule, drawn Cc
     - 0.88 pF, 2.00 pF
     - 0.85 pF, 2.20 pF
     - 0.90 pF, 1.80 pF
   * - Crossover, lowest margin in track
     - 29.4 MHz, 74.4 deg
     - 33.2 MHz, 86.2 deg
     - 27.0 MHz, 63.5 deg


Bias
----

The beta multiplier (M1 to M4, R1 of 9.6 kOhm, ratio 4, long cascodes M8 and M9) sets a PTAT unit
that goes as 1/(mu R^2) and rises with temperature. A copy of it biases MA, a wide, short NMOS in
weak inversion, and the follower MB holds MA's gate where MA takes that current. The gate voltage
(0.23 V at tt_1v20_27, falling 0.73 mV/K) across RC (13 kOhm) is a CTAT current, which MB's drain
delivers to the output diode MO together with a copy of the PTAT branch. About 70 percent of MO's
current is the CTAT share, so the unit falls slightly with temperature: the crossover is highest at
the cold corner, where settling binds, and lowest at the hot corner, where noise binds. Both shares
flow in rppd, so the resistor corner moves them alike. The MA loop has one operating point once the
beta multiplier runs, so the start-up device (M7, held on by the weak M5 until nbias rises) serves
both.

The unit current, copied from pbias into 0.6 V by the bias bench on the extracted core, is
10.04 uA at tt_1v20_27, 1.11 times that at ss_1v14_m40 and 0.90 times at ff_1v26_85. The crossings
runs on the schematic show the resistor corner's reach: 0.79 times with fast MOS and wcs passives,
1.33 times with slow MOS and bcs passives, at 1.2 V and 27 C.

Gain trim
---------

The string runs from sense to col: Rf in six segments of about 0.98 kOhm, seven steps of 50 Ohm,
and Rin of 0.85 kOhm. The op-amp's inverting input selects one of eight taps through a three-level
tree of NMOS switches (16 um by 0.13 um). No DC current flows in the tree, so its on-resistance does
not enter the gain. Each code line drives an inverter pair inside the core. The conversion bench
finds the code at its own corner, the one with the largest gain not above 2.0, so the span of 0.155
to 0.445 V lands inside the DAC's 0.3 to 0.9 V. The settling, stability, open-loop and noise benches
and the loop table run the same search (benches/gain_search.spice) by operating points before their
own analyses, so each driver figure is taken at the code that the trim selects at that corner, with
its supply and temperature. The rppd string's temperature coefficient moves the gain against the
column's fixed 2 kOhm by about 0.4 percent between 27 and 85 C, so at 1.14 V and 85 C the search
finds code 3 at tt, where code 4 gives 2.005.

Gain at each code and the code that the conversion bench chose, on the extracted core
(``signoff sim signoff/atisar.toml conversion`` at each corner):

.. list-table::
   :header-rows: 1

   * - Code
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - 0
     - 1.809
     - 1.907
     - 1.704
   * - 1
     - 1.853
     - 1.955
     - 1.745
   * - 2
     - 1.899
     - 2.005
     - 1.787
   * - 3
     - 1.947
     - 2.057
     - 1.830
   * - 4
     - 1.996
     - 2.110
     - 1.875
   * - 5
     - 2.047
     - 2.165
     - 1.921
   * - 6
     - 2.099
     - 2.223
     - 1.968
   * - 7
     - 2.153
     - 2.282
     - 2.018
   * - Chosen
     - 4
     - 1
     - 6

Corners and crossings
---------------------

The sign-off run judges every row with the extracted core at the three corners, each at its trimmed
gain code, and every transistor row of the specification is met there. Settling binds at
ss_1v14_m40 on the falling step (0.058 mV at 50 ns), and the phase margin and the driver noise bind
at ff_1v26_85 (63.5 degrees at 0.9 V output and 0.248 mV). At ff_1v26_85 the rising step
overshoots after slewing and rings near the crossover, and enters the 0.29 mV band at 48.1 ns. The
stretch row at 40 ns is met only at tt_1v20_27. The cold-corner and hot-corner settling notes give
the attempts that led to Rz and the filtered bias line as drawn, and the note on the fast corner's
trimmed gain code those that led to the capacitors on the cascode gates and the small R1.

The crossings runs (``make crossings``, doc/crossings.rst) take each block's shortest bench on the
extracted core to every crossing of 1.14 and 1.26 V with -40 and 85 C, at tt, ss and ff with their
own passives and at fast MOS with wcs passives and slow MOS with bcs passives, each bench at the
gain code that its own search finds there. The table of commit 33ebd13 has these misses, all on the
pending list:

- Settling misses at fast MOS with wcs passives and 85 C: 1.018 and 0.517 mV at 1.14 and 1.26 V
  (code 1), where the bias unit falls to 0.69 and 0.70 times typical. Every other case settles
  within 0.226 mV (ss, 1.14 V, 85 C), the row settling_1v14_85 among them.
- At slow MOS with bcs passives and 85 C the open-loop gain is 64.2 dB at 1.14 V and 63.8 dB at
  1.26 V, and the driver noise 0.2501 mV at 1.26 V (code 6). The bias unit is 1.18 to 1.21 times
  typical there.
- The bias unit spans 0.69 to 1.41 times typical, outside the 15 percent that the project's own row
  holds at the three corners, because both shares of the unit go as the inverse of the rppd sheet
  resistance and the CTAT share's Vgs follows the NMOS threshold. A CTAT share from a bipolar Vbe
  would take the threshold out.

Every cold case settles within 0.09 mV. The phase margin is at least 63.5 degrees (ff_1v26_85) at
every crossing. The extracted comparator's offset on the floating plate reaches 2.03 mV at ff,
1.14 V and 85 C (doc/comparator_crossings.rst), which the endpoint trim removes.

Margins
-------

The project holds the driver to design targets inside the specification's rows at the three
corners on the extracted core, each at its trimmed gain code (4, 1 and 6). Figures are from the
sign-off run that the README names. The settling time is the post script's settle_ns, the last time
that the worst bit of either step is outside 0.29 mV.

.. list-table::
   :header-rows: 1

   * - Target
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - Phase margin at least 63 deg
     - 74.4 deg
     - 86.2 deg
     - 63.5 deg
   * - Driver noise at most 0.24 mV
     - 0.218 mV
     - 0.170 mV
     - 0.248 mV, missed
   * - Error inside 0.29 mV from 45 ns, both steps
     - from 36.4 ns
     - from 42.8 ns
     - from 48.1 ns, missed
   * - DC gain at least 67 dB
     - 71.2 dB
     - 72.8 dB
     - 67.4 dB

At 1.14 V and 85 C the same run reads 0.131, 0.226 and 0.225 mV at 50 ns at tt, ss and ff (codes
3, 1 and 6), settled from 41.1, 48.6 and 49.6 ns. With the column's edge at 1 ns in place of 0.1 ns
the three corners settle from 36.8, 43.3 and 48.6 ns (the note on the fast corner's trimmed gain
code). The misses stand on the pending list as driver_margins.

Mismatch
--------

``make mc`` runs the open-loop and settling benches over 30 fixed-seed samples at tt_1v20_27 on the
extracted core. In its run at commit 7bf07e2, with code 4 in every sample, the input-referred
offset spanned -1.62 mV (sample 11) to +1.75 mV (sample 15) with a sigma of 0.75 mV about a
systematic 0.22 mV. Each sample now runs its own gain search, as each die is trimmed, and code 4's
gain of 1.996 lies close enough to 2.0 that the samples find code 3 in 19 and code 4 in 11. Settling
over the same 30 samples is the settling_mismatch row of the sign-off run: at most 0.037 mV at 50 ns
(sample 2, code 4).
