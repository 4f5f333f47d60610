package require tcltest
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Total) $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}
runAllTests

lassign $::totals total passed failed skipped
if {$passed + $failed + $skipped != $total} {
    set failed [expr {$total - $passed - $skipped}]
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $total == 0}]
