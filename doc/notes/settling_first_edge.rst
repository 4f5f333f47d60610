Settling bench measured one direction only
==========================================

The settling bench's post script dropped the first rising track edge of its record, on the
assumption that the record began with one. The record begins in track, so the first rising edge is
the measured window at 350 ns, where the output falls to 0.3 V, and only the window at 800 ns,
where it rises to 0.9 V, was judged. The first cut's figures and the first sign-off runs of this
design were therefore of the rising step alone. A waveform of the slow corner showed a falling step
still 0.7 mV from its final value at 50 ns while the bench printed 0.31 mV.

The post script now measures every rising track edge, and its tests build a record with two long
windows and a slow bit after the first one. Re-measured on the records of the same sign-off run,
the falling step sets the figure at tt_1v20_27 (0.193 mV) and ss_1v14_m40 (0.715 mV, settled at
61 ns), and the rising step at ff_1v26_85 (0.297 mV).
