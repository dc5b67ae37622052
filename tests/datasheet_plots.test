package require tcltest 2.5
namespace import ::tcltest::*
set datasheetHere [file dirname [file normalize [info script]]]
source [file join $datasheetHere .. scripts datasheet_plots.tcl]

proc datasheetCase {name} {
    return [file join $::datasheetHere cases datasheet_$name.csv]
}

test datasheet-1 {efficiency points by corner, sorted by amplitude, other rows left out} -body {
    dict get [datasheet::efficiency [datasheetCase values]] typ
} -result {{450 64.25 schematic} {500 60.5 schematic}}

test datasheet-2 {the stretch row at 400 mV joins its corner's curve} -body {
    dict get [datasheet::efficiency [datasheetCase values]] fast_hot
} -result {{400 46.9 schematic} {450 45.6 schematic}}

test datasheet-3 {the plot carries each corner's points in order, each block ended} -body {
    set script [datasheet::efficiency_plot [datasheet::efficiency [datasheetCase values]] out.png "run x"]
    lrange [split [string trim $script] \n] end-8 end
} -result {{450 64.25} {500 60.5} e {450 41.2} {900 43.0} e {400 46.9} {450 45.6} e}

test datasheet-4 {the title names the level and the run} -body {
    set script [datasheet::efficiency_plot [datasheet::efficiency [datasheetCase values]] out.png "CI run of abc"]
    regexp {set title 'Efficiency, 20 kOhm class \(schematic, CI run of abc\)'} $script
} -result 1

test datasheet-5 {a line with a missing field fails} -body {
    datasheet::efficiency [datasheetCase garbled]
} -returnCodes error -match glob -result {datasheet: line 2 of * has 4 fields, not 5}

test datasheet-6 {a corner with no point fails} -body {
    datasheet::efficiency [datasheetCase no_fast_hot]
} -returnCodes error -match glob -result {datasheet: * holds no efficiency point at fast_hot}

test datasheet-7 {a missing file fails} -body {
    datasheet::efficiency [datasheetCase absent]
} -returnCodes error -match glob -result {datasheet: no readable file *}

test datasheet-8 {a file that is not a values table fails} -body {
    datasheet::efficiency [file join $datasheetHere cases control_good.txt]
} -returnCodes error -match glob -result {datasheet: * does not start with the header of a values.csv}

cleanupTests
