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
    foreach key {b3_off_mv b2_off_mv b3_on_mv b2_on_mv hyst_min_mv spacing_mv idd_ua idd_quiet_ua q_return2_pc q_return3_pc wb_mv} {
        lappend shown $key [format %.2f [dict get $figures $key]]
    }
    lappend shown changes [dict get $figures changes]
    return $shown
}

# TAP at 25 mV/us from 0.2 V at 4 us to 0.7 V at 24 us, held to 28 us and back
# by 48 us. sel3 falls at 10.005 us and rises at 43.205 us, sel2 falls at
# 15.605 us and rises at 38.005 us; each enable falls 0.1 us after its decision
# and rises over 2 us (EN2) or 4 us (EN3). The supply draws 0.3 uA, 0.2 uA more
# from 24 to 29 us, 2 uA more for 2 us from 38 us and 3 uA more for 4 us from
# 43.2 us, all with 0.1 us edges. WB sits at 0.12 V.
test control-measure-1 {known thresholds, hysteresis, edges, currents and return charges} -body {
    controlFigures good
} -result {b3_off_mv 350.12 b2_off_mv 490.12 b3_on_mv 319.87 b2_on_mv 449.88 hyst_min_mv 30.25 spacing_mv 130.00 idd_ua 3.30 idd_quiet_ua 0.50 q_return2_pc 4.00 q_return3_pc 12.00 wb_mv 120.00 changes 4}

test control-measure-2 {hysteresis minimum when bank 2 has the smaller one} -body {
    # sel2 rises at 37.205 us instead, so bank 2 keeps 20 mV against bank 3's 30 mV
    dict get [controlFigures b2_smaller] hyst_min_mv
} -result 20.25

test control-measure-3 {hysteresis minimum when bank 3 has the smaller one} -body {
    dict get [controlFigures good] hyst_min_mv
} -result 30.25

test control-measure-2a {spacing is bank 2's threshold less bank 3's, the smaller of the two, on the returns here} -body {
    dict get [controlFigures good] spacing_mv
} -result 130.00

test control-measure-2b {spacing is the smaller of the two, on the leaves when bank 2 returns higher} -body {
    # b2_on is 469.87 mV here, so the returns stand 150 mV apart and the leaves 140 mV
    dict get [controlFigures b2_smaller] spacing_mv
} -result 140.00

test control-measure-4 {chatter of a decision is counted, and the first edges still give the thresholds} -body {
    # sel3 also rises at 10.6 us and falls again at 11.2 us, the enables do not
    set figures [controlFigures chatter]
    list [dict get $figures changes] [dict get $figures b3_off_mv] [dict get $figures b3_on_mv]
} -result {6 350.12 319.87}

test control-measure-5 {chatter of an enable is counted when the decisions are clean} -body {
    # EN3 also rises at 10.6 us and falls again at 11.2 us
    dict get [controlFigures en_chatter] changes
} -result 6

test control-measure-6 {quiet current is the larger of the rest and the apex, apex larger} -body {
    dict get [controlFigures good] idd_quiet_ua
} -result 0.50

test control-measure-7 {quiet current is the larger of the rest and the apex, rest larger} -body {
    # 0.3 uA more from 2 to 4.6 us, nothing more at the apex
    dict get [controlFigures rest_larger] idd_quiet_ua
} -result 0.60

test control-measure-8 {a decision that never switches fails} -body {
    control::measure [controlCase no_b2_edge]
} -returnCodes error -result {control: sel2 never falls on the rising ramp}

test control-measure-9 {a run without the reset released fails} -body {
    control::measure [controlCase no_reset]
} -returnCodes error -result {control: RST_N never rises}

test control-measure-10 {garbled table fails} -body {
    control::measure [controlCase garbled]
} -returnCodes error -match glob -result {wave: *line 41 has 3 values*}

test control-measure-11 {missing table fails} -body {
    control::measure [file join $controlHere cases control_absent.txt]
} -returnCodes error -match glob -result {wave: no readable file*}

test control-measure-12 {a table without the decisions fails} -body {
    control::measure [controlCase no_decisions]
} -returnCodes error -match glob -result {wave: *has no vector v(xdut.sel2)*}

test control-measure-13 {the script prints the figures and exits 0} -body {
    exec tclsh $controlScript [controlCase good]
} -result "b3_off_mv = 350.12\nb2_off_mv = 490.12\nb3_on_mv = 319.87\nb2_on_mv = 449.88\nhyst_min_mv = 30.25\nspacing_mv = 130.00\nidd_ua = 3.30\nidd_quiet_ua = 0.50\nq_return2_pc = 4.00\nq_return3_pc = 12.00\nwb_mv = 120.00\nchanges = 4"

test control-measure-14 {the script exits non-zero on a garbled table and prints no figure} -body {
    list [catch {exec tclsh $controlScript [controlCase garbled]} message] [regexp {=} $message]
} -result {1 0}

test control-measure-15 {largest window mean, larger pulse first} -body {
    # 4 uA for 0.5 us at 2 us, then 2 uA for 0.5 us at 6 us, on a 1 uA floor
    set times {0 2e-6 2e-6 2.5e-6 2.5e-6 6e-6 6e-6 6.5e-6 6.5e-6 9e-6}
    set values {1 1 4 4 1 1 2 2 1 1}
    format %.3f [control::window_peak $times $values 1e-6 0.25e-6 0 9e-6]
} -result 2.500

test control-measure-16 {largest window mean, larger pulse second} -body {
    set times {0 2e-6 2e-6 2.5e-6 2.5e-6 6e-6 6e-6 6.5e-6 6.5e-6 9e-6}
    set values {1 1 2 2 1 1 4 4 1 1}
    format %.3f [control::window_peak $times $values 1e-6 0.25e-6 0 9e-6]
} -result 2.500

test control-measure-17 {crossings keep their direction and interpolated time} -body {
    control::crossings {0 1 2 3} {0 1.2 1.2 0} 0.6
} -result {{0.5 rise} {2.5 fall}}

test control-measure-18 {return charge subtracts the rest current over its own span} -body {
    # 3 uA for 2 us on a 1 uA floor, read from 1 us to 5 us with the floor removed
    set times {0 2e-6 2e-6 4e-6 4e-6 6e-6}
    set values {1e-6 1e-6 4e-6 4e-6 1e-6 1e-6}
    set sums [control::integral $times $values]
    format %.3f [expr {1e12 * [control::charge $times $values $sums 1e-6 5e-6 1e-6]}]
} -result 6.000

cleanupTests
