package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rect_measure.tcl]

# A table like the power-up run's, every ns: phase 1 up to stop with port
# power pin, an efficiency of eff points changing by slope points per us, VOUT
# at vout and the port at amplitude, then 1 us at 900 mV (phase 2), 0.5 us
# back (phase 3) and 5 ns of phase 4. high is the banks in during phase 2
# and the first 100 ns of phase 3, fall after that (sel2 and sel3 as the
# count says).
proc startTable {name args} {
    set options [dict merge {pin 70e-6 eff 33.0 slope 0.0 vout 0.68 amplitude 0.45 target 0.45
        banks 3 high 1 fall 3 vdd 1.08 stop 20e-6} $args]
    dict with options {}
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel "time v(port_energy) v(load_energy) v(vout_area) v(port_square) v(target) v(sel2) v(sel3) v(vdd) v(phase)"
    set count [expr {round($stop / 1e-9)}]
    set load 0.0
    for {set i 0} {$i <= $count + 1505} {incr i} {
        set time [expr {$i * 1e-9}]
        set phase [expr {$i <= $count ? 1 : ($i <= $count + 1000 ? 2 : ($i <= $count + 1500 ? 3 : 4))}]
        set held [expr {min($time, $stop)}]
        set load [expr {$pin * ($eff * $held + 0.5 * $slope * $held * $held / 1e-6) / 100.0}]
        set state [expr {$phase == 2 || ($phase == 3 && $i <= $count + 1100) ? $high : ($phase >= 3 ? $fall : $banks)}]
        set sel2 [expr {$state >= 2 ? $vdd : 0.0}]
        set sel3 [expr {$state >= 3 ? $vdd : 0.0}]
        if {$state == -3} {
            set sel2 0.0
            set sel3 $vdd
        }
        puts $channel [format "%.12e %.12e %.12e %.12e %.12e %g %g %g %g %d" $time \
            [expr {1e9 * $pin * $time}] [expr {1e9 * $load}] [expr {1e6 * $vout * $time}] \
            [expr {1e6 * 0.5 * $amplitude * $amplitude * $time}] $target $sel2 $sel3 $vdd $phase]
    }
    close $channel
    return $path
}

proc rounded {figures} {
    set result {}
    foreach name {eff_pct vout_v amp_mv pin_uw end_us banks_in} {
        lappend result $name [format %.4g [dict get $figures $name]]
    }
    lappend result rate_pts_us [format %.3f [dict get $figures rate_pts_us]]
    return $result
}

test start-1 {known answer: 33% of 70 uW, 0.68 V, 450 mV, all banks in} -body {
    rounded [start::measure [startTable start_a.txt]]
} -result {eff_pct 33 vout_v 0.68 amp_mv 450 pin_uw 70 end_us 20 banks_in 3 rate_pts_us 0.000}

test start-2 {twice the port power halves the efficiency} -body {
    format %.3f [dict get [start::measure [startTable start_b.txt pin 140e-6 eff 16.5]] eff_pct]
} -result 16.500

test start-3 {a slow rise passes with a positive rate} -body {
    set figures [start::measure [startTable start_c.txt slope 0.05]]
    format "%.4f %.2f" [dict get $figures rate_pts_us] [dict get $figures eff_pct]
} -result {0.0500 34.00}

test start-4 {a slow fall passes with a negative rate} -body {
    set figures [start::measure [startTable start_d.txt eff 35.0 slope -0.05]]
    format "%.4f %.2f" [dict get $figures rate_pts_us] [dict get $figures eff_pct]
} -result {-0.0500 34.00}

test start-5 {an efficiency still rising 0.15 point per us is refused} -body {
    start::measure [startTable start_e.txt slope 0.15]
} -returnCodes error -match glob -result {start: efficiency still moves 0.150 points per us *}

test start-6 {an efficiency still falling 0.15 point per us is refused} -body {
    start::measure [startTable start_f.txt eff 40.0 slope -0.15]
} -returnCodes error -match glob -result {start: efficiency still moves -0.150 points per us *}

test start-7 {a port 11% under its target is refused} -body {
    start::measure [startTable start_g.txt amplitude 0.40]
} -returnCodes error -match glob -result {start: port at 0.4000 V against a target of 0.4500 V}

test start-8 {bank 3 out reads two banks in} -body {
    dict get [start::measure [startTable start_h.txt banks 2 fall 2]] banks_in
} -result 2

test start-9 {bank 3 in with bank 2 out is an error} -body {
    start::measure [startTable start_i.txt banks -3 fall -3]
} -returnCodes error -match glob -result {banks: illegal state at *}

test start-15 {a falling history that stays in S_M is refused} -body {
    start::measure [startTable start_n.txt fall 2]
} -returnCodes error -match glob -result {start: the falling history ends with 2 banks in, not the rising state's 3}

test start-16 {a visit to 900 mV that never reaches S_H is refused} -body {
    start::measure [startTable start_o.txt high 2]
} -returnCodes error -match glob -result {start: the visit to 900 mV ends with 2 banks in, not S_H}

test start-17 {a run that stops in phase 3 is refused} -body {
    set path [startTable start_p.txt stop 2e-6]
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 0 end-6]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    start::measure $path
} -returnCodes error -match glob -result {start: the run never reaches phase 4}

test start-18 {rect20k reads a power-up run from its folder} -body {
    set folder [makeDirectory power_up_run]
    file copy -force [startTable start_q.txt eff 36.0] [file join $folder start.txt]
    set figures [rect::folder $folder]
    format "%.2f %.2f %.2f %.4f" [dict get $figures eff_pct] [dict get $figures start_eff_pct] \
        [dict get $figures eff_fall_pct] [dict get $figures vout_v]
} -result {36.00 36.00 36.00 0.6800}

test start-19 {a folder with neither table fails} -body {
    set folder [makeDirectory empty_run]
    rect::folder $folder
} -returnCodes error -match glob -result {wave: no readable file *rect.txt}

test start-10 {power flowing out of the port fails} -body {
    start::measure [startTable start_j.txt pin -70e-6]
} -returnCodes error -match glob -result {start: port power * is not positive}

test start-11 {a run shorter than the rate span fails} -body {
    start::measure [startTable start_k.txt stop 0.5e-6]
} -returnCodes error -match glob -result {start: the run is shorter than one *}

test start-12 {a missing table fails} -body {
    start::measure [file join [temporaryDirectory] no_such_start.txt]
} -returnCodes error -match glob -result {wave: no readable file *}

test start-13 {a garbled row fails} -body {
    set path [startTable start_l.txt stop 2e-6]
    set channel [open $path a]
    puts $channel "3.51e-6 1 garbled 1 1 0.45 1.08 1.08 1.08 4"
    close $channel
    start::measure $path
} -returnCodes error -match glob -result {*not a number*}

test start-14 {a table without the port energy fails} -body {
    set path [makeFile "time v(load_energy) v(vout_area) v(port_square) v(target) v(sel2) v(sel3) v(vdd) v(phase)\n0 0 0 0 0.45 1 1 1 1\n1e-6 1 1 1 0.45 1 1 1 1\n2e-6 2 2 2 0.45 1 1 1 1\n3e-6 2 2 2 0.45 1 1 1 2\n4e-6 2 2 2 0.45 1 1 1 3\n5e-6 2 2 2 0.45 1 1 1 4\n" start_m.txt]
    start::measure $path
} -returnCodes error -match glob -result {wave: * has no vector v(port_energy)*}

cleanupTests
