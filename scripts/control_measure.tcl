# Figures of the control bench, from the table that benches/control.sp writes
set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib cycles.tcl]

namespace eval control {
    variable table_name control.txt
    variable window 1e-6
    variable window_step 0.25e-6
    variable edge_span 0.5e-6
}

# Crossings of a level, linearly interpolated, as a list of {time rise|fall}
proc control::crossings {times values level} {
    set found {}
    set previousTime {}
    foreach time $times value $values {
        if {$previousTime ne {} && $time > $previousTime} {
            set below [expr {$previousValue < $level}]
            if {$below != ($value < $level)} {
                set at [expr {$previousTime + ($level - $previousValue) * ($time - $previousTime) / ($value - $previousValue)}]
                lappend found [list $at [expr {$below ? "rise" : "fall"}]]
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

# The first crossing in one direction between two times, or an error naming what is missing
proc control::first_edge {edges direction from to what} {
    foreach edge $edges {
        lassign $edge time sense
        if {$sense eq $direction && $time > $from && $time < $to} {
            return $time
        }
    }
    error "control: $what"
}

# Running integral of a sampled signal by the trapezoid rule
proc control::integral {times values} {
    set sums {0.0}
    set sum 0.0
    foreach time [lrange $times 1 end] value [lrange $values 1 end] previousTime [lrange $times 0 end-1] previousValue [lrange $values 0 end-1] {
        set sum [expr {$sum + 0.5 * ($value + $previousValue) * ($time - $previousTime)}]
        lappend sums $sum
    }
    return $sums
}

# The running integral at any time in the run, interpolated within its step
proc control::integral_at {times values sums time} {
    set low [cycles::index $times $time]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set startTime [lindex $times $low]
    set step [expr {[lindex $times $high] - $startTime}]
    set startValue [lindex $values $low]
    if {$step <= 0} {
        return [lindex $sums $low]
    }
    set value [expr {$startValue + ([lindex $values $high] - $startValue) * ($time - $startTime) / $step}]
    return [expr {[lindex $sums $low] + 0.5 * ($startValue + $value) * ($time - $startTime)}]
}

# Largest mean of a signal over windows of one width, stepped along from..to
proc control::window_peak {times values width step from to} {
    if {$to - $from < $width} {
        error "control: the run after reset is shorter than one [expr {$width * 1e6}] us window"
    }
    set sums [integral $times $values]
    set peak {}
    for {set count 0} {1} {incr count} {
        set start [expr {$from + $count * $step}]
        if {$start + $width > $to} {
            break
        }
        set mean [expr {([integral_at $times $values $sums [expr {$start + $width}]] - [integral_at $times $values $sums $start]) / $width}]
        if {$peak eq {} || $mean > $peak} {
            set peak $mean
        }
    }
    return $peak
}

# Every figure of one run, as a dict in mV, edges and uA
proc control::measure {path} {
    variable window
    variable window_step
    variable edge_span
    set table [wave::read $path]
    set times [wave::column $table time]
    set tap [wave::column $table v(tap)]
    set en2 [wave::column $table v(en2)]
    set en3 [wave::column $table v(en3)]
    set reset [wave::column $table v(rst_n)]
    set supply [wave::column $table v(vdd)]
    set current [wave::column $table i(vdd)]

    set vdd [lindex $supply end]
    if {$vdd <= 0.5} {
        error "control: VDD ends at $vdd V, so the logic levels are unknown"
    }
    set middle [expr {$vdd / 2.0}]
    set end [lindex $times end]
    set release [first_edge [crossings $times $reset $middle] rise -1 $end "RST_N never rises"]

    # ramp apex, where the rising ramp ends
    set apex {}
    foreach time $times value $tap {
        if {$time > $release && ($apex eq {} || $value > $highest)} {
            set apex $time
            set highest $value
        }
    }
    if {$apex eq {}} {
        error "control: nothing was sampled after the reset"
    }

    set edges2 [crossings $times $en2 $middle]
    set edges3 [crossings $times $en3 $middle]
    set changes 0
    foreach edge [concat $edges2 $edges3] {
        if {[lindex $edge 0] > $release} {
            incr changes
        }
    }

    set off3 [first_edge $edges3 fall $release $apex "EN3 never falls on the rising ramp"]
    set off2 [first_edge $edges2 fall $release $apex "EN2 never falls on the rising ramp"]
    set on3 [first_edge $edges3 rise $apex $end "EN3 never rises on the falling ramp"]
    set on2 [first_edge $edges2 rise $apex $end "EN2 never rises on the falling ramp"]
    # TAP is averaged over a span centred on each edge, so that the disturbance
    # does not enter the threshold. On a straight ramp the mean is the level at the edge.
    foreach name {off3 off2 on3 on2} {
        set time [set $name]
        set $name [expr {1e3 * [wave::average $times $tap [expr {$time - $edge_span / 2}] [expr {$time + $edge_span / 2}]]}]
    }

    set drawn {}
    foreach value $current {
        lappend drawn [expr {-$value}]
    }
    set peak [window_peak $times $drawn $window $window_step $release $end]

    return [dict create \
        b3_off_mv $off3 b2_off_mv $off2 b3_on_mv $on3 b2_on_mv $on2 \
        hyst_min_mv [expr {min($off2 - $on2, $off3 - $on3)}] \
        changes $changes idd_ua [expr {1e6 * $peak}]]
}

proc control::main {arguments} {
    variable table_name
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $table_name]
    } else {
        error "usage: control_measure.tcl ?table? (or set SIGNOFF_DIR)"
    }
    set figures [measure $path]
    foreach name {b3_off_mv b2_off_mv b3_on_mv b2_on_mv hyst_min_mv idd_ua} {
        puts [format "%s = %.2f" $name [dict get $figures $name]]
    }
    puts "changes = [dict get $figures changes]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {control::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
