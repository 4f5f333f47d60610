package require tcltest
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

# a test file that stops with an error never reaches its cleanupTests, and runAllTests only
# reports it in a line of its own, so the files that got there are counted
set finished_files 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable numTestFiles
    set ::test_files $numTestFiles
    if {[string match *.test [info script]]} {
        incr ::finished_files
    }
    set ::totals [list $numTests(Total) $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}
runAllTests

lassign $::totals total passed failed skipped
if {$passed + $failed + $skipped != $total} {
    set failed [expr {$total - $passed - $skipped}]
}
set broken_files [expr {$test_files - $finished_files}]
if {$broken_files > 0} {
    puts "$broken_files test files stopped with an error, each counted as one failure"
    incr failed $broken_files
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $total == 0}]
