Comparator layout offset from unequal coupling
==============================================

The first drawn comparator passed DRC and LVS, but bench comparator failed on its extracted netlist
at tt_1v20_27. The output stayed low for +0.3 mV, so decision_ns was not measured, and offset_mv on
the floating plate was 6.3 mV against -0.03 mV for the schematic. The devices were mirror images,
but the wiring was not. The clock track in the channel between the latch and load rows lay next to
the latch_p track, with latch_n one level further away, and the M4 feed from the clock buffer
crossed only the left half. The extraction gave 1.71 fF from clk_int to latch_p and 0.95 fF to
latch_n.

The offset follows such differences closely. Once the clock track had been moved to the level
between the two latch tracks, a transient run outside the benches with driven inputs still gave
1.4 mV on the extracted netlist. The same netlist with every coupling capacitance set to the mean
of its mirror pair gave 0.005 mV, and the remaining difference of 0.11 fF between clk_int to latch_p
and clk_int to latch_n alone gave 0.94 mV. Differences of 0.1 to 0.4 fF on the drain nodes
(to vss, to the clock and to the opposite input) gave 0.1 to 0.25 mV each.

The layout now keeps every wire that moves during a decision symmetric about the axis:

- The clock reaches the axis on M4 over the vdd strap, where no latch or drain wire lies under it,
  and runs down the axis to the tail's gate. C3 and C4 meet on Metal5 across the axis and drop onto
  it there.
- The reset gates of the load row take the clock from an M4 bus along their gate bars, not from a
  channel track.
- The drain tracks lie between two vss tracks at the same pitch, so each has one vss neighbour and
  the other drain as the other.
- The tail device in the middle of the pair row is flanked by dummies, so that both halves of the
  pair see the same neighbours.

The offsets at tt_1v20_27 are given below. The driven offset is a bisection in that transient run,
and the plate offset is offset_mv of bench comparator. At ss_1v14_m40 the present layout gives
-0.73 mV on the plate, and both decisions of the bench are right.

==================  ==================  ===================
Netlist             Driven inputs (mV)  Floating plate (mV)
==================  ==================  ===================
Schematic           -0.005              -0.03
First layout        not run             6.3
Present layout      -0.11               0.44
==================  ==================  ===================

Two faults of the script showed up on the way. The kit's generators load the cell they draw, so a
capacitor generated after the top cell was loaded took the labels that followed, and every cell
is now generated first. A vss track that was joined to nothing passed LVS, because it holds no
device, and was found only as an unnamed net in the extracted netlist. A net named net_* in
build/extracted/comparator.spice is a fault.
