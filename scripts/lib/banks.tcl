# Bank state of the macro from its enable levels

namespace eval banks {}

# Banks in (3, 2 or 1) from EN2 and EN3 against VDD/2; bank 3 in with bank 2
# out is an error, with where (for example " at 1.2e-06 s") in the message
proc banks::count {en2 en3 vdd {where {}}} {
    set two [expr {$en2 > 0.5 * $vdd}]
    set three [expr {$en3 > 0.5 * $vdd}]
    if {$three && !$two} {
        error "banks: illegal state$where, bank 3 in with bank 2 out"
    }
    return [expr {1 + $two + $three}]
}
