Design review
=============

The plan of the channel was reviewed before design work by reviewers who worked concrete cases through
it by hand, and a second reading of the plan added three cases (R1 to R3). Every case below held for
the plan, and the plan or the design was changed for it. The last column names the run that covers the
case. Runs are ``signoff sim signoff/atisar.toml BENCH --corner CORNER`` unless stated, and a run that
is not yet in place says so.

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
     - conversion at every corner. The trim search is not in place yet, so the conversion bench runs
       at the nominal code.
   * - DR2
     - Slewing charges Cc as well as the load. At ss with 300 uA in the second stage the rising
       full-scale step takes 45 to 62 ns against 50 ns.
     - serious
     - 400 uA second-stage source, slew budgeted with (I7 - I_Rf)/(C_L + Cc), mid-scale pattern on
       the DAC in cycle 15.
     - settling at ss_1v14_m40, both directions. The first cut misses there (0.735 mV, listed in
       the pending list).
   * - DR3
     - At ff_1v26_85 the bias current is 1.6 times typical while gm rises 1.1 times, so the first
       stage loses 3 dB and a 47 + 21 dB split gives 64 dB.
     - serious
     - Gain split sized at the hot corner, 72 dB at typical. The first stage is telescopic, because
       the lv NMOS mirror alone gives too little gain.
     - openloop at ff_1v26_85. The first cut misses there (57.3 dB, listed in the pending list),
       because the cascode stack loses headroom.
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
     - noise at every corner. The first cut misses at ff_1v26_85 (0.268 mV, listed in the pending
       list).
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
     - Rz between 1 and 1.5 kOhm, for a left-half-plane zero near 1.2e9 rad/s. The first cut uses
       0.85 kOhm with a Cc of 1.65 pF, which the noise row sets above the rule's 0.7 pF, and has 70 to
       85 degrees at the three corners.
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
