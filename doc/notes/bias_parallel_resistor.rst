Resistor across the beta multiplier's unit device
=================================================

The first attempt at a bias current that is nearly flat over temperature put an rppd resistor from
nbias to vss, across the gate and source of the unit NMOS (M3), so that the loop would carry a share
Vgs3/R that falls with temperature. A transient of the bias alone, started with every node at 0 and
the unit copied into 0.6 V, gave 3.8 uA at tt_1v20_27 with 52 kOhm, 2.6 uA with 130 kOhm and
7.5 uA with 260 kOhm, where a monotonic trend was expected. The resistor gives the loop a second
stable state in which M3 is nearly off and the resistor carries the whole branch current, and the
start-up branch cannot tell the two states apart.

The CTAT share is now made outside the loop. A copy of the PTAT unit biases a wide, short NMOS (MA)
in weak inversion, a follower (MB) holds MA's gate where MA takes that current, and the gate voltage
across RC sets a current that falls by about 0.3 percent per kelvin. MB's drain and a copy of the
PTAT branch are summed in the output diode MO, which the op-amp's sources mirror. Both shares flow
through rppd of the same width, so the resistor corner moves them alike. The loop of MA and MB has
one operating point once the beta multiplier runs, and needs no start-up of its own.
