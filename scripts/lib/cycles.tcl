# Cycle-by-cycle views of sampled waveforms, on top of wave.tcl

namespace eval cycles {}

# Index of the last sample at or before time (0 if time is before the run)
proc cycles::index {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time >= [lindex $times $high]} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Samples covering from to to, with one more on each side where there is one
proc cycles::slice {times values from to} {
    set first [index $times $from]
    set last [expr {min([index $times $to] + 1, [llength $times] - 1)}]
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# Time average of a signal over from to to, read from a slice so that long runs stay fast
proc cycles::average {times values from to} {
    lassign [slice $times $values $from $to] someTimes someValues
    # rounding in from + n periods must not put an end a hair outside the run
    if {$from < [lindex $someTimes 0] && [lindex $someTimes 0] - $from < 1e-15} {
        set from [lindex $someTimes 0]
    }
    if {$to > [lindex $someTimes end] && $to - [lindex $someTimes end] < 1e-15} {
        set to [lindex $someTimes end]
    }
    return [wave::average $someTimes $someValues $from $to]
}

# Time average over each of count consecutive cycles from start
proc cycles::means {times values start period count} {
    set means {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set from [expr {$start + $cycle * $period}]
        lappend means [average $times $values $from [expr {$from + $period}]]
    }
    return $means
}

# Extreme of the parabola through three samples around a sampled extreme.
# Falls back to the sample itself when the parabola bends the wrong way or
# its vertex lies outside the three samples.
proc cycles::vertex {t0 y0 t1 y1 t2 y2 sense} {
    if {$t1 <= $t0 || $t2 <= $t1} {
        return $y1
    }
    set left [expr {($y1 - $y0) / ($t1 - $t0)}]
    set right [expr {($y2 - $y1) / ($t2 - $t1)}]
    set curvature [expr {($right - $left) / ($t2 - $t0)}]
    if {$curvature * $sense >= 0} {
        return $y1
    }
    set slope [expr {$left + $curvature * ($t1 - $t0)}]
    set offset [expr {-$slope / (2.0 * $curvature)}]
    if {$t1 + $offset < $t0 || $t1 + $offset > $t2} {
        return $y1
    }
    return [expr {$y1 - $slope * $slope / (4.0 * $curvature)}]
}

# Half the peak-to-peak value of each of count consecutive cycles from start
proc cycles::amplitudes {times values start period count} {
    set last [expr {[llength $times] - 1}]
    set amplitudes {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set from [expr {$start + $cycle * $period}]
        set to [expr {$from + $period}]
        set first [index $times $from]
        if {[lindex $times $first] < $from} {
            incr first
        }
        set stop [index $times $to]
        if {$stop - $first < 2} {
            error "cycles: fewer than three samples in the cycle from $from s"
        }
        set high $first
        set low $first
        for {set i $first} {$i <= $stop} {incr i} {
            set value [lindex $values $i]
            if {$value > [lindex $values $high]} {
                set high $i
            }
            if {$value < [lindex $values $low]} {
                set low $i
            }
        }
        set extremes {}
        foreach {i sense} [list $high 1 $low -1] {
            if {$i == 0 || $i == $last} {
                lappend extremes [lindex $values $i]
                continue
            }
            lappend extremes [vertex \
                [lindex $times [expr {$i - 1}]] [lindex $values [expr {$i - 1}]] \
                [lindex $times $i] [lindex $values $i] \
                [lindex $times [expr {$i + 1}]] [lindex $values [expr {$i + 1}]] $sense]
        }
        lappend amplitudes [expr {([lindex $extremes 0] - [lindex $extremes 1]) / 2.0}]
    }
    return $amplitudes
}

# Arithmetic mean of a list
proc cycles::mean {values} {
    if {[llength $values] == 0} {
        error "cycles: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# First time from start on at which a signal reaches level going up, interpolated
proc cycles::crossing {times values start level} {
    set i [index $times $start]
    set count [llength $times]
    for {} {$i < $count - 1} {incr i} {
        set now [lindex $values $i]
        set next [lindex $values [expr {$i + 1}]]
        if {$now < $level && $next >= $level} {
            set time [lindex $times $i]
            set step [expr {[lindex $times [expr {$i + 1}]] - $time}]
            return [expr {$time + $step * ($level - $now) / ($next - $now)}]
        }
        if {$i == [index $times $start] && $now >= $level} {
            return [lindex $times $i]
        }
    }
    error "cycles: the signal never reaches $level"
}
