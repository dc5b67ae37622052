# Gives the nets of an extracted netlist the names that the benches probe:
#   tclsh scripts/name_nets.tcl IN.spice MAP OUT.spice
# Magic names an unlabelled net after a device terminal of the drawn cell
# (switch_b2_0/rg.R1), while the benches clamp and watch the schematic's
# hierarchical nodes (xdut.xcore.xs2.gp). A net named xs2.gp inside the core
# subcircuit flattens to the same name, so one extracted netlist serves the
# benches unchanged. Each line of MAP holds a layout name and its new name.

namespace eval nets {}

proc nets::read_map {text} {
    set map {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {error "map line $number is not two names: $line"}
        lassign $words from to
        if {[dict exists $map $from]} {error "the map names $from twice"}
        if {$to in [dict values $map]} {error "the map gives the name $to twice"}
        dict set map $from $to
    }
    if {[dict size $map] == 0} {error "the map is empty"}
    return $map
}

# Renames whole node words on every element line, never on parameters
# (key=value) or comments, and fails when a mapped net is missing or when
# a new name is already a net of the netlist.
proc nets::rename {text map} {
    set present {}
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^[A-Za-z]} $line] || [regexp {^\.} $line]} {
            lappend out $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set renamed [list [lindex $words 0]]
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word] || [string match {\**} $word]} {
                lappend renamed $word
                continue
            }
            dict set present $word 1
            if {[dict exists $map $word]} {
                set word [dict get $map $word]
            }
            lappend renamed $word
        }
        lappend out [join $renamed " "]
    }
    dict for {from to} $map {
        if {![dict exists $present $from]} {error "no net $from in the netlist"}
        if {[dict exists $present $to]} {error "the netlist has a net $to already"}
    }
    join $out \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/name_nets.tcl IN.spice MAP OUT.spice"
        exit 2
    }
    lassign $argv input mapfile output
    if {[catch {
        set channel [open $input r]
        set text [read $channel]
        close $channel
        set channel [open $mapfile r]
        set map [nets::read_map [read $channel]]
        close $channel
        set named [nets::rename $text $map]
    } message]} {
        puts stderr "name_nets: $message"
        exit 1
    }
    set channel [open $output w]
    puts -nonewline $channel $named
    close $channel
}
