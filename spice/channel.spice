* channel: driver core, capacitor DAC and comparator
.subckt channel vdd vss col vr4 vcm vrefp vrefn gain2 gain1 gain0 track sample clkc
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 comp

xdriver vdd vss col vr4 out out pbias gain2 gain1 gain0 driver_core
xdac vdd vss out vrefp vrefn vcm top track sample b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
xcomparator vdd vss top vcm clkc comp comparator

* wire estimates
cwire_out out vss 20f
.ends channel
