One d_cosim controller per deck
===============================

A deck with two sar_logic instances ended in a segmentation fault right after ngspice warned about a
duplicate value in ``cm_irreversible()``. Both instances load the same library, and the Verilator shim
that vlnggen compiles in keeps its previous outputs in one static array, so two instances share state.
Every deck must hold exactly one sar_logic, which is the case in the channel.
