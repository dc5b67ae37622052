# Synthetic ramp.txt tables with known answers. The ramp is held for thold
# after each listed change of banks; the port steps at once by the state's
# gain and TAP settles with tau. The enables carry a 1 GHz ripple that crosses
# half VDD, which whole-cycle means must ignore.

namespace eval rampCase {
    variable defaults {
        length 1500
        step 50e-12
        release 20e-9
        settle 50e-9
        rate 1e6
        vbottom 0.42
        tturn 800e-9
        thold 100e-9
        tau 15e-9
        changes {300e-9 2 500e-9 1 1000e-9 2 1250e-9 3}
        gains {1 1.15 2 1.1 3 1.0}
        taps {1 0.9 2 0.95 3 1.0}
        ripple 0.7
        illegal 0
        vdd 1.2
        gateTau 0
    }
}

proc rampCase::table {args} {
    variable defaults
    set o [dict merge $defaults $args]
    set step [dict get $o step]
    set vdd [dict get $o vdd]
    set thold [dict get $o thold]
    set changes [dict get $o changes]
    set lines [list "time vd v(vout) v(tap) v(sel2) v(sel3) v(gate2p) v(gate2n) v(gate3p) v(gate3n) v(vdd) v(rst_n) v(ramp) v(hold) v(turned)"]
    set gate2 $vdd
    set gate3 $vdd
    set ramp [dict get $o vbottom]
    set banks 3
    set lastChange -1
    set tapFrom 0
    set tap [expr {0.5 * $ramp}]
    set count [expr {int([dict get $o length] * 1e-9 / $step)}]
    set index -1
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set number 0
        foreach {at next} $changes {
            if {$time >= $at && $time - $step < $at} {
                set banks $next
                set lastChange $at
                set tapFrom $tap
                set index $number
            }
            incr number
        }
        # one time constant for all changes, or one for each
        set tau [lindex [dict get $o tau] [expr {min(max($index, 0), [llength [dict get $o tau]] - 1)}]]
        set hold 0.1
        foreach {at next} $changes {
            if {$time >= $at} {
                set hold [expr {max($hold, 1.2 - ($time - $at) / $thold)}]
            }
        }
        set turned [expr {$time >= [dict get $o tturn] ? 1.2 : 0.0}]
        if {$time > [dict get $o settle] && $hold < 0.2} {
            set ramp [expr {$ramp + ($turned > 0.5 ? -1 : 1) * [dict get $o rate] * $step}]
        }
        set amplitude [expr {$ramp * [dict get [dict get $o gains] $banks]}]
        set tapTarget [expr {0.5 * $ramp * [dict get [dict get $o taps] $banks]}]
        if {$lastChange < 0} {
            set tap $tapTarget
        } else {
            set tap [expr {$tapTarget + ($tapFrom - $tapTarget) * exp(-($time - $lastChange) / $tau)}]
        }
        set ripple [expr {[dict get $o ripple] * sin(2 * acos(-1) * $time / 1e-9)}]
        set en2 [expr {$banks >= 2 ? $vdd : 0.0}]
        set en3 [expr {$banks == 3 ? $vdd : 0.0}]
        if {[dict get $o illegal] && $banks == 2} {
            set en2 0.0
            set en3 $vdd
        }
        foreach bank {2 3} {
            set goal [set en$bank]
            if {[dict get $o gateTau] > 0} {
                set gate$bank [expr {$goal + ([set gate$bank] - $goal) * exp(-$step / [dict get $o gateTau])}]
            } else {
                set gate$bank $goal
            }
        }
        set en2 [expr {$en2 - ($en2 > 0 ? abs($ripple) : 0) + ($en2 > 0 ? 0 : 0.1 * $ripple)}]
        set en3 [expr {$en3 - ($en3 > 0 ? abs($ripple) : 0) + ($en3 > 0 ? 0 : 0.1 * $ripple)}]
        set rst [expr {$time >= [dict get $o release] ? $vdd : 0.0}]
        set vd [expr {$amplitude * sin(2 * acos(-1) * $time / 1e-9 + 0.3)}]
        lappend lines [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e" \
            $time $vd [expr {4 * $tap}] $tap $en2 $en3 [expr {$gate2 + $ripple}] [expr {$gate2 - $ripple}] \
            [expr {$gate3 + $ripple}] [expr {$gate3 - $ripple}] $vdd $rst $ramp $hold $turned]
    }
    return [join $lines "\n"]\n
}
