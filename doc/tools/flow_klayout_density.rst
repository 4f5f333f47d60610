Density rules on the routed controller
======================================

The platform's KLayout deck on the controller's GDS reported 15 errors, and every one was a density
rule (global Activ, GatPoly, Metal1 to Metal5 and TopMetal density, and the coverage of 800 um
windows), each marked on the whole 111 um die. These rules hold over a chip with its fill, which a
block of about 0.01 mm2 cannot meet on its own. The flow script runs the platform's maximal deck with
``densityRules=false``, so every other rule group stays on, and adds its count to the detailed
router's. The density rules are left to the chip that places the channel.
