# Logic bench: the self-checking bench around the model and the reset test, in Icarus
set here [file dirname [file normalize [info script]]]
source [file join $here lib model_fit.tcl]

namespace eval logic_bench {
    variable root [pwd]
    # fewer checks or samples than these means a bench ended early
    variable least_checks 1000
    variable least_samples 5000
}

# Compiles and runs one bench, and returns its figures
proc logic_bench::simulate {dir name sources names} {
    variable root
    set image [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -I [file join $root model] -o $image {*}$files 2>@1} message]} {
        error "logic: iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1}]} {
        error "logic: vvp failed on $name, see $log"
    }
    return [model_fit::read_figures $log $names]
}

proc logic_bench::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "logic: SIGNOFF_DIR is not set"
    }
    set dir $::env(SIGNOFF_DIR)
    set model {model/plural_harvest.sv rtl/ctrl_logic.sv}

    set checked [simulate $dir logic_tb [concat $model model/tb/logic_tb.sv] {checks failures}]
    set reset [simulate $dir reset_tb [concat $model model/tb/reset_tb.sv] {samples unknowns}]
    foreach {name value} [counts $checked $reset] {
        puts "$name = $value"
    }
}

# The four counts, each a whole number, and enough checks and samples that
# neither bench ended early
proc logic_bench::counts {checked reset} {
    variable least_checks
    variable least_samples
    set figures [dict merge $checked $reset]
    foreach name {checks failures samples unknowns} {
        if {![dict exists $figures $name]} {
            error "logic: no $name"
        }
        set value [dict get $figures $name]
        if {![string is integer -strict $value] || $value < 0} {
            error "logic: $name is '$value', not a count"
        }
    }
    if {[dict get $figures checks] < $least_checks} {
        error "logic: the self-checking bench made only [dict get $figures checks] checks"
    }
    if {[dict get $figures samples] < $least_samples} {
        error "logic: the reset test took only [dict get $figures samples] samples"
    }
    return [dict create checks [dict get $figures checks] failures [dict get $figures failures] \
        samples [dict get $figures samples] unknowns [dict get $figures unknowns]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
