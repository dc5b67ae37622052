# Parameters of the real-number model from block runs, and the figure lines of its benches

namespace eval model_fit {
    # states in the order of the parameter names, with their enables {en2 en3}
    variable states {L {1 1} M {1 0} H {0 0}}
    variable thresholds {B3_RISE_20K B3_FALL_20K B2_RISE_20K B2_FALL_20K
        B3_RISE_5K B3_FALL_5K B2_RISE_5K B2_FALL_5K}
}

# Figures printed as "name = number" in a log, for the names asked. Each must
# appear exactly once with a finite number.
proc model_fit::read_figures {path names} {
    if {![file readable $path]} {
        error "model_fit: no readable log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "model_fit: '$name' is not a figure name"
        }
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] == 0} {
            error "model_fit: $path has no line '$name = ...'"
        }
        if {[llength $found] > 2} {
            error "model_fit: $path prints $name more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model_fit: $path gives $name as '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Solution of a 3 x 3 linear system by Cramer's rule
proc model_fit::solve3 {rows rhs} {
    if {[llength $rows] != 3 || [llength $rhs] != 3} {
        error "model_fit: solve3 needs three rows and three values"
    }
    set determinant [det3 $rows]
    set scale 0.0
    foreach row $rows {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {abs($determinant) <= 1e-12 * $scale ** 3} {
        error "model_fit: the three points do not fix the fit (singular system)"
    }
    set solution {}
    foreach column {0 1 2} {
        set replaced {}
        foreach row $rows value $rhs {
            lappend replaced [lreplace $row $column $column $value]
        }
        lappend solution [expr {[det3 $replaced] / $determinant}]
    }
    return $solution
}

proc model_fit::det3 {rows} {
    lassign $rows first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# One state's coefficients from three settled core points, each a dict of
# amp (V), rload (ohm), vout (V), tap (V) and pin (W). Two points must share
# one load, which fixes the shunt loss; the third, at another load, fixes the
# source resistance.
#   VOUT = voc0 + voca * A - rout * I
#   TAP  = tap0 + tapa * A - tapr * I
#   PIN  = shk * A^shn + (voc0 + voca * A) * I
proc model_fit::fit_state {points} {
    if {[llength $points] != 3} {
        error "model_fit: a state needs three points, not [llength $points]"
    }
    set rows {}
    set vouts {}
    set taps {}
    foreach point $points {
        foreach key {amp rload vout tap pin} {
            if {![dict exists $point $key]} {
                error "model_fit: a point has no $key"
            }
        }
        set current [expr {[dict get $point vout] / [dict get $point rload]}]
        lappend rows [list 1.0 [dict get $point amp] [expr {-$current}]]
        lappend vouts [dict get $point vout]
        lappend taps [dict get $point tap]
    }
    # two points at a common load, one at another
    set loads {}
    foreach point $points {
        dict incr loads [dict get $point rload]
    }
    set common {}
    dict for {load count} $loads {
        if {$count == 2} {
            set common $load
        }
    }
    if {$common eq {}} {
        error "model_fit: a state needs two points at one load and one at another"
    }
    lassign [solve3 $rows $vouts] voc0 voca rout
    lassign [solve3 $rows $taps] tap0 tapa tapr
    if {$rout <= 0} {
        error "model_fit: source resistance [format %.4g $rout] ohm is not positive"
    }

    # shunt loss, a power law through the two points of the common load
    set losses {}
    foreach point $points {
        if {[dict get $point rload] != $common} {
            continue
        }
        set amp [dict get $point amp]
        set current [expr {[dict get $point vout] / $common}]
        set loss [expr {[dict get $point pin] - ($voc0 + $voca * $amp) * $current}]
        if {$loss <= 0} {
            error "model_fit: at [format %.3f $amp] V the source alone takes more than the port power"
        }
        lappend losses $amp $loss
    }
    lassign $losses amp1 loss1 amp2 loss2
    if {$amp1 == $amp2} {
        error "model_fit: the two points of one load share an amplitude"
    }
    set exponent [expr {log($loss2 / $loss1) / log($amp2 / $amp1)}]
    set factor [expr {$loss1 / $amp1 ** $exponent}]
    return [dict create VOC0 $voc0 VOCA $voca ROUT $rout TAP0 $tap0 TAPA $tapa TAPR $tapr SHK $factor SHN $exponent]
}

# The model's efficiency (the lower of its rising and falling histories, as
# the efficiency bench reads the macro) and its error against the macro, in
# points
proc model_fit::agreement {rise fall macro} {
    foreach value [list $rise $fall $macro] {
        if {![string is double -strict $value]} {
            error "model_fit: efficiency '$value' is not a number"
        }
    }
    set model [expr {min($rise, $fall)}]
    return [list $model [expr {abs($model - $macro)}]]
}

# Efficiency of the model's state at one point, in percent, by its own equations
proc model_fit::efficiency {coefficients amp rload} {
    dict with coefficients {
        set voc [expr {max(0.0, $VOC0 + $VOCA * $amp)}]
        set vout [expr {$voc * $rload / ($rload + $ROUT)}]
        set current [expr {$vout / $rload}]
        set pin [expr {$SHK * $amp ** $SHN + $voc * $current}]
    }
    return [expr {100.0 * $vout * $current / $pin}]
}

# The include that the model reads: every parameter as a macro. levels holds
# the eight thresholds at TAP in V, and extra the other parameters.
proc model_fit::write_params {path fits levels extra heading} {
    variable states
    variable thresholds
    set lines [list "// $heading" "`define PH_PARAMS_LOADED"]
    foreach {state enables} $states {
        if {![dict exists $fits $state]} {
            error "model_fit: no fit for state S_$state"
        }
        foreach key {VOC0 VOCA ROUT TAP0 TAPA TAPR SHK SHN} {
            lappend lines [format "`define PH_%s_%s %.6g" $state $key [dict get $fits $state $key]]
        }
    }
    foreach name $thresholds {
        if {![dict exists $levels $name]} {
            error "model_fit: no threshold $name"
        }
        lappend lines [format "`define PH_%s %.6g" $name [dict get $levels $name]]
    }
    foreach {name value} $extra {
        lappend lines [format "`define PH_%s %.6g" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}
