package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib wave.tcl]

proc writeCase {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test wave-read-1 {columns by name, in file order} -body {
    set table [wave::read [writeCase good.txt " time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n"]]
    list [dict get $table names] [wave::column $table v(b)]
} -result {{time v(a) v(b)} {2 4 6}}

test wave-read-2 {missing file fails} -body {
    wave::read /nonexistent/run.txt
} -returnCodes error -match glob -result {wave: no readable file*}

test wave-read-3 {ragged row fails} -body {
    wave::read [writeCase ragged.txt "time v(a)\n0 1\n1 2 3\n2 3\n"]
} -returnCodes error -match glob -result {*line 3 has 3 values*}

test wave-read-4 {garbled number fails} -body {
    wave::read [writeCase garbled.txt "time v(a)\n0 1\n1 x2\n2 3\n"]
} -returnCodes error -match glob -result {*not a number}

test wave-read-5 {nan fails} -body {
    wave::read [writeCase nan.txt "time v(a)\n0 1\n1 nan\n2 3\n"]
} -returnCodes error -match glob -result {*not a number}

test wave-read-6 {file without a header fails} -body {
    wave::read [writeCase bare.txt "0 1\n1 2\n2 3\n"]
} -returnCodes error -match glob -result {*not vector names}

test wave-read-7 {unknown vector fails} -body {
    wave::column [wave::read [writeCase good2.txt "time v(a)\n0 1\n1 2\n"]] v(z)
} -returnCodes error -match glob -result {*has no vector v(z)*}

test wave-average-1 {mean of a ramp over part of the run} -body {
    format %.6f [wave::average {0 1 2 4} {0 1 2 4} 1 3]
} -result 2.000000

test wave-average-2 {uneven steps weigh by time, not by sample} -body {
    # 1 for 1 s then 3 for 3 s gives 2.5, where a sample mean would give 2
    format %.6f [wave::average {0 1 1 4} {1 1 3 3} 0 4]
} -result 2.500000

test wave-average-3 {window outside the run fails} -body {
    wave::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the run*}

test wave-at-1 {interpolates between points} -body {
    format %.3f [wave::at {0 2 4} {0 10 30} 3]
} -result 20.000

cleanupTests
