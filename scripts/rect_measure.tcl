# Efficiency figures of a rect20k or rect5k run, from the table rect.txt in $SIGNOFF_DIR

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib cycles.tcl]
source [file join $here lib banks.tcl]
source [file join $here start_measure.tcl]

namespace eval rect {
    variable period 1e-9
    variable windowCycles 20
    variable settleCycles 100
    variable targetTolerance 0.01
    variable servoTolerance 0.001
    variable zeroTime 1e-9
    variable zeroShare 0.5
    variable columns {vd pport pload v(vout) v(tap) v(sel2) v(sel3) v(gate2p) v(gate2n)
        v(gate3p) v(gate3n) v(vdd) v(phase) v(target) v(gain) v(drift_limit)}
}

# First and last sample time of each phase, as a dict by phase number. The
# bench counts 1 (rising), 2 (900 mV), 3 (falling) and 4 (the run's tail).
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
            if {$now != $previous + 1 || $now > 4} {
                error "rect: phase goes from $previous to $now at [format %g $time] s"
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

# Bank state from the control's decisions at each sample of a span, with the
# time of its last change ({} if it holds) and the state it ends in
proc rect::decisions {table from to} {
    set times [wave::column $table time]
    lassign [span $times $from $to] first last
    set sel2 [wave::column $table v(sel2)]
    set sel3 [wave::column $table v(sel3)]
    set vdd [wave::column $table v(vdd)]
    set state {}
    set change {}
    for {set i $first} {$i <= $last} {incr i} {
        set now [banks::count [lindex $sel2 $i] [lindex $sel3 $i] [lindex $vdd $i] " at [lindex $times $i] s"]
        if {$state ne {} && $now != $state} {
            set change [lindex $times $i]
        }
        set state $now
    }
    return [list $state $change]
}

# Spread of a list relative to its mean, with the sign of its last change
proc rect::drift {values} {
    set mean [cycles::mean $values]
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    set sign [expr {[lindex $values end] >= [lindex $values 0] ? 1 : -1}]
    return [expr {$sign * $spread / abs($mean)}]
}

# The last window of a phase, which counts only when the span of settleCycles
# that ends with it has settled: every window of windowCycles in it drifts
# less than the limit with the servo still, the switch gates have reached the
# state that the control ends the phase in, and that state holds. A turning
# point of VOUT, a quiet spell of an oscillating control, and enables that
# have switched while the gates still move all fail one of these.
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
    set start [expr {$to - $settleCycles * $period}]
    set vout [cycles::means $times [wave::column $table v(vout)] $start $period $settleCycles]
    set gain [cycles::means $times [wave::column $table v(gain)] $start $period $settleCycles]
    set vdd [lindex [wave::column $table v(vdd)] 0]
    lassign [decisions $table $start $to] state change
    set gates {}
    foreach {bank names} $banks::gateColumns {
        foreach name $names {
            dict lappend gates $bank [cycles::means $times [wave::column $table $name] $start $period $settleCycles]
        }
    }

    set worstDrift 0
    set worstServo 0
    for {set last [expr {$windowCycles - 1}]} {$last < $settleCycles} {incr last} {
        set first [expr {$last - $windowCycles + 1}]
        set value [drift [lrange $vout $first $last]]
        if {abs($value) > abs($worstDrift)} {
            set worstDrift $value
        }
        set value [drift [lrange $gain $first $last]]
        if {abs($value) > abs($worstServo)} {
            set worstServo $value
        }
    }
    set unsettled {}
    for {set cycle 0} {$cycle < $settleCycles} {incr cycle} {
        set levels [dict map {bank lists} $gates {lmap list $lists {lindex $list $cycle}}]
        if {![banks::gatesSettled $state $levels $vdd]} {
            set unsettled [expr {$start + ($cycle + 1) * $period}]
        }
    }

    if {abs($worstDrift) >= $limit || abs($worstServo) >= $servoTolerance || $change ne {} || $unsettled ne {}} {
        set where [expr {$change eq {} ? "holds" : [format "last changes at %.4f us" [expr {1e6 * $change}]]}]
        set gateText [expr {$unsettled eq {} ? "settled" : [format "unsettled at %.4f us" [expr {1e6 * $unsettled}]]}]
        error [format "rect: VOUT, the servo, the bank state or the switch gates are still moving at the end of the phase from %.4f us to %.4f us\
            (the worst window drifts %.3g%% against %g%%, the servo %.3g%%, the bank state %s, the switch gates %s)" \
            [expr {1e6 * $from}] [expr {1e6 * $to}] [expr {100 * $worstDrift}] [expr {100 * $limit}] \
            [expr {100 * $worstServo}] $where $gateText]
    }
    set begin [expr {$to - $windowCycles * $period}]
    set first [expr {$settleCycles - $windowCycles}]
    return [dict create from $begin to $to drift [drift [lrange $vout $first end]] banks $state]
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
        error [format "rect: port power over %g s to %g s is not positive (%g W)" $from $to $portPower]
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
        tap_v [average $table v(tap) $from $to] \
        gain [average $table v(gain) $from $to] \
        vrf_mv [expr {1e3 * $amplitude}] \
        drift_pct [expr {100 * [dict get $window drift]}] \
        banks [dict get $window banks]]
}

# Every figure of a run, as an ordered dict. A falling history that ends in
# the rising window's state has the same settled point, so it shares that
# window; otherwise its own window is measured at the end of phase 3.
proc rect::measure {path} {
    variable columns
    variable zeroShare
    variable zeroTime
    set table [wave::read $path]
    foreach name [list time {*}$columns] {
        wave::column $table $name
    }
    set times [wave::column $table time]
    banks::checkSupply [wave::column $table v(vdd)]
    set limits [lsort -unique -real [wave::column $table v(drift_limit)]]
    if {[llength $limits] != 1 || $limits <= 0} {
        error "rect: the drift limit column holds [lmap value $limits {format %g $value}], not one positive value"
    }
    set limit [expr {$limits / 100.0}]

    set spans [phases $times [wave::column $table v(phase)]]
    lassign [dict get $spans 2] high back
    lassign [decisions $table $high $back] highState
    set reached 0
    foreach time $times sel2 [wave::column $table v(sel2)] sel3 [wave::column $table v(sel3)] vdd [wave::column $table v(vdd)] {
        if {$time >= $high && $time <= $back && [banks::count $sel2 $sel3 $vdd] == 1} {
            set reached 1
            break
        }
    }
    if {!$reached} {
        error "rect: S_H was never reached at 900 mV, so there is no falling history"
    }

    set rise [window $table {*}[dict get $spans 1] $limit]
    set rising [figures $table $rise]
    lassign [dict get $spans 3] fallFrom fallTo
    lassign [decisions $table $fallFrom $fallTo] fallState
    if {$fallState == [dict get $rise banks]} {
        set fall $rise
        set falling $rising
        set shared 1
    } else {
        set fall [window $table $fallFrom $fallTo $limit]
        set falling [figures $table $fall]
        set shared 0
    }

    set figures [dict create \
        eff_pct [expr {min([dict get $rising eff_pct], [dict get $falling eff_pct])}] \
        eff_rise_pct [dict get $rising eff_pct] \
        eff_fall_pct [dict get $falling eff_pct] \
        vout_v [expr {min([dict get $rising vout_v], [dict get $falling vout_v])}]]

    # rise time only for a run that starts from zero. A run that starts at an
    # estimate is pulled there within a few hundred picoseconds, so its VOUT
    # averages well above zeroShare of the settled value over zeroTime.
    set final [dict get $rising vout_v]
    if {[cycles::average $times [wave::column $table v(vout)] 0 $zeroTime] < $zeroShare * $final} {
        set riseTime [cycles::crossing $times [wave::column $table v(vout)] 0 [expr {0.9 * $final}]]
        if {$riseTime > [dict get $rise from]} {
            error "rect: VOUT reaches 90% of its settled value only after the rising window"
        }
        dict set figures rise_us [expr {1e6 * $riseTime}]
    }

    foreach {riseName fallName key} {
        vout_rise_v vout_fall_v vout_v
        gain_rise gain_fall gain
        vrf_rise_mv vrf_fall_mv vrf_mv
        drift_rise_pct drift_fall_pct drift_pct
        banks_rise banks_fall banks
        tap_rise_v tap_fall_v tap_v
    } {
        dict set figures $riseName [dict get $rising $key]
        dict set figures $fallName [dict get $falling $key]
    }
    dict set figures fall_shared $shared
    dict set figures window_rise [list [dict get $rise from] [dict get $rise to]]
    dict set figures window_fall [list [dict get $fall from] [dict get $fall to]]
    return $figures
}

# Figures of a run folder: a power-up run writes start.txt, every other run
# rect.txt. The power-up run's falling history shares its rising window.
proc rect::folder {folder} {
    set start [file join $folder start.txt]
    set rect [file join $folder rect.txt]
    if {[file exists $start] && [file exists $rect]} {
        error "rect: $folder holds both start.txt and rect.txt"
    }
    if {![file exists $start]} {
        return [measure $rect]
    }
    set settled [start::measure $start]
    set figures [dict create eff_pct [dict get $settled eff_pct] \
        eff_rise_pct [dict get $settled eff_pct] eff_fall_pct [dict get $settled eff_pct] \
        vout_v [dict get $settled vout_v] start_eff_pct [dict get $settled eff_pct]]
    foreach name {amp_mv pin_uw rate_pts_us end_us} {
        dict set figures $name [dict get $settled $name]
    }
    dict set figures banks_rise [dict get $settled banks_in]
    dict set figures fall_shared 1
    return $figures
}

proc rect::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "rect: SIGNOFF_DIR is not set"
    }
    set figures [folder $::env(SIGNOFF_DIR)]
    foreach {name value} $figures {
        if {$name eq "fall_shared"} {
            if {$value} {
                puts "the falling history ends in the rising state, so it shares the rising window"
            }
        } elseif {[string match window_* $name]} {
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
