$isunknown of a concatenation in Icarus
=======================================

The controller testbench reported X on the outputs in every cycle after reset, although every bit
printed as 0 or 1. Icarus Verilog 13 returns 1 for ``$isunknown`` of some concatenations of known bits
(``{a, b}`` with a 1-bit ``a`` and a 10-bit ``b``), while it gives the right answer on a declared vector.
The testbench gathers the outputs into one declared vector and tests that.
