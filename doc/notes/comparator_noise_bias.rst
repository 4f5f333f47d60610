Operating point for the comparator's noise
==========================================

A ``.noise`` of the comparator with its clock held high, run outside the benches at tt_1v20_27, gave
130 to 230 nV per root hertz at the input. With the clock high and equal inputs the operating point is
the latch's balanced state, in which the input pair's drains sit at 22 mV and the pair is in triode,
which is nothing like integration. Bench comparator therefore takes the density from the input pair
and tail at the integration bias (clock high, drains near vdd) and gets 3.3 nV per root hertz there.
