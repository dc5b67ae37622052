# Test cell: one DD stage of bank 1 in its isolated p-well, written as GDS
source [file join [file dirname [info script]] lib.tcl]

set out $env(LAYOUT_DIR)
dd_stage dd_stage_b1 15 3 30 6 0.2

# substrate tap below the ring, port SUB
select top cell
lassign [box values] x1 y1 x2 y2
set sub_y [expr {$y1 - 1.0}]
tap_strip psd [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $sub_y 0
port_label SUB metal1 [expr {$x1 + 0.6}] [expr {$sub_y - 0.2}] [expr {$x1 + 1.2}] [expr {$sub_y + 0.2}] 5

select top cell
gds write [file join $out dd_stage_b1.gds]
quit -noprompt
