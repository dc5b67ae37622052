# Drawing helpers for the core layout, sourced by Magic
# Coordinates are in um and snap to the 5 nm grid.

proc snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# via of one kind centred at x y, with both metals around it
array set via_metals {
    via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
    via4 {metal4 metal5}
}
proc via {kind x y {width 0.4} {height 0.4}} {
    global via_metals
    set half_w [expr {$width / 2.0}]
    set half_h [expr {$height / 2.0}]
    foreach metal $via_metals($kind) {
        rect $metal [expr {$x - $half_w - 0.1}] [expr {$y - $half_h - 0.1}] \
            [expr {$x + $half_w + 0.1}] [expr {$y + $half_h + 0.1}]
    }
    rect $kind [expr {$x - $half_w}] [expr {$y - $half_h}] \
        [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# stack from metal FROM up to metal TO at x y
proc stack {from to x y {width 0.4} {height 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y $width $height
    }
}

# TopVia1 (via5) and TopVia2 (via6) need wide pads
proc topvia1 {x y} {
    rect metal5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}
proc topvia2 {x y} {
    rect metal6 [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
    rect metal7 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# MIM capacitor of w x l um with its lower left corner at x y, painted as
# the kit's cap_cmim generator paints it: Metal5 bottom plate 0.6 um larger,
# the MIM, and its top contact 0.2 um inside. The generator stops at 30 um,
# so the larger ones of the core are painted here. MIM.g allows 5625 um^2 a
# device, so larger values are drawn as pieces of w x l stacked 2 um apart,
# their top plates joined by a TopMetal1 bar. Returns the total height.
proc mim {x y w l {pieces 1}} {
    set gap 2.0
    set height [expr {$pieces * $l + ($pieces - 1) * $gap}]
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $height + 0.6}]
    for {set piece 0} {$piece < $pieces} {incr piece} {
        set y1 [expr {$y + $piece * ($l + $gap)}]
        rect mimcap $x $y1 [expr {$x + $w}] [expr {$y1 + $l}]
        rect mimcc [expr {$x + 0.2}] [expr {$y1 + 0.2}] [expr {$x + $w - 0.2}] [expr {$y1 + $l - 0.2}]
    }
    if {$pieces > 1} {
        set xc [expr {$x + $w / 2.0}]
        rect metal6 [expr {$xc - 1.0}] [expr {$y + 0.2}] [expr {$xc + 1.0}] [expr {$y + $height - 0.2}]
    }
    return $height
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make $index
}

# One kit MOS device with its lower left corner at x0 y0. Returns a dict
# with its centre, finger pitch, finger width and finger count.
# Via1 covers only the fifth of each contact at the end where its Metal2
# column leaves (drain_end top or bottom), so no Metal2 runs alongside the
# next column over the finger: over the whole contact, that coupling added
# about 60 fF to a bank 3 stage node. The generator's drains are the odd
# columns; with an odd finger count the unmirrored device uses the even ones.
proc mos {kind name width length fingers x0 y0 drain_end {mirrored 0}} {
    set up [expr {$drain_end eq "top" ? "+" : "-"}]
    set down [expr {$drain_end eq "top" ? "-" : "+"}]
    if {$fingers % 2 == 0 || $mirrored} {
        set vias [list viadrn ${up}20 viasrc ${down}20]
    } else {
        set vias [list viadrn ${down}20 viasrc ${up}20]
    }
    box [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
    magic::gencell sg13g2::$kind $name w $width l $length nf $fingers viagate 0 {*}$vias
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    dict create x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}] \
        pitch [expr {$length + 0.38}] w $width nf $fingers \
        left $x1 right $x2 bottom $y1 top $y2
}

proc mos_column {device k} {
    dict with device {}
    expr {$x + ($k - $nf / 2.0) * $pitch}
}

proc mos_gate {device j} {
    dict with device {}
    expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}
}

# Wire one device: gate bars on both pad rows, the drain columns to a Metal2
# plate edge at drain_y, the source columns to a Metal2 bus edge at source_y.
# up says which side the drains leave by. The gate leaves by the top bar
# (up = 1) or the bottom bar, towards side (-1 left, +1 right), and ends in a
# Metal1-Metal3 stack at x gate_x; the stack's centre is returned.
proc mos_wire {device drains up drain_y source_y side gate_x} {
    dict with device {}
    set half [expr {$w / 2.0}]
    set first [expr {[mos_gate $device 0] - 0.13}]
    set last [expr {[mos_gate $device [expr {$nf - 1}]] + 0.13}]

    # gate bars
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * ($half + 0.14)}]
        set y2 [expr {$y + $sign * ($half + 0.30)}]
        rect metal1 $first [expr {min($y1, $y2)}] $last [expr {max($y1, $y2)}]
    }
    set sign [expr {$up ? 1 : -1}]
    set bar_y [expr {$y + $sign * ($half + 0.22)}]
    if {$side < 0} {
        rect metal1 $gate_x [expr {$bar_y - 0.08}] $first [expr {$bar_y + 0.08}]
    } else {
        rect metal1 $last [expr {$bar_y - 0.08}] $gate_x [expr {$bar_y + 0.08}]
    }
    stack 1 3 $gate_x $bar_y

    # drain and source columns
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [mos_column $device $k]
        if {$k in $drains} {
            set target $drain_y
            set end [expr {$y + $sign * ($half - 0.5)}]
        } else {
            set target $source_y
            set end [expr {$y - $sign * ($half - 0.5)}]
        }
        rect metal2 [expr {$cx - 0.1}] [expr {min($end, $target)}] \
            [expr {$cx + 0.1}] [expr {max($end, $target)}]
    }
    list $gate_x $bar_y
}

# drain columns of a device, mirrored for the right-hand one
proc drain_columns {fingers mirrored} {
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$fingers % 2 == 0} {
            if {$k % 2 == 1} {lappend columns $k}
        } elseif {($k % 2 == 0) != $mirrored} {
            lappend columns $k
        }
    }
    return $columns
}

# Isolated p-well around the box x1 y1 x2 y2 of its active areas: an NWell
# ring from 0.40 to 1.64 um beyond (nmosi.c asks 0.39), nBuLay (dnwell)
# 1.24 um beyond (nmosi.b) up to dnwell_top, so the ring overlaps it by
# 0.84 um. The ring's bottom side carries n+ taps. Returns the ring's outer box.
proc isolated_well {x1 y1 x2 y2 {dnwell_top {}}} {
    if {$dnwell_top eq {}} {set dnwell_top [expr {$y2 + 1.24}]}
    rect pwell [expr {$x1 - 0.40}] [expr {$y1 - 0.40}] [expr {$x2 + 0.40}] [expr {$y2 + 0.40}]
    set ox1 [expr {$x1 - 1.64}]
    set oy1 [expr {$y1 - 1.64}]
    set ox2 [expr {$x2 + 1.64}]
    set oy2 [expr {$y2 + 1.64}]
    rect nwell $ox1 $oy1 $ox2 [expr {$y1 - 0.40}]
    rect nwell $ox1 [expr {$y2 + 0.40}] $ox2 $oy2
    rect nwell $ox1 $oy1 [expr {$x1 - 0.40}] $oy2
    rect nwell [expr {$x2 + 0.40}] $oy1 $ox2 $oy2
    rect dnwell [expr {$x1 - 1.24}] [expr {$y1 - 1.24}] [expr {$x2 + 1.24}] $dnwell_top

    # ring taps on the bottom side
    set ty [expr {$y1 - 1.02}]
    rect nsd [expr {$x1 - 0.2}] [expr {$ty - 0.25}] [expr {$x2 + 0.2}] [expr {$ty + 0.25}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$ty - 0.2}] [expr {$x2 + 0.1}] [expr {$ty + 0.2}]
    rect nsc [expr {$x1}] [expr {$ty - 0.1}] [expr {$x2}] [expr {$ty + 0.1}]
    list $ox1 $oy1 $ox2 $oy2
}

# Horizontal tap strip of kind psd or nsd, with its Metal1 and vias to a
# Metal2 bus over it
proc tap_strip {diffusion x1 x2 yc {to_metal2 1}} {
    set contact [expr {$diffusion eq "psd" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$yc - 0.2}] [expr {$x2 - 0.1}] [expr {$yc + 0.2}]
    rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.1}] [expr {$x2 - 0.2}] [expr {$yc + 0.1}]
    if {$to_metal2} {
        rect metal2 [expr {$x1 + 0.1}] [expr {$yc - 0.2}] [expr {$x2 - 0.1}] [expr {$yc + 0.2}]
        rect via1 [expr {$x1 + 0.2}] [expr {$yc - 0.1}] [expr {$x2 - 0.2}] [expr {$yc + 0.1}]
    }
}

# One DD stage in its own cell: the NMOS pair in an isolated p-well, the
# PMOS pair above it in an n-well joined to the ring, each pair mirrored
# about x = 0. Left devices drive RFP, right devices RFN. Ports: RFP and RFN
# on their Metal2 drain plates, VL on the NMOS source bus, VH on the PMOS
# source bus.
proc dd_stage {cell wn nfn wp nfp length} {
    load $cell -force
    set gap 1.6
    set fn [expr {$wn / $nfn}]
    set fp [expr {$wp / $nfp}]

    # NMOS pair, y centre 0
    set width_n [expr {$nfn * ($length + 0.38) + 0.30}]
    set hn [expr {$fn / 2.0 + 0.37}]
    set left_n [mos sg13_lv_nmos mn1 $fn $length $nfn [expr {-$gap / 2.0 - $width_n}] [expr {-$hn}] top 0]
    set right_n [mos sg13_lv_nmos mn2 $fn $length $nfn [expr {$gap / 2.0}] [expr {-$hn}] top 1]

    # p-well taps under the source bus
    set source_n [expr {-$fn / 2.0 - 0.55}]
    set bus_n [expr {$source_n - 0.8}]
    set tap_y [expr {$source_n - 0.97}]
    set x_left [expr {[dict get $left_n left] - 1.6}]
    set x_right [expr {[dict get $right_n right] + 1.6}]
    tap_strip psd [expr {$x_left + 0.3}] [expr {$x_right - 0.3}] $tap_y
    rect metal2 [expr {$x_left + 0.4}] $bus_n [expr {$x_right - 0.4}] $source_n
    set vl_x [expr {$x_left + 0.4}]

    # isolated well
    set content_bottom [expr {$tap_y - 0.3}]
    set pmos_well_top [expr {$hn + 1.64 + 0.5 + 2 * ($fp / 2.0 + 0.62) + 2.2}]
    set ring [isolated_well [expr {$x_left + 0.3}] $content_bottom [expr {$x_right - 0.3}] $hn \
        [expr {$pmos_well_top - 1.0}]]
    lassign $ring ring_x1 ring_y1 ring_x2 ring_y2

    # PMOS pair above the ring, in an n-well joined to the ring's top side
    set width_p [expr {$nfp * ($length + 0.38) + 0.92}]
    set hp [expr {$fp / 2.0 + 0.62}]
    set yp0 [expr {$ring_y2 + 0.5}]
    set yp [expr {$yp0 + $hp}]
    set left_p [mos sg13_lv_pmos mp1 $fp $length $nfp [expr {-$gap / 2.0 - $width_p}] $yp0 bottom 0]
    set right_p [mos sg13_lv_pmos mp2 $fp $length $nfp [expr {$gap / 2.0}] $yp0 bottom 1]
    set x_left [expr {min($x_left, [dict get $left_p left] - 1.3)}]
    set x_right [expr {max($x_right, [dict get $right_p right] + 1.3)}]

    set source_p [expr {$yp + $fp / 2.0 + 0.55}]
    set bus_p [expr {$source_p + 0.8}]
    set ntap_y [expr {$source_p + 0.97}]
    tap_strip nsd [expr {$x_left + 0.3}] [expr {$x_right - 0.3}] $ntap_y
    rect metal2 [expr {$x_left + 0.4}] $source_p [expr {$x_right - 0.4}] $bus_p
    rect nwell [expr {min($ring_x1, $x_left)}] [expr {$ring_y2 - 1.24}] \
        [expr {max($ring_x2, $x_right)}] $pmos_well_top

    # drain plates between the pairs
    set plate_bottom [expr {$fn / 2.0 + 0.55}]
    set plate_top [expr {$yp - $fp / 2.0 - 0.55}]
    set gate_left [expr {$x_left + 0.6}]
    set gate_right [expr {$x_right - 0.6}]
    set plate_left_x1 [expr {min([dict get $left_n left], [dict get $left_p left] + 0.31) + 0.05}]
    set plate_right_x2 [expr {max([dict get $right_n right], [dict get $right_p right] - 0.31) - 0.05}]
    rect metal2 $plate_left_x1 $plate_bottom [expr {-$gap / 2.0 + 0.2}] $plate_top
    rect metal2 [expr {$gap / 2.0 - 0.2}] $plate_bottom $plate_right_x2 $plate_top

    mos_wire $left_n [drain_columns $nfn 0] 1 $plate_bottom $source_n -1 $gate_left
    mos_wire $right_n [drain_columns $nfn 1] 1 $plate_bottom $source_n 1 $gate_right
    mos_wire $left_p [drain_columns $nfp 0] 0 $plate_top $source_p -1 $gate_left
    mos_wire $right_p [drain_columns $nfp 1] 0 $plate_top $source_p 1 $gate_right

    # cross-coupled gates on Metal3: left gates are RFN, right gates RFP
    set gate_n_y [expr {$fn / 2.0 + 0.22}]
    set gate_p_y [expr {$yp - $fp / 2.0 - 0.22}]
    rect metal3 [expr {$gate_left - 0.3}] [expr {$gate_n_y - 0.3}] [expr {$gate_left + 0.3}] [expr {$gate_p_y + 0.3}]
    rect metal3 [expr {$gate_right - 0.3}] [expr {$gate_n_y - 0.3}] [expr {$gate_right + 0.3}] [expr {$gate_p_y + 0.3}]
    set middle [expr {($plate_bottom + $plate_top) / 2.0}]
    set rfn_y [expr {$middle + 0.45}]
    set rfp_y [expr {$middle - 0.45}]
    rect metal3 $gate_left [expr {$rfn_y - 0.25}] [expr {$plate_right_x2 - 0.5}] [expr {$rfn_y + 0.25}]
    via via2 [expr {$plate_right_x2 - 0.75}] $rfn_y 0.3 0.3
    rect metal3 [expr {$plate_left_x1 + 0.5}] [expr {$rfp_y - 0.25}] $gate_right [expr {$rfp_y + 0.25}]
    via via2 [expr {$plate_left_x1 + 0.75}] $rfp_y 0.3 0.3

    # ports
    port_label RFP metal2 $plate_left_x1 $plate_bottom [expr {$plate_left_x1 + 0.4}] $plate_top 1
    port_label RFN metal2 [expr {$plate_right_x2 - 0.4}] $plate_bottom $plate_right_x2 $plate_top 2
    port_label VL metal2 $vl_x $bus_n [expr {$vl_x + 0.6}] $source_n 3
    port_label VH metal2 [expr {$x_left + 0.4}] $source_p [expr {$x_left + 1.0}] $bus_p 4

    dict create left [expr {min($ring_x1, $x_left)}] right [expr {max($ring_x2, $x_right)}] \
        bottom $ring_y1 top $pmos_well_top \
        plate_bottom $plate_bottom plate_top $plate_top \
        plate_left $plate_left_x1 plate_right $plate_right_x2 \
        rfp_x [expr {$plate_left_x1 + 0.75}] rfp_y $rfp_y \
        rfn_x [expr {$plate_right_x2 - 0.75}] rfn_y $rfn_y \
        vl_y [expr {($bus_n + $source_n) / 2.0}] vh_y [expr {($source_p + $bus_p) / 2.0}]
}
