# Waveform tables written by ngspice's wrdata
#
# The decks write with wr_singlescale and wr_vecnames set, so a file holds one
# header line of vector names and then one row of numbers for each time point.

namespace eval wave {}

# Read a table into a dict: names (in file order) and one list per name.
# Anything short of a complete, numeric, rectangular table is an error.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: no readable file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "wave: $path holds fewer than two rows of data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "wave: $path has no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "wave: $path starts with numbers, not vector names"
        }
        dict set columns $name {}
    }

    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "wave: $path line $row has [llength $values] values, expected $count"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "wave: $path line $row holds '$value', not a number"
            }
            dict lappend columns $name $value
        }
    }
    return [dict create names $names columns $columns path $path]
}

# One column of a table read by wave::read
proc wave::column {table name} {
    if {![dict exists $table columns $name]} {
        error "wave: [dict get $table path] has no vector $name (has [dict get $table names])"
    }
    return [dict get $table columns $name]
}

# Time average of a sampled signal between from and to, by the trapezoid rule
# on the simulator's own time points, with both ends interpolated
proc wave::average {times values from to} {
    if {$to <= $from} {
        error "wave: empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "wave: window $from to $to lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set area 0.0
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne {} && $time > $previousTime && $time > $from && $previousTime < $to} {
            set start [expr {max($previousTime, $from)}]
            set stop [expr {min($time, $to)}]
            set slope [expr {($value - $previousValue) / ($time - $previousTime)}]
            set startValue [expr {$previousValue + $slope * ($start - $previousTime)}]
            set stopValue [expr {$previousValue + $slope * ($stop - $previousTime)}]
            set area [expr {$area + 0.5 * ($startValue + $stopValue) * ($stop - $start)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return [expr {$area / ($to - $from)}]
}

# Linear interpolation of a sampled signal at one time
proc wave::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "wave: time $time lies outside the run"
    }
    set previousTime {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previousTime eq {} || $t == $previousTime} {
                return $v
            }
            return [expr {$previousValue + ($v - $previousValue) * ($time - $previousTime) / ($t - $previousTime)}]
        }
        set previousTime $t
        set previousValue $v
    }
    return [lindex $values end]
}
