Comparator decision following the previous one
==============================================

In a transient of the first comparator at tt_1v20_27, run outside the benches, an input of -0.3 mV
after a decision on +0.3 mV was read high again. The NAND set-reset latch sat directly on the
StrongARM's output nodes, and its input capacitance depends on the state it holds, so the two output
nodes carried unequal loads that favoured the last decision. Each output node now drives its own
inverter pair, which sees the same state on both sides during reset, and bench comparator gives the
right sign for both inputs at every corner.
