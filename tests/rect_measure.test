package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rect_measure.tcl]
source [file join $root tests cases rect_case.tcl]

proc rectFile {name args} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel [rectCase::table {*}$args]
    close $channel
    return $path
}

proc rounded {figures names {digits 5}} {
    set result {}
    foreach name $names {
        lappend result $name [format %.${digits}g [dict get $figures $name]]
    }
    return $result
}

test rect-cycles-1 {amplitude of a coarsely sampled sine, refined between samples} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend times [expr {$i * 25e-12}]
        lappend values [expr {0.45 * sin(2 * acos(-1) * $i * 25e-12 / 1e-9 + 0.7) + 0.1}]
    }
    format %.4f [cycles::mean [cycles::amplitudes $times $values 0 1e-9 4]]
} -result 0.4500

test rect-cycles-2 {means over whole cycles drop a 2 GHz ripple} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set time [expr {$i * 10e-12}]
        lappend times $time
        lappend values [expr {2.0 + 0.3 * sin(4 * acos(-1) * $time / 1e-9) + 1e8 * $time}]
    }
    lmap mean [cycles::means $times $values 0 1e-9 4] {format %.4f $mean}
} -result {2.0500 2.1500 2.2500 2.3500}

test rect-known-1 {known answer: the falling window is the lower} -body {
    set figures [rect::measure [rectFile known1.txt amplitudes {0.6024 0.9 0.5964}]]
    rounded $figures {eff_pct eff_rise_pct eff_fall_pct vout_v vrf_rise_mv vrf_fall_mv banks_rise banks_fall tap_rise_v}
} -result {eff_pct 36.125 eff_rise_pct 45 eff_fall_pct 36.125 vout_v 1.7 vrf_rise_mv 602.4 vrf_fall_mv 596.4 banks_rise 3 banks_fall 2 tap_rise_v 0.36}

test rect-known-2 {known answer: the rising window is the lower, in the other order} -body {
    set figures [rect::measure [rectFile known2.txt portPower {500e-6 900e-6 400e-6} finals {1.6 2.6 1.75}]]
    rounded $figures {eff_pct eff_rise_pct eff_fall_pct vout_v}
} -result {eff_pct 25.6 eff_rise_pct 25.6 eff_fall_pct 38.281 vout_v 1.6}

test rect-rise-1 {rise time is tau ln 10 from zero} -body {
    format %.5f [dict get [rect::measure [rectFile rise.txt]] rise_us]
} -result 0.01151

test rect-drift-1 {drift of a falling VOUT is negative, 19 cycles of its slope} -body {
    set figures [rect::measure [rectFile drift1.txt slope3 1e-5]]
    list [format %.4f [dict get $figures drift_fall_pct]] [expr {abs([dict get $figures drift_rise_pct]) < 1e-4}]
} -result {-0.0190 1}

test rect-drift-2 {VOUT drifting faster than the limit leaves no window} -body {
    rect::measure [rectFile drift2.txt slope3 4e-5]
} -returnCodes error -match glob -result {*still moving at the end of the phase*the last window drifts -0.0766% against 0.05%*}

test rect-drift-3 {the 5 kOhm limit accepts what the 20 kOhm limit refuses} -body {
    format %.4f [dict get [rect::measure [rectFile drift3.txt slope3 4e-5 driftLimit 0.2]] drift_fall_pct]
} -result -0.0766

test rect-window-1 {a late VOUT step moves the falling window back} -body {
    lmap time [dict get [rect::measure [rectFile bump.txt bump3 0.01]] window_fall] {format %.1f [expr {$time * 1e9}]}
} -result {415.0 435.0}

test rect-window-2 {a servo still moving moves the rising window back} -body {
    lmap time [dict get [rect::measure [rectFile servo.txt gainStep1 0.01]] window_rise] {format %.1f [expr {$time * 1e9}]}
} -result {170.0 190.0}

test rect-window-3 {a turning point of a swinging VOUT is not taken for a settled window} -body {
    rect::measure [rectFile wobble.txt wobble3 0.01]
} -returnCodes error -match glob -result {*still moving at the end of the phase*}

test rect-window-4 {a bank state that changes late in the phase leaves no window} -body {
    rect::measure [rectFile late.txt change3 {150 3}]
} -returnCodes error -match glob -result {*the bank state last changes at 0.39*}

test rect-window-5 {the same change early enough in the phase leaves the state it ends in} -body {
    dict get [rect::measure [rectFile early.txt change3 {50 3}]] banks_fall
} -result 3

test rect-target-1 {a window 2% above its target fails} -body {
    rect::measure [rectFile high.txt amplitudes {0.6 0.9 0.612}]
} -returnCodes error -match glob -result {*2.00% off the target 600.0 mV}

test rect-target-2 {a window 2% below its target fails} -body {
    rect::measure [rectFile low.txt amplitudes {0.588 0.9 0.6}]
} -returnCodes error -match glob -result {*-2.00% off the target 600.0 mV}

test rect-state-1 {S_H never reached at 900 mV fails} -body {
    rect::measure [rectFile nosh.txt banks {3 2 2}]
} -returnCodes error -match glob -result {*S_H was never reached*}

test rect-state-2 {bank 3 in with bank 2 out fails} -body {
    rect::measure [rectFile illegal.txt banks {0 1 2}]
} -returnCodes error -match glob -result {*illegal state*}

test rect-phase-1 {a run that never returns from 900 mV fails} -body {
    rect::measure [rectFile nophase3.txt lengths {100 40} amplitudes {0.6 0.9} targets {0.6 0.9} finals {1.8 2.6} portPower {1 1} banks {3 1} phases {1 2}]
} -returnCodes error -match glob -result {*no phase 3*}

test rect-input-1 {missing table fails} -body {
    rect::measure /nonexistent/rect.txt
} -returnCodes error -match glob -result {wave: no readable file*}

test rect-input-2 {missing column fails} -body {
    rect::measure [file join $root tests cases rect_no_gain.txt]
} -returnCodes error -match glob -result {*has no vector v(gain)*}

test rect-input-3 {garbled number fails} -body {
    rect::measure [file join $root tests cases rect_garbled.txt]
} -returnCodes error -match glob -result {*not a number}

test rect-main-1 {the script prints figures as name = number and nothing else with an equals sign} -body {
    set folder [makeDirectory rectrun]
    file copy -force [rectFile main.txt amplitudes {0.6024 0.9 0.5964}] [file join $folder rect.txt]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts rect_measure.tcl]]
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend names $name
        } elseif {[string match *=* $line]} {
            lappend names BAD:$line
        }
    }
    set names
} -result {eff_pct eff_rise_pct eff_fall_pct vout_v rise_us vrf_rise_mv vrf_fall_mv drift_rise_pct drift_fall_pct banks_rise banks_fall tap_rise_v tap_fall_v}

test rect-main-2 {the script fails without SIGNOFF_DIR} -body {
    exec env -u SIGNOFF_DIR tclsh [file join $root scripts rect_measure.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
