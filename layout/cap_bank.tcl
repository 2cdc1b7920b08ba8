# Capacitor bank layout

namespace eval cap_bank {
    # Device sizes
    variable unit_side 8.5            ;# 110 fF cap_cmim unit of the schematic
    variable plate_side 9.7           ;# the unit's Metal5 plate, 0.6 um around the MIM
    variable switch_finger 6.0        ;# SW3..SW0 are 48u, 24u, 12u and 6u in 6 um fingers
    variable switch_fingers {3 8 2 4 1 2 0 1}   ;# fingers of each bit's switch, in step with its units
    variable switch_length 0.13       ;# shortest gate for the least on resistance
    variable return_resistor {0.5 18} ;# RR3..RR0 rhigh w l, 50 kohm DC return per bit
    variable gate_resistor {0.5 36}   ;# RG3..RG0 rhigh w l, 100 kohm gate feed per bit

    # Array plan, bottom active row first
    # A digit is the bit that a unit belongs to, and in marks a C0 unit on LNA_IN. Each unit faces one of
    # its own bit through the centre, and the single LSB unit sits in the centre.
    variable active_rows {
        {in 3 in 2 3 1 in 3 in}
        {3 in 2 in 0 in 2 in 3}
        {in 3 in 1 3 2 in 3 in}
    }

    # Wiring sizes
    variable channel 4.8              ;# three bit lines and the plate via stack left of each column
    variable row_gap 1.3              ;# TopMetal1 tops of neighbouring rows stay 2.9 um apart
    variable margin 1.0
    variable port_margin 5.7          ;# G's TopMetal1 port right of the dummies, 1.64 um from theirs, two TopVia2 wide
    variable exit_half 9.0            ;# G's way out spans the middle row and overlaps its neighbours' tops by 2 um
    variable bus_width 0.6
    variable input_bus_width 1.5      ;# LNA_IN carries the current of every switched bit
    variable bus_gap 0.5
    variable ring_gap 0.8             ;# between the guard rings of stacked device rows
    variable finger_pitch 0.51        ;# the generator's source and drain pitch at l 0.13

    # Generator offsets from a device's centre
    variable strip_half 2.865         ;# source and drain Metal2 strips
    variable gate_pad {3.075 3.365}   ;# gate contacts above and below
    variable ring_half_height 3.59
    variable resistor_ring 0.99       ;# rhigh guard ring, pads and poly beyond half its length
    variable resistor_pad 0.28        ;# contact head centre
    variable resistor_poly 0.43
    variable resistor_half_width 0.81

    # Bit lines in each channel, from the left
    variable slot {in 0.5 3 1.5 1 1.5 2 2.5 0 2.5}
    variable bus_order {in 3 2 1 0}
    variable group_order {3 2 0 1}    ;# X0 has one unit, so its switch sits under the middle column
}

source [file join [file dirname [file normalize [info script]]] draw.tcl]

if {![info exists ::layout_dir]} {set ::layout_dir build/layout}
puts "cap_bank: drawing into $::layout_dir"

# Place a rhigh lying along x with its guard ring's lower left corner at x y and mark its body
proc cap_bank::resistor {instance x y size} {
    variable resistor_ring
    variable resistor_poly
    variable resistor_half_width
    upvar markers markers
    lassign $size width length
    place $instance $x $y sg13g2::rhigh w $width l $length bar 0
    select cell $instance
    clockwise 90
    set cx [expr {$x + $length / 2.0 + $resistor_ring}]
    set cy [expr {$y + $resistor_half_width}]
    set dx [expr {$length / 2.0 + $resistor_poly + 0.18}]
    set dy [expr {$width / 2.0 + 0.18}]
    foreach layer {{7 0} {111 0}} {
        lappend markers [list {*}$layer {*}[snap [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx + $dx}] [expr {$cy + $dy}]]]
    }
}

# Widen a resistor contact's Metal2 and lift it to metal3
proc cap_bank::resistor_pad {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    vias [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] via2
}

# Label a port, numbered as the level above expects
proc cap_bank::port_label {name index layer x1 y1 x2 y2 x y} {
    block_label cap_bank $name $layer $x1 $y1 $x2 $y2 {*}[snap $x $y] $index
}

# Tcl looks up a plain name in the global namespace inside namespace eval, so the drawing runs in a
# procedure and cannot overwrite the top script's variables.
proc cap_bank::draw {} {
    foreach name [info vars ::cap_bank::*] {variable [namespace tail $name]}
    open_block cap_bank

    set pitch_x [expr {$plate_side + $channel}]
    set pitch_y [expr {$plate_side + $row_gap}]
    set columns [expr {[llength [lindex $active_rows 0]] + 2}]
    set rows [expr {[llength $active_rows] + 2}]

    # Stack the gate resistor rows, the switch row and the buses
    set gate_row_y(0) 0.6
    set gate_row_y(1) [expr {$gate_row_y(0) + 2 * $resistor_half_width + $ring_gap}]
    set ring_y [expr {$gate_row_y(1) + 2 * $resistor_half_width + $ring_gap}]
    set bus_y [expr {$ring_y + 2 * $ring_half_height + 1.2}]
    foreach bit $bus_order {
        set width [expr {$bit eq "in" ? $input_bus_width : $bus_width}]
        set bus_low($bit) $bus_y
        set bus_high($bit) [expr {$bus_y + $width}]
        set bus_y [expr {$bus_y + $width + $bus_gap}]
    }
    set array_x $margin
    set array_y [expr {$bus_y + 0.5}]
    set width [expr {$array_x + ($columns - 1) * $pitch_x + $plate_side + $port_margin}]
    set height [expr {$array_y + ($rows - 1) * $pitch_y + $plate_side}]
    for {set c 0} {$c < $columns} {incr c} {set plate_x($c) [expr {$array_x + $c * $pitch_x}]}
    for {set r 0} {$r < $rows} {incr r} {set plate_y($r) [expr {$array_y + $r * $pitch_y}]}

    # Place the units, dummies around the edge
    set units 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
                set role($r,$c) dummy
            } else {
                set role($r,$c) [lindex $active_rows [expr {$r - 1}] [expr {$c - 1}]]
            }
            place C${r}_$c $plate_x($c) $plate_y($r) sg13g2::cap_cmim w $unit_side l $unit_side
            incr units
        }
    }
    puts "cap_bank: $units units in $rows rows of $columns"

    # Join the dummies on Metal5 and TopMetal1 and short them to VSS
    set top_inset 0.8
    set top_side [expr {$plate_side - 2 * $top_inset}]
    set bridge_low 2.85
    set bridge_high 6.85
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x $plate_x($c)
            set y $plate_y($r)
            if {$c + 1 < $columns} {
                set right $role($r,[expr {$c + 1}])
                if {$role($r,$c) eq "dummy" && $right eq "dummy"} {
                    rect m5 [expr {$x + $plate_side - 0.1}] $y [expr {$x + $pitch_x + 0.1}] [expr {$y + $plate_side}]
                }
                if {($role($r,$c) eq "dummy") == ($right eq "dummy")} {
                    rect m6 [expr {$x + $top_inset + $top_side - 0.5}] [expr {$y + $bridge_low}] \
                        [expr {$x + $pitch_x + $top_inset + 0.5}] [expr {$y + $bridge_high}]
                }
            }
            if {$r + 1 < $rows} {
                set above $role([expr {$r + 1}],$c)
                if {$role($r,$c) eq "dummy" && $above eq "dummy"} {
                    rect m5 $x [expr {$y + $plate_side - 0.1}] [expr {$x + $plate_side}] [expr {$y + $pitch_y + 0.1}]
                }
                if {($role($r,$c) eq "dummy") == ($above eq "dummy")} {
                    rect m6 [expr {$x + $bridge_low}] [expr {$y + $top_inset + $top_side - 0.5}] \
                        [expr {$x + $bridge_high}] [expr {$y + $pitch_y + $top_inset + 0.5}]
                }
            }
        }
    }
    set short_x [expr {$plate_x(0) + $plate_side + 1.9}]
    set short_y [expr {$plate_y(0) + $plate_side / 2.0 - 0.5}]
    vias $short_x $short_y [expr {$short_x + 1.0}] [expr {$short_y + 1.0}] via5
    set vss_x1 [expr {$plate_x(0) + 0.05}]
    set vss_x2 [expr {$vss_x1 + 0.5}]
    set corner_y [expr {$plate_y(0) + 0.05}]
    vias $vss_x1 $corner_y $vss_x2 [expr {$corner_y + 0.5}] via1 via2 via3 via4
    rect m1 $vss_x1 0 $vss_x2 [expr {$corner_y + 0.5}]

    # Take G from the middle row over the dummy column on TopMetal2, since the dummies hold TopMetal1 on VSS,
    # and down to its port on TopMetal1
    # TopMetal2 stays 1 um inside the right edge, 2 um from the core's VSS trunk beside the bank.
    set last [expr {$columns - 1}]
    set middle [expr {$rows / 2}]
    set channel_x [expr {$plate_x($last) - $channel}]
    set g_y [expr {$plate_y($middle) + $plate_side / 2.0}]
    set g_low [expr {$g_y - $exit_half}]
    set g_high [expr {$g_y + $exit_half}]
    set plate_edge [expr {$channel_x - $top_inset}]
    set port_x [expr {$plate_x($last) + $plate_side - $top_inset + 1.64}]
    rect m6 [expr {$plate_edge - 1.0}] [expr {$g_y - 3.0}] $plate_edge [expr {$g_y + 3.0}]
    vias $plate_edge $g_low [expr {$channel_x + 3.1}] $g_high via6
    rect m7 $plate_edge $g_low [expr {$width - 1.0}] $g_high
    rect m6 $port_x $g_low $width $g_high
    vias $port_x $g_low [expr {$width - 1.0}] $g_high via6

    # Drop each unit's plate through a via stack and a stub across its channel
    for {set r 1} {$r < $rows - 1} {incr r} {
        for {set c 1} {$c < $columns - 1} {incr c} {
            set bit $role($r,$c)
            set x [expr {$plate_x($c) - $channel}]
            set y $plate_y($r)
            rect m5 [expr {$x + 3.5}] [expr {$y + 0.5}] [expr {$plate_x($c) + 0.2}] [expr {$y + 1.5}]
            foreach layer {m2 m3 m4} {
                rect $layer [expr {$x + 3.5}] [expr {$y + 0.5}] [expr {$x + 4.2}] [expr {$y + 1.5}]
            }
            rect m2 [expr {$x + 0.5}] [expr {$y + 0.6}] [expr {$x + 4.2}] [expr {$y + 1.4}]
            vias [expr {$x + 3.6}] [expr {$y + 0.65}] [expr {$x + 4.1}] [expr {$y + 1.35}] via2 via3 via4
            set line_x [expr {$x + [dict get $slot $bit]}]
            vias $line_x [expr {$y + 0.7}] [expr {$line_x + 0.5}] [expr {$y + 1.3}] via2
            set key $c,$bit
            if {![info exists line_top($key)] || $line_top($key) < $y + 1.4} {
                set line_top($key) [expr {$y + 1.4}]
            }
            lappend bus_x($bit) $line_x [expr {$line_x + 0.5}]
        }
    }

    # Run each bit line down to its bus
    foreach key [lsort [array names line_top]] {
        lassign [split $key ,] c bit
        set line_x [expr {$plate_x($c) - $channel + [dict get $slot $bit]}]
        rect m3 $line_x $bus_low($bit) [expr {$line_x + 0.5}] $line_top($key)
        vias $line_x [expr {$bus_low($bit) + 0.05}] [expr {$line_x + 0.5}] [expr {$bus_high($bit) - 0.05}] via2
    }
    puts "cap_bank: [array size line_top] bit lines"

    # Place each bit's DC return and switch, the return's upper end under a plate
    set group_x 3.0
    set switch_cy [expr {$ring_y + $ring_half_height}]
    set resistor_cy [expr {$ring_y + $resistor_half_width}]
    set markers {}
    set group 0
    foreach bit $group_order {
        set fingers [dict get $switch_fingers $bit]
        set length [lindex $return_resistor 1]
        set ring [expr {$length / 2.0 + $resistor_ring}]
        set pad [expr {$length / 2.0 + $resistor_pad}]
        while 1 {
            set upper_x [expr {$group_x + $ring + $pad}]
            set column [expr {int(floor(($upper_x - $array_x) / $pitch_x))}]
            set offset [expr {$upper_x - $plate_x($column)}]
            if {$offset > 0.6 && $offset < $plate_side - 0.6} break
            set group_x [expr {$group_x + 0.5}]
        }
        set lower_x [expr {$group_x + $ring - $pad}]
        resistor RR$bit $group_x $ring_y $return_resistor

        set gate_x [expr {$group_x + 2 * $ring + 1.1}]
        set switch_x [expr {$group_x + 2 * $ring + 2.2}]
        set half [expr {$fingers * $finger_pitch / 2.0 + $finger_pitch}]
        place SW$bit $switch_x $ring_y sg13g2::sg13_lv_nmos \
            w $switch_finger l $switch_length nf $fingers guard 1 conn_gates 1
        set switch_cx [expr {$switch_x + $half}]
        set source_x [expr {$switch_x + 2 * $half + 1.0}]
        puts "cap_bank: bit $bit return at [snap $group_x], switch at [snap $switch_x], $fingers fingers"

        # Join the drains on metal3 to the upper return end and raise X to its bus
        set upper1 [expr {$switch_cy + 0.4}]
        set upper2 [expr {$switch_cy + $strip_half - 0.15}]
        set last_drain [expr {$switch_cx + $fingers * $finger_pitch / 2.0}]
        if {$fingers % 2} {set last_drain [expr {$last_drain - $finger_pitch}]}
        rect m3 [expr {$upper_x - 0.25}] $upper1 [expr {$last_drain + 0.1}] $upper2
        for {set k 0} {$k <= $fingers} {incr k 2} {
            set x [expr {$switch_cx + ($k - $fingers / 2.0) * $finger_pitch}]
            vias [expr {$x - 0.1}] [expr {$upper1 + 0.1}] [expr {$x + 0.1}] [expr {$upper2 - 0.1}] via2
        }
        foreach end [list $upper_x $lower_x] bus [list $bit in] {
            resistor_pad $end $resistor_cy
            rect m3 [expr {$end - 0.25}] [expr {$resistor_cy - 0.3}] [expr {$end + 0.25}] $bus_high($bus)
            vias [expr {$end - 0.2}] [expr {$bus_low($bus) + 0.05}] [expr {$end + 0.2}] [expr {$bus_high($bus) - 0.05}] via2
            lappend bus_x($bus) [expr {$end - 0.25}] [expr {$end + 0.25}]
        }

        # Join the sources on metal3 and raise them to LNA_IN
        set lower1 [expr {$switch_cy - $strip_half + 0.15}]
        set lower2 [expr {$switch_cy - 0.4}]
        set first_source [expr {$switch_cx - ($fingers / 2.0 - 1) * $finger_pitch}]
        rect m3 [expr {$first_source - 0.1}] $lower1 [expr {$source_x + 0.25}] $lower2
        for {set k 1} {$k <= $fingers} {incr k 2} {
            set x [expr {$switch_cx + ($k - $fingers / 2.0) * $finger_pitch}]
            vias [expr {$x - 0.1}] [expr {$lower1 + 0.1}] [expr {$x + 0.1}] [expr {$lower2 - 0.1}] via2
        }
        rect m3 [expr {$source_x - 0.25}] $lower1 [expr {$source_x + 0.25}] $bus_high(in)
        vias [expr {$source_x - 0.2}] [expr {$bus_low(in) + 0.05}] [expr {$source_x + 0.2}] [expr {$bus_high(in) - 0.05}] via2
        lappend bus_x(in) [expr {$source_x + 0.25}]

        # Join the gate contacts on metal2, the lower row out to the gate line
        lassign $gate_pad gate_low gate_high
        set first_gate [expr {$switch_cx - ($fingers - 1) / 2.0 * $finger_pitch}]
        set last_gate [expr {$switch_cx + ($fingers - 1) / 2.0 * $finger_pitch}]
        rect m2 [expr {$first_gate - 0.3}] [expr {$switch_cy + $gate_low}] [expr {$last_gate + 0.3}] [expr {$switch_cy + $gate_high}]
        rect m2 [expr {$gate_x - 0.3}] [expr {$switch_cy - $gate_high}] [expr {$last_gate + 0.3}] [expr {$switch_cy - $gate_low}]
        set gate_y1 [expr {$switch_cy - $gate_high - 0.1}]
        set gate_y2 [expr {$switch_cy - $gate_low + 0.1}]
        rect m2 [expr {$gate_x - 0.3}] $gate_y1 [expr {$gate_x + 0.3}] $gate_y2
        vias [expr {$gate_x - 0.2}] [expr {$gate_y1 + 0.05}] [expr {$gate_x + 0.2}] [expr {$gate_y2 - 0.05}] via2

        # Feed the gate through its resistor from the CTRIM pin below
        set row [expr {$group % 2}]
        set length [lindex $gate_resistor 1]
        set ring [expr {$length / 2.0 + $resistor_ring}]
        set pad [expr {$length / 2.0 + $resistor_pad}]
        set feed_x [expr {$gate_x - $ring + $pad}]
        if {[info exists row_end($row)] && $feed_x < $row_end($row) + $ring_gap} {
            error "cap_bank: gate resistor RG$bit overlaps its neighbour"
        }
        resistor RG$bit $feed_x $gate_row_y($row) $gate_resistor
        set row_end($row) [expr {$feed_x + 2 * $ring}]
        set feed_cy [expr {$gate_row_y($row) + $resistor_half_width}]
        set pin_x [expr {$feed_x + $ring + $pad}]
        resistor_pad $gate_x $feed_cy
        rect m3 [expr {$gate_x - 0.25}] [expr {$feed_cy - 0.3}] [expr {$gate_x + 0.25}] $gate_y2
        resistor_pad $pin_x $feed_cy
        rect m3 [expr {$pin_x - 0.25}] 0 [expr {$pin_x + 0.25}] [expr {$feed_cy + 0.3}]
        set gate_pin($bit) $pin_x

        set row_right(device) [expr {$source_x + 0.25}]
        set row_right($row) $row_end($row)
        set group_x [expr {$source_x + 1.5}]
        incr group
    }
    foreach name [array names row_right] {
        if {$row_right($name) > $width - $margin} {error "cap_bank: devices wider than the array"}
    }

    # Draw the buses, LNA_IN to the left edge
    foreach bit $bus_order {
        set xs [lsort -real $bus_x($bit)]
        set x1 [expr {$bit eq "in" ? 0 : [lindex $xs 0]}]
        rect m2 $x1 $bus_low($bit) [lindex $xs end] $bus_high($bit)
    }

    # Raise LNA_IN at the left edge to its port on TopMetal2, through arrays beside the first return resistor
    set input_low [expr {$bus_low(in) - 6.0}]
    set input_high [expr {$bus_high(in) + 3.5}]
    vias 0 $input_low 2.9 $input_high via2 via3 via4
    stack 0.42 [expr {$input_low + 0.42}] 2.48 [expr {$input_high - 0.42}] via5
    vias 0 $input_low 2.9 $input_high via6

    # Tie the guard rings to the dummies' VSS line
    # The switch ring's Metal1 runs 0.19 um from the gate contacts, so its line stays 0.16 um wide.
    foreach name {0 1 device} y [list $gate_row_y(0) $gate_row_y(1) $ring_y] half {0.15 0.15 0.08} {
        rect m1 $vss_x1 [expr {$y - $half}] $row_right($name) [expr {$y + $half}]
    }
    vias $vss_x1 0 $vss_x2 0.5 via1 via2

    # Label the ports at the edges
    set input_y [expr {($input_low + $input_high) / 2.0}]
    port_label LNA_IN 1 metal7 0 [expr {$input_y - 1.5}] 1.0 [expr {$input_y + 1.5}] 0 $input_y
    port_label G 2 metal6 [expr {$width - 1.0}] [expr {$g_y - 1.5}] $width [expr {$g_y + 1.5}] $width $g_y
    set index 3
    foreach bit {3 2 1 0} {
        set x $gate_pin($bit)
        port_label CTRIM$bit $index metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5 $x 0
        incr index
    }
    port_label VSS 7 metal3 $vss_x1 0 $vss_x2 0.5 [expr {($vss_x1 + $vss_x2) / 2.0}] 0

    # Add the rhigh implant and block layers that Magic does not write
    add_markers cap_bank $markers

    # Save the cell and the kit cells it uses
    save_block cap_bank {*}[snap $width $height]
}

cap_bank::draw
