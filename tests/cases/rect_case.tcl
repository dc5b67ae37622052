# Synthetic rect.txt tables with known answers: phases at 40 samples a cycle,
# VOUT settling exponentially, a 2 GHz ripple on the port power, and switch
# gates that carry a 1 GHz ripple and may follow the control with a lag

namespace eval rectCase {
    variable defaults {
        lengths {200 40 200}
        amplitudes {0.6 0.9 0.6}
        targets {0.6 0.9 0.6}
        finals {1.8 2.6 1.7}
        start 0.0
        tau 5e-9
        slope3 0
        bump3 0
        wobble3 0
        change3 {}
        portPower {360e-6 900e-6 400e-6}
        rload 20e3
        banks {3 1 2}
        gateTau {0 0 0}
        gateBump 0
        gainStep1 0
        driftLimit {0.05 0.05 0.05}
        phases {1 2 3}
        vdd 1.2
        vddStep 0
    }
}

proc rectCase::table {args} {
    variable defaults
    set o [dict merge $defaults $args]
    set period 1e-9
    set step [expr {$period / 40}]
    set vdd [dict get $o vdd]
    set lines [list "time vd pport pload v(vout) v(tap) v(sel2) v(sel3) v(gate2p) v(gate2n) v(gate3p) v(gate3n) v(vdd) v(phase) v(target) v(gain) v(drift_limit)"]
    set start 0.0
    set vout [dict get $o start]
    set gate2 [expr {[lindex [dict get $o banks] 0] >= 2 ? $vdd : 0.0}]
    set gate3 $vdd
    set phase 0
    foreach length [dict get $o lengths] amplitude [dict get $o amplitudes] target [dict get $o targets] \
            final [dict get $o finals] power [dict get $o portPower] banks [dict get $o banks] label [dict get $o phases] \
            gateTau [dict get $o gateTau] limit [dict get $o driftLimit] {
        set from $vout
        set count [expr {$length * 40}]
        set sel2 [expr {$banks >= 2 ? $vdd : 0.0}]
        set sel3 [expr {$banks == 3 ? $vdd : ($banks == 0 ? $vdd : 0.0)}]
        if {$banks == 0} {
            set sel2 0.0
        }
        set gate2From $gate2
        set gate3From $gate3
        for {set i 0} {$i < $count} {incr i} {
            set local [expr {$i * $step}]
            set time [expr {$start + $local}]
            lassign [dict get $o change3] at after
            if {$phase == 2 && $at ne {} && $local >= $at * $period} {
                set sel3 [expr {$after == 3 ? $vdd : 0.0}]
                set gate3From $sel3
            }
            foreach bank {2 3} {
                set goal [set sel$bank]
                set origin [set gate${bank}From]
                if {$gateTau > 0} {
                    set gate$bank [expr {$goal + ($origin - $goal) * exp(-$local / $gateTau)}]
                } else {
                    set gate$bank $goal
                }
            }
            set vout [expr {$final + ($from - $final) * exp(-$local / [dict get $o tau])}]
            if {$phase == 0} {
                set vout [expr {$vout * (1 + [dict get $o gateBump] * ($gate3 - $sel3))}]
            }
            if {$phase == 2} {
                set vout [expr {$vout * (1 - [dict get $o slope3] * $local / $period)}]
                set vout [expr {$vout * (1 + [dict get $o wobble3] * sin(2 * acos(-1) * $local / 300e-9))}]
                if {$local > ($length - 5) * $period} {
                    set vout [expr {$vout * (1 + [dict get $o bump3])}]
                }
            }
            set gain 0.9
            if {$phase == 0 && $local > ($length - 10) * $period} {
                set gain [expr {0.9 * (1 + [dict get $o gainStep1])}]
            }
            set ripple [expr {0.3 * sin(2 * acos(-1) * $time / $period)}]
            set vd [expr {$amplitude * sin(2 * acos(-1) * $time / $period + 0.3)}]
            set pport [expr {$power * (1 + 0.5 * sin(4 * acos(-1) * $time / $period))}]
            set pload [expr {$vout * $vout / [dict get $o rload]}]
            set supply [expr {$vdd + ($phase == 2 ? [dict get $o vddStep] : 0)}]
            lappend lines [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e" \
                $time $vd $pport $pload $vout [expr {0.2 * $vout}] $sel2 $sel3 \
                [expr {$gate2 + $ripple}] [expr {$gate2 - $ripple}] [expr {$gate3 + $ripple}] [expr {$gate3 - $ripple}] \
                $supply $label $target $gain $limit]
        }
        set start [expr {$start + $length * $period}]
        incr phase
    }
    return [join $lines "\n"]\n
}
