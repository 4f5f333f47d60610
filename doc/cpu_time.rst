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
block decks, and top_step.sp at three column levels side by side, so that each corner takes about as
long as one conversion. In the sign-off run that ``.ci/run`` made on a clean clone of commit d2a68a2
the channel took 15.7, 16.2 and 15.7 minutes at tt_1v20_27, ss_1v14_m40 and ff_1v26_85, and the
three top_step.sp runs about 12.2 minutes together. The logic bench takes seconds and the flow bench
about two minutes. The spec rows took 24.4 minutes in all, and the planted faults 8.0 minutes,
nearly all of it the track-switch fault, whose SNDR row reruns the whole model bench at
ss_1v14_m40. With the build, the tests, the core's own sign-off and ``make datasheet``, that
``.ci/run`` took 34.1 minutes against the 30 that CI aims at. A second ``.ci/run`` on a clean clone
of commit a0c47fb, with the same circuits, benches and figures, took 45.3 minutes (spec rows 33.4,
faults 9.9 minutes) and 289 CPU minutes against 213, so the machine's speed, not the work, moved by
about a third between the two. The run of commit 6783920 took 44.6
minutes, with the spec rows at 30.6 and the faults at 11.8 minutes, when the block decks of the
model bench ran one after another and the DAC's top-plate switch was of the MSB's size.

The ``.ci/run`` on a clean clone of commit a268cd9, the first with the comparator drawn and
extracted in the channel and the controller behind clock gates, took 79.8 minutes and 485 CPU
minutes. The spec rows took 55.2 minutes, the planted faults 20.3 minutes, and the comparator's
own sign-off under a minute. The three conversions took 33.4, 34.3 and 35.7 minutes at tt_1v20_27,
ss_1v14_m40 and ff_1v26_85, the model bench's transistor channel 34 to 36 minutes and its
top_step.sp runs 21 to 25 minutes, about twice the times above, with the same number of time
points (30913 in the conversion at tt_1v20_27). The conversion at tt_1v20_27, run by ``signoff sim`` on that tree
side by side with the same deck on the controller's RTL of the commit before the clock gates, took
19.7 and 20.0 minutes with the same codes, so the gates do not slow it. The same deck with the
comparator extracted took 15.0 minutes earlier that day, beside other work.

On 2026-12-26 three runs of the conversion deck at tt_1v20_27 by ``signoff sim`` overlapped, with
one to four other single-thread runs beside each on the 8 cores for most of their time and about ten
for two minutes. With the comparator extracted (commit
338ddf3) the run took 19.4 minutes, with the same tree and the comparator on its schematic 19.1
minutes, with the same codes, so the comparator's extraction costs no measurable time. The deck of
commit 558bcbc, which differs from that of d2a68a2 only in the top-plate switch's size, took 21.0
minutes (32619 time points). The model bench's copy of the d2a68a2 deck took 15.7 to 16.2 minutes in
that commit's sign-off run beside about fifteen other runs. The machine therefore ran the same work
at well under two thirds of its earlier speed. The runs of d2a68a2 and a268cd9 did nearly the same
work (the later one added the comparator's own sign-off and the flow bench's simulation of the
routed netlist, about six minutes of one core), so most of the rise from 213 to 485 CPU minutes
comes from the machine.

The ``.ci/run`` on a clean clone of commit 5a40899 on 2026-12-27 took 65.2 minutes and 404 CPU
minutes of user time, with the spec rows at 46.9 minutes and the planted faults at 13.5 minutes. Its
three conversions took 26.8, 28.1 and 30.0 minutes at tt_1v20_27, ss_1v14_m40 and ff_1v26_85, and a
settling run 3 to 4 minutes. From that commit on, the settling, stability, open-loop and noise decks
run the conversion bench's gain search (16 operating points) before their own analyses, so that
each is taken at the code that the trim selects. By hand at ff_1v26_85 the noise deck took 3.3 s of
CPU to load and solve one operating point and 26.9 s with the search, and the sign-off run makes 45
such runs (36 of them settling runs with the mismatch samples), about 18 CPU minutes in all.

``rusage all`` on the settling deck at tt_1v20_27 (3324 equations, 12089 time points, 26946
iterations) gave 229 s in all, 164 s of it loading the devices' matrix entries and 41 s factoring,
so the kit's PSP transistor models, not the matrix, set the time of a channel deck.

Attempts to shorten the runs
----------------------------

The sign-off run is bound by CPU time, not by the order of its runs. In the run of 6783920 the 30
settling samples filled the 8 cores for about 13 minutes, and the three conversions and the three
model benches then filled them again for about 16 minutes, of which the model bench's own transistor
conversion was the longest part. Each attempt below changed one deck that ``signoff sim`` had written for the landed design
(commit 558bcbc) and ran it alone on an idle core, against the same deck unchanged. Every change
but the last moved a figure or took longer, so only the last was taken.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Change
     - Time of one run
     - Effect on the figures
   * - ``xtrtol=7``, which keeps trtol at 7 when the controller's XSPICE devices are present
       (ngspice otherwise lowers it to 1 for the whole circuit)
     - conversion at tt_1v20_27 from 7.1 to 4.7 min
     - one code moves (157 to 156 at 0.404 V). The top-plate turn of top_step.sp at ff_1v26_85 moves
       from 4.44 to 4.05 mV, and the model's agreement there from 1 to 2 LSB
   * - the DAC's units of a bit as one cap_cmim instance with m=2^k
     - conversion from 7.1 to 14.0 min
     - none read, because it was slower
   * - settling deck with its largest step raised from 0.1 to 0.5 ns
     - 1.7 to 0.85 min
     - error at 50 ns at ff_1v26_85 from 0.0661 to 0.0530 mV, at ss_1v14_m40 from 0.1927 to 0.1901 mV
   * - the same with 0.2 ns
     - about a quarter shorter
     - 0.0661 to 0.0651 mV at ff_1v26_85, 4.843 to 4.872 mV at 40 ns
   * - top_step.sp beside the other block decks of the model bench
     - block decks from 6.3 to 4.5 min at ff_1v26_85 (top_step.sp alone)
     - none. The channel's conversion (7.3 min there) still sets the bench's length
   * - KLU in place of ngspice's own sparse solver (``klu`` in the options), 2026-12-26
     - settling deck at tt_1v20_27 by hand from 250 to 230 s of CPU. The conversion deck at
       tt_1v20_27 by ``signoff sim`` was still running after 27 minutes beside the same deck
       without it, which took 18.8 minutes, and was stopped
     - settling error at 50 ns 0.07029 to 0.07026 mV. Not taken, because the conversion is slower
   * - top_step.sp with its largest step raised from 0.05 to 0.1, 0.2 and 0.5 ns, 2026-12-26, each
       run by hand on the deck that the sign-off run of 84663ea wrote
     - at the low level at tt_1v20_27 from 11.5 to 9.1, 7.8 and 8.4 min
     - at that level the turns moved by at most 0.5, 2.3 and 7.9 uV. With 0.2 ns, at ff_1v26_85 one
       decision of the middle level flipped, which moved that conversion's turn by an LSB (5.461 to
       4.877 mV) and the level's mean by a third of one, and the turns of the other two levels moved
       by up to 19 uV. Not taken
