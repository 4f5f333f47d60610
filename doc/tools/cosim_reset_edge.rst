Reset in d_cosim needs an edge
==============================

In ngspice the controller's outputs were all low, with b9 low instead of the mid-scale pattern, from
time 0 until the first rising clock edge, although rst_n was held low from the start. Verilator models
the asynchronous reset as an edge-triggered event, and a reset that is low from time 0 gives no edge, so
the registers keep Verilator's zero start values until a clock edge runs the reset branch. A bench that
needs the reset values before its first clock edge must start rst_n high and pull it low (the d_cosim
check deck does so at 2 ns). Otherwise the values are correct from the first clock edge on.
