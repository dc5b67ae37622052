package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts core_measure.tcl]

# A table like the deck's: 25 ns at 20 ps, a port power of pin with a 2 GHz
# ripple, VOUT at vout with a slope of rise V over the run
proc coreTable {name pin vout {rise 0.0} {rload 20e3}} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel "time pport pload v(vout)"
    for {set i 0} {$i <= 1250} {incr i} {
        set time [expr {2.475e-6 + $i * 20e-12}]
        set ripple [expr {sin(4 * acos(-1) * $time / 1e-9)}]
        set v [expr {$vout + $rise * $i / 1250.0}]
        puts $channel [format "%.9e %.9e %.9e %.9e" $time [expr {$pin * (1 + 0.5 * $ripple)}] \
            [expr {$v * $v / $rload}] $v]
    }
    close $channel
    return $path
}

test core-1 {known answer: 40.5 uW into 20 kOhm at 0.9 V from 100 uW} -body {
    set figures [core::measure [coreTable core_a.txt 100e-6 0.9]]
    format "%.3f %.4f %.2f %.3f" [dict get $figures eff_pct] [dict get $figures vout_v] \
        [dict get $figures pin_uw] [dict get $figures drift_pct]
} -result {40.500 0.9000 100.00 0.000}

test core-2 {twice the port power halves the efficiency} -body {
    set figures [core::measure [coreTable core_b.txt 200e-6 0.9]]
    format %.3f [dict get $figures eff_pct]
} -result 20.250

test core-3 {a rising output reads as positive drift} -body {
    set figures [core::measure [coreTable core_c.txt 100e-6 0.9 0.01]]
    expr {[dict get $figures drift_pct] > 0.7 && [dict get $figures drift_pct] < 0.9}
} -result 1

test core-4 {power flowing out of the port fails} -body {
    core::measure [coreTable core_d.txt -100e-6 0.9]
} -returnCodes error -match glob -result {core: port power * is not positive}

test core-5 {a missing table fails} -body {
    core::measure [file join [temporaryDirectory] no_such_core.txt]
} -returnCodes error -match glob -result {wave: no readable file *}

test core-6 {a garbled row fails} -body {
    set path [coreTable core_e.txt 100e-6 0.9]
    set channel [open $path a]
    puts $channel "2.5e-6 1e-4 garbled 0.9"
    close $channel
    core::measure $path
} -returnCodes error -match glob -result {*not a number*}

test core-7 {a run shorter than the window fails} -body {
    set path [makeFile "time pport pload v(vout)\n0 1e-4 4e-5 0.9\n1e-9 1e-4 4e-5 0.9\n2e-9 1e-4 4e-5 0.9\n" core_f.txt]
    core::measure $path
} -returnCodes error -match glob -result {core: * less than the 2e-08 s window}

test core-8 {a table without VOUT fails} -body {
    set path [makeFile "time pport pload\n0 1e-4 4e-5\n1e-8 1e-4 4e-5\n3e-8 1e-4 4e-5\n" core_g.txt]
    core::measure $path
} -returnCodes error -match glob -result {wave: * has no vector v(vout)*}

test core-9 {the script exits non-zero without its table} -body {
    set env(SIGNOFF_DIR) [temporaryDirectory]
    catch {exec tclsh [file join $root scripts core_measure.tcl]} message options
    dict get $options -errorcode
} -match glob -result {CHILDSTATUS * 1}

cleanupTests
