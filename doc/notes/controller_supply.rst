Controller supply current
=========================

The specification holds the channel's supply current to 0.8 mA at typical. The channel's transistors
draw 0.704 mA at tt_1v20_27 (sign-off run of d2a68a2), so the controller has 96 uA at most. The
flow bench reads 159.7 uA from the routed netlist's power report (191.6 uW at the typical Liberty,
1.2 V and 25 C, with 0.0625 transitions a cycle on inputs and internal nets and the clock at 80 MHz). About 65% of
it is clock power in the 29 flip-flops and the clock tree, which toggle every cycle whether or not
their register changes. The specification's supply row counts the transistors of the channel
and is met, but with the controller's estimate beside it the channel draws about 0.86 mA.

Not mended. The ten code flip-flops load once a conversion, so gating their clock would take about a
third of the flip-flops off the clock. It needs an integrated clock gate from sg13g2_stdcell in the
RTL and its timing checks in the flow. Neither was tried here.
