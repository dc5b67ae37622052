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
    rounded $figures {eff_pct eff_rise_pct eff_fall_pct vout_v vout_rise_v vout_fall_v gain_rise vrf_rise_mv vrf_fall_mv banks_rise banks_fall tap_rise_v}
} -result {eff_pct 36.125 eff_rise_pct 45 eff_fall_pct 36.125 vout_v 1.7 vout_rise_v 1.8 vout_fall_v 1.7 gain_rise 0.9 vrf_rise_mv 602.4 vrf_fall_mv 596.4 banks_rise 3 banks_fall 2 tap_rise_v 0.36}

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
} -returnCodes error -match glob -result {*still moving at the end of the phase*the worst window drifts -0.0766% against 0.05%*}

test rect-drift-3 {the 5 kOhm limit accepts what the 20 kOhm limit refuses} -body {
    format %.4f [dict get [rect::measure [rectFile drift3.txt slope3 4e-5 driftLimit {0.2 0.2 0.2}]] drift_fall_pct]
} -result -0.0766

test rect-window-1 {a late VOUT step in the falling phase leaves no window} -body {
    rect::measure [rectFile bump.txt bump3 0.01]
} -returnCodes error -match glob -result {*still moving at the end of the phase from 0.2400 us*}

test rect-window-2 {a servo still moving at the end of the rising phase leaves no window} -body {
    rect::measure [rectFile servo.txt gainStep1 0.01]
} -returnCodes error -match glob -result {*from 0.0000 us to 0.2000 us*the servo 0.999%*}

test rect-window-3 {a turning point of a swinging VOUT is not taken for a settled window} -body {
    rect::measure [rectFile wobble.txt wobble3 0.01]
} -returnCodes error -match glob -result {*still moving at the end of the phase*}

test rect-window-4 {a bank state that changes late in the phase leaves no window} -body {
    rect::measure [rectFile late.txt banks {2 1 2} change3 {150 3}]
} -returnCodes error -match glob -result {*the bank state last changes at 0.39*}

test rect-window-5 {the same change early enough in the phase leaves the state it ends in} -body {
    set figures [rect::measure [rectFile early.txt banks {2 1 2} change3 {50 3}]]
    list [dict get $figures banks_fall] [dict get $figures fall_shared]
} -result {3 0}

test rect-gate-1 {enables that settle before the gate: the window waits for the gate, and rise_us for the settled VOUT} -body {
    set figures [rect::measure [rectFile gate1.txt lengths {400 40 200} banks {2 1 3} gateTau {60e-9 0 0} gateBump 0.1667]]
    list {*}[rounded $figures {tap_rise_v eff_rise_pct banks_rise} 3] \
        [lmap time [dict get $figures window_rise] {format %.1f [expr {$time * 1e9}]}] \
        [format %.4f [dict get $figures rise_us]]
} -result {tap_rise_v 0.36 eff_rise_pct 45 banks_rise 2 {380.0 400.0} 0.0072}

test rect-gate-2 {a gate that is still falling at the end of the phase leaves no window} -body {
    rect::measure [rectFile gate2.txt lengths {400 40 200} banks {2 1 3} gateTau {150e-9 0 0}]
} -returnCodes error -match glob -result {*from 0.0000 us to 0.4000 us*the bank state holds, the switch gates unsettled at 0.4000 us)}

test rect-gate-3 {a gate that is still rising as its bank returns leaves no window} -body {
    rect::measure [rectFile gate3.txt banks {1 1 2} gateTau {0 0 100e-9}]
} -returnCodes error -match glob -result {*from 0.2400 us to 0.4400 us*the bank state holds, the switch gates unsettled at 0.3790 us)}

test rect-gate-4 {the same return, settled early enough, gives the falling window} -body {
    set figures [rect::measure [rectFile gate4.txt banks {1 1 2} gateTau {0 0 20e-9}]]
    list [dict get $figures banks_fall] [format %.3f [dict get $figures eff_fall_pct]]
} -result {2 36.125}

test rect-share-1 {a falling history that ends in the rising state shares the rising window} -body {
    set figures [rect::measure [rectFile share.txt lengths {200 40 10} banks {2 1 2}]]
    list [dict get $figures fall_shared] [expr {[dict get $figures window_fall] eq [dict get $figures window_rise]}] \
        {*}[rounded $figures {eff_pct eff_fall_pct banks_fall}]
} -result {1 1 eff_pct 45 eff_fall_pct 45 banks_fall 2}

test rect-rise-2 {a run that starts near its settled point has no rise time} -body {
    dict exists [rect::measure [rectFile near.txt start 1.75]] rise_us
} -result 0

test rect-power-1 {zero port power fails} -body {
    rect::measure [rectFile zero.txt portPower {0 900e-6 400e-6}]
} -returnCodes error -match glob -result {*port power over*is not positive (0 W)}

test rect-power-2 {negative port power fails, in the falling window too} -body {
    rect::measure [rectFile negative.txt portPower {360e-6 900e-6 -400e-6}]
} -returnCodes error -match glob -result {*port power over 4.1997*e-07 s to 4.3997*e-07 s is not positive (-0.0004 W)}

test rect-limit-1 {a drift limit column with two values fails} -body {
    rect::measure [rectFile limits.txt driftLimit {0.05 0.05 0.2}]
} -returnCodes error -match glob -result {*drift limit column holds 0.05 0.2, not one positive value}

test rect-limit-2 {a drift limit of zero fails} -body {
    rect::measure [rectFile limit0.txt driftLimit {0 0 0}]
} -returnCodes error -match glob -result {*drift limit column holds 0*not one positive value}

test rect-vdd-1 {a VDD column at zero fails} -body {
    rect::measure [rectFile vdd0.txt vdd 0.0]
} -returnCodes error -match glob -result {banks: the VDD column runs from 0 V to 0 V, not one supply level*}

test rect-vdd-2 {a VDD column that steps fails} -body {
    rect::measure [rectFile vddstep.txt vddStep 0.1]
} -returnCodes error -match glob -result {banks: the VDD column runs from 1.2 V to 1.3 V*}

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
    rect::measure [rectFile nophase3.txt lengths {100 40} amplitudes {0.6 0.9} targets {0.6 0.9} finals {1.8 2.6} portPower {1 1} banks {3 1} phases {1 2} gateTau {0 0} driftLimit {0.05 0.05}]
} -returnCodes error -match glob -result {*no phase 3*}

test rect-phase-2 {a run that skips the excursion fails} -body {
    rect::measure [rectFile skip.txt phases {1 3 4}]
} -returnCodes error -result {rect: phase goes from 1 to 3 at 2e-07 s}

test rect-phase-3 {a run that starts in the excursion fails} -body {
    rect::measure [rectFile late.txt phases {2 3 4}]
} -returnCodes error -result {rect: the run starts in phase 2, not 1}

test rect-phase-4 {a run that goes back to an earlier phase fails} -body {
    rect::measure [rectFile back.txt phases {1 2 1}]
} -returnCodes error -match glob -result {rect: phase goes from 2 to 1 at 2.4e-07 s}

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
} -result {eff_pct eff_rise_pct eff_fall_pct vout_v rise_us vout_rise_v vout_fall_v gain_rise gain_fall vrf_rise_mv vrf_fall_mv drift_rise_pct drift_fall_pct banks_rise banks_fall tap_rise_v tap_fall_v}

test rect-main-2 {the script fails without SIGNOFF_DIR} -body {
    exec env -u SIGNOFF_DIR tclsh [file join $root scripts rect_measure.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test rect-gates-in {a gate that is in counts from 75% of VDD, one that is out only under 5%} -body {
    set vdd 1.2
    list [banks::gatesSettled 3 {2 {0.91 0.95} 3 {0.92 1.1}} $vdd] \
        [banks::gatesSettled 3 {2 {0.89 0.95} 3 {0.92 1.1}} $vdd] \
        [banks::gatesSettled 3 {2 {0.95 0.95} 3 {1.1 0.89}} $vdd] \
        [banks::gatesSettled 2 {2 {1.0 1.0} 3 {0.05 0.07}} $vdd] \
        [banks::gatesSettled 2 {2 {1.0 1.0} 3 {0.07 0.05}} $vdd] \
        [banks::gatesSettled 2 {2 {1.0 1.0} 3 {0.05 0.05}} $vdd]
} -result {1 0 0 0 0 1}

cleanupTests
