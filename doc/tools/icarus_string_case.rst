Icarus and a case on a string
=============================

The model bench first chose its mode with ``case (mode)`` on a string set from a plusarg. Icarus 13
compiled it, but at run time it printed "%load/v error: Net arg not a signal?" and "%cmp/u operand
width mismatch", and ran the tone record with the levels' settings. The mode is now chosen with if
and else on ``mode == "levels"``, which Icarus compares correctly. Two more things Icarus refused in
the model: a variable declared in an unnamed begin block (the blocks are named), and a variable
called ``before``, which is a keyword of SystemVerilog.
