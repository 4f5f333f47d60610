Simulation time
===============

The conversion deck runs the whole channel with the controller in the loop for one dummy and eight
conversions (1.83 us), after a search of eight gain codes by operating points. Its CPU time sets how
much of the CI budget the corners and the mismatch run can take. Times below are one ngspice thread
each on the 8-core machine, with the extracted driver core in the channel, from the whole
``signoff run signoff/atisar.toml`` of the README's results, while seven or more other simulations
ran beside each.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - conversion, one run
     - 18.8 min
     - 19.9 min
     - 18.3 min
   * - settling, one run (1.11 us)
     - about 4.5 min
     -
     -

The extracted core made the conversion about twice as slow as the schematic core (9 to 10 minutes
in the first cut). The settling mismatch row runs 30 samples of about 4.5 minutes, eight at a time,
so it takes about 20 minutes of the 8 cores, and the sign-off command starts the three conversions
only after them, whatever the order of the benches in the configuration. The whole sign-off run
took 47 minutes with the crossings runs sharing the machine, against the 30 minutes that CI aims
at. A mismatch run of the conversion deck would cost about 19 CPU minutes a sample and is not
made.
