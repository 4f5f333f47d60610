Design review
=============

The architecture of the channel was reviewed before design work by reviewers who worked concrete
cases through it by hand, and a second reading added three cases (R1 to R3). Every case below held
for the architecture, and the architecture or the design was changed for it. The last column names
the run that covers the case. Runs are ``signoff sim signoff/atisar.toml BENCH --corner CORNER``
unless stated, and a run that is not yet in place says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - DR1
     - Gain is Rf/(Rin + 2 kOhm) with rppd against a fixed column resistance. At ss_1v14_m40 the gain
       is 2.115, so 0.16 V lands at 0.908 V and reads 1023, and a full-scale tone clips.
     - serious
     - 3-bit gain trim of Rf at its virtual-ground end, found by a trim search in the conversion and
       model decks. The 2 kOhm stays a fixed resistor in every bench.
     - conversion at every corner, which finds its code in the same deck (4, 1 and 6 at tt, ss and ff)
       and converts 0.155 to 0.445 V without a clipped code.
   * - DR2
     - Slewing charges Cc as well as the load. At ss with 300 uA in the second stage the rising
       full-scale step takes 45 to 62 ns against 50 ns.
     - serious
     - 400 uA second-stage source, slew budgeted with (I7 - I_Rf)/(C_L + Cc), mid-scale pattern on
       the DAC in cycle 15.
     - settling at ss_1v14_m40, both directions, 0.193 mV at 50 ns on the extracted core (the
       cold-corner settling note).
   * - DR3
     - At ff_1v26_85 the bias current is 1.6 times typical while gm rises 1.1 times, so the first
       stage loses 3 dB and a 47 + 21 dB split gives 64 dB.
     - serious
     - Gain split sized at the hot corner, 72 dB at typical. The first stage is telescopic, because
       the lv NMOS mirror alone gives too little gain.
     - openloop at ff_1v26_85, 67.3 dB after the headroom fix of DR11.
   * - DR4
     - A minimum-length transmission gate at 0.6 V, ss, 1.14 V and -40 C sits at or below threshold,
       and three switches in series would need about 0.55 pF a side.
     - serious
     - One track switch per bit, scaled by weight. Lengths from an R_on sweep that uses the reverse
       short-channel effect. Switch capacitance counted in the load.
     - ron at ss_1v14_m40 (recorded in the switch sizing note), stability and settling at
       ss_1v14_m40.
   * - DR5
     - R_on of the track path peaks at mid-span, so a near-Nyquist tone lags by R_on C dv/dt and a
       noise-only model prints about 58 dB where the channel gives 54.6 dB or less.
     - serious
     - Track path R_on at 0.6 V at most 140 Ohm at the sizing corner (85 Ohm for the stretch row).
       The model applies R_on(v) C dv/dt from the switch sweep.
     - ron at ss_1v14_m40. sndr on the model is not in place yet.
   * - DR6
     - The 400 uA second-stage source copies the bias 30 to 40 times, so the bias core's noise
       reaches the output at 0.28 to 0.39 mV.
     - serious
     - RC filter on the second stage's bias inside the op-amp.
     - noise at every corner, 0.249 mV at ff_1v26_85. The filtered bias line of DR12 filters the
       op-amp's other sources as well.
   * - DR7
     - A start-up bench that only ramps the supply from 0 V can pass with no start-up device.
     - serious
     - Start from the zero-current state with the supply up, and from 1 ms and 1 us ramps. A planted
       fault removes the start-up device and must fail the row.
     - startup at every corner, and its planted fault.
   * - DR8
     - omega2 = gm6/(C_E + C_L) is 16 % high against the full expression, so Rz = 1/gm6 gives about
       56 degrees.
     - minor
     - Rz between 1 and 1.5 kOhm, for a left-half-plane zero near 1.2e9 rad/s. Rz is 1.0 kOhm with a
       Cc of 2.0 pF, which the noise row sets above the rule's 0.9 pF. A larger Rz brings the zero
       near the crossover at the cold corner and slows settling there (the cold-corner settling
       note). The margin is 61.7 to 85.4 degrees at the three corners.
     - stability at every corner.
   * - R1
     - The mid-scale pattern in cycle 15 leaves the top plate floating with the charge of the last
       sample, so the DAC enters the next track window as if charged to the old input, and a
       full-scale step starts 0.6 V from its target. A bench that starts from a precharged DAC hides
       it.
     - serious
     - sample rises again in cycle 15 with track low, so the top plate returns to vcm while the
       mid-scale pattern is applied. The settling bench converts a real full-scale sample and runs
       cycles 4 to 15 before each measured window.
     - settling, whose deck runs the whole sequence. The logic test checks sample in cycle 15.
   * - R2
     - A track switch PMOS whose body is tied to one of its terminals forward-biases the other
       terminal's junction by up to 0.6 V during hold, which leaks at 85 C and pulls the bottom
       plates.
     - serious
     - Every track and top-plate switch PMOS has its body on vdd. The R_on sweep was run with that
       connection. At ff_1v26_85 the MSB switch's PMOS with its body on the driver side carried
       3.2 uA in hold with 0.6 V across it, and 0.12 nA with its body on vdd (a scratch deck on a
       copy of the schematic).
     - hold_leak at every corner, on the project's own row track_hold_leak (at most 10 nA, which
       moves the MSB bottom plate by about 2 uV through its reference switch). 1.2 nA at
       ff_1v26_85.
   * - R3
     - Phase margin is lowest at the top of the output span, where Rf takes the most of the second
       stage's current, so a bench at 0.6 V can pass while the driver is below 60 degrees at 0.9 V.
     - serious
     - The stability bench runs at 0.3, 0.6 and 0.9 V output, and the lowest margin is the figure.
     - stability at every corner.

Corner closure and the drawn core
---------------------------------

A second review read the landed first cut with its measured figures and worked cases by hand. Its
cases continue the numbering above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - DR9
     - Cc at the rule's value (about 0.7 pF) fails the noise row, because the input pair's
       integrated noise goes as the noise gain times kT/Cc whatever its bias. 0.317 mV was
       measured at 0.8 pF and tt_1v20_27.
     - serious
     - Cc is set by noise (2.0 pF) and the rule gives the least Cc for 60 degrees (0.9 pF). The slow corner's
       speed comes from the bias (DR10) and the bias line (DR12), and the noise was lowered at the
       trim tree and the pbias filter. The driver description tabulates the rule's quantities per
       corner.
     - stability, settling and noise at every corner, and loop_table in the crossings runs.
   * - DR10
     - The beta multiplier's unit current goes as 1/(mu R^2), 0.73 times typical at ss_1v14_m40 and
       1.34 times at ff_1v26_85, the wrong way round for both settling and noise.
     - serious
     - A CTAT share (Vgs of a weak-inversion NMOS across rppd) summed with the PTAT unit. The unit
       is 1.12 times typical at ss_1v14_m40 and 0.90 times at ff_1v26_85. The project's own row
       bias_spread holds it within 15 percent.
     - bias and startup at every corner.
   * - DR11
     - At ff_1v26_85 the four devices under the tail need more than the 0.78 V the tail sits at,
       so the NMOS cascode and mirror leave saturation and the gain falls to 57 dB.
     - serious
     - Wider and longer NMOS cascodes, a wider mirror with its replica resized, M6 narrower so that
       out1 rises when hot, and vpc raised. Vds - Vdsat per device is in the headroom note.
     - openloop at every corner and at ff with 1.14 V in the crossings runs.
   * - DR12
     - A full-scale step leaves a tail that decays over 30 to 120 ns, because the output's swing
       kicks the bias line through M7's gate-drain capacitance.
     - serious
     - The op-amp's sources hang on a filtered line (5 kOhm into a MOS capacitor of about 24 pF,
       about 170 ns), and M7's gate is tied to it through 0.12 kOhm.
     - settling at every corner, both directions. The tail at tt_1v20_27 fell from 0.22 to 0.02 mV
       on the schematic (the bias-line note), and the larger capacitor halved the residue at
       ss_1v14_m40 on the extracted core (the cold-corner settling note).
   * - DR13
     - Once the core is drawn, a bench that wires bias, ota and the string itself, or reads a device
       current by its schematic name, no longer simulates the extraction, and a fault in the
       schematic alone no longer reaches it.
     - serious
     - Every bench instances driver_core. The core brings the top of the string and Cf out as sense,
       which the channel ties to out. stability cuts the loop between out and sense, openloop reads
       the probed inverting input in closed loop, startup reads node voltages and a copy of the
       pbias port. The start-up fault patches the schematic and the layout script together.
     - startup and its planted fault, stability and openloop at tt_1v20_27 before and after the
       move (figures unchanged but for the closed-loop gain, which now loads out with Rf to the
       virtual ground as in use).
   * - DR14
     - The model takes offsets only from the driver and the comparator, but the top-plate switch's
       charge is the one charge sampled. The first cut's raw codes put the channel's offset near
       2 LSB, and 20 fC from the switch's NMOS half on 2.3 pF is near 9 mV, so a residue of 6%
       after cancellation already breaks the 1 LSB agreement.
     - serious
     - The model bench's top_step.sp runs driver, DAC, top-plate switch, comparator and the real
       controller through two track and sample edges and two conversions, and brackets where the
       decision turns against the sampled value. The model's top-plate step is set from that turn.
       A transient of the converting channel showed that the comparator's kickback on the floating
       plate moves the turn by about 2 mV, which a static deck with the comparator idle misses (the
       note "Model offset at the top plate").
     - model at every corner (model.agreement_lsb, model.turn_mv).
   * - DR15
     - With a flat bias, slow and hot at 1.14 V becomes the slowest settling case, and the tail
       source's headroom is tightest at ss, 1.14 V and -40 C.
     - minor
     - Both are crossings.
     - the crossings runs.
   * - DR16
     - A swapped pair of fingers passes DRC and LVS and moves no figure with capacitance-only
       extraction.
     - minor
     - The planted layout fault is a missing via in the string.
     - lvs of driver_core with its planted fault.

Operating range and margin
--------------------------

A third review read the plan for the whole operating range with the design as it stood and worked
cases by hand. Its cases continue the numbering above. The first class-AB drive of M7 for DR18 was
then read by a reviewer who had no part in it, who ran 14 simulations on a copy of the extracted
core with the change added by hand, and those cases (R4 to R8) follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - DR17
     - A switched-capacitor resistor in the beta multiplier carries no current at a DC operating
       point, so only a parallel rppd sets the bias there. For it to move gm by under 2% it may
       carry at most a fifth of the conductance, and the operating point's current is then about
       4% of the running value. The phase margin, DC gain and noise rows, all taken at an
       operating point, would be judged at that bias.
     - serious
     - The bias stays rppd.
     - stability, openloop and noise at every corner.
   * - DR18
     - At slow devices, 1.14 V and 85 C the error decays with about 7.6 ns, so linear settling alone
       needs a crossover near 26.5 MHz there, while the noise at ff_1v26_85 holds the crossover
       near 28 MHz. That window of about 1.06 is narrower than the loop's spread of 1.25 between
       the two hot cases, most of which is the cmim corner of Cc.
     - serious
     - The time must come from the output stage, by a class-AB drive of M7 that sources a rising
       step's charge and adds its gm to gm6 at the second pole. A row of the project's own holds
       settling at 1.14 V and 85 C at every process corner, and stays pending until met. The first
       attempt, a capacitor from out1 to M7's gate, met the row and failed review (R4 and R6), so
       the design is unchanged (the note "Class-AB drive of the output source").
     - settling_1v14_85 at every corner, driver_noise at every corner, ``make crossings``.
   * - DR19
     - A constant-gm bias brings the cold slow corner back to 0.73 times the typical current,
       where the second stage's current less the string's falls from 273 to 209 uA, which the
       first cut showed settling at 57 ns. Restoring it needs about 490 uA in M7, and the
       channel's transistors would then take 0.79 of the 0.8 mA before the controller. It also
       brings back 1.34 times the current at ff_1v26_85, where the first cut lost its DC gain.
     - serious
     - No constant-gm bias. The cold corner's slew comes from the class-AB drive.
     - supply_current, settling at ss_1v14_m40.
   * - DR20
     - A triode NMOS for Rz at out1 needs its gate near 1.5 V at ss, 1.14 V and -40 C, above the
       supply. A long device that fits adds about 15 pF of channel, a distributed RC with its
       corner under the crossover, and if it cuts off Cc is disconnected.
     - serious
     - Rz stays rppd.
     - phase_margin at every corner.
   * - DR21
     - A bootstrapped track switch whose boost capacitor is charged to the supply lifts the gate to
       2.16 V at 0.9 V and 1.26 V, and its discharge cascode then sees about 1.45 V against the
       kit's 1.32 V. Capping the gate at 1.32 V leaves 0.42 V of Vgs at 0.9 V, so the switch opens
       at the top of the span.
     - serious
     - The boost capacitor is charged to about 1.0 V from a reference, and reset holds track low
       until it is charged.
     - not yet in place, because the bootstrapped switch is not built. Its bench will print every
       device's largest terminal voltage at ff, 1.26 V.
   * - R4
     - The settling bench takes its final value 300 ns after the edge. With M7's gate coupled to
       out1 through CB and held by 300 kOhm, the output drifts for microseconds, so at ff_1v26_85
       the bench read 0.125 mV on the falling step where the error against the value after 7 us
       is 0.191 mV, and a rising step after 7 us at the bottom of the span read 0.332 mV at ss,
       1.14 V and 85 C.
     - serious
     - The coupled gate was not taken. A driver with a time constant longer than the track window
       needs a settling bench that holds each level for five of them and takes the final value
       after as long.
     - the reviewer's long-track deck on the hand-edited core. No bench of the project yet, because
       the design has no such time constant.
   * - R5
     - The gate's time constant is 2.6 to 3.9 us, not 1.4 us, because the loop moves out1 against
       the gate as it relaxes and multiplies CB by about 1 + gm7/gm6. After power-up at
       ss_1v14_m40 the core's supply current is 0.455 mA at 1 us and 0.684 mA at 10 us against
       0.699 mA, while the start-up row covers the bias alone.
     - minor
     - As R4. A wake-up time would have to be stated and benched.
     - the reviewer's power-up deck on the hand-edited core.
   * - R6
     - A column outside the span for 7 us pins out1 and moves the coupled gate by about 110 mV. Back
       in the span, the error at 50 ns is 7.5 mV at ff_1v26_85 and the output takes 3.67 us to come
       within 0.29 mV, against 48 ns with the class-A source.
     - serious
     - As R4. A class-AB control coupled at DC has no such memory. A bench of recovery from a
       column outside the span comes with it.
     - the reviewer's overload deck on the hand-edited core.
   * - R7
     - At slow MOS with bcs passives and 85 C the open-loop gain is 64.0 dB at 1.14 V and 63.6 dB
       at 1.26 V, and the driver noise 0.256 mV, on the landed design, against 66 dB and 0.25 mV.
       The driver description said the gain held at every crossing.
     - serious
     - Listed in signoff/pending and in the driver description. The bias unit is 1.18 to 1.21
       times typical there, because it goes as the inverse of the rppd sheet, which the pending
       row on the bias's passives covers.
     - ``make crossings``.
   * - R8
     - The change's figures came from the old layout's wiring with M7 at 45 fingers, while the
       redraw has 44, and the 58 segments of R1 add 57 floating rppd body nets to the 39 of the
       pending row.
     - minor
     - Every figure of a change is taken on its own extraction. The redraw is not landed.
     - the drawn variant's runs in the class-AB note.
   * - R9
     - The settling deck held code 4. The trim's code 6 at ff_1v26_85 gave 0.51 mV at 50 ns.
     - serious
     - Driver decks search the trim. Capacitors hold both cascode gates, R1 is 0.12 kOhm.
     - settling, every corner.
