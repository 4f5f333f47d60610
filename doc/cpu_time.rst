Simulation time
===============

The conversion deck runs the whole channel with the controller in the loop for one dummy and eight
conversions (1.83 us). Its CPU time sets how much of the CI budget the corners and any mismatch run
can take. Times below are one ngspice thread each, with two to four other simulations running on the
same 8-core machine, from ``signoff sim signoff/atisar.toml BENCH --corner CORNER`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - conversion, one run
     - 9.3 min
     - 10.1 min
     - 8.5 min
   * - settling, one run (1.11 us)
     - 2.1 min
     -
     -

The settling figure is the mean of 31 runs (the typical corner and 30 mismatch samples), which took
65.5 CPU minutes together. A mismatch run of the conversion deck would cost about 9 CPU minutes a
sample, so 30 samples need about 35 minutes of the 8 cores on their own, more than the CI budget
allows beside the other benches. The settling deck's mismatch run (about 8 minutes of the 8 cores)
fits.
