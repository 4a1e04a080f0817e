package require tcltest 2.5
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# keep the totals, which runAllTests clears before it returns
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {[info exists numTests(Total)]} {
        set ::totals [list $numTests(Passed) $numTests(Failed)]
    }
}
runAllTests
lassign $::totals passed failed
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
