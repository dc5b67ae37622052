package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_fingers.tcl]

proc readCase {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# the merged line of instance name, as a dict of its parameters and nodes
proc mergedLine {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $name} continue
        set result [dict create nodes [lrange $words 1 4]]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set result $key $value
        }
        return $result
    }
    error "no line $name"
}

proc sizes {device} {
    format "%s m=%s ad=%.4g as=%.4g pd=%.4g ps=%.4g" [dict get $device nodes] [dict get $device m] \
        [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps]
}

test fingers-1 {known answer: three fingers, one reversed, keep their total areas} -body {
    sizes [mergedLine [fingers::merge [readCase fingers_good.spice]] X0]
} -result {D G S B m=3 ad=1.05e-12 as=1.983e-12 pd=6.687e-06 ps=1.246e-05}

test fingers-2 {another gate stays its own device} -body {
    sizes [mergedLine [fingers::merge [readCase fingers_good.spice]] X3]
} -result {D G2 S B m=1 ad=1e-12 as=1e-12 pd=6e-06 ps=6e-06}

test fingers-3 {an instance's own m counts} -body {
    dict get [mergedLine [fingers::merge [readCase fingers_good.spice]] X4] m
} -result 2

test fingers-4 {passives, capacitors and the subcircuit lines pass unchanged} -body {
    set merged [fingers::merge [readCase fingers_good.spice]]
    list [regexp -line {^X5 D S cap_cmim l=10u w=10u$} $merged] [regexp -line {^C0 D S 1.5f$} $merged] \
        [regexp -line {^\.subckt cell D S G G2 B$} $merged] [regexp -all -line {^X} $merged]
} -result {1 1 1 4}

test fingers-5 {the reversed finger first gives the same totals, drain and source swapped} -body {
    set lines [split [readCase fingers_good.spice] \n]
    set reordered [join [list {*}[lrange $lines 0 1] [lindex $lines 3] [lindex $lines 2] {*}[lrange $lines 4 end]] \n]
    sizes [mergedLine [fingers::merge $reordered] X1]
} -result {S G D B m=3 ad=1.983e-12 as=1.05e-12 pd=1.246e-05 ps=6.687e-06}

test fingers-6 {a garbled value fails} -body {
    fingers::merge [readCase fingers_garbled.spice]
} -returnCodes error -match glob -result {not a number: 1.7q}

test fingers-7 {a finger without its width fails} -body {
    fingers::merge [readCase fingers_no_width.spice]
} -returnCodes error -match glob -result {no w in:*}

test fingers-8 {a netlist without MOS fails} -body {
    fingers::merge [readCase fingers_no_mos.spice]
} -returnCodes error -result {no MOS device in the netlist}

test fingers-9 {a missing input file fails the script} -body {
    set script [file join $::root scripts merge_fingers.tcl]
    list [catch {exec tclsh $script [file join $::root tests cases no_such.spice] [makeFile {} out.spice]} message]
} -result 1

cleanupTests
