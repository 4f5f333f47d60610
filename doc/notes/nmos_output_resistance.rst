Low output resistance of the lv NMOS
====================================

The first stage must give about 50 dB, because the second stage is loaded by the 9 kOhm of the string
and the column and gives only 22 dB. A sweep of a 10 um wide sg13_lv_nmos at a gm/Id of 12 gave gm/gds
of 18 at 1 um and 32 at 8 um with 0.2 V across it, against 160 and 620 for the PMOS at 0.6 V. A plain
NMOS mirror as the load, or a longer one, cannot reach that gain, and a long mirror loads the
first stage's output with gate area. The first stage is therefore telescopic, with PMOS cascodes on
the pair and a wide-swing NMOS cascode mirror, which gives 50 dB at tt_1v20_27. The cost is headroom:
the four devices need about 0.9 V at ff_1v26_85, where the tail sits at 0.82 V.
