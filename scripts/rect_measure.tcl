# Efficiency figures of a rect20k or rect5k run, from the table rect.txt in $SIGNOFF_DIR

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib cycles.tcl]
source [file join $here lib banks.tcl]

namespace eval rect {
    variable period 1e-9
    variable windowCycles 20
    variable settleCycles 100
    variable targetTolerance 0.01
    variable servoTolerance 0.001
    variable columns {vd pport pload v(vout) v(xdut.tap) v(xdut.en2) v(xdut.en3)
        v(vdd) v(phase) v(target) v(gain) v(drift_limit)}
}

# First and last sample time of each phase, as a dict by phase number
proc rect::phases {times phase} {
    set previous [expr {round([lindex $phase 0])}]
    if {$previous != 1} {
        error "rect: the run starts in phase $previous, not 1"
    }
    set spans [dict create]
    set first [lindex $times 0]
    set last $first
    foreach time $times value $phase {
        set now [expr {round($value)}]
        if {$now != $previous} {
            if {$now != $previous + 1} {
                error "rect: phase goes from $previous to $now at $time s"
            }
            dict set spans $previous [list $first $last]
            set first $time
            set previous $now
        }
        set last $time
    }
    dict set spans $previous [list $first $last]
    if {![dict exists $spans 3]} {
        error "rect: the run never returns from 900 mV (no phase 3)"
    }
    return $spans
}

# First and last sample index of a time span, leaving out a sample at its end
proc rect::span {times from to} {
    set first [cycles::index $times $from]
    set last [cycles::index $times $to]
    if {[lindex $times $last] >= $to && $last > $first} {
        incr last -1
    }
    return [list $first $last]
}

# Banks in over a time span, or -1 when the state changes inside it
proc rect::steadyBanks {table from to} {
    set times [wave::column $table time]
    lassign [span $times $from $to] first last
    set found {}
    foreach name {v(xdut.en2) v(xdut.en3) v(vdd)} {
        lappend found [lrange [wave::column $table $name] $first $last]
    }
    set state {}
    foreach en2 [lindex $found 0] en3 [lindex $found 1] vdd [lindex $found 2] {
        set now [banks::count $en2 $en3 $vdd]
        if {$state ne {} && $now != $state} {
            return -1
        }
        set state $now
    }
    return $state
}

# Spread of a list relative to its mean, with the sign of its last change
proc rect::drift {values} {
    set mean [cycles::mean $values]
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    set sign [expr {[lindex $values end] >= [lindex $values 0] ? 1 : -1}]
    return [expr {$sign * $spread / abs($mean)}]
}

# Time of the last change of bank state from one time to another, or {} if it holds
proc rect::lastChange {table from to} {
    set times [wave::column $table time]
    lassign [span $times $from $to] first last
    set en2 [wave::column $table v(xdut.en2)]
    set en3 [wave::column $table v(xdut.en3)]
    set vdd [wave::column $table v(vdd)]
    set state {}
    set change {}
    for {set i $first} {$i <= $last} {incr i} {
        set now [banks::count [lindex $en2 $i] [lindex $en3 $i] [lindex $vdd $i]]
        if {$state ne {} && $now != $state} {
            set change [lindex $times $i]
        }
        set state $now
    }
    return $change
}

# The last window of a phase that VOUT, the servo and the bank state have
# settled into. Every window in the settleCycles before it must drift less
# than the limit with the servo still, so that a turning point of VOUT can't
# pass for a settled one, and the bank state must hold from there to the end
# of the phase, so that a quiet spell of an oscillating control can't either.
# Windows step back one cycle at a time from the end of the phase.
proc rect::window {table from to limit} {
    variable period
    variable windowCycles
    variable settleCycles
    variable servoTolerance
    set times [wave::column $table time]
    set count [expr {int(floor(($to - $from) / $period + 1e-6))}]
    if {$count < $settleCycles} {
        error "rect: phase from $from s to $to s is shorter than $settleCycles cycles"
    }
    set start [expr {max($to - $count * $period, $from)}]
    set vout [cycles::means $times [wave::column $table v(vout)] $start $period $count]
    set gain [cycles::means $times [wave::column $table v(gain)] $start $period $count]
    set change [lastChange $table $start $to]

    # drift of VOUT and of the servo in the window that ends with each cycle
    set drifts [lrepeat $count {}]
    set servos [lrepeat $count {}]
    for {set last [expr {$windowCycles - 1}]} {$last < $count} {incr last} {
        set first [expr {$last - $windowCycles + 1}]
        lset drifts $last [drift [lrange $vout $first $last]]
        lset servos $last [drift [lrange $gain $first $last]]
    }

    for {set last [expr {$count - 1}]} {$last >= $settleCycles - 1} {incr last -1} {
        set settled [expr {$start + ($last - $settleCycles + 1) * $period}]
        if {$change ne {} && $change >= $settled} {
            break
        }
        set ends [lrange $drifts [expr {$last - $settleCycles + $windowCycles}] $last]
        set servoEnds [lrange $servos [expr {$last - $settleCycles + $windowCycles}] $last]
        if {[tcl::mathfunc::max {*}[lmap value $ends {expr {abs($value)}}]] >= $limit
                || [tcl::mathfunc::max {*}[lmap value $servoEnds {expr {abs($value)}}]] >= $servoTolerance} {
            continue
        }
        set begin [expr {$start + ($last - $windowCycles + 1) * $period}]
        set end [expr {$start + ($last + 1) * $period}]
        return [dict create from $begin to $end drift [lindex $drifts $last] banks [steadyBanks $table $begin $end]]
    }
    set where [expr {$change eq {} ? "holds" : [format "last changes at %.4f us" [expr {1e6 * $change}]]}]
    error [format "rect: VOUT, the servo or the bank state is still moving at the end of the phase from %.4f us to %.4f us\
        (the last window drifts %.3g%% against %g%%, the servo %.3g%%, the bank state %s)" \
        [expr {1e6 * $from}] [expr {1e6 * $to}] [expr {100 * [lindex $drifts end]}] [expr {100 * $limit}] \
        [expr {100 * [lindex $servos end]}] $where]
}

# Time average of one column over a window
proc rect::average {table name from to} {
    return [cycles::average [wave::column $table time] [wave::column $table $name] $from $to]
}

# Figures of one window
proc rect::figures {table window} {
    variable period
    variable windowCycles
    variable targetTolerance
    set times [wave::column $table time]
    set from [dict get $window from]
    set to [dict get $window to]
    set portPower [average $table pport $from $to]
    if {$portPower <= 0} {
        error "rect: port power over $from s to $to s is not positive ($portPower W)"
    }
    set loadPower [average $table pload $from $to]
    set target [average $table v(target) $from $to]
    set amplitude [cycles::mean [cycles::amplitudes $times [wave::column $table vd] $from $period $windowCycles]]
    set error [expr {$amplitude / $target - 1}]
    if {abs($error) > $targetTolerance} {
        error [format "rect: port amplitude %.1f mV over %.4g s to %.4g s is %.2f%% off the target %.1f mV" \
            [expr {1e3 * $amplitude}] $from $to [expr {100 * $error}] [expr {1e3 * $target}]]
    }
    return [dict create \
        eff_pct [expr {100 * $loadPower / $portPower}] \
        vout_v [average $table v(vout) $from $to] \
        tap_v [average $table v(xdut.tap) $from $to] \
        vrf_mv [expr {1e3 * $amplitude}] \
        drift_pct [expr {100 * [dict get $window drift]}] \
        banks [dict get $window banks]]
}

# Every figure of a run, as an ordered dict
proc rect::measure {path} {
    variable columns
    set table [wave::read $path]
    foreach name [list time {*}$columns] {
        wave::column $table $name
    }
    set times [wave::column $table time]
    set limits [lsort -unique [wave::column $table v(drift_limit)]]
    if {[llength $limits] != 1 || $limits <= 0} {
        error "rect: the drift limit column holds $limits, not one positive value"
    }
    set limit [expr {$limits / 100.0}]

    set spans [phases $times [wave::column $table v(phase)]]
    lassign [dict get $spans 2] high back
    set reached 0
    foreach time $times en2 [wave::column $table v(xdut.en2)] en3 [wave::column $table v(xdut.en3)] vdd [wave::column $table v(vdd)] {
        if {$time >= $high && $time <= $back && [banks::count $en2 $en3 $vdd] == 1} {
            set reached 1
            break
        }
    }
    if {!$reached} {
        error "rect: S_H was never reached at 900 mV, so there is no falling history"
    }

    set rise [window $table {*}[dict get $spans 1] $limit]
    set fall [window $table {*}[dict get $spans 3] $limit]
    set rising [figures $table $rise]
    set falling [figures $table $fall]

    set final [dict get $rising vout_v]
    set riseTime [cycles::crossing $times [wave::column $table v(vout)] 0 [expr {0.9 * $final}]]
    if {$riseTime > $high} {
        error "rect: VOUT reaches 90% of its final value only after the first phase"
    }

    return [dict create \
        eff_pct [expr {min([dict get $rising eff_pct], [dict get $falling eff_pct])}] \
        eff_rise_pct [dict get $rising eff_pct] \
        eff_fall_pct [dict get $falling eff_pct] \
        vout_v [expr {min([dict get $rising vout_v], [dict get $falling vout_v])}] \
        rise_us [expr {1e6 * $riseTime}] \
        vrf_rise_mv [dict get $rising vrf_mv] \
        vrf_fall_mv [dict get $falling vrf_mv] \
        drift_rise_pct [dict get $rising drift_pct] \
        drift_fall_pct [dict get $falling drift_pct] \
        banks_rise [dict get $rising banks] \
        banks_fall [dict get $falling banks] \
        tap_rise_v [dict get $rising tap_v] \
        tap_fall_v [dict get $falling tap_v] \
        window_rise [list [dict get $rise from] [dict get $rise to]] \
        window_fall [list [dict get $fall from] [dict get $fall to]]]
}

proc rect::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "rect: SIGNOFF_DIR is not set"
    }
    set figures [measure [file join $::env(SIGNOFF_DIR) rect.txt]]
    foreach {name value} $figures {
        if {[string match window_* $name]} {
            puts [format "%s window from %.4f us to %.4f us" [string range $name 7 end] \
                [expr {1e6 * [lindex $value 0]}] [expr {1e6 * [lindex $value 1]}]]
        } elseif {[string match banks_* $name]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    rect::main
}
