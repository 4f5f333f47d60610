No gating check on the strobe gate
==================================

``report_checks -to`` the enable pin of the NOR that forms clkc found no path, in either the setup or
the hold direction. OpenSTA inferred no clock gating check on this gate, which drives a port and
no register, so the enable (the inverted fire) was timed nowhere. Its change must fall
while clk is high, or the comparator sees a short extra strobe at the start of cycle 5. The
constraints now find the gate behind the clkc port's buffer and put two data checks on it, from its
clock pin to its enable: hold against the rising edge and setup against the falling edge.
