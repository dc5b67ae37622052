# Settled efficiency of a power-up run of rect20k, from its table start.txt.
# Sourced by rect_measure.tcl, whose rect::phases it uses.

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib banks.tcl]

namespace eval start {
    variable window 100e-9
    variable span 1e-6
    variable rateLimit 0.1
    variable targetTolerance 0.02
    variable energyScale 1e9
    variable areaScale 1e6
}

# Efficiency, mean VOUT and port amplitude over the window that ends at stop,
# from the bench's running integrals
proc start::window {table stop} {
    variable window
    variable energyScale
    variable areaScale
    set times [wave::column $table time]
    set from [expr {$stop - $window}]
    if {$from < [lindex $times 0]} {
        error "start: the run is shorter than one [format %g $window] s window"
    }
    foreach name {port_energy load_energy vout_area port_square} {
        set values [wave::column $table v($name)]
        dict set change $name [expr {[wave::at $times $values $stop] - [wave::at $times $values $from]}]
    }
    set portPower [expr {[dict get $change port_energy] / $energyScale / $window}]
    if {$portPower <= 0} {
        error "start: port power [format %g $portPower] W up to [format %g $stop] s is not positive"
    }
    set loadPower [expr {[dict get $change load_energy] / $energyScale / $window}]
    set square [expr {[dict get $change port_square] / $areaScale / $window}]
    dict create eff_pct [expr {100.0 * $loadPower / $portPower}] \
        vout_v [expr {[dict get $change vout_area] / $areaScale / $window}] \
        amp_mv [expr {1e3 * sqrt(2.0 * max($square, 0.0))}] pin_uw [expr {1e6 * $portPower}]
}

# Banks in at one time, from the control's decisions
proc start::banks {table time} {
    set times [wave::column $table time]
    banks::count [wave::at $times [wave::column $table v(sel2)] $time] \
        [wave::at $times [wave::column $table v(sel3)] $time] \
        [wave::at $times [wave::column $table v(vdd)] $time] " at [format %g $time] s"
}

# Figures at the end of phase 1, the rising history from zero, refused unless
# the efficiency has moved by less than rateLimit points over the last span and
# the port sits at its target. Phase 2 ends on the decision for S_H, so that
# state is read as phase 3 begins. The falling history must be back in the
# rising state at the end of the run, and shares its window.
proc start::measure {path} {
    variable span
    variable rateLimit
    variable targetTolerance
    set table [wave::read $path]
    set times [wave::column $table time]
    set spans [rect::phases $times [wave::column $table v(phase)]]
    if {![dict exists $spans 4]} {
        error "start: the run never reaches phase 4"
    }
    set stop [lindex [dict get $spans 1] 1]
    set last [window $table $stop]
    set before [window $table [expr {$stop - $span}]]
    set rate [expr {([dict get $last eff_pct] - [dict get $before eff_pct]) / ($span / 1e-6)}]
    if {abs($rate) >= $rateLimit} {
        error "start: efficiency still moves [format %.3f $rate] points per us at [format %g $stop] s"
    }
    set target [wave::at $times [wave::column $table v(target)] $stop]
    set amplitude [expr {1e-3 * [dict get $last amp_mv]}]
    if {$target <= 0 || abs($amplitude - $target) > $targetTolerance * $target} {
        error "start: port at [format %.4f $amplitude] V against a target of [format %.4f $target] V"
    }
    set state [banks $table $stop]
    set high [banks $table [lindex [dict get $spans 3] 0]]
    if {$high != 1} {
        error "start: the visit to 900 mV ends with $high banks in, not S_H"
    }
    set falling [banks $table [lindex [dict get $spans 4] 1]]
    if {$falling != $state} {
        error "start: the falling history ends with $falling banks in, not the rising state's $state"
    }
    dict set last rate_pts_us $rate
    dict set last end_us [expr {1e6 * $stop}]
    dict set last banks_in $state
    return $last
}
