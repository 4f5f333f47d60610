Gate leakage through the open-loop bench's DC path
==================================================

The first open-loop bench closed the loop at DC through 1 GOhm to the inverting input and put the
output at 0.38 V where 0.6 V was expected. The inverting input sat 72 mV below the virtual ground,
which is the PSP model's gate leakage of the input pair, a few tens of picoamperes, across 1 GOhm.
The bench uses 10 MOhm, which still leaves the loop open above a few microhertz with its 1 F test
capacitor.
