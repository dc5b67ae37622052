package require tcltest 2.5
namespace import ::tcltest::*
set fitHere [file dirname [file normalize [info script]]]
source [file join $fitHere .. scripts lib model_fit.tcl]

proc fitCase {name} {
    return [file join $::fitHere cases $name.txt]
}

# Settled points of a state with known coefficients, at 0.45 V and 0.55 V
# into 20 kOhm and 0.5 V into 5 kOhm
proc fitPoints {voc0 voca rout tap0 tapa tapr shk shn} {
    set points {}
    foreach {amp load} {0.45 20e3 0.55 20e3 0.50 5e3} {
        set voc [expr {$voc0 + $voca * $amp}]
        set vout [expr {$voc * $load / ($load + $rout)}]
        set current [expr {$vout / $load}]
        lappend points [dict create amp $amp rload $load vout $vout \
            tap [expr {$tap0 + $tapa * $amp - $tapr * $current}] \
            pin [expr {$shk * $amp ** $shn + $voc * $current}]]
    }
    return $points
}

proc rounded {values} {
    set shown {}
    foreach {name value} $values {
        lappend shown $name [format %.4g $value]
    }
    return $shown
}

test model-fit-1 {figures of a core run, known answer} -body {
    rounded [model_fit::read_figures [fitCase model_core_good] {vout_v tap_v pin_uw drift_pct eff_pct}]
} -result {vout_v 1.131 tap_v 0.4276 pin_uw 120.7 drift_pct -0.01733 eff_pct 52.95}

test model-fit-2 {a missing figure fails} -body {
    model_fit::read_figures [fitCase model_core_missing] {vout_v tap_v}
} -returnCodes error -match glob -result {*no line 'tap_v = ...'}

test model-fit-3 {a figure that is not a number fails} -body {
    model_fit::read_figures [fitCase model_core_garbled] {vout_v tap_v}
} -returnCodes error -match glob -result {*tap_v as 'nan'*}

test model-fit-4 {a figure printed twice fails} -body {
    model_fit::read_figures [fitCase model_core_twice] {tap_v}
} -returnCodes error -match glob -result {*more than once}

test model-fit-5 {a missing log fails} -body {
    model_fit::read_figures [fitCase no_such_log] {tap_v}
} -returnCodes error -match glob -result {*no readable log*}

test model-fit-6 {three equations, known answer} -body {
    lmap value [model_fit::solve3 {{1 0.45 -5e-5} {1 0.55 -6e-5} {1 0.5 -2e-4}} {1.2375 1.4925 1.075}] {format %.5g $value}
} -result {0.1 2.75 2000}

test model-fit-7 {a singular system fails} -body {
    model_fit::solve3 {{1 0.5 -1e-4} {2 1.0 -2e-4} {1 0.6 -1e-4}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test model-fit-8 {a state's coefficients come back from its points} -body {
    rounded [model_fit::fit_state [fitPoints -0.43 3.5 1264 -0.148 1.18 410 1.04e-3 4.36]]
} -result {VOC0 -0.43 VOCA 3.5 ROUT 1264 TAP0 -0.148 TAPA 1.18 TAPR 410 SHK 0.00104 SHN 4.36}

test model-fit-9 {a source resistance of the other sign is refused} -body {
    model_fit::fit_state [fitPoints -0.43 3.5 -500 -0.148 1.18 410 1.04e-3 4.36]
} -returnCodes error -match glob -result {*source resistance*not positive}

test model-fit-10 {three points at one load fail} -body {
    set points [fitPoints -0.43 3.5 1264 -0.148 1.18 410 1.04e-3 4.36]
    lset points 2 [dict replace [lindex $points 2] rload 20e3]
    model_fit::fit_state $points
} -returnCodes error -match glob -result {*two points at one load and one at another}

test model-fit-11 {a point without its port power fails} -body {
    set points [fitPoints -0.43 3.5 1264 -0.148 1.18 410 1.04e-3 4.36]
    lset points 0 [dict remove [lindex $points 0] pin]
    model_fit::fit_state $points
} -returnCodes error -match glob -result {*has no pin}

test model-fit-12 {the fitted state gives back the efficiency of its point} -body {
    set points [fitPoints -0.43 3.5 1264 -0.148 1.18 410 1.04e-3 4.36]
    set point [lindex $points 1]
    set expected [expr {100 * [dict get $point vout] ** 2 / 20e3 / [dict get $point pin]}]
    format %.4f [expr {[model_fit::efficiency [model_fit::fit_state $points] 0.55 20e3] - $expected}]
} -result 0.0000

test model-fit-13 {the model reads its lower history, falling lower} -body {
    lmap value [model_fit::agreement 53.0 52.0 55.0] {format %.2f $value}
} -result {52.00 3.00}

test model-fit-14 {the model reads its lower history, rising lower} -body {
    lmap value [model_fit::agreement 52.0 53.0 55.0] {format %.2f $value}
} -result {52.00 3.00}

test model-fit-15 {the error is a magnitude with the model above the macro} -body {
    lmap value [model_fit::agreement 58.5 58.0 55.0] {format %.2f $value}
} -result {58.00 3.00}

test model-fit-16 {an efficiency that is not a number fails} -body {
    model_fit::agreement 53.0 {} 55.0
} -returnCodes error -match glob -result {*not a number}

test model-fit-17 {the parameter include holds every macro} -setup {
    set path [makeFile {} model_fit_params.svh]
} -body {
    set fit [model_fit::fit_state [fitPoints -0.43 3.5 1264 -0.148 1.18 410 1.04e-3 4.36]]
    set levels {}
    foreach name $model_fit::thresholds {
        dict set levels $name 0.4
    }
    model_fit::write_params $path [dict create L $fit M $fit H $fit] $levels {COUT 1e-10} "test"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [llength [regexp -all -inline -line {^`define PH_\w+ \S+$} $text]] \
        [regexp -line {^`define PH_L_ROUT 1264$} $text] [regexp -line {^`define PH_COUT 1e-10$} $text]
} -cleanup {
    removeFile model_fit_params.svh
} -result {33 1 1}

test model-fit-18 {a missing threshold fails the include} -setup {
    set path [makeFile {} model_fit_params.svh]
} -body {
    set fit [model_fit::fit_state [fitPoints -0.43 3.5 1264 -0.148 1.18 410 1.04e-3 4.36]]
    model_fit::write_params $path [dict create L $fit M $fit H $fit] {B3_RISE_20K 0.4} {} "test"
} -cleanup {
    removeFile model_fit_params.svh
} -returnCodes error -match glob -result {*no threshold B3_FALL_20K}

cleanupTests
