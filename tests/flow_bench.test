package require tcltest 2.5
namespace import ::tcltest::*
set flowHere [file dirname [file normalize [info script]]]
source [file join $flowHere .. scripts flow_bench.tcl]

proc flowCase {name} {
    return [file join $::flowHere cases flow_$name]
}

proc flowSlacks {args} {
    set files {}
    foreach name $args {
        lappend files [flowCase sta_$name.log]
    }
    set slacks [flow_bench::worst_slacks $files]
    return [list [format %.4f [dict get $slacks setup]] [format %.4f [dict get $slacks hold]]]
}

# Routing: 12 then 3 router violations, 2 then 1 antenna nets, so the last of each
test flow-route-1 {routing violations are the last router count plus the last antenna count} -body {
    flow_bench::route_violations [flowCase route.log] [flowCase route.json]
} -result 4

test flow-route-2 {a route log whose metrics give another count fails} -body {
    flow_bench::route_violations [flowCase route.log] [flowCase route_other.json]
} -returnCodes error -match glob -result {*counts 3 violations*'0'}

test flow-route-3 {metrics without the router's count fail} -body {
    flow_bench::route_violations [flowCase route.log] [flowCase route_no_count.json]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors*}

test flow-route-4 {a garbled last router count fails instead of falling back to the first} -body {
    flow_bench::route_violations [flowCase route_garbled.log] [flowCase route.json]
} -returnCodes error -match glob -result {*unparsed routing violations line*}

test flow-route-5 {a route log without the antenna check fails} -body {
    flow_bench::route_violations [flowCase route_no_antenna.log] [flowCase route.json]
} -returnCodes error -match glob -result {*no ANT-0002 line*}

test flow-route-6 {a missing route log fails} -body {
    flow_bench::route_violations [flowCase route_absent.log] [flowCase route.json]
} -returnCodes error -match glob -result {flow: no *flow_route_absent.log}

test flow-route-7 {missing metrics fail} -body {
    flow_bench::route_violations [flowCase route.log] [flowCase route_absent.json]
} -returnCodes error -match glob -result {flow: no *flow_route_absent.json}

# Kit DRC: one Cnt.d item from the main deck and two M1.b items, which the
# last deck also counts
test flow-drc-1 {DRC errors are every item of the merged report} -body {
    flow_bench::drc_errors [flowCase drc.log] [flowCase drc.lyrdb]
} -result 3

test flow-drc-2 {a garbled DRC count fails} -body {
    flow_bench::drc_errors [flowCase drc_garbled.log] [flowCase drc.lyrdb]
} -returnCodes error -match glob -result {*unparsed DRC errors line*}

test flow-drc-3 {a DRC log without its count fails} -body {
    flow_bench::drc_errors [flowCase drc_no_count.log] [flowCase drc.lyrdb]
} -returnCodes error -match glob -result {*no Number of DRC errors for maximum rule set line*}

test flow-drc-4 {a cut report fails} -body {
    flow_bench::drc_errors [flowCase drc.log] [flowCase drc_cut.lyrdb]
} -returnCodes error -match glob -result {*not a whole report database}

test flow-drc-5 {a report with fewer items than the log counts fails} -body {
    flow_bench::drc_errors [flowCase drc.log] [flowCase drc_fewer.lyrdb]
} -returnCodes error -match glob -result {*holds 1 items, its log counts 2}

test flow-drc-6 {a missing report fails} -body {
    flow_bench::drc_errors [flowCase drc.log] [flowCase drc_absent.lyrdb]
} -returnCodes error -match glob -result {flow: no *flow_drc_absent.lyrdb}

# OpenSTA: the slow corner has the worse setup slack, the fast one the worse hold slack
test flow-sta-1 {one corner's setup and hold slack} -body {
    set slacks [flow_bench::sta_slacks [flowCase sta_slow.log]]
    list [format %.4f [dict get $slacks setup]] [format %.4f [dict get $slacks hold]]
} -result {19.1721 80.3030}

test flow-sta-2 {worst of both corners, slow first} -body {
    flowSlacks slow fast
} -result {19.1721 80.1281}

test flow-sta-3 {worst of both corners, fast first} -body {
    flowSlacks fast slow
} -result {19.1721 80.1281}

test flow-sta-4 {a negative slack stays negative} -body {
    flowSlacks slow negative
} -result {-0.2503 0.0412}

test flow-sta-5 {a garbled slack fails} -body {
    flowSlacks slow garbled
} -returnCodes error -match glob -result {*hold is '80.3o296'*}

test flow-sta-6 {a log without a hold slack fails} -body {
    flowSlacks no_hold fast
} -returnCodes error -match glob -result {*0 hold lines*}

test flow-sta-7 {a slack from no timed path fails} -body {
    flowSlacks no_path
} -returnCodes error -match glob -result {*no path timed}

test flow-sta-8 {drivers without parasitics fail} -body {
    flowSlacks unannotated
} -returnCodes error -match glob -result {*4 drivers without parasitics*}

test flow-sta-9 {a missing OpenSTA log fails} -body {
    flowSlacks slow absent
} -returnCodes error -match glob -result {flow: no *flow_sta_absent.log}

test flow-sta-10 {no OpenSTA log at all fails} -body {
    flow_bench::worst_slacks {}
} -returnCodes error -result {flow: no OpenSTA log}

cleanupTests
