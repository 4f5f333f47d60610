Cc at the rule's value fails the noise row
==========================================

With Cc at 0.8 pF, close to 1.73 gm1/(3 omega2), the noise bench at tt_1v20_27 read 0.317 mV
against 0.25 mV, and the stability bench read 55 degrees at 0.9 V output (runs on a copy of the
schematic). The first stage's noise integrated over the closed-loop bandwidth goes as kT/Cc, and the
rppd string and the trim tree add their share over the same bandwidth. Cc was set to 1.65 pF, which
meets both rows at the typical corner with 78 degrees, and the corner work has to lower the noise
elsewhere before Cc can move toward the rule.
