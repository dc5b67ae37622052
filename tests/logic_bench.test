package require tcltest 2.5
namespace import ::tcltest::*
set logicHere [file dirname [file normalize [info script]]]
source [file join $logicHere .. scripts logic_bench.tcl]

proc logicRead {name names} {
    return [model_fit::read_figures [file join $::logicHere cases logic_$name.txt] $names]
}

test logic-bench-1 {counts of both benches, known answer} -body {
    logic_bench::counts [logicRead checks_good {checks failures}] [logicRead reset_good {samples unknowns}]
} -result {checks 1326 failures 3 samples 9805 unknowns 2}

test logic-bench-2 {a garbled count fails} -body {
    logic_bench::counts [logicRead checks_garbled {checks failures}] [logicRead reset_good {samples unknowns}]
} -returnCodes error -match glob -result {*failures as '3x'*}

test logic-bench-3 {a bench that ended early fails} -body {
    logic_bench::counts [logicRead checks_short {checks failures}] [logicRead reset_good {samples unknowns}]
} -returnCodes error -match glob -result {*only 12 checks}

test logic-bench-4 {a reset test without its count fails} -body {
    logicRead reset_missing {samples unknowns}
} -returnCodes error -match glob -result {*no line 'unknowns = ...'}

test logic-bench-5 {a count that is not whole fails} -body {
    logic_bench::counts {checks 1326 failures 1.5} {samples 9805 unknowns 0}
} -returnCodes error -match glob -result {*failures is '1.5', not a count}

cleanupTests
