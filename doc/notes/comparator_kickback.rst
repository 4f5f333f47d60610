Comparator kickback on the floating top plate
=============================================

With inp on a floating 2.2 pF plate and inn on 50 Ohm, as in conversion, a transient of the comparator
run outside the benches needed inp 5 to 10 mV above inn for a high decision at all three corners. When
the clock rises the tail node falls by about 0.45 V and pulls the input gates down through their
gate-source capacitance. On inn the 50 Ohm source restores the voltage at once, while the top plate
keeps the step, so the comparator saw a negative input through the integration. Capacitors of 10 fF
from the internal clock to each input now put back the charge, and bench comparator measures an offset
of -1.1 to +1.1 mV on the floating plate (offset_mv).
