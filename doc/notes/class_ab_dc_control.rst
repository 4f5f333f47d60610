Class-AB control of the output source, coupled at DC
====================================================

This change was designed and run on the schematic alone, and it is not in the design. The drawn
core keeps the class-A source, and the changed schematic and its recovery deck (benches/recovery.sp)
are kept on the branch class-ab-dc until the noise row and the case of fast MOS with wcs passives
are met and the core is redrawn.

In this change the output source M7 is driven from out1 through a floating class-AB control in the
manner of Monticelli. A floating pair sits between out1 and M7's gate (source_gate): the NMOS M17 from
source_gate to out1 and the PMOS M18 from source_gate to out1, in a well of its own. M19 feeds the
pair with 40 uA from the bias line, and M20, under the cascode M11, takes the same current back out
of out1, so the first stage's currents are unchanged. The gates of the pair come from two diode
stacks of one bias unit each. M22 and M23 are replicas of M17 and M6, M24 and M25 of M7 and M18, so
each stack closes a translinear loop with its output device. The quiescent currents follow the
stacks over process, supply and temperature, and a rising step pulls out1 and M7's gate down
together, so M7 sources the step's charge and gm7 adds to gm6 at the second pole. No capacitor or
resistor holds M7's gate, so the gate has no memory beyond the pair's own time constant of a few
nanoseconds.

The change removes the class-A filter of M7's gate (R1, C1). M7 is 160 um by 0.5 um so that its gate, which
the pair now drives, stays small, and Rz falls to 0.28 kOhm because gm6 + gm7 puts the nulling zero
near the crossover at 1 kOhm.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 10 22 68

   * - Device
     - Size
     - Reason
   * - M7
     - 160 um by 0.5 um, 32 fingers
     - small gate for the pair to drive
   * - M17
     - 8 um by 0.5 um, 2 fingers
     - NMOS of the pair, at the density of M22
   * - M18
     - 16 um by 0.5 um, 4 fingers
     - PMOS of the pair, own well, at the density of M25
   * - M19
     - 32 um by 1 um, 8 fingers
     - four bias units into the pair, so that M18's gm keeps the pole at M7's gate high
   * - M20
     - 16 um by 2 um, 4 fingers
     - returns the pair's current through M11
   * - M21, M27
     - 8 um by 1 um
     - one bias unit each for the NMOS stack and for the sinks' diode
   * - M22, M23
     - 4 um and 1.35 um by 0.5 um
     - replicas of M17 (half its width) and of M6 (one twentieth)
   * - M24, M25
     - 4.5 um and 8 um by 0.5 um
     - replicas of M7 (one 36th, above M6's share so that M18 carries half of the pair's current)
       and of M18 (half its width)
   * - M26, M28
     - 4 um by 2 um
     - the PMOS stack's sink and its diode, long for a low Vdsat at the bottom of the stack
   * - M29, M30
     - 32 um by 10 um
     - MOS capacitors of about 3 pF on the stacks' outputs, to keep the stacks' noise off M6 and M7
   * - R2 (Rz)
     - 1 um by 0.8 um rppd
     - 0.28 kOhm

Every finger of the pair and the stacks is 4 um wide or less. Single fingers of 24 um and 48 um
moved the PSP threshold of M18 by up to 0.18 V against its narrower replica, and the pair then
carried 2 to 10 uA in M18 against 50 to 65 uA in M17.

Headroom
--------

The pair needs source_gate above out1 by its own saturation voltage, and at ss_1v14_m40 Vsg7 + Vgs6
at the class-A currents (0.59 V and 0.55 V) left 5 mV. The lower quiescent current and the short
M7 leave 0.12 V there, and the PMOS stack leaves 65 mV across M26. M7 carries 0.29 mA at tt, 0.21 mA
at ss_1v14_m40 and 0.32 mA at ff_1v26_85, and the supply current of the driver core and the DAC at
tt falls from 0.678 to 0.630 mA. These are operating points of the stability deck at 0.6 V output,
run with ngspice in a scratch folder on the deck that ``signoff sim`` writes, with the ota
subcircuit replaced.

Results
-------

Each figure is from ``signoff sim`` on the schematic, with ``--samples 0`` on the settling bench.
The baseline is the unchanged schematic of commit 338ddf3 on the same machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, condition
     - Baseline
     - Class-AB control
     - Limit
   * - settling, tt_1v20_27 at 1.14 V and 85 C
     - 0.143 mV
     - 0.032 mV
     - 0.29 mV
   * - settling, ss_1v14_m40 at 1.14 V and 85 C
     - 0.916 mV
     - 0.238 mV
     - 0.29 mV
   * - settling, ff_1v26_85 at 1.14 V and 85 C
     - 0.163 mV
     - 0.103 mV
     - 0.29 mV
   * - settling, ff_wcs_1v20_27 at 1.14 V and 85 C (crossings.toml)
     - 0.977 mV
     - 0.358 mV
     - 0.29 mV
   * - settling, tt_1v20_27, ss_1v14_m40 and ff_1v26_85
     - not run
     - 0.016, 0.009 and 0.076 mV
     - 0.29 mV
   * - phase margin, tt_1v20_27, ss_1v14_m40 and ff_1v26_85
     - ff 65.48 deg
     - 67.43, 73.86 and 61.12 deg
     - 60 deg (target 63 at ff)
   * - phase margin in hold, the same corners
     - ff 78.21 deg
     - 75.59, 82.03 and 69.35 deg
     - 45 deg
   * - phase margin at 1.14 V and 85 C, tt, ss and ff
     - not run
     - 66.64, 71.51 and 61.04 deg
     - 60 deg
   * - DC gain, the three corners
     - 71.08, 72.87 and 67.18 dB
     - 69.53, 70.90 and 66.36 dB
     - 66 dB (target 67)
   * - offset of the open loop, the three corners
     - 0.22, 0.24 and 0.34 mV
     - -2.44, -3.66 and -1.19 mV
     - none
   * - noise, the three corners
     - 0.218, 0.174 and 0.244 mV
     - 0.273, 0.213 and 0.314 mV
     - 0.25 mV (target 0.24)
   * - start-up, the three corners
     - not run
     - 0.51, 0.48 and 0.55 us
     - 2 us
   * - bias unit, the three corners
     - not run
     - 10.30, 11.46 and 9.32 uA
     -
   * - recovery after 7 us at col 0 V, ff_1v26_85 (crossings.toml)
     - 0.557 mV, 57.2 ns (*)
     - 0.216 mV, within 0.29 mV after 47.5 ns
     - 0.29 mV
   * - rising step after 7 us at the bottom of the span, ff_1v26_85
     - 0.146 mV (*)
     - 0.005 mV
     - 0.29 mV
   * - recovery after 7 us at col 0 V, ss_1v14_m40 at 1.14 V and 85 C
     - not run
     - 0.045 mV, within 0.29 mV after 43.6 ns
     - 0.29 mV
   * - rising step after 7 us at the bottom of the span, ss_1v14_m40 at 1.14 V and 85 C
     - not run
     - 0.224 mV, within 0.29 mV after 48.7 ns
     - 0.29 mV

The baselines marked (*) come from ngspice on the recovery deck that ``signoff sim`` wrote, with the
unchanged ota subcircuit put back in a scratch folder. The other recovery figures come from
``signoff sim benches/crossings.toml recovery --corner C --schematic``, the deck benches/recovery.sp. It holds the column at 0 V for 7 us, which pins out1
low with M7 fully on, returns it into the span at a track edge, holds that level for 7 us and then
steps the output from 0.3 V to 0.9 V. Both edges are judged against the value 2.2 us or more after
the edge. The capacitor-coupled drive read 7.5 mV and took 3.67 us in the first case at
ff_1v26_85, and 0.332 mV in the second at ss, 1.14 V and 85 C (design review, R4 and R6).

The control meets the settling row at 1.14 V and 85 C at the three corners of the specification,
and it misses with fast MOS and wcs passives. The noise row is missed at tt_1v20_27 and ff_1v26_85,
and the DC gain has 0.36 dB in hand at ff_1v26_85, so the change is not ready to land. The offset of
the open loop moves by 2 to 4 mV, because the 40 uA that M20 returns comes from an NMOS mirror while
M19 is a PMOS one, and their ratio moves over the corners.

At ss_1v14_m40 the settling bench reads 0.009 mV, which ``signoff sim`` reports as a figure that
seems not to be printed in mV. The waveform settles that far, so the settling bench will need its
as_printed setting for that figure before a sign-off run. On the branch the layout is not redrawn,
so ``make all`` stops at the extraction of driver_core, whose comparison with the schematic fails.

The class-A source of the design misses 0.29 mV at 50 ns after the column has been outside the span
for 7 us (0.557 mV at ff_1v26_85, the baseline above). No row of the specification covers that
case.

Noise
-----

The pair and its stacks sit in series with M7's gate, where near and above the crossover the first
stage no longer suppresses them, and M19 and M20 add their current noise to out1. Runs of the noise
deck (the deck that ``signoff sim signoff/atisar.toml noise --corner ff_1v26_85`` writes, run with
ngspice in a scratch folder with the ota subcircuit replaced) located the excess. With 20 uA in the
pair the noise read 0.363 mV, 0.348 mV with M19 and M20 replaced by ideal sources, 0.315 mV with the
stacks' sources replaced by ideal ones and 0.300 mV with the MOS capacitors on the stacks. The
spectrum is 1.4 times the baseline's from 1 kHz to 30 MHz and 2.7 times at 110 MHz. Larger stack
capacitors, a lower gm in M19 and M20 for their current, or more Cc with more tail current are the
next levers.

Attempts
--------

Each attempt was run with ngspice on the decks that ``signoff sim`` writes for the settling deck at
ss_1v14_m40, 1.14 V and 85 C, and for the stability, openloop and noise decks at ff_1v26_85, with
the ota subcircuit replaced in a scratch folder.

.. list-table::
   :header-rows: 1
   :widths: 40 32 28

   * - Change
     - Result
     - Why it was left
   * - 20 uA in the pair, M7 240 um by 0.5 um, single wide fingers, Rz 1 kOhm
     - 1.843 mV, 68.3 deg
     - M18 carried 7 uA, so the pole at M7's gate sat near the crossover
   * - 60 uA in the pair, M7 160 um, pair at 1 um, 4 um fingers, Rz 1.0, 0.5 and 0.28 kOhm
     - 1.454, 0.451 and 0.574 mV, 73.95, 67.3 and 64.4 deg
     - the pair's gates kicked the stacks' outputs, which recovered with about 10 ns
   * - the same with the pair at 0.5 um, Rz 0.5 and 0.28 kOhm
     - 0.405 and 0.100 mV, 65.8 and 62.8 deg, 63.3 dB, 0.404 mV
     - 60 uA through M11 took M4 into triode and the DC gain, and the noise
   * - 20 uA in the pair, Rz 0.28 kOhm
     - 0.356 mV, 68.8 dB, 0.363 mV
     - settling
   * - 60 uA returned at d2, above M9, with the stack capacitors
     - 0.155 mV, 60.1 deg, 65.8 dB, 0.342 mV
     - the margin and the DC gain
   * - 40 uA returned at d2, or half at d2 and half under M11
     - 0.357 mV (signoff sim) and 59.9 deg, or 0.312 mV and 60.5 deg
     - M9 at 60 uA lowers the pole at d2, and settling and margin suffer
