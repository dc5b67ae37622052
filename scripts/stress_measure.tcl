# Largest gate-oxide and drain-source voltages of every MOS in a stress run.
# The devices come from the netlist that was simulated, and a second, model-free
# ngspice batch takes each terminal pair's largest difference from stress.raw.

namespace eval stress {
    variable kitMos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    # kit subcircuits that hold no MOS
    variable kitLeaves {cap_cmim cap_rfcmim cparasitic rppd rhigh rsil rparasitic
        ptap1 ntap1 isolbox dantenna dpantenna dpwdnw schottky_nbl1 sg13_svaricap bondpad}
    variable rails {0 xdut.tap xdut.xcore.v2 vout}
    # schedule flags of the bench, each set once its case has been run
    variable flags {highseen {S_H was never reached after the release}
        middlekept {the step back to full amplitude did not leave from S_M}}
}

# Cards of a SPICE file and the files that it includes: comments, control
# sections and inline comments dropped, continuations joined, lower case
# (but for the names of included files)
proc stress::cards {path {seen {}}} {
    if {![file readable $path]} {
        error "stress: no readable netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {$seen eq {}} {
        set lines [lrange $lines 1 end]
    }
    lappend seen [file normalize $path]

    set joined {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s+(\$\s|;).*} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "stress: $path starts with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set cards {}
    set control 0
    foreach card $joined {
        set first [string tolower [lindex [split $card] 0]]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {[regexp -nocase {^\.inc\w*\s+['"]?([^'"\s]+)} $card -> name]} {
            set other [file join [file dirname $path] $name]
            if {[file normalize $other] ni $seen} {
                lappend cards {*}[cards $other $seen]
            }
        } else {
            lappend cards [string tolower $card]
        }
    }
    return $cards
}

# Subcircuit definitions and top-level cards of a card list
proc stress::parse {cards} {
    set subcircuits [dict create]
    set top {}
    set inside {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        switch -- [lindex $words 0] {
            .subckt {
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string match *=* $word]} {
                        break
                    }
                    lappend ports $word
                }
                lappend inside [list [lindex $words 1] $ports {}]
            }
            .ends {
                if {[llength $inside] == 0} {
                    error "stress: .ends without .subckt"
                }
                lassign [lindex $inside end] name ports elements
                set inside [lrange $inside 0 end-1]
                # ngspice keeps the first definition of a name
                if {![dict exists $subcircuits $name]} {
                    dict set subcircuits $name [dict create ports $ports elements $elements]
                }
            }
            default {
                if {[string index $card 0] eq "."} {
                    continue
                }
                if {[llength $inside]} {
                    set current [lindex $inside end]
                    lset current 2 [linsert [lindex $current 2] end $words]
                    lset inside end $current
                } else {
                    lappend top $words
                }
            }
        }
    }
    if {[llength $inside]} {
        error "stress: .subckt [lindex $inside end 0] has no .ends"
    }
    return [dict create subcircuits $subcircuits top $top]
}

# Nodes and subcircuit name of an instance line
proc stress::instance {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {$word eq "params:" || [string match *=* $word]} {
            break
        }
        lappend nodes $word
    }
    if {[llength $nodes] < 2} {
        error "stress: instance [lindex $words 0] names no subcircuit"
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end]]
}

# Every kit MOS under the top level: a list of {name d g s b}, with node names
# as ngspice writes them (instance path, dot, local name; ground is 0)
proc stress::flatten {netlist} {
    set devices {}
    walk $netlist [dict get $netlist top] {} {} devices {}
    return $devices
}

proc stress::walk {netlist elements path map devicesName above} {
    variable kitMos
    variable kitLeaves
    upvar 1 $devicesName devices
    set subcircuits [dict get $netlist subcircuits]
    foreach words $elements {
        set name [lindex $words 0]
        switch -- [string index $name 0] {
            x {
                lassign [instance $words] nodes model
                set global [lmap node $nodes {node $path $map $node}]
                if {$model in $kitMos} {
                    if {[llength $nodes] != 4} {
                        error "stress: $path$name has [llength $nodes] nodes, a kit MOS has 4"
                    }
                    lappend devices [list $path$name {*}$global]
                } elseif {[dict exists $subcircuits $model]} {
                    if {$model in $above} {
                        error "stress: subcircuit $model holds itself"
                    }
                    set ports [dict get $subcircuits $model ports]
                    if {[llength $ports] != [llength $nodes]} {
                        error "stress: $path$name gives $model [llength $nodes] nodes for [llength $ports] ports"
                    }
                    set inner [dict create]
                    foreach port $ports node $global {
                        dict set inner $port $node
                    }
                    walk $netlist [dict get $subcircuits $model elements] $path$name. $inner devices [list {*}$above $model]
                } elseif {$model ni $kitLeaves} {
                    error "stress: no definition of subcircuit $model (instance $path$name)"
                }
            }
            m {
                lassign [instance $words] nodes model
                if {[llength $nodes] < 4} {
                    error "stress: MOS $path$name has fewer than 4 nodes"
                }
                lappend devices [list $path$name {*}[lmap node [lrange $nodes 0 3] {node $path $map $node}]]
            }
            n {
                error "stress: can't tell the terminals of the device $path$name"
            }
        }
    }
}

# Global name of a local node
proc stress::node {path map node} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return $path$node
}

# Vector names of a raw file, read from its header
proc stress::vectors {path} {
    if {![file readable $path]} {
        error "stress: no readable raw file $path"
    }
    set channel [open $path rb]
    set header {}
    while {[gets $channel line] >= 0} {
        if {[string match Binary:* $line] || [string match Values:* $line]} {
            break
        }
        lappend header $line
    }
    close $channel
    set names {}
    set listing 0
    set points 0
    foreach line $header {
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[string match Variables:* $line]} {
            set listing 1
            continue
        }
        if {$listing && [regexp {^\s+\d+\s+(\S+)\s+voltage} $line -> name]} {
            set name [string tolower $name]
            regexp {^v\((.*)\)$} $name -> name
            lappend names $name
        }
    }
    if {[llength $names] == 0 || $points < 2} {
        error "stress: $path holds no node voltages over time"
    }
    return $names
}

# Largest magnitude of each pair's difference over the run and the last time
# it is reached, by one ngspice batch, as a list of {value time}; a pair
# {a 0} gives the largest magnitude of node a
proc stress::maxima {raw pairs} {
    set lines [list "* stress maxima" .control "load [file normalize $raw]"]
    set index 0
    foreach pair $pairs {
        set nodes {}
        foreach node $pair {
            if {$node ne "0"} {
                lappend nodes v($node)
            }
        }
        if {[llength $nodes] == 0} {
            lappend lines "let pair$index = 0" "let time$index = 0"
        } else {
            lappend lines "let difference = abs([join $nodes -])" \
                "let pair$index = vecmax(difference)" \
                "let time$index = vecmax(time * (difference ge pair$index))"
        }
        lappend lines "print pair$index time$index"
        incr index
    }
    lappend lines "quit 0" .endc .end
    set deck [file join [file dirname $raw] stress_maxima.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set messages [file join [file dirname $raw] stress_maxima.err]
    if {[catch {exec ngspice -b $deck 2> $messages} output]} {
        error "stress: the ngspice batch on $raw failed: [string range $output 0 400]"
    }
    set channel [open $messages r]
    set complaints [string trim [read $channel]]
    close $channel
    if {[regexp -nocase {(error|warning)[^\n]*} $complaints line]} {
        error "stress: the ngspice batch on $raw said: $line"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|warning)} $line]} {
            error "stress: the ngspice batch on $raw said: $line"
        }
        if {[regexp {^(pair|time)(\d+)\s*=\s*(\S+)} $line -> kind number value]} {
            if {![string is double -strict $value]} {
                error "stress: $kind $number came out as $value"
            }
            dict set found $kind$number $value
        }
    }
    set result {}
    for {set number 0} {$number < $index} {incr number} {
        if {![info exists found] || ![dict exists $found pair$number] || ![dict exists $found time$number]} {
            error "stress: the ngspice batch gave no value for [lindex $pairs $number]"
        }
        lappend result [list [dict get $found pair$number] [dict get $found time$number]]
    }
    return $result
}

# Every figure of a run folder
proc stress::measure {folder} {
    variable rails
    set devices [flatten [parse [cards [file join $folder run.sp]]]]
    if {[llength $devices] == 0} {
        error "stress: no kit MOS found in the netlist"
    }
    set raw [file join $folder stress.raw]
    set known [vectors $raw]

    set pairs [dict create]
    set missing {}
    foreach device $devices {
        lassign $device name drain gate source bulk
        foreach node [list $drain $gate $source $bulk] {
            if {$node ne "0" && $node ni $known} {
                lappend missing "$node ($name)"
            }
        }
        foreach {a b} [list $gate $source $gate $drain $gate $bulk $drain $source] {
            dict set pairs [list $a $b] {}
        }
    }
    foreach a [lrange $rails 0 end-1] b [lrange $rails 1 end] {
        foreach node [list $a $b] {
            if {$node ne "0" && $node ni $known} {
                lappend missing "$node (rectifier rail)"
            }
        }
        dict set pairs [list $b $a] {}
    }
    if {[llength $missing]} {
        error "stress: no data for [join [lrange $missing 0 9] {, }][expr {[llength $missing] > 10 ? " and [expr {[llength $missing] - 10}] more" : ""}]"
    }

    variable flags
    foreach {flag meaning} $flags {
        if {$flag ni $known} {
            lappend missing "$flag (schedule flag)"
        }
    }
    if {[llength $missing]} {
        error "stress: no data for [join $missing {, }]"
    }
    set keys [dict keys $pairs]
    set values [maxima $raw [list {*}$keys {*}[lmap {flag meaning} $flags {list $flag 0}]]]
    foreach pair $keys value [lrange $values 0 [llength $keys]-1] {
        dict set pairs $pair $value
    }
    foreach {flag meaning} $flags value [lrange $values [llength $keys] end] {
        if {[lindex $value 0] < 0.5} {
            error "stress: $meaning, so the run does not cover its cases"
        }
    }

    # each device's worst pair, then the worst oxide and drain-source of all
    set oxide {0 {} {}}
    set drain {0 {} {}}
    set worst {}
    foreach device $devices {
        lassign $device name d g s b
        set own {0 {} 0}
        foreach {a other label} [list $g $s "gate to source" $g $d "gate to drain" $g $b "gate to bulk" $d $s "drain to source"] {
            lassign [dict get $pairs [list $a $other]] value time
            if {$label eq "drain to source"} {
                if {$value > [lindex $drain 0]} {
                    set drain [list $value $name $label]
                }
            } elseif {$value > [lindex $oxide 0]} {
                set oxide [list $value $name $label]
            }
            if {$value > [lindex $own 0]} {
                set own [list $value $label $time]
            }
        }
        lappend worst [list $name {*}$own]
    }
    set worst [lrange [lsort -real -decreasing -index 1 $worst] 0 9]
    set stage 0
    set stageAt {}
    foreach a [lrange $rails 0 end-1] b [lrange $rails 1 end] {
        set value [lindex [dict get $pairs [list $b $a]] 0]
        if {$value > $stage} {
            set stage $value
            set stageAt "$a to $b"
        }
    }
    return [dict create devices [llength $devices] oxide $oxide drain $drain stage [list $stage $stageAt] worst $worst]
}

proc stress::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "stress: SIGNOFF_DIR is not set"
    }
    set result [measure $::env(SIGNOFF_DIR)]
    lassign [dict get $result oxide] oxide oxideAt oxidePair
    lassign [dict get $result drain] drain drainAt
    lassign [dict get $result stage] stage stageAt
    puts [format "oxide_max_v = %.4f" $oxide]
    puts [format "vds_max_v = %.4f" $drain]
    puts [format "stage_max_v = %.4f" $stage]
    puts "largest oxide voltage: $oxideAt, $oxidePair"
    puts "largest drain-source voltage: $drainAt"
    puts "largest stage voltage: $stageAt"
    puts "worst devices, each by its largest terminal pair:"
    foreach entry [dict get $result worst] {
        lassign $entry name value pair time
        puts [format "  %-40s %-16s %.4f V at %.4f us" $name $pair $value [expr {1e6 * $time}]]
    }
    puts "MOS devices checked: [dict get $result devices]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    stress::main
}
