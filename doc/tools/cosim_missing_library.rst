A missing d_cosim library is not an error
=========================================

With the library path pointing at a file that did not exist, ngspice printed "d_cosim failed to load
simulation binary", ran the transient with every controller output held low and exited with status 0.
The d_cosim model reports the failure as a message and carries on. Run ``make cosim`` before any bench
that holds sar_logic, and judge a bench on figures that an idle controller cannot produce (the d_cosim
check reads code 1023 and 665, for example).
