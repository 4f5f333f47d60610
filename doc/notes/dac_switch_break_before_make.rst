Break-before-make at the MSB
============================

In a transient of bit 9's ``tgate`` and ``dac_switch`` with its plate, run outside the benches at all
three corners, the gate of the vrefp switch crossed vdd/2 25 to 37 ps before the NMOS gate of the track
switch on the falling edge of ``track``, so vrefp and the driver output were shorted for a moment. The
NMOS gate of the MSB track switch (64 um at 0.3 um) was pulled down by a device of width ``wd`` only,
and the delay chain in ``dac_switch`` was four minimum inverters. The pull-down is now twice ``wd`` and
three stages of the chain are at L 0.5 um, which gives a margin of 295 ps or more in bench ron at every
corner.
