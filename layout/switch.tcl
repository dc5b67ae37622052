# Bank switch leg, sourced by Magic after lib.tcl

# rhigh of 0.5 um width and l um body with its lower left corner at x y.
# Returns the centres of its bottom and top contacts.
proc rhigh {name l x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::rhigh $name w 0.5 l $l bar 0 vias 0 guard 0
    list [expr {$y + 0.25}] [expr {$y + $l + 0.61}]
}

# One leg of a bank switch in its own cell, drawn for the RFP side: the
# drains face the port and bank lines at the cell's right edge, and the
# RFN leg is its mirror image. The NMOS is split into rows of fingers in
# an isolated p-well with its NWell ring. Column R left of the well holds
# the gate and well resistors, column D right of it the drain resistor and
# the enable capacitor, and the well bootstrap capacitor sits above.
#
# The core draws four lines under the cell, nearest first EN, WB, VOUT and
# GND, each 1 um wide on a 2 um pitch from 1 um below the cell's y = 0, and
# the cell's Metal4 stubs land on them. Returns the landing points.
proc switch_leg {cell rows fingers cb_width cb_piece} {
    load $cell -force
    set length 0.13
    set finger_width 5.0
    set half [expr {$finger_width / 2.0}]
    set row_pitch [expr {$finger_width + 2.6}]
    set line_y {EN -1.5 WB -3.5 VOUT -5.5 GND -7.5}
    set stubs {}

    # column R: gate and well resistors from the cell's bottom
    set x_rg 0.0
    set x_rb 3.0
    lassign [rhigh rg 70 $x_rg 2.0] rg_bottom rg_top
    lassign [rhigh rb 70 $x_rb 5.0] rb_bottom rb_top
    set x_rg [expr {$x_rg + 0.25}]
    set x_rb [expr {$x_rb + 0.25}]
    stack 1 4 $x_rg $rg_bottom
    stack 1 3 $x_rg $rg_top
    stack 1 4 $x_rb $rb_bottom
    stack 1 4 $x_rb $rb_top
    lappend stubs EN $x_rg $rg_bottom WB $x_rb $rb_bottom

    # substrate tap under the resistors
    tap_strip psd [expr {$x_rg - 0.9}] [expr {$x_rb + 0.9}] 0.6 0
    set x_sub [expr {($x_rg + $x_rb) / 2.0}]
    stack 1 4 $x_sub 0.6
    lappend stubs GND $x_sub 0.6

    # NMOS rows, alternately drains up and down, in the well
    set ring_left [expr {$x_rb + 3.5}]
    set dev_left [expr {$ring_left + 1.64 + 0.5 + 2.0}]
    set y0 [expr {4.0 + 1.64 + 0.8 + 2.05 + $half}]
    set dev_right 0
    set gate_x [expr {$dev_left - 2.4}]
    set source_x [expr {$dev_left - 1.0}]
    set gate_ys {}
    set sources {}
    set drains {}
    for {set row 0} {$row < $rows} {incr row} {
        set y_row [expr {$y0 + $row * $row_pitch}]
        set up [expr {$row % 2 == 0}]
        set device [mos sg13_lv_nmos m$row $finger_width $length $fingers $dev_left [expr {$y_row - $half - 0.37}] \
            [expr {$up ? "top" : "bottom"}]]
        set dev_right [dict get $device right]
        set near [expr {$half + 0.55}]
        if {$up} {
            set drain_y [expr {$y_row + $near}]
            set source_y [expr {$y_row - $near}]
            lappend drains [list $drain_y [expr {$drain_y + 1.5}]]
            lappend sources [list [expr {$source_y - 1.5}] $source_y]
        } else {
            set drain_y [expr {$y_row - $near}]
            set source_y [expr {$y_row + $near}]
            lappend drains [list [expr {$drain_y - 1.5}] $drain_y]
            lappend sources [list $source_y [expr {$source_y + 1.5}]]
        }
        lassign [mos_wire $device [drain_columns $fingers 0] $up $drain_y $source_y -1 $gate_x] gx gy
        lappend gate_ys $gy
    }
    set drains [lsort -real -index 0 -unique $drains]
    set sources [lsort -real -index 0 -unique $sources]
    set drain_x [expr {$dev_right + 1.0}]

    # drain plates to the right strap, source buses to the left one
    foreach plate $drains {
        lassign $plate y1 y2
        rect metal2 [expr {$dev_left + 0.05}] $y1 [expr {$drain_x + 0.3}] $y2
        for {set yv [expr {$y1 + 0.35}]} {$yv < $y2 - 0.3} {set yv [expr {$yv + 0.8}]} {
            via via2 $drain_x $yv 0.3 0.3
        }
    }
    foreach bus $sources {
        lassign $bus y1 y2
        rect metal2 [expr {$source_x - 0.3}] $y1 [expr {$dev_right - 0.05}] $y2
        for {set yv [expr {$y1 + 0.35}]} {$yv < $y2 - 0.3} {set yv [expr {$yv + 0.8}]} {
            via via2 $source_x $yv 0.3 0.3
        }
    }
    set block_bottom [lindex $sources 0 0]
    set block_top [lindex [lsort -real -index 1 [concat $drains $sources]] end 1]
    rect metal3 [expr {$drain_x - 0.4}] [lindex [lsort -real -index 0 $drains] 0 0] \
        [expr {$drain_x + 0.4}] [lindex [lsort -real -index 1 $drains] end 1]
    rect metal3 [expr {$source_x - 0.4}] $block_bottom [expr {$source_x + 0.4}] \
        [lindex [lsort -real -index 1 $sources] end 1]

    # well taps below and above the buses
    set tap_bottom [expr {$block_bottom - 0.8}]
    set tap_top [expr {$block_top + 0.8}]
    set tap_x1 [expr {$dev_left - 0.5}]
    set tap_x2 [expr {$dev_right + 0.5}]
    tap_strip psd $tap_x1 $tap_x2 $tap_bottom 0
    tap_strip psd $tap_x1 $tap_x2 $tap_top 0
    set x_wp [expr {$dev_left + 3.0}]
    stack 1 4 $x_wp $tap_bottom
    stack 1 4 $x_wp $tap_top

    # LU.b: each part of N+ Activ within 20 um of a p-tap. Taps only below
    # and above would leave the middle of bank 3's six rows 22 um from both.
    # A third strip sits in the gap under the drain plate nearest the middle
    # (the drain side, which the bootstrap capacitor already ties to the
    # well), its Activ 1.0 um from both rows'. The drain plate covers the gap
    # on Metal2, so the strip's Metal1 reaches the other two by a 0.2 um
    # strap right of the rows, 0.2 um clear of their last columns (M1.b).
    set middle_row [expr {$rows / 2 - 1}]
    if {$middle_row % 2} {incr middle_row}
    set tap_middle [expr {$y0 + ($middle_row + 0.5) * $row_pitch}]
    tap_strip psd $tap_x1 $tap_x2 $tap_middle 0
    rect metal1 [expr {$tap_x2 - 0.3}] [expr {$tap_bottom - 0.2}] [expr {$tap_x2 - 0.1}] [expr {$tap_top + 0.2}]

    # isolated well and its ring on NW (VOUT)
    lassign [isolated_well $tap_x1 [expr {$tap_bottom - 0.3}] $tap_x2 [expr {$tap_top + 0.3}]] \
        ring_x1 ring_y1 ring_x2 ring_y2
    set x_nw [expr {$dev_left + 8.0}]
    set ring_tap_y [expr {$tap_bottom - 0.3 - 1.02}]
    stack 1 4 $x_nw $ring_tap_y
    lappend stubs VOUT $x_nw $ring_tap_y

    # gate strap up to the gate resistor
    rect metal3 [expr {$gate_x - 0.3}] [expr {[lindex $gate_ys 0] - 0.3}] [expr {$gate_x + 0.3}] [expr {$rg_top + 0.3}]
    rect metal3 [expr {$x_rg - 0.3}] [expr {$rg_top - 0.3}] [expr {$gate_x + 0.3}] [expr {$rg_top + 0.3}]

    # column D: drain resistor between BP (bottom) and PP (top)
    set x_d [expr {$ring_x2 + 3.0}]
    set middle [expr {($block_bottom + $block_top) / 2.0}]
    lassign [rhigh rd 35 $x_d [expr {$middle - 17.93}]] y_bp y_pp
    set x_rd [expr {$x_d + 0.25}]
    stack 1 5 $x_rd $y_bp
    stack 1 5 $x_rd $y_pp
    stack 3 5 $source_x $y_bp
    set top_drain [lindex [lsort -real -index 1 $drains] end]
    set y_drain [expr {min($y_pp, ([lindex $top_drain 0] + [lindex $top_drain 1]) / 2.0)}]
    stack 3 5 $drain_x $y_drain
    rect metal5 [expr {$drain_x - 0.5}] [expr {$y_drain - 0.3}] [expr {$drain_x + 0.5}] $y_pp
    set right [expr {$x_d + 14.0}]
    rect metal5 [expr {$source_x - 0.5}] [expr {$y_bp - 1.0}] $right [expr {$y_bp + 1.0}]

    # enable capacitor above the drain resistor, top plate on EN
    set ce_y [expr {$y_pp + 3.0}]
    mim $x_d $ce_y 10.0 10.0
    set ce_x [expr {$x_d + 5.0}]
    set ce_yc [expr {$ce_y + 5.0}]
    via via4 $ce_x $ce_yc
    lappend stubs GND $ce_x $ce_yc
    set x_en [expr {$x_d + 12.6}]
    rect metal6 $ce_x [expr {$ce_yc - 1.0}] $x_en [expr {$ce_yc + 1.0}]
    topvia1 $x_en $ce_yc
    via via4 $x_en $ce_yc
    lappend stubs EN $x_en $ce_yc

    # well bootstrap capacitor above, bottom plate on PP, top plate on WP
    set cb_y [expr {max($rb_top, $ce_y + 10.6) + 4.0}]
    set cb_x [expr {$x_d - 1.0 - $cb_width}]
    set cb_height [mim $cb_x $cb_y $cb_width $cb_piece 2]
    set x_riser [expr {$x_d - 4.0}]
    rect metal5 [expr {$drain_x - 0.5}] [expr {$y_pp - 1.0}] [expr {$x_d + 11.0}] [expr {$y_pp + 1.0}]
    rect metal5 [expr {$x_riser - 1.0}] $y_pp [expr {$x_riser + 1.0}] $cb_y

    # well: taps, resistor and top plate
    set x_cbw [expr {$cb_x + 3.0}]
    rect metal4 [expr {$x_wp - 0.3}] [expr {$tap_bottom - 0.3}] [expr {$x_wp + 0.3}] [expr {$rb_top + 0.3}]
    rect metal4 [expr {$x_rb - 0.3}] [expr {$rb_top - 0.3}] [expr {max($x_wp, $x_cbw) + 0.3}] [expr {$rb_top + 0.3}]
    via via4 $x_cbw $rb_top
    topvia1 $x_cbw $rb_top
    rect metal6 [expr {$x_cbw - 1.0}] $rb_top [expr {$x_cbw + 1.0}] [expr {$cb_y + 2.0}]

    # stubs down to the lines
    foreach {net x y} $stubs {
        set yl [dict get $line_y $net]
        rect metal4 [expr {$x - 0.3}] [expr {$yl - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        via via3 $x $yl
    }

    dict create right $right top [expr {$cb_y + $cb_height + 0.6}] \
        pp_x [expr {$x_d + 11.0}] pp_y $y_pp bp_y $y_bp stubs $stubs lines $line_y
}
