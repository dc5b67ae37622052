# Figures of the control bench, from the table that benches/control.sp writes
set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib cycles.tcl]

namespace eval control {
    variable table_name control.txt
    variable window 1e-6
    variable window_step 0.25e-6
    variable edge_span 0.5e-6
    # quiet windows end this long before TAP leaves its rest and its apex
    variable quiet_lead 1e-6
    variable quiet_step 0.03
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

# Integral of a signal less a constant between two times
proc control::charge {times values sums from to offset} {
    set area [expr {[integral_at $times $values $sums $to] - [integral_at $times $values $sums $from]}]
    return [expr {$area - $offset * ($to - $from)}]
}

# Edges after a time, counted
proc control::count_after {edges from} {
    set count 0
    foreach edge $edges {
        if {[lindex $edge 0] > $from} {
            incr count
        }
    }
    return $count
}

# Mean of a signal over the span of one window that ends quiet_lead before a time
proc control::quiet_mean {times values end from what} {
    variable window
    variable quiet_lead
    set stop [expr {$end - $quiet_lead}]
    set start [expr {$stop - $window}]
    if {$start < $from} {
        error "control: the $what hold is shorter than [expr {($window + $quiet_lead) * 1e6}] us"
    }
    return [wave::average $times $values $start $stop]
}

# Every figure of one run, as a dict in mV, edges, uA and pC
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
    set select2 [wave::column $table v(xdut.sel2)]
    set select3 [wave::column $table v(xdut.sel3)]
    set well [wave::column $table v(wb)]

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

    # Each change is counted on the decisions and on the enables, and the larger
    # count is kept, so that chatter shows whether or not the slow enables pass it.
    set edges2 [crossings $times $en2 $middle]
    set edges3 [crossings $times $en3 $middle]
    set decisions2 [crossings $times $select2 $middle]
    set decisions3 [crossings $times $select3 $middle]
    set changes [expr {max([count_after [concat $edges2 $edges3] $release], [count_after [concat $decisions2 $decisions3] $release])}]

    # Thresholds at the decisions, since an enable returns slowly through the
    # current limit. TAP is averaged over a span centred on each edge, so that
    # the disturbance does not enter the threshold. On a straight ramp the mean
    # is the level at the edge.
    set off3 [first_edge $decisions3 fall $release $apex "sel3 never falls on the rising ramp"]
    set off2 [first_edge $decisions2 fall $release $apex "sel2 never falls on the rising ramp"]
    set on2 [first_edge $decisions2 rise $apex $end "sel2 never rises on the falling ramp"]
    set on3 [first_edge $decisions3 rise $apex $end "sel3 never rises on the falling ramp"]
    first_edge $edges3 fall $release $apex "EN3 never falls on the rising ramp"
    first_edge $edges2 fall $release $apex "EN2 never falls on the rising ramp"
    first_edge $edges3 rise $apex $end "EN3 never rises on the falling ramp"
    first_edge $edges2 rise $apex $end "EN2 never rises on the falling ramp"
    set return2 $on2
    set return3 $on3
    if {$return3 < $return2} {
        error "control: sel3 rises before sel2 on the falling ramp"
    }
    foreach name {off3 off2 on3 on2} {
        set time [set $name]
        set $name [expr {1e3 * [wave::average $times $tap [expr {$time - $edge_span / 2}] [expr {$time + $edge_span / 2}]]}]
    }

    set drawn {}
    foreach value $current {
        lappend drawn [expr {-$value}]
    }
    set peak [window_peak $times $drawn $window $window_step $release $end]

    # Quiet current at the rest before the rising ramp (S_L) and at the apex
    # hold (S_H), the larger of the two
    variable quiet_step
    set restLevel [lindex $tap [cycles::index $times $release]]
    set leaves {}
    foreach time $times value $tap {
        if {$time > $release && $value > $restLevel + $quiet_step} {
            set leaves $time
            break
        }
    }
    if {$leaves eq {}} {
        error "control: TAP never leaves its rest"
    }
    set falls {}
    foreach time $times value $tap {
        if {$time > $apex && $value < $highest - $quiet_step} {
            set falls $time
            break
        }
    }
    if {$falls eq {}} {
        error "control: TAP never falls from its apex"
    }
    set rest [quiet_mean $times $drawn $leaves $release rest]
    set held [quiet_mean $times $drawn $falls $leaves apex]
    set wellLevel [quiet_mean $times $well $leaves $release rest]

    # Charge of each return above the rest current: bank 2 from sel2 rising to
    # sel3 rising, bank 3 from sel3 rising to the end of the run
    set sums [integral $times $drawn]
    set charge2 [charge $times $drawn $sums $return2 $return3 $rest]
    set charge3 [charge $times $drawn $sums $return3 $end $rest]

    return [dict create \
        b3_off_mv $off3 b2_off_mv $off2 b3_on_mv $on3 b2_on_mv $on2 \
        hyst_min_mv [expr {min($off2 - $on2, $off3 - $on3)}] \
        spacing_mv [expr {min($off2 - $off3, $on2 - $on3)}] \
        changes $changes idd_ua [expr {1e6 * $peak}] \
        idd_quiet_ua [expr {1e6 * max($rest, $held)}] \
        q_return2_pc [expr {1e12 * $charge2}] q_return3_pc [expr {1e12 * $charge3}] \
        wb_mv [expr {1e3 * $wellLevel}]]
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
    foreach name {b3_off_mv b2_off_mv b3_on_mv b2_on_mv hyst_min_mv spacing_mv idd_ua idd_quiet_ua q_return2_pc q_return3_pc wb_mv} {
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
