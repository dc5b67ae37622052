package require tcltest 2.5
namespace import ::tcltest::*
set controlHere [file dirname [file normalize [info script]]]
set controlScript [file join $controlHere .. scripts control_measure.tcl]
source $controlScript

proc controlCase {name} {
    return [file join $::controlHere cases control_$name.txt]
}

proc controlFigures {name} {
    set figures [control::measure [controlCase $name]]
    set shown {}
    foreach key {b3_off_mv b2_off_mv b3_on_mv b2_on_mv hyst_min_mv idd_ua} {
        lappend shown $key [format %.2f [dict get $figures $key]]
    }
    lappend shown changes [dict get $figures changes]
    return $shown
}

# Ramp at 25 mV/us from 0.2 V at 2 us to 0.7 V at 22 us and back. EN3 falls at
# 10.0 us and rises at 35.2 us, EN2 falls at 15.6 us and rises at 30.0 us. The
# supply draws 1 uA with 3 uA more from 20.0 to 20.5 us (0.1 us edges).
test control-measure-1 {known thresholds, hysteresis, edges and current} -body {
    controlFigures good
} -result {b3_off_mv 400.00 b2_off_mv 540.00 b3_on_mv 370.00 b2_on_mv 500.00 hyst_min_mv 30.00 idd_ua 2.80 changes 4}

test control-measure-2 {hysteresis minimum when bank 2 has the smaller one} -body {
    # EN2 rises at 29.2 us instead, so bank 2 keeps 20 mV against bank 3's 30 mV
    dict get [controlFigures b2_smaller] hyst_min_mv
} -result 20.00

test control-measure-3 {hysteresis minimum when bank 3 has the smaller one} -body {
    dict get [controlFigures good] hyst_min_mv
} -result 30.00

test control-measure-4 {chatter is counted, and the first edges still give the thresholds} -body {
    # EN3 also rises at 10.6 us and falls again at 11.2 us
    set figures [controlFigures chatter]
    list [dict get $figures changes] [dict get $figures b3_off_mv] [dict get $figures b3_on_mv]
} -result {6 400.00 370.00}

test control-measure-5 {an enable that never switches fails} -body {
    control::measure [controlCase no_b2_edge]
} -returnCodes error -result {control: EN2 never falls on the rising ramp}

test control-measure-6 {a run without the reset released fails} -body {
    control::measure [controlCase no_reset]
} -returnCodes error -result {control: RST_N never rises}

test control-measure-7 {garbled table fails} -body {
    control::measure [controlCase garbled]
} -returnCodes error -match glob -result {wave: *line 41 has 3 values*}

test control-measure-8 {missing table fails} -body {
    control::measure [file join $controlHere cases control_absent.txt]
} -returnCodes error -match glob -result {wave: no readable file*}

test control-measure-9 {the script prints the figures and exits 0} -body {
    exec tclsh $controlScript [controlCase good]
} -result "b3_off_mv = 400.00\nb2_off_mv = 540.00\nb3_on_mv = 370.00\nb2_on_mv = 500.00\nhyst_min_mv = 30.00\nidd_ua = 2.80\nchanges = 4"

test control-measure-10 {the script exits non-zero on a garbled table and prints no figure} -body {
    list [catch {exec tclsh $controlScript [controlCase garbled]} message] [regexp {=} $message]
} -result {1 0}

test control-measure-11 {largest window mean, larger pulse first} -body {
    # 4 uA for 0.5 us at 2 us, then 2 uA for 0.5 us at 6 us, on a 1 uA floor
    set times {0 2e-6 2e-6 2.5e-6 2.5e-6 6e-6 6e-6 6.5e-6 6.5e-6 9e-6}
    set values {1 1 4 4 1 1 2 2 1 1}
    format %.3f [control::window_peak $times $values 1e-6 0.25e-6 0 9e-6]
} -result 2.500

test control-measure-12 {largest window mean, larger pulse second} -body {
    set times {0 2e-6 2e-6 2.5e-6 2.5e-6 6e-6 6e-6 6.5e-6 6.5e-6 9e-6}
    set values {1 1 2 2 1 1 4 4 1 1}
    format %.3f [control::window_peak $times $values 1e-6 0.25e-6 0 9e-6]
} -result 2.500

test control-measure-13 {crossings keep their direction and interpolated time} -body {
    control::crossings {0 1 2 3} {0 1.2 1.2 0} 0.6
} -result {{0.5 rise} {2.5 fall}}

cleanupTests
