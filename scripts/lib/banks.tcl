# Bank state of the macro from the control's decisions and its switch gates

namespace eval banks {
    # the measurements' own margin on a settled gate, as a share of VDD
    variable gateTolerance 0.05
    # a gate that is in returns through the shared pull-up limit, so it counts
    # as in from 75% of VDD and the drift rule on VOUT covers the rest
    variable gateInTolerance 0.25
    variable gateColumns {2 {v(gate2p) v(gate2n)} 3 {v(gate3p) v(gate3n)}}
}

# Banks in (3, 2 or 1) from SEL2 and SEL3 against VDD/2; bank 3 in with bank 2
# out is an error, with where (for example " at 1.2e-06 s") in the message
proc banks::count {sel2 sel3 vdd {where {}}} {
    set two [expr {$sel2 > 0.5 * $vdd}]
    set three [expr {$sel3 > 0.5 * $vdd}]
    if {$three && !$two} {
        error "banks: illegal state$where, bank 3 in with bank 2 out"
    }
    return [expr {1 + $two + $three}]
}

# Whether the switch gates, each averaged over a cycle, have reached the state
# given by banks. A bank's gates sit above 1 - the in tolerance of VDD when it
# is in (a gate that is in rides some way above VDD) and below tolerance of
# VDD when it is out.
proc banks::gatesSettled {banks gates vdd {tolerance {}} {inTolerance {}}} {
    variable gateTolerance
    variable gateInTolerance
    if {$tolerance eq {}} {
        set tolerance $gateTolerance
    }
    if {$inTolerance eq {}} {
        set inTolerance [expr {$tolerance eq $gateTolerance ? $gateInTolerance : $tolerance}]
    }
    foreach bank {2 3} {
        set in [expr {$banks >= $bank}]
        foreach level [dict get $gates $bank] {
            if {$in && $level < (1 - $inTolerance) * $vdd} {
                return 0
            }
            if {!$in && $level > $tolerance * $vdd} {
                return 0
            }
        }
    }
    return 1
}

# A supply column must hold one plausible supply level
proc banks::checkSupply {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low < 0.9 || $high > 1.5 || $high - $low > 1e-3} {
        error [format "banks: the VDD column runs from %g V to %g V, not one supply level from 0.9 to 1.5 V" $low $high]
    }
    return $low
}
