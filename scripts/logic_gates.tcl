# Gate netlist of ctrl_logic from Yosys JSON to a SPICE subcircuit of kit cells,
# checked against the RTL, with NAND2 inputs ordered against kicked series nodes
package require json

namespace eval gates {
    variable inputs {b2_20k b3_20k b2_5k b3_5k range_5k rst_n}
    # two-input gates whose inputs may be swapped
    variable symmetric {sg13g2_nand2_1 sg13g2_nor2_1}
}

# The one module of a Yosys JSON file that is not a blackbox: ports in order,
# as {name direction bit}, and cells as {type {pin bit ...}}
proc gates::netlist {path top} {
    set channel [open $path r]
    set data [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $data modules $top]} {
        error "gates: $path holds no module $top"
    }
    set module [dict get $data modules $top]
    set ports {}
    dict for {name port} [dict get $module ports] {
        set bits [dict get $port bits]
        if {[llength $bits] != 1} {
            error "gates: port $name is [llength $bits] bits wide"
        }
        lappend ports [list $name [dict get $port direction] [lindex $bits 0]]
    }
    set names [dict create]
    dict for {name net} [dict get $module netnames] {
        set bits [dict get $net bits]
        if {[llength $bits] == 1 && ![dict get $net hide_name] && [string is integer -strict [lindex $bits 0]]} {
            dict set names [lindex $bits 0] $name
        }
    }
    foreach port $ports {
        dict set names [lindex $port 2] [lindex $port 0]
    }
    set cells {}
    dict for {name cell} [dict get $module cells] {
        set pins {}
        dict for {pin bits} [dict get $cell connections] {
            set bit [lindex $bits 0]
            if {![string is integer -strict $bit]} {
                error "gates: cell $name has the constant $bit on $pin"
            }
            lappend pins $pin $bit
        }
        lappend cells [list [dict get $cell type] $pins]
    }
    return [dict create ports $ports cells $cells names $names]
}

# Pin order and transistors {name d g s type} of each kit cell in a SPICE library
proc gates::kit {path names} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set kit [dict create]
    set inside {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] in $names} {
            set inside [lindex $words 1]
            dict set kit $inside pins [lrange $words 2 end]
            dict set kit $inside devices {}
        } elseif {$first eq ".ends"} {
            set inside {}
        } elseif {$inside ne {} && [string match x* $first]} {
            lassign $words name d g s b model
            switch -- $model {
                sg13_lv_nmos {set type n}
                sg13_lv_pmos {set type p}
                default {error "gates: $inside holds $name of $model, not a kit lv MOS"}
            }
            dict set kit $inside devices [linsert [dict get $kit $inside devices] end [list $name $d $g $s $type]]
        }
    }
    foreach name $names {
        if {![dict exists $kit $name]} {
            error "gates: $path has no subcircuit $name"
        }
    }
    return $kit
}

# Nodes of one cell in one input state: {node value} for each node tied to a
# rail through conducting devices, {node float} for the others
proc gates::cell_nodes {devices values} {
    set parent [dict create VDD VDD VSS VSS]
    foreach device $devices {
        lassign $device name d g s type
        foreach node [list $d $s] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
    }
    foreach device $devices {
        lassign $device name d g s type
        set on [expr {[dict get $values $g] == ($type eq "n")}]
        if {$on} {
            set a [root $parent $d]
            set b [root $parent $s]
            if {$a ne $b} {
                dict set parent $a $b
            }
        }
    }
    set high [root $parent VDD]
    set low [root $parent VSS]
    if {$high eq $low} {
        error "gates: a cell conducts from VDD to VSS"
    }
    set result [dict create]
    dict for {node -} $parent {
        set top [root $parent $node]
        dict set result $node [expr {$top eq $high ? 1 : $top eq $low ? 0 : "float"}]
    }
    return $result
}

proc gates::root {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Every net bit and cell node in one state of the inputs: a dict of bit -> 0|1
# and a list of {cell node value} for the nodes inside the cells
proc gates::evaluate {design kit state} {
    set nets [dict create]
    foreach port [dict get $design ports] {
        lassign $port name direction bit
        if {$direction eq "input"} {
            dict set nets $bit [dict get $state $name]
        }
    }
    set cells [dict get $design cells]
    set inner [lrepeat [llength $cells] {}]
    set pending [indices [llength $cells]]
    while {[llength $pending]} {
        set waiting {}
        foreach index $pending {
            lassign [lindex $cells $index] type pins
            set pinList [dict get $kit $type pins]
            set values [dict create VDD 1 VSS 0]
            set ready 1
            set output {}
            foreach {pin bit} $pins {
                if {[dict exists $nets $bit]} {
                    dict set values $pin [dict get $nets $bit]
                } elseif {$pin in {Y X}} {
                    set output [list $pin $bit]
                } else {
                    set ready 0
                }
            }
            if {!$ready} {
                lappend waiting $index
                continue
            }
            set devices [dict get $kit $type devices]
            set values [solve $devices $values]
            set nodes [cell_nodes $devices $values]
            lassign $output pin bit
            if {$pin eq {} || [dict get $nodes $pin] eq "float"} {
                error "gates: output of cell $index ($type) is not driven"
            }
            dict set nets $bit [dict get $nodes $pin]
            set list {}
            dict for {node value} $nodes {
                if {$node ni $pinList} {
                    lappend list $node $value
                }
            }
            lset inner $index $list
        }
        if {[llength $waiting] == [llength $pending]} {
            error "gates: the netlist has a loop or an undriven net"
        }
        set pending $waiting
    }
    return [list $nets $inner]
}

# Pin values completed by the nodes inside a cell that drive gates there
proc gates::solve {devices values} {
    while 1 {
        set unknown [lsort -unique [lmap device $devices {
            set g [lindex $device 2]
            if {[dict exists $values $g]} continue
            set g
        }]]
        if {[llength $unknown] == 0} {
            return $values
        }
        set solved 0
        dict for {node value} [cell_nodes_known $devices $values] {
            if {$node in $unknown && $value ne "float"} {
                dict set values $node $value
                set solved 1
            }
        }
        if {!$solved} {
            error "gates: a cell has gates that no stage drives"
        }
    }
}

# Nodes tied to a rail through devices whose gates are already known
proc gates::cell_nodes_known {devices values} {
    set usable {}
    foreach device $devices {
        if {[dict exists $values [lindex $device 2]]} {
            lappend usable $device
        }
    }
    if {[llength $usable] == 0} {
        return {}
    }
    return [cell_nodes $usable $values]
}

proc gates::indices {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

# Input states that the control can hold: the starved pair of triggers is low,
# a reset trigger falls, and bank 3 is out whenever bank 2 is
proc gates::legal {state} {
    dict with state {}
    if {$range_5k} {
        set idle [expr {$b2_20k || $b3_20k}]
        set b2 $b2_5k
        set b3 $b3_5k
    } else {
        set idle [expr {$b2_5k || $b3_5k}]
        set b2 $b2_20k
        set b3 $b3_20k
    }
    if {$idle} {
        return 0
    }
    return [expr {!$rst_n || !$b2 || $b3}]
}

# Changes of one input between two legal states: RANGE moves only under
# reset with every trigger low, a trigger rises only out of reset, and reset
# is released only with every trigger low
proc gates::allowed {from input value} {
    set quiet [expr {![dict get $from b2_20k] && ![dict get $from b3_20k] && ![dict get $from b2_5k] && ![dict get $from b3_5k]}]
    switch -- $input {
        range_5k {return [expr {![dict get $from rst_n] && $quiet}]}
        rst_n {return [expr {!$value || $quiet}]}
        default {return [expr {!$value || [dict get $from rst_n]}]}
    }
}

proc gates::states {} {
    variable inputs
    set states {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set state [dict create]
        set position 0
        foreach input $inputs {
            dict set state $input [expr {($code >> $position) & 1}]
            incr position
        }
        if {[legal $state]} {
            lappend states $state
        }
    }
    return $states
}

proc gates::transitions {states} {
    variable inputs
    set result {}
    foreach from $states {
        foreach input $inputs {
            set to $from
            dict set to $input [expr {![dict get $from $input]}]
            if {[legal $to] && [allowed $from $input [dict get $to $input]]} {
                lappend result [list $from $to]
            }
        }
    }
    return $result
}

# Kicks in one cell over the transitions: a series node cut off from the rail
# it sat on by an edge that pushes it past that rail, or an edge on a node that
# already floats. Cases are {before after} dicts of net bit values, pins maps
# the cell's pins to bits, and slow lists the bits of the block inputs, whose
# edges come through the control's RC filters or from a trigger. An edge made
# by a kit gate counts as fast even behind the RC that gates::spice puts on it,
# and a node inside a cell is as fast as the fastest input that moved.
proc gates::kicks {devices pins cases slow} {
    set found {}
    foreach case $cases {
        set sides {}
        foreach bits [lrange $case 0 1] {
            set values [dict create VDD 1 VSS 0]
            dict for {pin bit} $pins {
                if {[dict exists $bits $bit]} {
                    dict set values $pin [dict get $bits $bit]
                }
            }
            lappend sides [solve $devices $values]
        }
        lassign $sides before after
        set moved {}
        dict for {pin bit} $pins {
            if {$pin ni {Y X} && [dict get $before $pin] != [dict get $after $pin]} {
                lappend moved $bit
            }
        }
        set nodesBefore [cell_nodes $devices $before]
        set nodesAfter [cell_nodes $devices $after]
        dict for {node value} $nodesAfter {
            if {$value ne "float"} {
                continue
            }
            set was [dict get $nodesBefore $node]
            foreach device $devices {
                lassign $device name d g s type
                if {$node ni [list $d $s] || [dict get $before $g] == [dict get $after $g]} {
                    continue
                }
                set push [dict get $after $g]
                if {$was eq "float" || $was == $push} {
                    if {[dict exists $pins $g]} {
                        set bit [dict get $pins $g]
                        set edge [expr {$bit in $slow ? "slow" : "fast"}]
                    } else {
                        # a node inside the cell follows the inputs that moved
                        set bit inside
                        set edge slow
                        foreach other $moved {
                            if {$other ni $slow} {
                                set edge fast
                            }
                        }
                    }
                    lappend found [list $node $name $was $push $edge $bit [lindex $case 2]]
                }
            }
        }
    }
    return $found
}

# Net bit values at the inputs and output of every cell, before and after
# every transition, without repeats
proc gates::cases {design kit transitions} {
    set cells [dict get $design cells]
    set cases [lrepeat [llength $cells] {}]
    foreach transition $transitions {
        set sides {}
        foreach state $transition {
            lappend sides [lindex [evaluate $design $kit $state] 0]
        }
        lassign $transition from to
        set label {}
        dict for {input value} $from {
            if {[dict get $to $input] != $value} {
                set label "$input [expr {$value ? "falls" : "rises"}] from [join [lmap {name bit} $from {list $name=$bit}] { }]"
            }
        }
        for {set index 0} {$index < [llength $cells]} {incr index} {
            set entry {}
            foreach nets $sides {
                set bits [dict create]
                foreach {pin bit} [lindex $cells $index 1] {
                    dict set bits $bit [dict get $nets $bit]
                }
                lappend entry $bits
            }
            if {$entry ni [lmap case [lindex $cases $index] {lrange $case 0 1}]} {
                lset cases $index [linsert [lindex $cases $index] end [list {*}$entry $label]]
            }
        }
    }
    return $cases
}

proc gates::net_name {design bit} {
    if {$bit eq "inside"} {
        return "a node inside the cell"
    }
    if {[dict exists $design names $bit]} {
        return [dict get $design names $bit]
    }
    return n$bit
}

# Block inputs, whose edges reach the gates through an RC or a trigger
proc gates::slow_bits {design} {
    set bits {}
    foreach port [dict get $design ports] {
        lassign $port name direction bit
        if {$direction eq "input"} {
            lappend bits $bit
        }
    }
    return $bits
}

# The inputs of a two-input gate are swapped where that leaves fewer fast kicks
proc gates::order {design kit cases} {
    variable symmetric
    set slow [slow_bits $design]
    set cells [dict get $design cells]
    set report {}
    for {set index 0} {$index < [llength $cells]} {incr index} {
        lassign [lindex $cells $index] type pins
        set devices [dict get $kit $type devices]
        set own [lindex $cases $index]
        set kicks [kicks $devices $pins $own $slow]
        set fast [llength [lsearch -all -index 4 $kicks fast]]
        if {$fast && $type in $symmetric} {
            set swapped $pins
            dict set swapped A [dict get $pins B]
            dict set swapped B [dict get $pins A]
            set other [kicks $devices $swapped $own $slow]
            if {[llength [lsearch -all -index 4 $other fast]] < $fast} {
                set pins $swapped
                set kicks $other
                lset cells $index [list $type $pins]
                lappend report "g[expr {$index + 1}] ($type): inputs swapped"
            }
        }
        foreach kick $kicks {
            lassign $kick node name was push edge bit why
            lappend report "g[expr {$index + 1}] ($type): $node kicked [expr {$push ? "up" : "down"}] by a $edge edge of [net_name $design $bit] at $name, from [expr {$was eq "float" ? "a float" : "rail $was"}], when $why"
        }
    }
    dict set design cells $cells
    return [list $design $report]
}

# Series nodes that float in each state that the control holds (no reset
# transient, no illegal decision)
proc gates::floating {design kit states} {
    set result {}
    set cells [dict get $design cells]
    foreach state $states {
        if {![dict get $state rst_n] && ([dict get $state b2_20k] || [dict get $state b3_20k] || [dict get $state b2_5k] || [dict get $state b3_5k])} {
            continue
        }
        lassign [evaluate $design $kit $state] nets inner
        set names {}
        for {set index 0} {$index < [llength $cells]} {incr index} {
            foreach {node value} [lindex $inner $index] {
                if {$value eq "float"} {
                    lappend names "g[expr {$index + 1}].$node"
                }
            }
        }
        lappend result $state $names
    }
    return $result
}

# Every net from one kit gate to another reaches its readers through rhigh and
# cap_cmim (30 ns, or 10 ns on the nets in light), and a port keeps the
# driver's own edge
proc gates::spice {design kit header name light} {
    set ports {}
    set seen [dict create]
    foreach port [dict get $design ports] {
        lassign $port portName direction bit
        if {[dict exists $seen $bit]} {
            error "gates: ports $portName and [dict get $seen $bit] share one net"
        }
        dict set seen $bit $portName
        lappend ports $portName
    }
    set driven {}
    foreach cell [dict get $design cells] {
        dict for {pin bit} [lindex $cell 1] {
            if {$pin in {Y X}} {
                lappend driven $bit
            }
        }
    }
    set names [dict values [dict get $design names]]

    set lines $header
    lappend lines ".subckt $name [join $ports] VDD GND"
    set index 0
    set slowed {}
    foreach cell [dict get $design cells] {
        lassign $cell type pins
        incr index
        set nodes {}
        foreach pin [dict get $kit $type pins] {
            switch -- $pin {
                VDD {lappend nodes VDD}
                VSS {lappend nodes GND}
                default {
                    if {![dict exists $pins $pin]} {
                        error "gates: cell $index ($type) leaves $pin open"
                    }
                    set bit [dict get $pins $pin]
                    set node [net_name $design $bit]
                    if {$pin ni {Y X} && $bit in $driven} {
                        if {"${node}_slow" in $names} {
                            error "gates: the net ${node}_slow already exists"
                        }
                        lappend slowed $node
                        set node ${node}_slow
                    }
                    lappend nodes $node
                }
            }
        }
        lappend lines "xg$index [join $nodes] $type"
    }

    if {[llength $slowed]} {
        lappend lines "* slow edges"
    }
    foreach node [lsort -unique $slowed] {
        if {$node in $light} {
            set size {w=5.8e-6 l=5.8e-6 m=1 ; 50 fF, 10 ns}
        } else {
            set size {w=10e-6 l=10e-6 m=1 ; 150 fF, 30 ns}
        }
        lappend lines "xr$node $node ${node}_slow GND rhigh w=0.5e-6 l=70e-6 m=1 b=0 ; 207 kOhm" \
            "xc$node ${node}_slow GND cap_cmim $size"
    }
    foreach node $light {
        if {$node ni $slowed} {
            error "gates: $node is not a net between two kit gates"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# The transistors of the gates against the RTL's truth table, one line a code
# of "name value" pairs as tests/ctrl_logic_table.sv prints it
proc gates::compare {design kit tablePath} {
    variable inputs
    set channel [open $tablePath r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^b2_20k } $line]} {
            lappend rows $line
        }
    }
    close $channel
    if {[llength $rows] != (1 << [llength $inputs])} {
        error "gates: $tablePath holds [llength $rows] rows of the truth table"
    }
    set mismatches {}
    foreach row $rows {
        if {[llength $row] % 2 || [catch {dict create {*}$row} expected]} {
            error "gates: garbled row of the truth table: $row"
        }
        set state [dict create]
        foreach input $inputs {
            dict set state $input [dict get $expected $input]
        }
        lassign [evaluate $design $kit $state] nets
        foreach port [dict get $design ports] {
            lassign $port name direction bit
            if {$direction eq "output" && [dict get $nets $bit] != [dict get $expected $name]} {
                lappend mismatches "$name at [join [lmap {n v} $state {list $n=$v}] { }]"
            }
        }
    }
    if {[llength $mismatches]} {
        error "gates: the gates differ from the RTL: [join [lrange $mismatches 0 4] {; }]"
    }
    return [llength $rows]
}

proc gates::main {json kitPath out reportPath tablePath {light {}}} {
    file delete $reportPath
    set design [netlist $json ctrl_logic]
    set types [lsort -unique [lmap cell [dict get $design cells] {lindex $cell 0}]]
    set kit [kit $kitPath $types]
    set states [states]
    set cases [cases $design $kit [transitions $states]]
    lassign [order $design $kit $cases] design report
    set checked [compare $design $kit $tablePath]

    set problems [lsearch -all -inline $report "*by a fast edge*"]
    set lines [list "ctrl_gates: [llength [dict get $design cells]] cells, [llength $states] legal input states, $checked codes of the truth table matched"]
    lappend lines {*}$report
    foreach {state names} [floating $design $kit $states] {
        set shown [join [lmap {input value} $state {list $input=$value}] { }]
        lappend lines "held $shown: [expr {[llength $names] ? "floating [join $names {, }]" : "no floating node"}]"
    }
    set channel [open $reportPath w]
    puts $channel [join $lines \n]
    close $channel
    if {[llength $problems]} {
        error "gates: [llength $problems] kicks of a series node past its rail, or of a floating one, by an edge from a kit gate (see $reportPath)"
    }

    set header [list \
        "* Generated by `make gates` from rtl/ctrl_logic.sv with Yosys and scripts/logic_gates.tcl; do not edit" \
        "* Kit cells [join $types {, }] on the rail of the including level" \
        "* NAND2 inputs ordered so that only block inputs cut a series node off its rail" \
        "* Each net between two gates passes 207 kOhm and 150 fF[expr {[llength $light] ? " (50 fF on [join $light {, }])" : ""}]"]
    set channel [open $out w]
    puts -nonewline $channel [spice $design $kit $header ctrl_gates $light]
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] ni {5 6}} {
        puts stderr "usage: tclsh logic_gates.tcl NETLIST.json KIT.spice OUT.spice REPORT TABLE ?LIGHT_NETS?"
        exit 2
    }
    set failed [catch {gates::main {*}$argv} message]
    set reportPath [lindex $argv 3]
    if {[file readable $reportPath]} {
        set channel [open $reportPath r]
        puts -nonewline [read $channel]
        close $channel
    }
    if {$failed} {
        puts stderr $message
        exit 1
    }
}
