package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ramp_measure.tcl]
source [file join $root tests cases ramp_case.tcl]

proc rampFile {name args} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel [rampCase::table {*}$args]
    close $channel
    return $path
}

# 1 when every named figure lies within tolerance of its expected value, else the figures
proc near {figures expected tolerance} {
    foreach {name value} $expected {
        if {![dict exists $figures $name] || abs([dict get $figures $name] - $value) > $tolerance} {
            return [dict remove $figures changes]
        }
    }
    return 1
}

set clean [ramp::measure [rampFile clean.txt]]

test ramp-known-1 {one change per threshold: four changes, no chatter} -body {
    list [dict get $clean state_changes] [dict get $clean chatter] [dict get $clean cascades]
} -result {4 0 0}

test ramp-known-2 {port amplitude at each change, mean of the cycles before it} -body {
    near $clean {up_b3_mv 667.5 up_b2_mv 844.2 down_b2_mv 888.4 down_b3_mv 684.8} 0.5
} -result 1

test ramp-known-3 {settled TAP steps, down as banks leave and up as they return} -body {
    near $clean {tap_step_up_b3_mv -16.3 tap_step_up_b2_mv -18.8 tap_step_down_b2_mv 18.8 tap_step_down_b3_mv 15.1} 0.2
} -result 1

test ramp-known-4 {settled port steps in percent} -body {
    near $clean {port_step_up_b3_pct 10.42 port_step_up_b2_pct 4.89 port_step_down_b2_pct -4.66 port_step_down_b3_pct -9.46} 0.1
} -result 1

test ramp-tau-1 {TAP time constant, timed in whole cycles} -body {
    format %.1f [dict get $clean tap_tau_ns]
} -result 15.0

test ramp-tau-2 {a hold shorter than five TAP time constants is noted} -body {
    set figures [ramp::measure [rampFile slow.txt tau 30e-9]]
    list [llength [dict get $figures notes]] [lindex [dict get $figures notes] 0] [dict get $clean notes]
} -match glob -result {4 {the hold after the change at 0.3010 us lasts 99 ns, less than five TAP time constants of 2? ns} {}}

test ramp-tau-3 {the slowest TAP settling is printed, whichever change it follows} -body {
    set first [ramp::measure [rampFile slowfirst.txt length 1800 thold 300e-9 changes {300e-9 2 700e-9 1 1000e-9 2 1350e-9 3} tau {40e-9 15e-9 15e-9 15e-9}]]
    set last [ramp::measure [rampFile slowlast.txt length 1800 thold 300e-9 changes {300e-9 2 700e-9 1 1000e-9 2 1350e-9 3} tau {15e-9 15e-9 15e-9 40e-9}]]
    list [format %.1f [dict get $first tap_tau_ns]] [format %.1f [dict get $last tap_tau_ns]]
} -result {40.0 40.0}

test ramp-gate-1 {a hold that ends before the switch gates settle is noted} -body {
    set slow [ramp::measure [rampFile slowgate.txt gateTau 100e-9]]
    set fast [ramp::measure [rampFile fastgate.txt gateTau 50e-9]]
    list [llength [dict get $slow notes]] [lindex [dict get $slow notes] 0] [llength [dict get $fast notes]]
} -result {4 {the hold after the change at 0.3010 us ends before the switch gates have made their transition} 0}

test ramp-reset-1 {a run whose reset is never released fails} -body {
    ramp::measure [rampFile noreset.txt release 2e-6]
} -returnCodes error -result {ramp: RST_N is never released}

test ramp-reset-2 {a run with no cycle after the reset fails} -body {
    ramp::measure [rampFile latereset.txt release 1499.5e-9]
} -returnCodes error -result {ramp: the run ends within a cycle of the reset}

test ramp-vdd-1 {a VDD column off the supply fails} -body {
    ramp::measure [rampFile novdd.txt vdd 0.5]
} -returnCodes error -match glob -result {banks: the VDD column runs from 0.5 V to 0.5 V*}

test ramp-chatter-1 {a bank returning on the way up, and leaving twice, is chatter twice} -body {
    set figures [ramp::measure [rampFile against.txt changes {300e-9 2 450e-9 3 600e-9 2 750e-9 1 1000e-9 2 1250e-9 3}]]
    list [dict get $figures state_changes] [dict get $figures chatter] [dict get $figures cascades]
} -result {6 2 0}

test ramp-chatter-2 {a change in the ramp's direction inside the hold of the one before is a cascade, not chatter} -body {
    set figures [ramp::measure [rampFile held.txt changes {300e-9 2 350e-9 1 1000e-9 2 1250e-9 3}]]
    list [dict get $figures state_changes] [dict get $figures chatter] [dict get $figures cascades]
} -result {4 0 1}

test ramp-chatter-3 {a jump over a state is two changes, the second a cascade} -body {
    set figures [ramp::measure [rampFile jump.txt changes {300e-9 1 1000e-9 2 1250e-9 3}]]
    list [dict get $figures state_changes] [dict get $figures chatter] [dict get $figures cascades]
} -result {4 0 1}

test ramp-chatter-5 {a change against the ramp inside a hold is chatter, not a cascade} -body {
    set figures [ramp::measure [rampFile back.txt changes {300e-9 2 350e-9 3 500e-9 2 700e-9 1 1000e-9 2 1250e-9 3}]]
    list [dict get $figures state_changes] [dict get $figures chatter] [dict get $figures cascades]
} -result {6 2 0}

test ramp-cascade-1 {a cascade on the way down is counted as well} -body {
    set figures [ramp::measure [rampFile downcascade.txt changes {300e-9 2 500e-9 1 1000e-9 2 1040e-9 3}]]
    list [dict get $figures state_changes] [dict get $figures chatter] [dict get $figures cascades]
} -result {4 0 1}

test ramp-chatter-4 {a bank leaving on the way down, and returning twice, is chatter twice} -body {
    set figures [ramp::measure [rampFile down.txt changes {300e-9 2 500e-9 1 1000e-9 2 1150e-9 1 1300e-9 2}]]
    list [dict get $figures state_changes] [dict get $figures chatter] [dict get $figures cascades] [dict exists $figures down_b3_mv]
} -result {5 2 0 0}

test ramp-state-1 {bank 3 in with bank 2 out fails} -body {
    ramp::measure [rampFile illegal.txt illegal 1]
} -returnCodes error -match glob -result {*illegal state*}

test ramp-turn-1 {a ramp that never turns at the top fails} -body {
    ramp::measure [rampFile noturn.txt tturn 2e-6]
} -returnCodes error -match glob -result {*never turned*}

test ramp-input-1 {missing table fails} -body {
    ramp::measure /nonexistent/ramp.txt
} -returnCodes error -match glob -result {wave: no readable file*}

test ramp-input-2 {missing column fails} -body {
    ramp::measure [file join $root tests cases ramp_no_hold.txt]
} -returnCodes error -match glob -result {*has no vector v(hold)*}

test ramp-input-3 {garbled number fails} -body {
    ramp::measure [file join $root tests cases ramp_garbled.txt]
} -returnCodes error -match glob -result {*not a number}

test ramp-main-1 {the script prints name = number lines for the counts and the four changes} -body {
    set folder [makeDirectory ramprun]
    file copy -force [rampFile main.txt] [file join $folder ramp.txt]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts ramp_measure.tcl]]
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend names $name
        } elseif {[string match *=* $line]} {
            lappend names BAD:$line
        }
    }
    llength $names
} -result 16

cleanupTests
