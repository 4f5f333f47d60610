Settling tail from the second stage's bias filter
=================================================

With 52 kOhm and 1.4 pF between pbias and the gate of the 400 uA source M7, a full-scale step left an
error that shrank by only a third between 40 and 50 ns after the track edge. The output's swing
couples into the filtered node through M7's gate-drain capacitance, and the filter's 180 ns time
constant lets the disturbance of M7's current decay slowly, while the loop suppresses it only by its
gain at that frequency. At 2.2 kOhm the tail is gone (0.06 mV at 50 ns in a driver-only test with a
lumped DAC, against 0.15 mV) and the integrated noise rose by about 1 percent, because the bias
unit's own noise is small beside the input pair's and the resistors'.
