# usage: tclsh tests/run.tcl
package require tcltest
tcltest::configure -verbose {error} -testdir [file dirname [file normalize [info script]]]

foreach file [lsort [glob -directory [tcltest::testsDirectory] *.test]] {
    source $file
}
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
tcltest::cleanupTests
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
