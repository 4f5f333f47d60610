A test file that stops with an error counted as passed
=======================================================

A test file that raised an error before its first test (a missing procedure, a garbled line) left
``tclsh tests/all.tcl`` printing "0 failed" and exiting 0: tcltest's runAllTests catches the error,
prints "Test file error" and a closing list of such files, but counts no failed test. This was found by
running the runner on a scratch folder holding one good test file and one that calls ``error`` at its
top. The runner now counts the test files that reach their cleanupTests and adds each one that did not
to the failures, with a line that says so.
