# Output stage layout

# Device sizes
set coupling_capacitor 36     ;# Cc2 1.9 pF, seven times the M3 gate, bottom plate on TANK
set bias_resistor {0.5 38}    ;# Rb3 rppd w l, 20 kohm bias feed far above the tank's impedance
set finger_width 5.0          ;# 5 um fingers, as in stage 1
set output_fingers 30         ;# M3 150u, about 55 mS at 7 mA
set gate_length 0.13
set load_resistor {8 70}      ;# Rd rsil w l, 62 ohm sets the output near 50 ohm, 8 um wide for 7 mA
set output_capacitor 58       ;# Cdc 5 pF output coupling, bottom plate on D3

# Generator offsets from a transistor's centre, for 5 um fingers at l 0.13
set finger_pitch 0.51
set gate_offset 2.72          ;# gate contact rows
set ring_offset 3.05          ;# guard ring Metal1 rows
set ring_corner {0.35 0.59}   ;# guard ring Metal1 columns beyond the outer gates

# Wiring sizes
set rail_height 4.0
set gap 0.6
set pad 2.0                   ;# side of a TopVia1 landing

if {![info exists ::layout_dir]} {set ::layout_dir build/layout}
puts "lna_stage2: drawing into $::layout_dir"

source [file join [file dirname [file normalize [info script]]] draw.tcl]

open_block lna_stage2

# Place Rb3 lying along the bottom and Cc2 above it
set row_y [expr {$rail_height + 1.0}]
place Rb3 0.5 $row_y sg13g2::rppd w [lindex $bias_resistor 0] l [lindex $bias_resistor 1] bar 0
select cell Rb3
clockwise 90
select cell Rb3
lassign [box values] rb_x1 rb_y1 rb_x2 rb_y2
set rb_cx [expr {($rb_x1 + $rb_x2) / 2.0}]
set rb_cy [expr {($rb_y1 + $rb_y2) / 2.0}]
set rb_pad [expr {[lindex $bias_resistor 1] / 2.0 + 0.24}]
puts "lna_stage2: Rb3 at $rb_x1 $rb_y1 $rb_x2 $rb_y2"

# The generator stops cap_cmim at 30 um, below the kit's limit of 5625 um2 (MIM.g), so wmax and lmax are raised.
set tank_width 3.0
set cc_box [place Cc2 [expr {$tank_width + 1.0}] [expr {$rb_y2 + $gap}] sg13g2::cap_cmim \
    w $coupling_capacitor l $coupling_capacitor wmax 75 lmax 75]
lassign $cc_box cc_x1 cc_y1 cc_x2 cc_y2
puts "lna_stage2: Cc2 at $cc_box"

# Place M3 right of the G3 spine
set rb_right [expr {$rb_cx + $rb_pad}]
set spine_x [expr {max($cc_x2 + 0.8, $rb_right + 1.0)}]
set spine_width 1.0
set m3_box [place M3 [expr {$spine_x + $spine_width + 1.0}] $row_y sg13g2::sg13_lv_nmos \
    w $finger_width l $gate_length nf $output_fingers guard 1 conn_gates 1 viadrn -50 viasrc +50]
lassign $m3_box m3_x1 m3_y1 m3_x2 m3_y2
set m3_cx [expr {($m3_x1 + $m3_x2) / 2.0}]
set m3_cy [expr {($m3_y1 + $m3_y2) / 2.0}]
set half [expr {$output_fingers * $finger_pitch / 2.0}]
puts "lna_stage2: M3 at $m3_box"

# Place Cdc above M3, clear of the G3 landing
set g3_x1 $spine_x
set g3_x2 [expr {$spine_x + $pad}]
set g3_y2 [expr {$m3_cy + $gate_offset + 0.1}]
set g3_y1 [expr {$g3_y2 - $pad}]
set cdc_box [place Cdc [expr {$g3_x2 + 2.5}] [expr {$m3_y2 + $gap}] sg13g2::cap_cmim \
    w $output_capacitor l $output_capacitor wmax 75 lmax 75]
lassign $cdc_box cdc_x1 cdc_y1 cdc_x2 cdc_y2
puts "lna_stage2: Cdc at $cdc_box"

# Place Rd upright right of Cdc
lassign [place_rsil Rd [expr {$cdc_x2 + $gap + 0.5}] $row_y $load_resistor] \
    rd_x1 rd_y1 rd_x2 rd_y2 rd_cx rd_cy rd_pad rd_half
puts "lna_stage2: Rd at $rd_x1 $rd_y1 $rd_x2 $rd_y2"

set width [expr {$rd_x2 + 0.5}]
set height [expr {max($cdc_y2, $rd_y2, $cc_y2) + $gap + $rail_height}]

# Carry TANK from the left edge to the Cc2 bottom plate
set tank_y1 [expr {$cc_y1 + 1.0}]
set tank_y2 [expr {$tank_y1 + $pad}]
rect m5 0.5 $tank_y1 [expr {$cc_x1 + 1.0}] $tank_y2
stack 0.5 $tank_y1 [expr {0.5 + $pad}] $tank_y2 via5
rect m6 0 [expr {$tank_y1 - 0.42}] [expr {0.5 + $pad}] [expr {$tank_y2 + 0.42}]

# Bring G3 from the Cc2 top plate down the spine to M3 and Rb3
stack $g3_x1 $g3_y1 $g3_x2 $g3_y2 via2 via3 via4 via5
rect m6 [expr {$cc_x2 - 3.0}] [expr {$g3_y1 - 0.42}] [expr {$g3_x2 + 0.42}] [expr {$g3_y2 + 0.42}]
rect m2 $spine_x [expr {$m3_cy - $gate_offset - 0.1}] [expr {$spine_x + $spine_width}] $g3_y2
foreach side {-1 1} {
    set y [expr {$m3_cy + $side * $gate_offset}]
    rect m2 $spine_x [expr {$y - 0.1}] [expr {$m3_cx - $half}] [expr {$y + 0.1}]
}
rect m2 [expr {$rb_right - 0.25}] [expr {min($rb_cy - 0.3, $m3_cy - $gate_offset - 0.1)}] \
    [expr {$spine_x + $spine_width}] [expr {$rb_cy + 0.3}]

# Take VB3 from Rb3 down to the bottom edge
set vb3_x [expr {$rb_cx - $rb_pad}]
rect m2 [expr {$vb3_x - 0.3}] 0 [expr {$vb3_x + 0.3}] [expr {$rb_cy + 0.3}]

# Gather the M3 drains on metal3, up into the Cdc bottom plate and across to Rd
set upper1 [expr {$m3_cy + 0.3}]
set upper2 [expr {$m3_cy + 2.25}]
set lower1 [expr {$m3_cy - 2.25}]
set lower2 [expr {$m3_cy - 0.3}]
rect m3 [expr {$m3_cx - $half - 0.1}] [expr {$upper1 - 0.05}] [expr {$rd_cx + 1.0}] [expr {$upper2 + 0.05}]
strap_stripes $m3_cx $output_fingers 0 $upper1 $upper2 $finger_pitch
set riser_x1 [expr {max($m3_cx - 6.0, $cdc_x1 + 1.0)}]
set riser_x2 [expr {$m3_cx + 6.0}]
rect m3 $riser_x1 $upper1 $riser_x2 [expr {$cdc_y1 + 2.0}]
stack $riser_x1 [expr {$cdc_y1 + 1.0}] $riser_x2 [expr {$cdc_y1 + 2.0}] via3 via4
set rd_low [expr {$rd_cy - $rd_pad}]
rect m2 [expr {$rd_cx - $rd_half}] [expr {$rd_low - 0.15}] [expr {$rd_cx + $rd_half}] [expr {$rd_low + 0.15}]
stack [expr {$rd_cx - 1.0}] [expr {$rd_low - 0.15}] [expr {$rd_cx + 1.0}] [expr {$rd_low + 0.15}] via2
rect m3 [expr {$rd_cx - 1.0}] [expr {min($rd_low - 0.15, $upper1)}] [expr {$rd_cx + 1.0}] [expr {max($rd_low + 0.15, $upper2 + 0.05)}]

# Gather the M3 sources on metal3 and take them to the VSS rail
rect m3 [expr {$m3_cx - $half + $finger_pitch - 0.1}] [expr {$lower1 - 0.05}] \
    [expr {$m3_cx + $half - $finger_pitch + 0.1}] [expr {$lower2 + 0.05}]
strap_stripes $m3_cx $output_fingers 1 $lower1 $lower2 $finger_pitch
rect m3 [expr {$m3_cx - 5.0}] 0.5 [expr {$m3_cx + 5.0}] $lower2
stack [expr {$m3_cx - 5.0}] 0.5 [expr {$m3_cx + 5.0}] [expr {$rail_height - 0.5}] via1 via2

# Take RFOUT from the Cdc top plate out of the right edge on TopMetal1
set out_y [expr {($cdc_y1 + $cdc_y2) / 2.0}]
rect m6 [expr {$cdc_x2 - 3.0}] [expr {$out_y - 1.5}] $width [expr {$out_y + 1.5}]

# Tie the Rd top end to the VDD rail
set rd_high [expr {$rd_cy + $rd_pad}]
rect m2 [expr {$rd_cx - $rd_half}] [expr {$rd_high - 0.15}] [expr {$rd_cx + $rd_half}] [expr {$rd_high + 0.15}]
stack [expr {$rd_cx - $rd_half}] [expr {$rd_high - 0.15}] [expr {$rd_cx + $rd_half}] [expr {$rd_high + 0.15}] via2 via3 via4
rect m5 [expr {$rd_cx - $rd_half}] [expr {$rd_high - 0.15}] [expr {$rd_cx + $rd_half}] $height
rect m5 0 [expr {$height - $rail_height}] $width $height
rect m7 0 [expr {$height - $rail_height}] $width $height
foreach x [list 1.0 [expr {$width / 2.0 - 2.0}] [expr {$width - 5.0}]] {
    stack $x [expr {$height - $rail_height + 0.5}] [expr {$x + 4.0}] [expr {$height - 0.5}] via5 via6
}

# Tie the guard rings to the VSS rail
# The ties land on the ring corners, since a wide tie along a gate row breaks the wide-line spacing (M1.e).
rect m1 0 0 $width $rail_height
lassign $ring_corner corner1 corner2
foreach side {-1 1} {
    set x1 [expr {$m3_cx + $side * ($half + $corner1)}]
    set x2 [expr {$m3_cx + $side * ($half + $corner2)}]
    rect m1 [expr {min($x1, $x2)}] [expr {$rail_height - 0.1}] [expr {max($x1, $x2)}] [expr {$m3_cy - $ring_offset}]
    set x1 [expr {$rb_cx + $side * 19.0}]
    set x2 [expr {$rb_cx + $side * 20.0}]
    rect m1 [expr {min($x1, $x2)}] [expr {$rail_height - 0.1}] [expr {max($x1, $x2)}] [expr {$rb_cy - 0.8}]
}
rect m7 0 0 $width $rail_height
foreach x [list 3.0 [expr {$rd_cx - 2.0}]] {
    stack $x 0.5 [expr {$x + 4.0}] [expr {$rail_height - 0.5}] via1 via2 via3 via4 via5 via6
}

# Label the ports at the edges
block_label lna_stage2 TANK metal6 0 $tank_y1 1.0 $tank_y2 0 [expr {($tank_y1 + $tank_y2) / 2.0}]
block_label lna_stage2 VB3 metal2 [expr {$vb3_x - 0.3}] 0 [expr {$vb3_x + 0.3}] 1.0 $vb3_x 0
block_label lna_stage2 RFOUT metal6 [expr {$width - 1.0}] [expr {$out_y - 1.5}] $width [expr {$out_y + 1.5}] $width $out_y
block_label lna_stage2 VDD metal7 0 [expr {$height - $rail_height}] $width $height [expr {$width / 2.0}] $height
block_label lna_stage2 VSS metal7 0 0 $width $rail_height [expr {$width / 2.0}] 0

# Save the cell and its devices
save_block lna_stage2 $width $height
