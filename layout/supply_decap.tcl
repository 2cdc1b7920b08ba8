# Supply decoupling layout

# Device sizes
set decap_side 58             ;# Cdec, four 5 pF units give 20 pF across the supply near stage 2
set decap_columns 2
set decap_rows 2
set damping_resistor {10 13}  ;# Rdec rsil w l, 10 ohm keeps the Q with 1.5 nH of bond wires at 0.87

# Wiring sizes
set rail_height 4.0
set plate_gap 0.2             ;# bottom plates merge across it, top plates keep TopMetal1 spacing
set bridge 10.0               ;# width of the TopMetal1 joins between top plates

if {![info exists ::layout_dir]} {set ::layout_dir build/layout}
puts "supply_decap: drawing into $::layout_dir"

source [file join [file dirname [file normalize [info script]]] draw.tcl]

open_block supply_decap

# Place the four units in a grid
# The generator stops cap_cmim at 30 um, below the kit's limit of 5625 um2 (MIM.g), so wmax and lmax are raised.
set unit [expr {$decap_side + 1.2}]
set pitch [expr {$unit + $plate_gap}]
set base_y [expr {$rail_height + 1.0}]
set index 0
for {set row 0} {$row < $decap_rows} {incr row} {
    for {set column 0} {$column < $decap_columns} {incr column} {
        set x [expr {0.5 + $column * $pitch}]
        set y [expr {$base_y + $row * $pitch}]
        place Cdec$index $x $y sg13g2::cap_cmim w $decap_side l $decap_side wmax 75 lmax 75
        incr index
    }
}
set caps_x2 [expr {0.5 + $decap_columns * $pitch - $plate_gap}]
set caps_y2 [expr {$base_y + $decap_rows * $pitch - $plate_gap}]
puts [format "supply_decap: %d units up to %.2f %.2f" $index $caps_x2 $caps_y2]

# Place Rdec upright right of the units
lassign [place_rsil Rdec [expr {$caps_x2 + 1.5}] $base_y $damping_resistor] \
    rd_x1 rd_y1 rd_x2 rd_y2 rd_cx rd_cy rd_pad rd_half
puts "supply_decap: Rdec at $rd_x1 $rd_y1 $rd_x2 $rd_y2"

set width [expr {$rd_x2 + 0.5}]
set height [expr {$caps_y2 + 1.0 + $rail_height}]

# Join the bottom plates, which are DAMP, and take them to the Rdec top end
rect m5 0.5 $base_y $caps_x2 $caps_y2
set rd_high [expr {$rd_cy + $rd_pad}]
rect m2 [expr {$rd_cx - $rd_half}] [expr {$rd_high - 0.15}] [expr {$rd_cx + $rd_half}] [expr {$rd_high + 0.15}]
stack [expr {$rd_cx - $rd_half}] [expr {$rd_high - 0.15}] [expr {$rd_cx + $rd_half}] [expr {$rd_high + 0.15}] via2 via3 via4
rect m5 [expr {$caps_x2 - 1.0}] [expr {$rd_high - 1.0}] [expr {$rd_cx + $rd_half}] [expr {$rd_high + 0.15}]

# Join the top plates in each column and up to the VDD rail
for {set column 0} {$column < $decap_columns} {incr column} {
    set center [expr {0.5 + $column * $pitch + $unit / 2.0}]
    rect m6 [expr {$center - $bridge / 2.0}] [expr {$base_y + $unit - 3.0}] \
        [expr {$center + $bridge / 2.0}] $height
}
rect m6 0 [expr {$height - $rail_height}] $width $height
rect m7 0 [expr {$height - $rail_height}] $width $height
foreach x [list 1.0 [expr {$width / 2.0 - 2.0}] [expr {$width - 5.0}]] {
    stack $x [expr {$height - $rail_height + 0.5}] [expr {$x + 4.0}] [expr {$height - 0.5}] via6
}

# Tie the Rdec bottom end and the substrate to the VSS rail
set rd_low [expr {$rd_cy - $rd_pad}]
rect m2 [expr {$rd_cx - $rd_half}] 0.5 [expr {$rd_cx + $rd_half}] [expr {$rd_low + 0.15}]
stack [expr {$rd_cx - $rd_half}] 0.5 [expr {$rd_cx + $rd_half}] [expr {$rail_height - 0.5}] via1
rect m1 0 0 $width $rail_height
rect psd 2.0 1.5 20.0 2.5
rect psc 2.2 1.7 19.8 2.3
rect m7 0 0 $width $rail_height
foreach x [list 22.0 [expr {$width / 2.0}]] {
    stack $x 0.5 [expr {$x + 4.0}] [expr {$rail_height - 0.5}] via1 via2 via3 via4 via5 via6
}

# Label the ports at the edges
block_label supply_decap VDD metal7 0 [expr {$height - $rail_height}] $width $height [expr {$width / 2.0}] $height
block_label supply_decap VSS metal7 0 0 $width $rail_height [expr {$width / 2.0}] 0

# Save the cell and its devices
save_block supply_decap $width $height
