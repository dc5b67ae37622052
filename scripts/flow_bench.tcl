# Flow bench: ctrl_logic through the stock OpenROAD flow, timed by OpenSTA at both corners
package require json

namespace eval flow_bench {
    variable root [pwd]
    variable liberty {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    # a slack this large means that OpenSTA found no constrained path
    variable largest_slack 1e6
}

proc flow_bench::read_text {path} {
    if {![file isfile $path]} {
        error "flow: no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The last line holding the message id, which must parse as a count
proc flow_bench::last_count {text id pattern what} {
    set found {}
    foreach line [split $text \n] {
        if {[string first $id $line] >= 0} {
            set found $line
        }
    }
    if {$found eq ""} {
        error "flow: no $id line for $what"
    }
    if {![regexp $pattern $found -> count]} {
        error "flow: unparsed $what line '[string trim $found]'"
    }
    return $count
}

# Routing violations: the router's last count, which its metrics must repeat,
# plus the nets that the antenna check after routing still finds
proc flow_bench::route_violations {log_file json_file} {
    set log [read_text $log_file]
    set drt [last_count $log DRT-0199 \
        {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} "routing violations"]
    set antenna [last_count $log ANT-0002 \
        {^\[INFO ANT-0002\] Found (\d+) net violations\.$} "antenna violations"]

    set text [read_text $json_file]
    if {[catch {json::json2dict $text} metrics]} {
        error "flow: unreadable $json_file: $metrics"
    }
    if {![dict exists $metrics detailedroute__route__drc_errors]} {
        error "flow: no detailedroute__route__drc_errors in $json_file"
    }
    set errors [dict get $metrics detailedroute__route__drc_errors]
    if {![string is integer -strict $errors] || $errors != $drt} {
        error "flow: the route log counts $drt violations and $json_file '$errors'"
    }
    return [expr {$drt + $antenna}]
}

# Violations of the kit's DRC on the final GDS: every item of the merged
# report, which must hold at least the count of the last deck that ran
proc flow_bench::drc_errors {log_file report_file} {
    set deck [last_count [read_text $log_file] "Number of DRC errors for maximum rule set" \
        {^Number of DRC errors for maximum rule set: (\d+)$} "DRC errors"]
    set report [read_text $report_file]
    if {![regexp {</report-database>\s*$} $report]
            || [regexp -all {<items>.*</items>} $report] != 1} {
        error "flow: $report_file is not a whole report database"
    }
    set items [regexp -all {<item>} $report]
    if {$items < $deck} {
        error "flow: $report_file holds $items items, its log counts $deck"
    }
    return $items
}

# Worst setup and hold slack of one OpenSTA session, which must have found
# parasitics on every driver
proc flow_bench::sta_slacks {log_file} {
    variable largest_slack
    set text [read_text $log_file]
    set figures {}
    foreach {key pattern} {
        setup {^worst_setup_ns (\S+)$}
        hold {^worst_hold_ns (\S+)$}
        unannotated {^Found (\S+) unannotated drivers\.$}
    } {
        set values [regexp -all -inline -line $pattern $text]
        if {[llength $values] != 2} {
            error "flow: [expr {[llength $values] / 2}] $key lines in $log_file, not one"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value]} {
            error "flow: $key is '$value' in $log_file"
        }
        dict set figures $key $value
    }
    if {[dict get $figures unannotated] != 0} {
        error "flow: [dict get $figures unannotated] drivers without parasitics in $log_file"
    }
    foreach key {setup hold} {
        if {abs([dict get $figures $key]) >= $largest_slack} {
            error "flow: $key slack [dict get $figures $key] in $log_file, no path timed"
        }
    }
    return [dict remove $figures unannotated]
}

# Worst setup and hold slack over the corners' OpenSTA logs
proc flow_bench::worst_slacks {log_files} {
    if {[llength $log_files] == 0} {
        error "flow: no OpenSTA log"
    }
    set setup {}
    set hold {}
    foreach log_file $log_files {
        set slacks [sta_slacks $log_file]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
    }
    return [dict create setup [tcl::mathfunc::min {*}$setup] hold [tcl::mathfunc::min {*}$hold]]
}

proc flow_bench::run_flow {dir} {
    variable root
    set work [file join $dir flow]
    file delete -force $work
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1 finish]
    set times [file join $dir flow_time.txt]
    if {[catch {exec /usr/bin/time -o $times -f "%e %U %S" {*}$command \
            > [file join $dir flow.log] 2>@1}]} {
        error "flow: the flow stopped, see [file join $dir flow.log]"
    }
    lassign [read_text $times] wall user system
    puts [format "flow run: %.0f s wall, %.0f s CPU" $wall [expr {$user + $system}]]
    return $work
}

proc flow_bench::run_drc {dir gds} {
    set log [file join $dir drc.log]
    set run [file join $dir drc]
    file delete -force $run
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    # Density belongs to the macro's top level, not to a 30 um block. The kit's
    # script hands --density_thr to every deck as its thread count, so it keeps
    # the DRC on one thread.
    set failed [catch {exec python3 $deck --path=$gds --topcell=ctrl_logic --run_dir=$run \
        --mp=1 --density_thr=1 --no_density > $log 2>@1}]
    set report [file join $run [file rootname [file tail $gds]]_ctrl_logic_full.lyrdb]
    set errors [drc_errors $log $report]
    if {$failed && $errors == 0} {
        error "flow: the kit's DRC stopped without a violation, see $log"
    }
    return $errors
}

proc flow_bench::run_sta {dir results corner} {
    variable liberty
    set script [file join $dir sta_$corner.tcl]
    set log [file join $dir sta_$corner.log]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib [dict get $liberty $corner]]" \
        "read_verilog [file join $results 6_final.v]" \
        "link_design ctrl_logic" \
        "read_sdc [file join $results 6_final.sdc]" \
        "read_spef [file join $results 6_final.spef]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "report_parasitic_annotation" \
        {puts "worst_setup_ns [worst_slack -max]"} \
        {puts "worst_hold_ns [worst_slack -min]"} \
        "report_checks -path_delay min_max" \
    ] \n]
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $script > $log 2>@1}]} {
        error "flow: OpenSTA stopped at the $corner corner, see $log"
    }
    return $log
}

proc flow_bench::main {} {
    foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "flow: $name is not set"
        }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set work [run_flow $dir]
    set tail [file join ihp-sg13g2 ctrl_logic base]
    set logs [file join $work logs $tail]
    set results [file join $work results $tail]

    set violations [route_violations [file join $logs 5_2_route.log] [file join $logs 5_2_route.json]]
    incr violations [run_drc $dir [file join $results 6_final.gds]]
    set slacks [worst_slacks [list [run_sta $dir $results slow] [run_sta $dir $results fast]]]

    puts [format "setup_slack_ns = %.4f" [dict get $slacks setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $slacks hold]]
    puts "violations = $violations"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow_bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
