# Merges the fingers of an extracted netlist into one MOS instance each:
#   tclsh scripts/merge_fingers.tcl IN.spice OUT.spice
# Magic extracts every finger as its own device, which makes the core's
# transient about 50 times slower than the schematic's. Fingers with the same
# model, w, l, gate, bulk and the same drain and source (either way round)
# become one instance with m set to their count. Its ad, as, pd and ps are
# the fingers' mean, taken with a reversed finger's drain and source swapped,
# so the total junction area and perimeter are kept.

namespace eval fingers {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

proc fingers::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    expr {$mantissa * [dict get $scale [string tolower $suffix]]}
}

# instance line -> dict of name, terminals, model, parameters (in order)
proc fingers::parse {line} {
    set words [regexp -all -inline {\S+} $line]
    set position [lsearch -regexp -nocase $words {^sg13_(lv|hv)_[np]mos$}]
    if {$position != 5} {error "not a four-terminal MOS line: $line"}
    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {error "bad parameter '$word' in: $line"}
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {error "no $key in: $line"}
        number [dict get $parameters $key]
    }
    if {[dict exists $parameters m]} {
        set count [number [dict get $parameters m]]
        if {$count != round($count) || $count < 1} {error "bad m in: $line"}
        dict unset parameters m
    } else {
        set count 1
    }
    dict create name [lindex $words 0] drain [lindex $words 1] gate [lindex $words 2] \
        source [lindex $words 3] bulk [lindex $words 4] model [lindex $words 5] \
        parameters $parameters count [expr {int($count)}]
}

proc fingers::merge {text} {
    set out {}
    set groups {}
    set order {}
    set devices 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*X\S*\s.*\ssg13_(lv|hv)_[np]mos(\s|$)} $line]} {
            lappend out $line
            continue
        }
        incr devices
        set device [parse $line]
        dict with device {}
        set shape [dict remove $parameters ad as pd ps]
        set forward [list $model $gate $bulk $drain $source $shape]
        set reverse [list $model $gate $bulk $source $drain $shape]
        set swap 0
        if {[dict exists $groups $reverse] && ![dict exists $groups $forward]} {
            set key $reverse
            set swap 1
        } else {
            set key $forward
        }
        set area_d [number [dict get $parameters ad]]
        set area_s [number [dict get $parameters as]]
        set perimeter_d [number [dict get $parameters pd]]
        set perimeter_s [number [dict get $parameters ps]]
        if {$swap} {
            lassign [list $area_s $area_d $perimeter_s $perimeter_d] area_d area_s perimeter_d perimeter_s
        }
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 \
                place [llength $out]]
            lappend out {}
            lappend order $key
        }
        set group [dict get $groups $key]
        dict set group count [expr {[dict get $group count] + $count}]
        foreach {field value} [list ad $area_d as $area_s pd $perimeter_d ps $perimeter_s] {
            dict set group $field [expr {[dict get $group $field] + $count * $value}]
        }
        dict set groups $key $group
    }
    if {$devices == 0} {error "no MOS device in the netlist"}

    foreach key $order {
        lassign $key model gate bulk drain source shape
        set group [dict get $groups $key]
        set count [dict get $group count]
        set line "[dict get $group name] $drain $gate $source $bulk $model"
        foreach field {ad pd as ps} {
            append line [format " %s=%.6g" $field [expr {[dict get $group $field] / $count}]]
        }
        dict for {field value} $shape {append line " $field=$value"}
        append line " m=$count"
        lset out [dict get $group place] $line
    }
    join $out \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv input output
    set channel [open $input r]
    set text [read $channel]
    close $channel
    if {[catch {fingers::merge $text} merged]} {
        puts stderr "merge_fingers: $merged"
        exit 1
    }
    set channel [open $output w]
    puts -nonewline $channel $merged
    close $channel
}
