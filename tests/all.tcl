# Runs every tests/*.test in one interpreter and ends on the plain count line
package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
configure {*}$argv

set passed 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    # called after each file and once more at the end, with running totals
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}

# runAllTests returns 1 when a file stopped with an error outside a test,
# which leaves the rest of that file unrun, or when a test failed
set broken [runAllTests]

puts "$passed passed, $failed failed, $skipped skipped"
if {$broken && $failed == 0} {
    puts "a test file stopped with an error"
}
if {$passed == 0} {
    puts "no test ran"
}
exit [expr {$broken || $failed > 0 || $passed == 0}]
