Floating nets on the rppd bodies
================================

The extracted driver core holds one net for each rppd segment that is joined to nothing but
capacitance, and the sign-off ties each of them to ground through 1e15 Ohm (the Rfloat lines of
build/signoff/driver_core/netlists/driver_core.spice). There are 39, one for every segment: 28 in
the string row, 10 in the biasn row and ota.R2 in the mirror row. None of them is metal. Magic's
IHP technology gives the resistor body its own layer type (pres), which is in no connect rule, so
every body becomes a node of its own that the device's SPICE line leaves out. The node carries the
body's area capacitance to the substrate and small couplings to the heads beside it.

For example, net_102_34_25_38 is the body of the third ota.R3 segment in the string row, 1 um by
9 um from (102.34, 25.38) um, with 1.4 fF to vss. Its lower head is net_102_34_24_95. In
build/signoff/driver_core/cells/driver_core/flat.ext the body is node a_20468_5076# of type pres,
and it is the second node named on the segment's rsubckt line.

A lone rppd of 1 um by 9 um from the kit's generator extracts in the same way, with 1.59 fF on its
body node, so no change to layout/driver_core.tcl can remove these nets short of removing the
resistors. They are harmless, because the kit's rppd model already places the body capacitance on
its bn terminal (parameters cax and cpx), and a floating body node keeps Magic's estimate from
being counted a second time.

An Rfloat line on any other net is a real fault. The expected ones are exactly the pres nodes of
flat.ext, one for each rsubckt rppd device.
