package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stress_measure.tcl]

# A run folder made from the test netlist, with edits applied to its texts,
# and simulated when asked
proc stressFolder {name {cellEdits {}} {runEdits {}} {simulate 1}} {
    set folder [makeDirectory $name]
    foreach {from to edits} [list stress_cells.spice cells.spice $cellEdits \
            stress_run.sp run.sp $runEdits stress_stubs.spice stress_stubs.spice {}] {
        set channel [open [file join $::root tests cases $from] r]
        set text [read $channel]
        close $channel
        set text [string map $edits $text]
        set channel [open [file join $folder $to] w]
        puts -nonewline $channel $text
        close $channel
    }
    if {$simulate} {
        set here [pwd]
        cd $folder
        catch {exec ngspice -b run.sp >& run.log}
        cd $here
    }
    return $folder
}

proc devices {folder} {
    stress::flatten [stress::parse [stress::cards [file join $folder run.sp]]]
}

test stress-flatten-1 {nested subcircuits and a logic cell flatten to kit MOS with ngspice's node names} -body {
    join [devices [stressFolder flat {} {} 0]] \n
} -result {xdut.xcore.x1.xn rfp rfn 0 0
xdut.xcore.x1.xp rfn rfp xdut.tap xdut.tap
xdut.xcore.x2.xn rfp rfn xdut.tap xdut.tap
xdut.xcore.x2.xp rfn rfp xdut.xcore.v2 xdut.xcore.v2
xdut.xcore.x3.xn rfn rfp xdut.xcore.v2 xdut.xcore.v2
xdut.xcore.x3.xp rfp rfn xdut.xcore.v3 xdut.xcore.v3
xdut.xinv.xn0 state1 xdut.tap 0 0
xdut.xinv.xp0 state1 xdut.tap vdd vdd
xdut.xtie.xt 0 0 vdd 0}

test stress-flatten-2 {an included file whose name has capitals is read} -body {
    set folder [stressFolder capitals {} {".include cells.spice" ".include Cells.Spice"} 0]
    file rename [file join $folder cells.spice] [file join $folder Cells.Spice]
    llength [devices $folder]
} -result 9

test stress-known-1 {known maxima, the oxide one reached only at a pulse} -body {
    set result [stress::measure [stressFolder known]]
    list [format %.3f [lindex [dict get $result oxide] 0]] {*}[lrange [dict get $result oxide] 1 end] \
        [format %.3f [lindex [dict get $result drain] 0]] [lindex [dict get $result drain] 1] \
        [format %.3f [lindex [dict get $result stage] 0]] [lindex [dict get $result stage] 1] \
        [dict get $result devices]
} -result {1.900 xdut.xcore.x3.xp {gate to source} 1.700 xdut.xinv.xp0 1.000 {xdut.xcore.v2 to vout} 9}

test stress-known-2 {gate and drain swapped in one cell moves both maxima} -body {
    set result [stress::measure [stressFolder swapped {"XP b a hi hi" "XP a b hi hi"}]]
    list [format %.3f [lindex [dict get $result oxide] 0]] [lindex [dict get $result oxide] 1] \
        [format %.3f [lindex [dict get $result drain] 0]] [lindex [dict get $result drain] 1]
} -result {1.400 xdut.xcore.x2.xp 1.900 xdut.xcore.x3.xp}

test stress-known-3 {the worst device is found in either order of the netlist} -body {
    set result [stress::measure [stressFolder reordered {"X1 rfp rfn gnd tap leaf\nX2 rfp rfn tap v2 leaf" "X2 rfp rfn tap v2 leaf\nX1 rfp rfn gnd tap leaf"}]]
    list [lindex [dict get $result oxide] 1] [lindex [dict get $result drain] 1]
} -result {xdut.xcore.x3.xp xdut.xinv.xp0}

proc worstList {result} {
    lmap entry [dict get $result worst] {
        lassign $entry name value pair time
        list $name $pair [format %.3f $value] [format %.2f [expr {1e9 * $time}]]
    }
}

test stress-worst-1 {the worst devices in order, each with its own worst pair and the time it is reached} -body {
    join [worstList [stress::measure [stressFolder worst]]] \n
} -result {xdut.xcore.x3.xp {gate to source} 1.900 1.00
xdut.xinv.xp0 {drain to source} 1.700 3.00
xdut.xcore.x2.xp {drain to source} 1.400 3.00
xdut.xcore.x3.xn {drain to source} 1.400 3.00
xdut.xtie.xt {gate to source} 1.200 3.00
xdut.xinv.xn0 {gate to drain} 1.100 3.00
xdut.xcore.x1.xp {drain to source} 1.000 3.00
xdut.xcore.x2.xn {gate to source} 1.000 3.00
xdut.xcore.x1.xn {gate to drain} 0.700 3.00}

test stress-pair-1 {gate to drain is checked: a device with its drain far from its gate sets the oxide maximum} -body {
    set result [stress::measure [stressFolder gatedrain {"xtie vdd gnd tie" "xtie vdd gnd tie\nxgd vout gnd tap tap sg13_lv_nmos w=1u l=1u ng=1"}]]
    list [format %.3f [lindex [dict get $result oxide] 0]] {*}[lrange [dict get $result oxide] 1 end] [lindex [worstList $result] 0]
} -result {2.000 xdut.xgd {gate to drain} {xdut.xgd {gate to drain} 2.000 3.00}}

test stress-pair-2 {gate to bulk is checked, with the bulk apart from the source} -body {
    set result [stress::measure [stressFolder gatebulk {"xtie vdd gnd tie" "xtie vdd gnd tie\nxgb tap state1 gnd vout sg13_lv_nmos w=1u l=1u ng=1"}]]
    list [format %.3f [lindex [dict get $result oxide] 0]] {*}[lrange [dict get $result oxide] 1 end] [lindex [worstList $result] 0]
} -result {2.500 xdut.xgb {gate to bulk} {xdut.xgb {gate to bulk} 2.500 3.00}}

test stress-worst-2 {with more than ten devices the list stops at ten, in either order of the netlist} -body {
    set added "xtie vdd gnd tie\nxgd vout gnd tap tap sg13_lv_nmos w=1u l=1u ng=1\nxgb tap state1 gnd vout sg13_lv_nmos w=1u l=1u ng=1"
    set first [worstList [stress::measure [stressFolder eleven [list "xtie vdd gnd tie" $added]]]]
    set second [worstList [stress::measure [stressFolder elevenback [list "xtie vdd gnd tie" $added \
        "X1 rfp rfn gnd tap leaf\nX2 rfp rfn tap v2 leaf" "X2 rfp rfn tap v2 leaf\nX1 rfp rfn gnd tap leaf"]]]]
    list [llength $first] [lmap entry [lrange $first 0 2] {lindex $entry 0}] [lindex $first end 0] [expr {[lsort $first] eq [lsort $second]}]
} -result {10 {xdut.xgb xdut.xgd xdut.xcore.x3.xp} xdut.xcore.x2.xn 1}

test stress-flags-1 {a run whose step did not leave from S_M fails} -body {
    stress::measure [stressFolder flag {} {"Vkept middlekept 0 1.2" "Vkept middlekept 0 0"}]
} -returnCodes error -result {stress: the step back to full amplitude did not leave from S_M, so the run does not cover its cases}

test stress-flags-2 {a run without the schedule flags fails} -body {
    stress::measure [stressFolder noflag {} {"Vhigh highseen 0 1.2" "Rhigh hs 0 1k"}]
} -returnCodes error -result {stress: no data for highseen (schedule flag)}

test stress-input-1 {a device node missing from the data fails} -body {
    stress::measure [stressFolder unsaved {} {"tran 10p" "save v(rfp) v(rfn) v(vout) v(vdd) v(state1) v(xdut.tap) v(xdut.xcore.v2)\ntran 10p"}]
} -returnCodes error -match glob -result {*no data for xdut.xcore.v3 (xdut.xcore.x3.xp)*}

test stress-input-2 {a netlist without MOS fails} -body {
    stress::measure [stressFolder empty {} {"xdut rfp" "*xdut rfp"}]
} -returnCodes error -result {stress: no kit MOS found in the netlist}

test stress-input-3 {an undefined subcircuit fails} -body {
    devices [stressFolder unknown {"X2 rfp rfn tap v2 leaf" "X2 rfp rfn tap v2 leaf2"} {} 0]
} -returnCodes error -result {stress: no definition of subcircuit leaf2 (instance xdut.xcore.x2)}

test stress-input-4 {a missing raw file fails} -body {
    stress::measure [stressFolder noraw {} {} 0]
} -returnCodes error -match glob -result {stress: no readable raw file*}

test stress-input-5 {a port count that does not match fails} -body {
    devices [stressFolder ports {"X1 rfp rfn gnd tap leaf" "X1 rfp rfn gnd leaf"} {} 0]
} -returnCodes error -result {stress: xdut.xcore.x1 gives leaf 3 nodes for 4 ports}

test stress-input-6 {a truncated raw file fails} -body {
    set folder [stressFolder truncated]
    set raw [file join $folder stress.raw]
    set channel [open $raw rb]
    set bytes [read $channel]
    close $channel
    set channel [open $raw wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    stress::measure $folder
} -returnCodes error -match glob -result {stress: the ngspice batch*}

test stress-main-1 {the script prints its three figures and the places as plain text} -body {
    set folder [stressFolder main]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts stress_measure.tcl]]
    set figures {}
    foreach line [split $output \n] {
        if {[string match *=* $line]} {
            lappend figures $line
        }
    }
    list $figures [expr {[string first "largest oxide voltage: xdut.xcore.x3.xp, gate to source" $output] >= 0}] \
        [regexp {\n  xdut.xcore.x3.xp +gate to source +1.9000 V at 0.0010 us\n} $output]
} -result {{{oxide_max_v = 1.9000} {vds_max_v = 1.7000} {stage_max_v = 1.0000}} 1 1}

cleanupTests
