# Rectifier core: banks stacked along the y axis, every RFP part left of
# x = 0 and its RFN twin mirrored to the right. The three top-level cell
# variants differ only in the banks they hold (core_b1: bank 1, Cport, Cout).
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] switch.tcl]

set out $env(LAYOUT_DIR)
set top_cell [expr {[info exists env(CORE_CELL)] ? $env(CORE_CELL) : "core"}]
set banks [expr {$top_cell eq "core_b1" ? {1} : {1 2 3}}]

# stage cells: NMOS and PMOS total width and fingers, L 0.2 um
array set stage_size {
    1 {15 3 30 6}
    2 {80 16 160 32}
    3 {150 30 300 60}
}
# coupling capacitors of each bank as width, piece length and pieces;
# bank 1's first stage has none
array set coupling {1 {40.77 40.77 1} 2 {89 44.5 2} 3 {115 37.3 3}}

foreach bank $banks {
    lassign $stage_size($bank) wn nfn wp nfp
    set stage($bank) [dd_stage dd_stage_b$bank $wn $nfn $wp $nfp 0.2]
    select top cell
    set stage_box($bank) [box values]
}

# switch legs of banks 2 and 3: rows, fingers a row, and the well
# bootstrap capacitor as piece width and length (two pieces, MIM.g)
array set switch_size {
    2 {5 80 41 82}
    3 {6 100 50 100}
}
foreach bank $banks {
    if {$bank == 1} continue
    set leg($bank) [switch_leg switch_b$bank {*}$switch_size($bank)]
    select top cell
    set leg_box($bank) [box values]
}

load $top_cell -force

# columns, left side; the right side mirrors them
set half_stage 0
foreach bank $banks {
    set half_stage [expr {max($half_stage, [lindex $stage_box($bank) 2])}]
}
set mim_max 0
foreach bank $banks {set mim_max [expr {max($mim_max, [lindex $coupling($bank) 0])}]}
set mim_inner [expr {-$half_stage - 8.0}]
set mim_outer [expr {$mim_inner - $mim_max}]
set line_width 6.0
set line_x2 [expr {$mim_outer - 0.6}]
set line_x1 [expr {$line_x2 - $line_width}]
set line_x [expr {($line_x1 + $line_x2) / 2.0}]

# rail trunks on Metal4 along the axis, and the switch control trunks
array set trunk_x {GND -3.0 TAP -1.0 V2 1.0 VOUT 3.0 WB -6.0 EN2 6.0 EN3 8.0 SH2 10.0 SH3 12.0}
set trunk_half 0.5

proc place_stage {cell box_values y} {
    lassign $box_values x1 y1 x2 y2
    box [snap $x1]um [snap [expr {$y1 + $y}]]um [snap $x1]um [snap [expr {$y1 + $y}]]um
    getcell $cell
}

# rail via from a stage's Metal2 bus to a trunk
proc rail {net y} {
    global trunk_x
    stack 2 4 $trunk_x($net) $y
}

# TopMetal1 strap from a stage plate's stack at x y to x_end
proc plate_strap {x y x_end} {
    stack 3 5 $x $y
    topvia1 $x $y
    rect metal6 [expr {min($x, $x_end)}] [expr {$y - 1.0}] [expr {max($x, $x_end)}] [expr {$y + 1.0}]
}

set y 0.0
set rows {}

# port capacitor, two halves in opposite sense: the left one's bottom plate
# is on RFP and the right one's on RFN. Each top plate reaches the far line
# on TopMetal2, at two heights so the straps do not cross.
set cport 36.44
set cport_y $y
mim [expr {$mim_outer}] $y $cport $cport
mim [expr {-$mim_outer - $cport}] $y $cport $cport
set strap_low [expr {$y + $cport / 2.0 - 6.0}]
set strap_high [expr {$y + $cport / 2.0 + 6.0}]
topvia2 [expr {$mim_outer + $cport / 2.0}] $strap_high
rect metal7 [expr {$mim_outer + $cport / 2.0}] [expr {$strap_high - 1.5}] [expr {-$line_x1}] [expr {$strap_high + 1.5}]
topvia2 [expr {-$mim_outer - $cport / 2.0}] $strap_low
rect metal7 $line_x1 [expr {$strap_low - 1.5}] [expr {-$mim_outer - $cport / 2.0}] [expr {$strap_low + 1.5}]
set y [expr {$y + $cport + 6.0}]
set bank_bottom(1) 0.0

# A switch leg sits left of the lines at the bottom of its bank, its
# mirror image right of them. The legs' lines EN, WB, VOUT and GND cross the
# core on Metal3 in a channel under the bank and meet the trunks.
proc place_leg {bank y_leg} {
    global leg leg_box line_x1 line_x2 trunk_x bank_line_bottom
    lassign $leg_box($bank) bx1 by1 bx2 by2
    set info $leg($bank)
    set dx [expr {$line_x1 - 3.0 - [dict get $info right]}]
    box [snap [expr {$bx1 + $dx}]]um [snap [expr {$by1 + $y_leg}]]um \
        [snap [expr {$bx1 + $dx}]]um [snap [expr {$by1 + $y_leg}]]um
    getcell switch_b$bank
    box [snap [expr {-$bx2 - $dx}]]um [snap [expr {$by1 + $y_leg}]]um \
        [snap [expr {-$bx2 - $dx}]]um [snap [expr {$by1 + $y_leg}]]um
    getcell switch_b$bank
    sideways
    select clear

    # lines under the legs, tied to the trunks
    set x_end [expr {$dx + 0.25 - 0.8}]
    foreach {net offset} [dict get $info lines] {
        set yl [expr {$y_leg + $offset}]
        rect metal3 $x_end [expr {$yl - 0.5}] [expr {-$x_end}] [expr {$yl + 0.5}]
        set trunk [expr {$net eq "EN" ? "EN$bank" : $net}]
        via via3 $trunk_x($trunk) $yl
    }

    # port line into PP, BP out to the bank line
    foreach sign {1 -1} {
        set x_pp [expr {$sign * ($dx + [dict get $info pp_x])}]
        set y_pp [expr {$y_leg + [dict get $info pp_y]}]
        topvia1 $x_pp $y_pp
        topvia2 $x_pp $y_pp
        set x_line [expr {$sign * ($line_x1 + 1.0)}]
        rect metal7 [expr {min($x_pp, $x_line)}] [expr {$y_pp - 1.5}] [expr {max($x_pp, $x_line)}] [expr {$y_pp + 1.5}]
        set y_bp [expr {$y_leg + [dict get $info bp_y]}]
        set x_leg [expr {$sign * ($line_x1 - 5.0)}]
        rect metal5 [expr {min($x_leg, $x_line)}] [expr {$y_bp - 1.0}] [expr {max($x_leg, $x_line)}] [expr {$y_bp + 1.0}]
    }
    set bank_line_bottom($bank) [expr {$y_leg + [dict get $info bp_y] - 1.0}]
}

# Line shunt of a bank in a strip under its first row. The fingers are
# split into two halves either side of the trunks, so that no stack lands on
# a trunk. Drains go up to a TopMetal1 strap to the P line and sources down
# to one to the N line, both straps the same length, and the gates meet on
# Metal3 under the trunks at the SH trunk. Returns the strip's top and the
# gate line's y.
array set shunt_fingers {2 60 3 100}
proc place_shunt {bank y} {
    global shunt_fingers trunk_x line_x
    set length 0.13
    set finger 5.0
    set half [expr {$finger / 2.0}]
    set fingers [expr {$shunt_fingers($bank) / 2}]
    set width [expr {$fingers * ($length + 0.38) + 0.30}]
    set gap 15.0
    set tap_offset 5.35
    set y_row [expr {$y + 0.8 + $tap_offset}]
    set y0 [expr {$y_row - $half - 0.37}]
    set left [mos sg13_lv_nmos sh${bank}_left $finger $length $fingers [expr {-$gap - $width}] $y0 top]
    set right [mos sg13_lv_nmos sh${bank}_right $finger $length $fingers $gap $y0 top]
    set drain_y [expr {$y_row + $half + 0.55}]
    set source_y [expr {$y_row - $half - 0.55}]
    set strap_d [expr {$drain_y + 0.75}]
    set strap_s [expr {$source_y - 0.75}]

    # drain plates, source buses and their stacks to TopMetal1
    set gates {}
    foreach device [list $left $right] side {1 -1} {
        set x1 [dict get $device left]
        set x2 [dict get $device right]
        set gate_x [expr {$side > 0 ? $x2 + 1.0 : $x1 - 1.0}]
        lappend gates [mos_wire $device [drain_columns $fingers 0] 1 $drain_y $source_y $side $gate_x]
        rect metal2 [expr {$x1 + 0.05}] $drain_y [expr {$x2 - 0.05}] [expr {$drain_y + 1.5}]
        rect metal2 [expr {$x1 + 0.05}] [expr {$source_y - 1.5}] [expr {$x2 - 0.05}] $source_y
        for {set x [expr {$x1 + 1.2}]} {$x < $x2 - 0.9} {set x [expr {$x + 3.0}]} {
            foreach yv [list $strap_d $strap_s] {
                stack 2 5 $x $yv 1.0 0.8
                topvia1 $x $yv
            }
        }
    }

    # straps to the lines
    set x_far [dict get $right right]
    rect metal6 [expr {$line_x - 2.5}] [expr {$strap_d - 1.5}] $x_far [expr {$strap_d + 1.5}]
    rect metal6 [expr {-$x_far}] [expr {$strap_s - 1.5}] [expr {-$line_x + 2.5}] [expr {$strap_s + 1.5}]
    foreach offset {-1.5 1.5} {
        topvia1 [expr {$line_x + $offset}] $strap_d
        topvia1 [expr {-$line_x + $offset}] $strap_s
    }

    # gates across the trunks to SH
    lassign [lindex $gates 0] gate_left gate_y
    lassign [lindex $gates 1] gate_right
    rect metal3 [expr {$gate_left - 0.3}] [expr {$gate_y - 0.3}] [expr {$gate_right + 0.3}] [expr {$gate_y + 0.3}]
    via via3 $trunk_x(SH$bank) $gate_y

    # substrate taps above and below, to the GND trunk
    set tap_x1 [expr {[dict get $left left] - 0.5}]
    set tap_x2 [expr {$x_far + 0.5}]
    foreach yc [list [expr {$y_row - $tap_offset}] [expr {$y_row + $tap_offset}]] {
        tap_strip psd $tap_x1 $tap_x2 $yc 0
        stack 1 4 $trunk_x(GND) $yc
    }
    list [expr {$y_row + $tap_offset + 0.3}] $gate_y
}

# banks
foreach bank $banks {
    lassign $stage_box($bank) sx1 sy1 sx2 sy2
    set height [expr {$sy2 - $sy1}]
    if {$bank > 1} {
        set y_leg [expr {$y + 8.5}]
        set control_top(EN$bank) [expr {$y_leg - 1.0}]
        set control_top(WB) [expr {$y_leg - 1.0}]
        place_leg $bank $y_leg
        set y [expr {$y_leg + 3.0}]
        set bank_bottom($bank) $y
        lassign [place_shunt $bank $y] y gate_y
        set control_top(SH$bank) [expr {$gate_y + 0.5}]
        set y [expr {$y + 3.0}]
    }
    set rails [list {GND TAP} {TAP V2} {V2 VOUT}]
    for {set k 1} {$k <= 3} {incr k} {
        lassign $coupling($bank) capacitor piece pieces
        if {$bank == 1 && $k == 1} {set capacitor 0; set pieces 0; set piece 0}
        set cap_height [expr {$pieces * $piece + max($pieces - 1, 0) * 2.0}]
        set row [expr {max($height + 2.0, $cap_height + 1.2)}]
        set origin [expr {$y + $row / 2.0 - ($sy1 + $sy2) / 2.0}]
        if {$pieces > 0} {
            # the plate strap must land on a piece, not in a gap
            set cap_y [expr {$y + ($row - $cap_height) / 2.0}]
            set target [expr {$cap_y + ($pieces / 2) * ($piece + 2.0) + $piece / 2.0}]
            set origin [expr {$target - [dict get $stage($bank) rfp_y]}]
        }
        place_stage dd_stage_b$bank $stage_box($bank) $origin
        set s $stage($bank)

        # rails and substrate tap
        lassign [lindex $rails [expr {$k - 1}]] low high
        rail $low [expr {$origin + [dict get $s vl_y]}]
        rail $high [expr {$origin + [dict get $s vh_y]}]
        set tap_y [expr {$origin + $sy1 - 1.0}]
        tap_strip psd [expr {$sx1 + 0.5}] [expr {$sx2 - 0.5}] $tap_y 0
        stack 1 4 $trunk_x(GND) $tap_y

        # stage nodes to the coupling capacitors or to the lines
        set left_x [dict get $s rfp_x]
        set left_y [expr {$origin + [dict get $s rfp_y]}]
        set right_x [dict get $s rfn_x]
        set right_y [expr {$origin + [dict get $s rfn_y]}]
        if {$capacitor == 0} {
            plate_strap $left_x $left_y $line_x
            topvia1 $line_x $left_y
            plate_strap $right_x $right_y [expr {-$line_x}]
            topvia1 [expr {-$line_x}] $right_y
        } else {
            mim $mim_outer $cap_y $capacitor $piece $pieces
            mim [expr {-$mim_outer - $capacitor}] $cap_y $capacitor $piece $pieces
            plate_strap $left_x $left_y [expr {$mim_outer + $capacitor / 2.0}]
            plate_strap $right_x $right_y [expr {-$mim_outer - $capacitor / 2.0}]
        }
        set y [expr {$y + $row + 3.0}]
    }
    set bank_top($bank) [expr {$y - 3.0}]
}

# bank lines on Metal5 along the capacitors' bottom plates
foreach bank $banks {
    set y1 [expr {$bank == 1 ? $cport_y : min($bank_bottom($bank), $bank_line_bottom($bank))}]
    rect metal5 $line_x1 $y1 $line_x2 $bank_top($bank)
    rect metal5 [expr {-$line_x2}] $y1 [expr {-$line_x1}] $bank_top($bank)
    if {$bank == 1} continue

    # Labelled for the benches' probes, since with the shunt across both
    # lines Magic would name either line after whichever device it meets first.
    foreach side {P N} sign {1 -1} {
        set x [expr {$sign * $line_x}]
        box [snap [expr {$x - 1.0}]]um [snap $y1]um [snap [expr {$x + 1.0}]]um [snap [expr {$y1 + 1.0}]]um
        label B$bank$side c metal5
    }
}

# port lines on TopMetal2 over the bank lines, joined to bank 1's lines
set port_top $bank_top([lindex $banks end])
rect metal7 $line_x1 [expr {$cport_y - 10.0}] $line_x2 $port_top
rect metal7 [expr {-$line_x2}] [expr {$cport_y - 10.0}] [expr {-$line_x1}] $port_top
for {set yv [expr {$cport_y + 4.0}]} {$yv < $cport_y + $cport - 2.0} {set yv [expr {$yv + 12.0}]} {
    foreach x [list [expr {$line_x1 + 1.5}] [expr {-$line_x1 - 1.5}]] {
        topvia1 $x $yv
        topvia2 $x $yv
    }
}

# output capacitor above the banks, bottom plate on GND
set cout 81.6
set cout_y [expr {$y + 6.0}]
set cout_height [mim [expr {-$cout / 2.0}] $cout_y $cout [expr {$cout / 2.0}] 2]
for {set yv [expr {$cout_y + 2.0}]} {$yv < $cout_y + $cout_height - 2.0} {set yv [expr {$yv + 10.0}]} {
    via via4 $trunk_x(GND) $yv
}
set cout_tap_y [expr {$cout_y - 3.5}]
rect metal6 [expr {$trunk_x(VOUT) - 1.0}] [expr {$cout_tap_y - 1.0}] [expr {$trunk_x(VOUT) + 1.0}] [expr {$cout_y + 2.0}]
topvia1 $trunk_x(VOUT) $cout_tap_y
via via4 $trunk_x(VOUT) $cout_tap_y

# trunks
set trunk_bottom [expr {$cport_y - 10.0}]
rect metal4 [expr {$trunk_x(GND) - $trunk_half}] $trunk_bottom [expr {$trunk_x(GND) + $trunk_half}] [expr {$cout_y + $cout_height - 1.0}]
rect metal4 [expr {$trunk_x(VOUT) - $trunk_half}] $trunk_bottom [expr {$trunk_x(VOUT) + $trunk_half}] [expr {$cout_tap_y + 0.5}]
foreach net {TAP V2} {
    rect metal4 [expr {$trunk_x($net) - $trunk_half}] $trunk_bottom [expr {$trunk_x($net) + $trunk_half}] $port_top
}
if {[llength $banks] > 1} {
    foreach net {EN2 EN3 SH2 SH3 WB} {
        rect metal4 [expr {$trunk_x($net) - $trunk_half}] $trunk_bottom [expr {$trunk_x($net) + $trunk_half}] $control_top($net)
    }
}

# ports
port_label RFP metal7 $line_x1 $trunk_bottom $line_x2 [expr {$trunk_bottom + 3.0}] 1
port_label RFN metal7 [expr {-$line_x2}] $trunk_bottom [expr {-$line_x1}] [expr {$trunk_bottom + 3.0}] 2
set index 3
foreach net {VOUT TAP} {
    port_label $net metal4 [expr {$trunk_x($net) - $trunk_half}] $trunk_bottom \
        [expr {$trunk_x($net) + $trunk_half}] [expr {$trunk_bottom + 1.0}] $index
    incr index
}
if {[llength $banks] > 1} {
    foreach net {EN2 EN3 SH2 SH3 WB} {
        port_label $net metal4 [expr {$trunk_x($net) - $trunk_half}] $trunk_bottom \
            [expr {$trunk_x($net) + $trunk_half}] [expr {$trunk_bottom + 1.0}] $index
        incr index
    }
}
port_label GND metal4 [expr {$trunk_x(GND) - $trunk_half}] $trunk_bottom \
    [expr {$trunk_x(GND) + $trunk_half}] [expr {$trunk_bottom + 1.0}] $index

# V2 is named in the top cell for probes on a layout that LVS does not match
box [snap [expr {$trunk_x(V2) - $trunk_half}]]um [snap $trunk_bottom]um \
    [snap [expr {$trunk_x(V2) + $trunk_half}]]um [snap [expr {$trunk_bottom + 1.0}]]um
label V2 c metal4

select top cell
gds write [file join $out $top_cell.gds]
quit -noprompt
