# Cascode input stage layout

# Device sizes
set finger_width 5.0          ;# 5 um fingers, the gate resistance of a 0.13 um finger stays low
set input_fingers 64          ;# M1 320u, 0.54 pF at the gate with Miller for Cin of 0.44 pF with the bank
set cascode_fingers 32        ;# M2 160u, half of M1 keeps D1 small and the Miller gain on Cgd1 near 2
set gate_length 0.13
set bias_resistor {0.5 38}    ;# Rb1 rppd w l, 20 kohm keeps the bias feed below 0.04 of F-1
set tank_capacitor 26         ;# Ct 1.0 pF with the M2 drain and M3 gate tunes 5 nH to 1.8 GHz
set damping_resistor {4 33}   ;# Rq rsil w l, 60 ohm damps the tank

# Generator offsets from a transistor's centre, for 5 um fingers at l 0.13
set finger_pitch 0.51
set gate_offset 2.72          ;# gate contact rows
set ring_offset 3.05          ;# guard ring Metal1 rows
set ring_corner {0.35 0.59}   ;# guard ring Metal1 columns beyond the outer gates

# Wiring sizes
set rail_height 4.0
set gap 0.6

if {![info exists ::layout_dir]} {set ::layout_dir build/layout}
puts "lna_stage1: drawing into $::layout_dir"

source [file join [file dirname [file normalize [info script]]] draw.tcl]

open_block lna_stage1

# Place M1 and Rb1 above it
# Each drain and source takes its via1 and Metal2 only on the half under its strap, which keeps the stripes
# of D1 and SRC from facing each other on Metal2.
set spine_width 2.0               ;# G spine, wide enough for an array of via2 cuts from the bank
set row_y [expr {$rail_height + 1.0}]
set m1_box [place M1 [expr {$spine_width + 1.0}] $row_y sg13g2::sg13_lv_nmos \
    w $finger_width l $gate_length nf $input_fingers guard 1 conn_gates 1 viadrn -50 viasrc +50]
lassign $m1_box m1_x1 m1_y1 m1_x2 m1_y2
set m1_cx [expr {($m1_x1 + $m1_x2) / 2.0}]
set m1_cy [expr {($m1_y1 + $m1_y2) / 2.0}]
puts "lna_stage1: M1 at $m1_box"

set rb_box [place Rb1 0.5 [expr {$m1_y2 + $gap}] sg13g2::rppd \
    w [lindex $bias_resistor 0] l [lindex $bias_resistor 1] bar 0]
select cell Rb1
clockwise 90
select cell Rb1
lassign [box values] rb_x1 rb_y1 rb_x2 rb_y2
set rb_cx [expr {($rb_x1 + $rb_x2) / 2.0}]
set rb_cy [expr {($rb_y1 + $rb_y2) / 2.0}]
set rb_pad [expr {[lindex $bias_resistor 1] / 2.0 + 0.24}]
puts "lna_stage1: Rb1 at $rb_x1 $rb_y1 $rb_x2 $rb_y2"

# Place M2 right of the VB1 feed
set vb1_x [expr {$rb_cx + $rb_pad}]
set m2_x [expr {max($m1_x2 + 1.0, $vb1_x + 1.5)}]
set m2_box [place M2 $m2_x $row_y sg13g2::sg13_lv_nmos \
    w $finger_width l $gate_length nf $cascode_fingers guard 1 conn_gates 1 viadrn +50 viasrc -50]
lassign $m2_box m2_x1 m2_y1 m2_x2 m2_y2
set m2_cx [expr {($m2_x1 + $m2_x2) / 2.0}]
set m2_cy [expr {($m2_y1 + $m2_y2) / 2.0}]
puts "lna_stage1: M2 at $m2_box"

# Place Rq upright right of M2, its lower end level with the M2 drain
set tank_x [expr {$m2_x2 + 0.4}]
set rq_x [expr {$tank_x + 3.0}]
lassign [place_rsil Rq $rq_x $row_y $damping_resistor] \
    rq_x1 rq_y1 rq_x2 rq_y2 rq_cx rq_cy rq_pad rq_half
puts "lna_stage1: Rq at $rq_x1 $rq_y1 $rq_x2 $rq_y2"

# Place Ct above M2, left of Rq
set ct_size [expr {$tank_capacitor + 1.2}]
set ct_x [expr {$rq_x1 - $gap - 1.0 - $ct_size}]
set ct_box [place Ct $ct_x [expr {$rb_y2 + $gap}] sg13g2::cap_cmim \
    w $tank_capacitor l $tank_capacitor]
lassign $ct_box ct_x1 ct_y1 ct_x2 ct_y2
puts "lna_stage1: Ct at $ct_box"

set width [expr {$rq_x2 + 0.5}]
set height [expr {max($ct_y2, $rq_y2) + $gap + $rail_height}]

# Join the M1 drains to the M2 sources on metal3
# The D1 and SRC straps keep 0.6 um from G's straps over the gate rows, since G's coupling to them adds to
# the input capacitance, D1's times the Miller gain.
set upper1 [expr {$m1_cy + 0.3}]
set upper2 [expr {$m1_cy + 1.95}]
set lower1 [expr {$m1_cy - 1.95}]
set lower2 [expr {$m1_cy - 0.3}]
rect m3 [expr {$m1_cx - $input_fingers * $finger_pitch / 2.0 - 0.1}] [expr {$upper1 - 0.05}] \
    [expr {$m2_cx + $cascode_fingers * $finger_pitch / 2.0 - $finger_pitch + 0.1}] [expr {$upper2 + 0.05}]
strap_stripes $m1_cx $input_fingers 0 $upper1 $upper2 $finger_pitch
strap_stripes $m2_cx $cascode_fingers 1 $upper1 $upper2 $finger_pitch

# Gather the M1 sources on metal3 and take SRC down on metal4
set src_x1 [expr {$m1_cx - $input_fingers * $finger_pitch / 2.0 + $finger_pitch - 0.1}]
set src_x2 [expr {$m1_cx + $input_fingers * $finger_pitch / 2.0 - $finger_pitch + 0.1}]
rect m3 $src_x1 [expr {$lower1 - 0.05}] $src_x2 [expr {$lower2 + 0.05}]
strap_stripes $m1_cx $input_fingers 1 $lower1 $lower2 $finger_pitch
set src_half 6.0
rect m4 [expr {$m1_cx - $src_half}] 0 [expr {$m1_cx + $src_half}] $lower2
stack [expr {$m1_cx - $src_half}] $lower1 [expr {$m1_cx + $src_half}] $lower2 via3

# Gather the M2 drains on metal3 and carry TANK to Rq
set tank_y1 [expr {$lower1 - 0.05}]
rect m3 [expr {$m2_cx - $cascode_fingers * $finger_pitch / 2.0 - 0.1}] $tank_y1 \
    [expr {$rq_cx + 1.0}] [expr {$lower2 + 0.05}]
strap_stripes $m2_cx $cascode_fingers 0 $lower1 $lower2 $finger_pitch
set rq_low [expr {$rq_cy - $rq_pad}]
rect m2 [expr {$rq_cx - $rq_half}] [expr {$rq_low - 0.15}] [expr {$rq_cx + $rq_half}] [expr {$rq_low + 0.15}]
rect m3 [expr {$rq_cx - 1.0}] [expr {min($rq_low - 0.15, $tank_y1)}] [expr {$rq_cx + 1.0}] [expr {max($rq_low + 0.15, $lower2 + 0.05)}]
stack [expr {$rq_cx - 1.0}] [expr {$rq_low - 0.15}] [expr {$rq_cx + 1.0}] [expr {$rq_low + 0.15}] via2

# Raise TANK to the Ct top plate and out of the right edge on TopMetal1
set tank_top_y1 [expr {$m1_cy - 2.25}]
set tank_top_y2 [expr {$tank_top_y1 + 2.5}]
stack $tank_x $tank_top_y1 [expr {$tank_x + 2.6}] $tank_top_y2 via3 via4 via5
rect m6 $tank_x $tank_top_y1 $width $tank_top_y2
rect m6 [expr {$ct_x2 - 3.0}] $tank_top_y1 [expr {$tank_x + 2.6}] [expr {$ct_y1 + 3.0}]

# Join both gate rows of M1 to the G spine and to Rb1
set rb_left [expr {$rb_cx - $rb_pad}]
set row_x1 [expr {$m1_cx - $input_fingers * $finger_pitch / 2.0}]
set row_x2 [expr {$m1_cx + $input_fingers * $finger_pitch / 2.0}]
rect m2 0 [expr {$m1_cy - $gate_offset - 0.1}] $spine_width [expr {$rb_cy + 0.3}]
foreach side {-1 1} {
    set y [expr {$m1_cy + $side * $gate_offset}]
    rect m2 0 [expr {$y - 0.1}] $row_x1 [expr {$y + 0.1}]
}
rect m2 0 [expr {$rb_cy - 0.3}] [expr {$rb_left + 0.25}] [expr {$rb_cy + 0.3}]

# Strap each gate row on metal3, a via2 cut on the row at every finger
# The whole input current feeds these rows, so each layer change along them is a long array of cuts.
set strap_low [expr {$m1_cy - $gate_offset - 0.5}]
set strap_high [expr {$m1_cy + $gate_offset + 3.0}]
set column_x2 [expr {$row_x2 + 3.0}]
foreach side {-1 1} {
    set y [expr {$m1_cy + $side * $gate_offset}]
    via_row $row_x1 [expr {$y - 0.12}] $row_x2 [expr {$y + 0.12}] $finger_pitch 0.2 via2
}
rect m3 0 $strap_low $column_x2 [expr {$m1_cy - $gate_offset + 0.12}]
rect m3 0 [expr {$m1_cy + $gate_offset - 0.12}] $column_x2 $strap_high

# Join the straps at both ends, on metal3 to metal5 at the left and on metal4 over D1 at the right
set column_x1 [expr {$row_x1 - 0.4}]
vias 0 $strap_low $column_x1 $strap_high via3 via4
vias 0.1 [expr {$m1_cy - $gate_offset + 0.2}] [expr {$spine_width - 0.1}] [expr {$rb_cy + 0.2}] via2
vias [expr {$row_x2 + 0.5}] $strap_low $column_x2 [expr {$m1_cy - $gate_offset + 0.12}] via3
vias [expr {$row_x2 + 0.5}] [expr {$m1_cy + $gate_offset - 0.12}] $column_x2 $strap_high via3
rect m4 [expr {$row_x2 + 0.5}] $strap_low $column_x2 $strap_high

# Raise the upper strap along its length to TopMetal1, which takes G in at the left edge
# The left column's TopMetal1 stops 1.64 um above the VSS stack's in the corner.
set entry_low [expr {$rail_height + 1.64}]
set entry_high [expr {$m1_cy + 7.0}]
set upper_low [expr {$m1_cy + $gate_offset + 0.2}]
set segment [expr {4 * $finger_pitch}]
rect m4 $column_x1 $upper_low $column_x2 $strap_high
rect m5 0 $upper_low $column_x2 $strap_high
rect m6 0 $upper_low $column_x2 $strap_high
via_row $column_x1 $upper_low $column_x2 $strap_high $segment 1.46 via3 via4
via_row $column_x1 [expr {$upper_low + 0.42}] [expr {$column_x2 - 0.42}] [expr {$strap_high - 0.42}] $segment 1.46 via5
stack 0.42 [expr {$entry_low + 0.42}] [expr {$column_x1 - 0.42}] [expr {$entry_high - 0.42}] via5
rect m6 0 $entry_low $column_x1 $entry_high

# Take VB1 from Rb1 down to the bottom edge
rect m2 [expr {$vb1_x - 0.3}] 0 [expr {$vb1_x + 0.3}] [expr {$rb_cy + 0.3}]

# Tie the M2 gates to the Ct bottom plate, which is VDD
set gate_y [expr {$m2_cy + $gate_offset}]
stack [expr {$m2_cx - 4.0}] [expr {$gate_y - 0.1}] [expr {$m2_cx + 4.0}] [expr {$gate_y + 0.1}] via2
rect m3 [expr {$m2_cx - 4.1}] [expr {$gate_y - 0.1}] [expr {$m2_cx + 4.1}] [expr {$ct_y1 + 2.0}]
stack [expr {$m2_cx - 4.0}] [expr {$ct_y1 + 1.0}] [expr {$m2_cx + 4.0}] [expr {$ct_y1 + 2.0}] via3 via4

# Tie the Rq top end and the Ct bottom plate to the VDD rail
set rq_high [expr {$rq_cy + $rq_pad}]
rect m2 [expr {$rq_cx - $rq_half}] [expr {$rq_high - 0.15}] [expr {$rq_cx + $rq_half}] [expr {$rq_high + 0.15}]
stack [expr {$rq_cx - $rq_half}] [expr {$rq_high - 0.15}] [expr {$rq_cx + $rq_half}] [expr {$rq_high + 0.15}] via2 via3 via4
rect m5 [expr {$rq_cx - $rq_half}] [expr {$rq_high - 0.15}] [expr {$rq_cx + $rq_half}] $height
rect m5 $ct_x1 [expr {$ct_y2 - 1.0}] $ct_x2 $height
rect m5 0 [expr {$height - $rail_height}] $width $height
rect m7 0 [expr {$height - $rail_height}] $width $height
foreach x [list 1.0 [expr {$ct_x1 / 2.0}] [expr {$width - 5.0}]] {
    stack $x [expr {$height - $rail_height + 0.5}] [expr {$x + 4.0}] [expr {$height - 0.5}] via5 via6
}

# Tie the guard rings to the VSS rail
rect m1 0 0 $width $rail_height
# The ties land on the ring corners, since a wide tie along a gate row breaks the wide-line spacing (M1.e).
lassign $ring_corner corner1 corner2
foreach {center fingers} [list $m1_cx $input_fingers $m2_cx $cascode_fingers] {
    set half [expr {$fingers * $finger_pitch / 2.0}]
    foreach side {-1 1} {
        set x1 [expr {$center + $side * ($half + $corner1)}]
        set x2 [expr {$center + $side * ($half + $corner2)}]
        rect m1 [expr {min($x1, $x2)}] [expr {$rail_height - 0.1}] [expr {max($x1, $x2)}] [expr {$m1_cy - $ring_offset}]
        if {$center == $m1_cx} {
            rect m1 [expr {min($x1, $x2)}] [expr {$m1_cy + $ring_offset}] [expr {max($x1, $x2)}] [expr {$rb_cy - 0.85}]
        }
    }
}
rect m7 0 0 $width $rail_height
foreach x [list 1.5 [expr {$m2_cx - 2.0}]] {
    stack $x 0.5 [expr {$x + 4.0}] [expr {$rail_height - 0.5}] via1 via2 via3 via4 via5 via6
}

# Label the ports at the edges
block_label lna_stage1 G metal6 0 $entry_low 1.0 $entry_high 0 [expr {($entry_low + $entry_high) / 2.0}]
block_label lna_stage1 SRC metal4 [expr {$m1_cx - $src_half}] 0 [expr {$m1_cx + $src_half}] 1.0 $m1_cx 0
block_label lna_stage1 TANK metal6 [expr {$width - 1.0}] $tank_top_y1 $width $tank_top_y2 $width [expr {($tank_top_y1 + $tank_top_y2) / 2.0}]
block_label lna_stage1 VB1 metal2 [expr {$vb1_x - 0.3}] 0 [expr {$vb1_x + 0.3}] 1.0 $vb1_x 0
block_label lna_stage1 VDD metal7 0 [expr {$height - $rail_height}] $width $height [expr {$width / 2.0}] $height
block_label lna_stage1 VSS metal7 0 0 $width $rail_height [expr {$width / 2.0}] 0

# Save the cell and its devices
save_block lna_stage1 $width $height
