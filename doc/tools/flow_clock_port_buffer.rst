The clkc port buffer is not sized
=================================

With a first load of 150 fF on clkc, the routed design drove the port through a sg13g2_buf_1 with a
slew of 0.95 ns at the slow corner, and no repair step resized it. The buffer that the flow puts at
the port lies on the generated clock's path, which the design repair did not treat, and the clock
tree builder skipped the net because it already had a buffer (CTS-0105). The comparator buffers its clock
itself (one inverter of 1 um and 0.5 um), so the load is now 50 fF, for which the buffer gives
0.34 ns, inside the 0.5 ns that the constraints set. A larger load shows in the electrical count
that the flow script prints, and then needs the port's buffer sized by hand.
