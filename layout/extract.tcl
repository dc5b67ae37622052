# Flat netlist of a drawn cell with its wire capacitance, read from its GDS
# as signoff reads it:
#   LAYOUT_DIR=build/layout CELL=core PORTS="RFP RFN ..." magic ... extract.tcl
# Labels read from GDS carry no port index and Magic lists every label of
# the top cell as a port, so the subcircuit line is written again with the
# schematic's ports in order, and other labels (V2) stay net names. Magic
# extracts the isolated wells right only from the flattened cell.
set out $env(LAYOUT_DIR)
set cell $env(CELL)
crashbackups stop
drc off
gds read [file join $out $cell.gds]
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
flatten $cell
load $cell
select top cell
extract path $out
extract no resistance
extract all
ext2spice cthresh 0
ext2spice merge none
ext2spice hierarchy off
ext2spice subcircuit top on
set netlist [file join $out $cell.ext.spice]
ext2spice -p $out -o $netlist $cell

set channel [open $netlist r]
set lines [split [read $channel] \n]
close $channel
set header [lsearch -regexp $lines "^\\.subckt $cell "]
set found [lrange [lindex $lines $header] 2 end]
foreach port $env(PORTS) {
    if {$port ni $found} {
        puts "error: port $port is not labelled in $cell"
        quit -noprompt
    }
}
lset lines $header ".subckt $cell $env(PORTS)"

# the kit's MOS models add their own estimate of the wiring unless told
# pre_layout=0, as for signoff's own extraction
set index 0
foreach line $lines {
    if {[regexp {^X\S* .* sg13_(lv|hv)_[np]mos } $line] && ![string match *pre_layout=* $line]} {
        lset lines $index "$line pre_layout=0"
    }
    incr index
}
# Magic gives each rhigh body a net of its own that touches only wire
# capacitors, which leaves the operating point singular. Such nets are tied
# to ground through 1e15 Ohm, as signoff's own extraction does.
set wired {}
foreach port $env(PORTS) {dict set wired $port 1}
foreach line $lines {
    if {![regexp {^X} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {set first [llength $words]}
    foreach net [lrange $words 1 [expr {$first - 2}]] {dict set wired $net 1}
}
set floating {}
foreach line $lines {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s} $line -> net_a net_b]} continue
    foreach net [list $net_a $net_b] {
        if {![dict exists $wired $net] && $net ni $floating} {lappend floating $net}
    }
}
set ends [lsearch -regexp $lines {^\.ends}]
set index 0
foreach net $floating {
    set lines [linsert $lines $ends "Rfloat$index $net 0 1e15"]
    incr index
}

set channel [open $netlist w]
puts -nonewline $channel [join $lines \n]
close $channel
quit -noprompt
