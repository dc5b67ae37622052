# Efficiency of a core_ext run, from the table core.txt in $SIGNOFF_DIR

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]

namespace eval core {
    variable window 20e-9
    variable edge 1e-9
}

# Figures of the last window of a table: efficiency, output, port power and
# the output's drift from the window's first to its last nanosecond
proc core::measure {path} {
    variable window
    variable edge
    set table [wave::read $path]
    set times [wave::column $table time]
    set stop [lindex $times end]
    set start [expr {$stop - $window}]
    if {$start < [lindex $times 0]} {
        error "core: $path covers [format %g [expr {$stop - [lindex $times 0]}]] s, less than the [format %g $window] s window"
    }
    set pin [wave::average $times [wave::column $table pport] $start $stop]
    set pout [wave::average $times [wave::column $table pload] $start $stop]
    set vout [wave::column $table v(vout)]
    if {$pin <= 0} {
        error "core: port power [format %g $pin] W is not positive"
    }
    set efficiency [expr {100.0 * $pout / $pin}]
    if {$efficiency > 100.0} {
        error "core: efficiency [format %.2f $efficiency]% exceeds 100%"
    }
    set mean [wave::average $times $vout $start $stop]
    set first [wave::average $times $vout $start [expr {$start + $edge}]]
    set last [wave::average $times $vout [expr {$stop - $edge}] $stop]
    dict create eff_pct $efficiency vout_v $mean pin_uw [expr {1e6 * $pin}] \
        drift_pct [expr {100.0 * ($last - $first) / $mean}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "core: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {core::measure [file join $env(SIGNOFF_DIR) core.txt]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.4g $value]"
    }
}
