Bias current against the supply
===============================

The start-up row counts from the supply at 90 percent to the bias current within 5 percent of its
final value. On a 1 ms ramp the supply takes 100 us over its last 10 percent, so the bias current
itself must move by less than 5 percent over that range. The first beta multiplier moved by 6 percent
at tt_1v20_27 and 9 percent at ss_1v14_m40, because the drain of the degenerated NMOS follows the
supply and the lv NMOS has a low output resistance. Long-channel cascodes on both NMOS devices (5 um,
threshold near 0.2 V from the reverse short-channel effect) hold the two drains together about
0.25 V above ground. The current now moves by 2 to 3 percent, and the 1 ms ramp is ready when the
supply reaches 90 percent.
