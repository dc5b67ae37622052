package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts name_nets.tcl]

proc readCase {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc named {map} {
    nets::rename [readCase nets_good.spice] [nets::read_map [readCase $map]]
}

test nets-1 {known answer: nodes renamed on every element, parameters and model kept} -body {
    set text [named nets_good.map]
    list [regexp -line {^X0 A xs.gp line sw_0/rb.R1 sg13_lv_nmos ad=1e-12 .* m=4$} $text] \
        [regexp -line {^X1 xs.gp B GND rhigh l=70u w=0.5u$} $text] \
        [regexp -line {^X2 xb.s1p line cap_cmim l=44.5u w=89u$} $text] \
        [regexp -line {^C0 xb.s1p GND 15.1f \*\*FLOATING$} $text]
} -result {1 1 1 1}

test nets-2 {the subcircuit line and comments pass unchanged} -body {
    set text [named nets_good.map]
    list [regexp -line {^\.subckt cell A B GND$} $text] [regexp -line {^\* SPICE3 file} $text] \
        [regexp {sw_0/m0.D20|sw_0/rg.R1|st_0.RFP} $text]
} -result {1 1 0}

test nets-3 {a net of the map that the layout lacks fails} -body {
    named nets_missing.map
} -returnCodes error -result {no net sw_9/rg.R1 in the netlist}

test nets-4 {a new name that is already a net fails} -body {
    named nets_taken.map
} -returnCodes error -result {the netlist has a net B already}

test nets-5 {two nets given one name fail} -body {
    nets::read_map [readCase nets_twice.map]
} -returnCodes error -result {the map gives the name line twice}

test nets-6 {a map line without its new name fails} -body {
    nets::read_map [readCase nets_garbled.map]
} -returnCodes error -result {map line 1 is not two names: sw_0/m0.D20}

test nets-7 {an empty map fails} -body {
    nets::read_map "# nothing\n\n"
} -returnCodes error -result {the map is empty}

test nets-8 {a missing input file fails the script} -body {
    set script [file join $::root scripts name_nets.tcl]
    list [catch {exec tclsh $script [file join $::root tests cases no_such.spice] \
        [file join $::root tests cases nets_good.map] [makeFile {} out.spice]} message]
} -result 1

cleanupTests
