# Datasheet curves from a sign-off run's spec/values.csv: efficiency against amplitude at each corner
package require csv

namespace eval datasheet {
    variable corners {typ slow_cold fast_hot}
    variable rows {efficiency_20k efficiency_400}
}

# Efficiency points of the 20 kOhm class as a dict: corner -> sorted list of {mV %}
proc datasheet::efficiency {path} {
    variable corners
    variable rows
    if {![file readable $path]} {
        error "datasheet: no readable file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the header of a values.csv"
    }
    set points [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "datasheet: line $number of $path has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$row ni $rows} {
            continue
        }
        if {![regexp {^(\S+) vrf=([0-9.]+)$} $where -> corner amplitude] || ![string is double -strict $value] || $unit ne "%"} {
            error "datasheet: line $number of $path is not an efficiency point: $line"
        }
        if {$corner ni $corners} {
            error "datasheet: line $number of $path names the unknown corner $corner"
        }
        dict lappend points $corner [list [expr {round(1e3 * $amplitude)}] $value $netlist]
    }
    foreach corner $corners {
        if {![dict exists $points $corner]} {
            error "datasheet: $path holds no efficiency point at $corner"
        }
        dict set points $corner [lsort -integer -index 0 [dict get $points $corner]]
    }
    return $points
}

# gnuplot script for the efficiency curves, with the data inline
proc datasheet::efficiency_plot {points png run} {
    variable corners
    set netlists [lsort -unique [concat {*}[lmap corner $corners {lmap point [dict get $points $corner] {lindex $point 2}}]]]
    set script [list \
        "set terminal pngcairo size 640,420 font ',10' noenhanced" \
        "set output '$png'" \
        "set title 'Efficiency, 20 kOhm class ([join $netlists {, }], $run)'" \
        "set xlabel 'port amplitude, differential peak (mV)'" \
        "set ylabel 'efficiency (%)'" \
        "set xrange \[380:920\]" \
        "set yrange \[0:80\]" \
        "set grid" \
        "set key bottom right" \
        "set arrow from 450,35 to 900,35 nohead dashtype 2 linecolor 'gray40'" \
        "plot [join [lmap corner $corners {format {'-' using 1:2 with linespoints title '%s'} $corner}] {, }]"]
    foreach corner $corners {
        foreach point [dict get $points $corner] {
            lappend script "[lindex $point 0] [lindex $point 1]"
        }
        lappend script e
    }
    return [join $script \n]\n
}

proc datasheet::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: datasheet_plots.tcl VALUES_CSV OUTPUT_FOLDER RUN_NAME"
    }
    lassign $arguments values folder run
    set png [file join $folder datasheet_efficiency.png]
    set script [efficiency_plot [efficiency $values] $png $run]
    if {[catch {exec gnuplot << $script} message]} {
        error "datasheet: gnuplot failed: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "datasheet: gnuplot wrote no $png"
    }
    puts "wrote $png"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
