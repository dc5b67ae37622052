# Model bench: fits the real-number model on the control and core at the
# corner of the run, then compares it with the transistor macro at 600 mV
set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib cycles.tcl]
source [file join $here lib banks.tcl]
source [file join $here lib model_fit.tcl]
source [file join $here control_measure.tcl]
source [file join $here rect_measure.tcl]

namespace eval model_bench {
    variable root [pwd]
    variable parallel 2
    # A bank that is out settles over 1 to 2 us behind its line shunt, and
    # its switch wells, forward-biased from WB, over several us through their
    # 220 kOhm. In S_H at 600 mV the core read 51.70% at 2 us with VOUT quiet,
    # and 52.74% at 6 us (typical, hand runs of the model bench's deck).
    variable core_tstop 6e-6
    variable drift_limit_pct 0.05
    variable compare_amp 0.6
    variable compare_load 20e3

    # core points: state, amplitude (V), load (ohm)
    variable points {
        L 0.45 20e3  L 0.50 20e3  L 0.50 5e3
        M 0.50 20e3  M 0.60 20e3  M 0.65 5e3
        H 0.60 20e3  H 0.80 20e3  H 0.75 5e3
    }

    # Not fitted here: the rise time of the macro from zero at 600 mV, typical
    # (rect20k, schematic, CI run of 2740645), which sets COUT with the S_L
    # source resistance, and the enable delays of the control (ns).
    variable rise_time 0.286e-6
    variable fixed {T_LEAVE 50.0 T_RETURN2 2000.0 T_RETURN3 3500.0 VDD_MIN 0.9}
}

# Settled-start estimate of VOUT, TAP and V2, from the constants of the
# efficiency benches at typical. The runs show their own drift, so a poor
# estimate costs a refused point, not a wrong one.
proc model_bench::estimate {state amp load} {
    if {$load > 10e3} {
        switch $state {
            L { set vout [expr {(-4.867 * $amp + 7.883) * $amp - 1.486}]
                set tap [expr {1.10 * $amp - 0.134}] }
            M { set vout [expr {3.05 * $amp - 0.370}]
                set tap [expr {1.01 * $amp - 0.113}] }
            H { set vout [expr {3.027 * $amp - 0.648}]
                set tap [expr {0.960 * $amp - 0.1405}] }
        }
    } else {
        switch $state {
            L { set vout [expr {2.6 * $amp - 0.159}]
                set tap [expr {0.338 * $vout}] }
            M { set vout [expr {2.5 * $amp - 0.183}]
                set tap [expr {0.338 * $vout}] }
            H { set vout [expr {2.5 * $amp - 0.861}]
                set tap [expr {0.44 * $vout}] }
        }
    }
    return [list $vout $tap [expr {0.67 * $vout}]]
}

# A deck from a bench file: title, corner header and netlist, own parameters,
# then the bench less its title and the lines that match drop
proc model_bench::write_deck {path title source parameters drop} {
    variable root
    set channel [open [file join $root $source] r]
    set body [split [read $channel] "\n"]
    close $channel
    set lines [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    lappend lines {*}$parameters
    foreach line [lrange $body 1 end] {
        if {$drop ne {} && [regexp $drop $line]} {
            continue
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Runs ngspice in each folder, at most parallel at a time, and returns the CPU
# seconds of all. Any run that exits non-zero or reports an abort fails.
proc model_bench::run_all {folders} {
    variable parallel
    variable running
    variable failures
    set running 0
    set failures {}
    set queue $folders
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $parallel && [llength $queue] > 0} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            file copy -force [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit] $folder
            set command "cd '$folder' && exec /usr/bin/time -o cpu.txt -f '%U %S' ngspice -b run.sp > run.log 2>&1"
            set channel [open |[list sh -c $command] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list model_bench::finished $channel $folder]
            incr running
        }
        vwait model_bench::running
    }
    if {[llength $failures] > 0} {
        error "model: ngspice failed in [join $failures {, }]"
    }
    set cpu 0.0
    foreach folder $folders {
        set log [file join $folder run.log]
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^.*(simulation\(s\) aborted|doAnalyses: TRAN: +Timestep too small).*$} $text line]} {
            error "model: $log reports '$line'"
        }
        set channel [open [file join $folder cpu.txt] r]
        set times [regexp -all -inline {[0-9.]+} [read $channel]]
        close $channel
        if {[llength $times] != 2} {
            error "model: no CPU time in $folder/cpu.txt"
        }
        set cpu [expr {$cpu + [lindex $times 0] + [lindex $times 1]}]
    }
    return $cpu
}

proc model_bench::finished {channel folder} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $folder
    }
    incr running -1
}

proc model_bench::main {} {
    variable root
    variable points
    variable core_tstop
    variable drift_limit_pct
    variable compare_amp
    variable compare_load
    variable fixed
    variable rise_time
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            error "model: $name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set started [clock milliseconds]

    # control, both classes
    set folders {}
    foreach class {0 1} {
        set folder [file join $dir control_$class]
        write_deck [file join $folder run.sp] "model: control thresholds, range_5k=$class" \
            benches/control.sp [list ".param range_5k=$class"] {^\.param range_5k=}
        lappend folders $folder
    }

    # core, three points a state, each from its settled estimate
    set count 0
    foreach {state amp load} $points {
        set enables [dict get $model_fit::states $state]
        lassign [estimate $state $amp $load] vout tap v2
        set folder [file join $dir core_[incr count]]
        write_deck [file join $folder run.sp] "model: core in S_$state at $amp V, $load ohm" \
            benches/core.sp [list \
                ".param vrf=$amp en2=[lindex $enables 0] en3=[lindex $enables 1] rload=$load tstop=$core_tstop" \
                [format ".param ic_vout=%.4f ic_tap=%.4f ic_v2=%.4f" $vout $tap $v2]] \
            {^\.param vrf=0\.45 }
        lappend folders $folder
    }

    # macro at the compared point, from its settled estimate. Its core is the
    # schematic one, as at the fitted core points: benches/rect20k.sp takes the
    # core from signoff's netlist, which for this bench holds no core.
    set folder [file join $dir macro]
    set schematic_core {}
    foreach name {bank1 bank2 bank3 core} {
        lappend schematic_core ".include [file join $root spice $name.spice]"
    }
    write_deck [file join $folder run.sp] "model: macro at $compare_amp V, 20 kOhm class" \
        benches/rect20k.sp $schematic_core {^\.param from_zero=}
    set channel [open [file join $folder run.sp] r]
    set deck [read $channel]
    close $channel
    if {![regsub -line {^\.param vrf=.*$} $deck ".param vrf=$compare_amp\n.param from_zero=0" deck]} {
        error "model: benches/rect20k.sp has no .param vrf line"
    }
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    # The macro run is the longest (about three core points), so it starts
    # first and the core points share the other slot and then both.
    set folders [linsert $folders 0 $folder]

    set cpu [run_all $folders]
    evaluate $dir $cpu $started
}

# Fit, model run and figures, from the finished runs in dir
proc model_bench::evaluate {dir cpu started} {
    variable root
    variable points
    variable drift_limit_pct
    variable compare_amp
    variable compare_load
    variable fixed
    variable rise_time

    # thresholds at TAP, V
    set levels [dict create]
    foreach class {0 1} suffix {20K 5K} {
        set figures [control::measure [file join $dir control_$class control.txt]]
        foreach {name figure} {B3_RISE b3_off_mv B3_FALL b3_on_mv B2_RISE b2_off_mv B2_FALL b2_on_mv} {
            dict set levels ${name}_$suffix [expr {1e-3 * [dict get $figures $figure]}]
        }
    }

    # per-state fits
    set count 0
    set byState [dict create]
    foreach {state amp load} $points {
        set log [file join $dir core_[incr count] run.log]
        set figures [model_fit::read_figures $log {vout_v tap_v pin_uw drift_pct eff_pct}]
        if {abs([dict get $figures drift_pct]) > $drift_limit_pct} {
            error "model: core in S_$state at $amp V, $load ohm drifts [dict get $figures drift_pct]% over its window"
        }
        dict lappend byState $state [dict create amp $amp rload $load \
            vout [dict get $figures vout_v] tap [dict get $figures tap_v] \
            pin [expr {1e-6 * [dict get $figures pin_uw]}]]
        puts [format "core_%s_%03.0fmv_%s_eff_pct = %.3f" [string tolower $state] [expr {1e3 * $amp}] \
            [expr {$load > 10e3 ? "20k" : "5k"}] [dict get $figures eff_pct]]
    }
    set fits [dict create]
    dict for {state list} $byState {
        dict set fits $state [model_fit::fit_state $list]
    }
    set sourceLow [dict get $fits L ROUT]
    set capacitance [expr {$rise_time / log(10.0) * ($sourceLow + $compare_load) / ($sourceLow * $compare_load)}]
    set params [file join $dir plural_harvest_params.svh]
    model_fit::write_params $params $fits $levels [concat $fixed COUT $capacitance] \
        "generated by the model bench (scripts/model_bench.tcl), corner $::env(SIGNOFF_CORNER), schematic"

    # model in Icarus, and the macro by the efficiency bench's own measurement
    set image [file join $dir agreement.vvp]
    exec iverilog -g2012 -o $image $params [file join $root model plural_harvest.sv] \
        [file join $root rtl ctrl_logic.sv] [file join $root model tb agreement_tb.sv] 2>@1
    set output [file join $dir agreement.log]
    exec vvp -n $image +amp=$compare_amp +rload=$compare_load +range=0 > $output 2>@1
    set model [model_fit::read_figures $output {eff_rise_pct eff_fall_pct vout_rise_v state_rise}]
    set macro [rect::measure [file join $dir macro rect.txt]]
    set macroEff [dict get $macro eff_pct]
    lassign [model_fit::agreement [dict get $model eff_rise_pct] [dict get $model eff_fall_pct] $macroEff] modelEff error

    dict for {name value} $levels {
        puts [format "%s_mv = %.2f" [string tolower $name] [expr {1e3 * $value}]]
    }
    puts [format "eff_model_pct = %.3f" $modelEff]
    puts [format "eff_macro_pct = %.3f" $macroEff]
    puts [format "vout_model_v = %.4f" [dict get $model vout_rise_v]]
    puts [format "vout_macro_v = %.4f" [dict get $macro vout_v]]
    puts "state_model = [dict get $model state_rise]"
    puts [format "error_pts = %.3f" $error]
    puts [format "cout_pf = %.1f" [expr {1e12 * $capacitance}]]
    puts [format "cpu_s = %.1f" $cpu]
    puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $started) / 1e3}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
