Data files of a bench run outside sign-off
==========================================

After the stability bench began to write its loop gain with ``wrdata stability.txt``, ``make test``
left stability.txt in the project's root and tcltest warned of a file left behind by stability.test.
wrdata writes into ngspice's working folder. Under sign-off that is the run's own folder, but the
test runs the bench's control block with ``exec ngspice -b`` from the project's root. The test has
to run ngspice from its temporary folder (``cd [temporaryDirectory]`` around the exec) or delete
the file after each run.
