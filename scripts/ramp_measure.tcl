# State changes of a ramp run at a fixed source, from the table ramp.txt in $SIGNOFF_DIR

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib cycles.tcl]
source [file join $here lib banks.tcl]

namespace eval ramp {
    variable period 1e-9
    variable beforeCycles 5
    variable settledCycles 20
    # a hold must outlast the switch gates' transition: each gate within this
    # share of VDD of its final level
    variable gateTransition 0.3
    variable columns {vd v(vout) v(tap) v(sel2) v(sel3) v(gate2p) v(gate2n) v(gate3p) v(gate3n)
        v(vdd) v(rst_n) v(ramp) v(hold) v(turned)}
    # names of the four expected changes: direction and the bank that leaves or returns
    variable kinds {up,3,2 up_b3 up,2,1 up_b2 down,1,2 down_b2 down,2,3 down_b3}
}

# State changes after the reset, from the control's decisions averaged over
# each cycle so that RF on them can't count as an edge. Each change is a dict
# of its time, the banks before and after, and the ramp's direction.
proc ramp::changes {table} {
    variable period
    set times [wave::column $table time]
    if {[catch {cycles::crossing $times [wave::column $table v(rst_n)] 0 \
            [expr {0.5 * [lindex [wave::column $table v(vdd)] 0]}]} release]} {
        error "ramp: RST_N is never released"
    }
    set count [expr {int(floor(([lindex $times end] - $release) / $period))}]
    if {$count < 1} {
        error "ramp: the run ends within a cycle of the reset"
    }
    set en2 [cycles::means $times [wave::column $table v(sel2)] $release $period $count]
    set en3 [cycles::means $times [wave::column $table v(sel3)] $release $period $count]
    set vdd [cycles::means $times [wave::column $table v(vdd)] $release $period $count]
    set turned [wave::column $table v(turned)]

    set changes {}
    set previous {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set time [expr {$release + ($cycle + 1) * $period}]
        set now [banks::count [lindex $en2 $cycle] [lindex $en3 $cycle] [lindex $vdd $cycle] " at [format %.4g $time] s"]
        if {$previous ne {} && $now != $previous} {
            set direction [expr {[wave::at $times $turned $time] > 0.5 ? "down" : "up"}]
            # a jump over a state is two changes in the same cycle
            set step [expr {$now > $previous ? 1 : -1}]
            for {set from $previous} {$from != $now} {incr from $step} {
                lappend changes [dict create time $time from $from to [expr {$from + $step}] direction $direction]
            }
        }
        set previous $now
    }
    return $changes
}

# Whether the ramp was held at a time, from the bench's hold timer
proc ramp::holding {table time} {
    return [expr {[wave::at [wave::column $table time] [wave::column $table v(hold)] $time] > 0.2}]
}

# End of the hold that follows a change: the first time after it that the timer has run out
proc ramp::holdEnd {table time} {
    set times [wave::column $table time]
    set hold [wave::column $table v(hold)]
    set i [cycles::index $times $time]
    set count [llength $times]
    set started 0
    for {} {$i < $count} {incr i} {
        set value [lindex $hold $i]
        if {$value > 0.2} {
            set started 1
        } elseif {$started} {
            return [lindex $times $i]
        }
    }
    return [lindex $times end]
}

# Chatter and cascades. Chatter is what the stability row counts: a change
# against the ramp's direction, or a second change at one threshold (the same
# direction, from and to). A cascade is a change in the ramp's direction at
# another threshold while the hold of the change before it still runs, as
# when one bank leaving lifts TAP past the next threshold at a fixed source.
proc ramp::chatter {table changes} {
    variable period
    set chatter 0
    set cascades 0
    set seen [dict create]
    set previous {}
    foreach change $changes {
        set time [dict get $change time]
        set kind [join [list [dict get $change direction] [dict get $change from] [dict get $change to]] ,]
        set against [expr {([dict get $change direction] eq "up") == ([dict get $change to] > [dict get $change from])}]
        set repeated [dict exists $seen $kind]
        set held [expr {$previous ne {} && ($time - $previous < 2 * $period || [holding $table [expr {$time - 2 * $period}]])}]
        if {$against || $repeated} {
            incr chatter
        } elseif {$held} {
            incr cascades
        }
        dict set seen $kind 1
        set previous $time
    }
    return [list $chatter $cascades]
}

# Time of the first change after a time, or {} if there is none
proc ramp::nextChange {changes time} {
    foreach change $changes {
        if {[dict get $change time] > $time} {
            return [dict get $change time]
        }
    }
    return {}
}

# Time for TAP to come within 1/e of where it settles at the end of the hold
# after a change, in whole cycles; {} where the step is too small to time
proc ramp::tapTau {table time end} {
    variable period
    variable settledCycles
    set times [wave::column $table time]
    set count [expr {int(floor(($end - $time) / $period))}]
    set means [cycles::means $times [wave::column $table v(tap)] $time $period $count]
    set settled [cycles::mean [lrange $means end-[expr {$settledCycles - 1}] end]]
    set first [expr {[lindex $means 0] - $settled}]
    if {abs($first) < 2e-3} {
        return {}
    }
    set cycle 0
    foreach mean $means {
        if {abs($mean - $settled) <= abs($first) / exp(1)} {
            return [expr {$cycle * $period}]
        }
        incr cycle
    }
    return [expr {$count * $period}]
}

# Port amplitude and TAP just before a change, and settled at the end of its hold
proc ramp::steps {table change {next {}}} {
    variable period
    variable beforeCycles
    variable settledCycles
    set times [wave::column $table time]
    set vd [wave::column $table vd]
    set tap [wave::column $table v(tap)]
    set time [dict get $change time]
    # the change is seen at the end of its cycle, so the cycle before that is clean
    set before [expr {$time - ($beforeCycles + 1) * $period}]
    set end [holdEnd $table $time]
    set settled [expr {$end - $settledCycles * $period}]
    if {$settled < $time} {
        error "ramp: the hold after the change at [format %.4g $time] s is shorter than $settledCycles cycles"
    }
    set portBefore [cycles::mean [cycles::amplitudes $times $vd $before $period $beforeCycles]]
    set portAfter [cycles::mean [cycles::amplitudes $times $vd $settled $period $settledCycles]]
    set tapBefore [cycles::average $times $tap [expr {$time - 2 * $period}] [expr {$time - $period}]]
    set tapAfter [cycles::average $times $tap $settled $end]
    # a hold that another change cuts short can't time TAP
    set tau {}
    if {$next eq {} || $next > $end} {
        set tau [tapTau $table $time $end]
    }
    # switch gates over the last cycle of the hold, in the state the change left
    set gates {}
    foreach {bank names} $banks::gateColumns {
        foreach name $names {
            dict lappend gates $bank [cycles::average $times [wave::column $table $name] [expr {$end - $period}] $end]
        }
    }
    set vdd [lindex [wave::column $table v(vdd)] 0]
    variable gateTransition
    set settled [banks::gatesSettled [dict get $change to] $gates $vdd $gateTransition]
    return [dict create port_mv [expr {1e3 * $portBefore}] tau $tau hold [expr {$end - $time}] gates_settled $settled \
        port_step_pct [expr {100 * ($portAfter / $portBefore - 1)}] \
        tap_step_mv [expr {1e3 * ($tapAfter - $tapBefore)}]]
}

# Every figure of a run, as an ordered dict
proc ramp::measure {path} {
    variable columns
    variable kinds
    set table [wave::read $path]
    foreach name [list time {*}$columns] {
        wave::column $table $name
    }
    if {[lindex [wave::column $table v(turned)] end] < 0.5} {
        error "ramp: the ramp never turned at the top"
    }
    banks::checkSupply [wave::column $table v(vdd)]
    set changes [changes $table]
    lassign [chatter $table $changes] chatter cascades
    set figures [dict create state_changes [llength $changes] chatter $chatter cascades $cascades]
    # TAP keeps creeping with VOUT, so the time constant read at the end of a
    # longer hold comes out longer. It is printed, and a hold under five of
    # them is noted, not failed.
    set taus {}
    set notes {}
    foreach change $changes {
        set next [nextChange $changes [dict get $change time]]
        set steps [steps $table $change $next]
        if {($next eq {} || $next > [dict get $change time] + [dict get $steps hold]) && ![dict get $steps gates_settled]} {
            lappend notes [format "the hold after the change at %.4f us ends before the switch gates have made their transition" \
                [expr {1e6 * [dict get $change time]}]]
        }
        set tau [dict get $steps tau]
        if {$tau eq {}} {
            continue
        }
        lappend taus $tau
        if {[dict get $steps hold] < 5 * $tau} {
            lappend notes [format "the hold after the change at %.4f us lasts %.0f ns, less than five TAP time constants of %.0f ns" \
                [expr {1e6 * [dict get $change time]}] [expr {1e9 * [dict get $steps hold]}] [expr {1e9 * $tau}]]
        }
    }
    if {[llength $taus]} {
        dict set figures tap_tau_ns [expr {1e9 * [tcl::mathfunc::max {*}$taus]}]
    }
    foreach {kind name} $kinds {
        foreach change $changes {
            if {[join [list [dict get $change direction] [dict get $change from] [dict get $change to]] ,] eq $kind} {
                set steps [steps $table $change [nextChange $changes [dict get $change time]]]
                dict set figures ${name}_mv [dict get $steps port_mv]
                dict set figures tap_step_${name}_mv [dict get $steps tap_step_mv]
                dict set figures port_step_${name}_pct [dict get $steps port_step_pct]
                break
            }
        }
    }
    dict set figures changes $changes
    dict set figures notes $notes
    return $figures
}

proc ramp::main {} {
    variable kinds
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "ramp: SIGNOFF_DIR is not set"
    }
    set figures [measure [file join $::env(SIGNOFF_DIR) ramp.txt]]
    foreach {name value} $figures {
        if {$name eq "changes"} {
            foreach change $value {
                puts [format "change at %.4f us, %s, banks %d to %d" [expr {1e6 * [dict get $change time]}] \
                    [dict get $change direction] [dict get $change from] [dict get $change to]]
            }
        } elseif {$name eq "notes"} {
            foreach note $value {
                puts $note
            }
        } elseif {$name in {state_changes chatter cascades}} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4g" $name $value]
        }
    }
    foreach {kind name} $kinds {
        if {![dict exists $figures ${name}_mv]} {
            puts "no change of kind $name in this run"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ramp::main
}
