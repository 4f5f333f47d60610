Simulation time
===============

The conversion deck runs the whole channel with the controller in the loop for one dummy and eight
conversions (1.83 us), after a search of eight gain codes by operating points. Its CPU time sets how
much of the CI budget the corners and the mismatch run can take. Times below are one ngspice thread
each on the 8-core machine, with the extracted driver core in the channel, from the whole ``signoff
run signoff/atisar.toml`` of commit d968a3d on 2026-12-25, while seven or more other simulations ran
beside each.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - conversion, one run
     - 12.1 min
     - 12.8 min
     - 11.5 min
   * - settling, one run (1.11 us)
     - 3.4 min
     - 3.8 min
     - 3.0 min

Magic writes every finger of the core's transistors as a device of its own, 340 transistors that
merge into 59. The benches simulate the extraction with the fingers of each device
merged into one of m fingers (layout/merge_fingers.py, ``make build/merged/driver_core.spice``),
which the sign-off command matches against the schematic like Magic's own netlist. On the settling
deck at ss_1v14_m40 this took a single-thread run from 4 min 25 s to 3 min 19 s and gave the same
error to the microvolt. The conversion took 18 to 20 minutes a corner before, against the 9 to 10
minutes of the first cut's schematic core.

The settling mismatch row runs 30 samples of about 3 minutes, eight at a time, in about 13 minutes
of the 8 cores, and the sign-off command starts the three conversions only after them, whatever the
order of the benches in the configuration. The whole sign-off run took 28 minutes, and ``.ci/run``
on a clean clone of commit 039ca4f, with the build, the tests and the core's own sign-off, took 33
minutes against the 30 that CI aims at. A mismatch run of the conversion deck would cost about 12
CPU minutes a sample and is not made.

The model bench runs the transistor channel's conversion deck in a folder of its own beside its
block decks, so that each corner takes about as long as one conversion. In the sign-off run that
``.ci/run`` made on a clean clone of commit 6783920 the channel took 15.9, 16.3 and 15.5 minutes at
tt_1v20_27, ss_1v14_m40 and ff_1v26_85, and the block decks about 14 minutes, of which 9.6 to 10.0
are the four conversions of top_step.sp. The logic bench takes seconds and the flow bench about two
minutes. The spec rows took 30.6 minutes in all. The planted faults then took 11.8 minutes, nearly
all of it the track-switch fault, whose SNDR row reruns the whole model bench at ss_1v14_m40. With
the build, the tests, the core's own sign-off and ``make datasheet``, that ``.ci/run`` took 44.6
minutes against the 30 that CI aims at. The model bench and its fault are what the 14 minutes over
the aim are spent on.
