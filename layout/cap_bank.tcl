# Capacitor bank layout

namespace eval cap_bank {
    # Device sizes
    variable unit_side 8.5            ;# 110 fF cap_cmim unit of the schematic
    variable plate_side 9.7           ;# the unit's Metal5 plate, 0.6 um around the MIM
    variable switch_width 4.0         ;# one 4 um finger a cell, under its plate
    variable switch_length 0.13       ;# shortest gate for the least on resistance
    variable return_resistor {0.5 6.5} ;# RR rhigh w l, 18 kohm DC return beside the switch
    variable gate_resistor {0.5 72}   ;# RG rhigh w l, 200 kohm gate feed in the band below

    # Array plan, bottom active row first
    # A digit is the bit that a cell belongs to, and in marks a C0 unit. Each cell faces one of its own bit
    # through the centre, and the single LSB cell sits in the centre.
    variable active_rows {
        {in 3 in 2 3 1 in 3 in}
        {3 in 2 in 0 in 2 in 3}
        {in 3 in 1 3 2 in 3 in}
    }

    # Wiring sizes
    variable channel 5.5              ;# gate lines and an LNA_IN landing left of each column
    variable row_gap 1.3
    variable margin 1.0
    variable bridge {5.8 8.8}         ;# G bridges on TopMetal1, 1.68 um above the LNA_IN landings (TM1.b)
    variable landing {1.3 1.7 2.0}    ;# LNA_IN landing in the channel: x and y offsets, side (TM2.a)
    variable track_pitch 1.0          ;# Metal2 tracks from the gate lines to the gate feeds
    variable bus_pitch 1.0            ;# CTRIM buses under the gate feeds
    variable feed_pitch 3.04          ;# gate feeds side by side in the band

    # Generator offsets from a device's placement corner
    variable ring_margin 0.46         ;# guard ring beyond the placement corner
    variable ring_width 2.54
    variable ring_extra 2.9           ;# rhigh ring beyond its length
    variable resistor_center {0.81 0.99}
    variable resistor_pad 0.28        ;# contact head centre beyond half the length
    variable resistor_poly 0.43
    variable switch_center {0.765 2.59}
    variable stripe 0.255             ;# drain and source stripes of one finger
    variable strip_half 1.865         ;# their Metal2
    variable gate_row 2.22            ;# gate contact rows above and below the centre
}

source [file join [file dirname [file normalize [info script]]] draw.tcl]

if {![info exists ::layout_dir]} {set ::layout_dir build/layout}
puts "cap_bank: drawing into $::layout_dir"

# Place an upright rhigh and mark its body, returning its centre and two contact heads
proc cap_bank::resistor {instance x y size} {
    variable resistor_center
    variable resistor_pad
    variable resistor_poly
    upvar markers markers
    lassign $size width length
    lassign $resistor_center offset_x offset_y
    place $instance $x $y sg13g2::rhigh w $width l $length bar 0
    set cx [expr {$x + $offset_x}]
    set cy [expr {$y + $length / 2.0 + $offset_y}]
    set dx [expr {$width / 2.0 + 0.18}]
    set dy [expr {$length / 2.0 + $resistor_poly + 0.18}]
    foreach layer {{7 0} {111 0}} {
        lappend markers [list {*}$layer {*}[snap [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx + $dx}] [expr {$cy + $dy}]]]
    }
    set pad [expr {$length / 2.0 + $resistor_pad}]
    foreach end [list [expr {$cy - $pad}] [expr {$cy + $pad}]] {resistor_pad $cx $end}
    return [list $cx [expr {$cy - $pad}] [expr {$cy + $pad}]]
}

# Widen a resistor contact's Metal2 and lift it to metal3
proc cap_bank::resistor_pad {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    vias [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] via2
}

# Draw one cell under its plate: the switch, its DC return, the bit node up to the plate and the source out to
# the channel's landing on metal4, and return the gate row's height
proc cap_bank::cell {name px py landing_x} {
    foreach variable {switch_width switch_length return_resistor switch_center stripe strip_half gate_row
        ring_margin landing} {variable $variable}
    upvar markers markers
    lassign $landing offset_x offset_y side

    # Place the switch at the plate's left edge and the return beside it
    lassign $switch_center center_x center_y
    set switch_x [expr {$px + 0.3 + $ring_margin}]
    set switch_y [expr {$py + 0.3 + $ring_margin}]
    place SW$name $switch_x $switch_y sg13g2::sg13_lv_nmos \
        w $switch_width l $switch_length nf 1 guard 1 conn_gates 1
    set cx [expr {$switch_x + $center_x}]
    set cy [expr {$switch_y + $center_y}]
    lassign [resistor RR$name [expr {$px + 3.25 + $ring_margin}] [expr {$py + 0.15 + $ring_margin}] \
        $return_resistor] return_cx return_low return_high

    # Widen both gate rows' Metal2, which the generator leaves under the least area for one finger (M2.d)
    foreach side_sign {-1 1} {
        set row_y [expr {$cy + $side_sign * $gate_row}]
        rect m2 [expr {$cx - 0.45}] [expr {$row_y - 0.145}] [expr {$cx + 0.45}] [expr {$row_y + 0.145}]
    }

    # Join the drain to the return's upper head on metal3 and raise the bit node to the plate
    set drain_x [expr {$cx - $stripe}]
    set upper1 [expr {$cy + 0.4}]
    set upper2 [expr {$cy + $strip_half - 0.15}]
    vias [expr {$drain_x - 0.1}] [expr {$upper1 + 0.1}] [expr {$drain_x + 0.1}] [expr {$upper2 - 0.1}] via2
    rect m3 [expr {$drain_x - 0.1}] $upper1 [expr {$px + 7.6}] $upper2
    rect m3 [expr {$return_cx - 0.3}] [expr {$upper2 - 0.1}] [expr {$return_cx + 0.3}] [expr {$return_high + 0.3}]
    rect m3 [expr {$px + 6.1}] $upper1 [expr {$px + 7.6}] [expr {$py + 8.0}]
    vias [expr {$px + 6.2}] [expr {$py + 5.3}] [expr {$px + 7.5}] [expr {$py + 7.9}] via3 via4

    # Join the source to the return's lower head on metal3 and take it to the landing on metal4
    set source_x [expr {$cx + $stripe}]
    set lower1 [expr {$cy - $strip_half + 0.15}]
    set lower2 [expr {$cy - 0.4}]
    vias [expr {$source_x - 0.1}] [expr {$lower1 + 0.1}] [expr {$source_x + 0.1}] [expr {$lower2 - 0.1}] via2
    rect m3 [expr {$source_x - 0.1}] $lower1 [expr {$return_cx + 0.3}] $lower2
    rect m3 [expr {$return_cx - 0.3}] [expr {$return_low - 0.3}] [expr {$return_cx + 0.3}] [expr {$lower1 + 0.1}]
    set landing_y [expr {$py + $offset_y}]
    vias [expr {$source_x + 0.2}] [expr {$lower1 + 0.1}] [expr {$return_cx + 0.2}] [expr {$lower2 - 0.1}] via3
    rect m4 $landing_x $landing_y [expr {$return_cx + 0.3}] [expr {$landing_y + $side}]
    return [expr {$cy - $gate_row}]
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
    set markers {}

    set pitch_x [expr {$plate_side + $channel}]
    set pitch_y [expr {$plate_side + $row_gap}]
    set columns [expr {[llength [lindex $active_rows 0]] + 2}]
    set rows [expr {[llength $active_rows] + 2}]
    lassign $gate_resistor gate_w gate_l
    lassign $landing landing_dx landing_dy landing_side
    for {set c 0} {$c < $columns} {incr c} {set plate_x($c) [expr {$margin + $c * $pitch_x}]}

    # List the cells, column by column, with their gate lines
    set cells {}
    for {set r 1} {$r < $rows - 1} {incr r} {
        for {set c 1} {$c < $columns - 1} {incr c} {
            set bit [lindex $active_rows [expr {$r - 1}] [expr {$c - 1}]]
            if {$bit ne "in"} {
                lappend cells [list $c $r $bit [expr {$plate_x($c) - $channel + 0.5 + ($r - 1) * 1.0}]]
            }
        }
    }
    set cells [lsort -real -index 3 $cells]
    puts "cap_bank: [llength $cells] cells"

    # Stack the CTRIM buses and the gate feeds' band under them
    set bus_order {0 1 2 3}
    foreach bit $bus_order {set bus_y($bit) [expr {$bus_pitch * (1 + [lsearch $bus_order $bit])}]}
    set band_y [expr {$bus_y(3) + $bus_pitch}]
    set band_top [expr {$band_y + $gate_l + $ring_extra}]
    set band_width [expr {[llength $cells] * $feed_pitch}]
    set array_width [expr {($columns - 1) * $pitch_x + $plate_side}]

    # Place the gate feeds under the middle of the array, each riser clear of the gate lines, since its joint
    # carries metal3
    set slots [lmap cell $cells {lindex $cell 3}]
    set x [expr {$margin + ($array_width - $band_width) / 2.0}]
    set slice 0
    foreach cell $cells {
        lassign $cell c r bit slot
        set name ${bit}_${c}_$r
        while 1 {
            set riser_x [expr {$x + 0.81 + $ring_margin - 0.25}]
            set clear 1
            foreach other $slots {if {abs($other - $riser_x) < 0.8} {set clear 0}}
            if {$clear} break
            set x [expr {$x + 0.25}]
        }
        lassign [resistor RG$name [expr {$x + $ring_margin}] [expr {$band_y + $ring_margin}] $gate_resistor] \
            gate_cx gate_low gate_high
        set riser($name) [list $riser_x $gate_high]
        vias $riser_x [expr {$gate_high - 0.2}] [expr {$riser_x + 0.5}] [expr {$gate_high + 0.2}] via3

        # Drop the gate feed to its CTRIM bus
        rect m3 [expr {$gate_cx - 0.25}] $bus_y($bit) [expr {$gate_cx + 0.25}] $gate_low
        vias [expr {$gate_cx - 0.2}] [expr {$bus_y($bit) + 0.05}] [expr {$gate_cx + 0.2}] [expr {$bus_y($bit) + 0.45}] via2
        lappend bus_x($bit) [expr {$gate_cx + 0.25}]
        set x [expr {$x + $feed_pitch}]
        incr slice
    }
    set band_right $x

    # Plan the tracks from the gate lines to the risers, one track per line where their spans overlap
    set routes {}
    set tracks {}
    set spans {}
    foreach cell $cells {
        lassign $cell c r bit slot
        lassign $riser(${bit}_${c}_$r) riser_x
        lappend spans [list [expr {min($slot, $riser_x)}] [expr {max($slot, $riser_x) + 0.5}] $cell]
    }
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2
        set track 0
        while {$track < [llength $tracks] && [lindex $tracks $track] > $x1 - 0.5} {incr track}
        if {$track == [llength $tracks]} {lappend tracks $x2} else {lset tracks $track $x2}
        lappend routes [list {*}$span $track]
    }
    puts "cap_bank: [llength $tracks] tracks"
    set track_y0 [expr {$band_top + 0.8}]
    set array_y [expr {$track_y0 + [llength $tracks] * $track_pitch + 0.7}]
    for {set r 0} {$r < $rows} {incr r} {set plate_y($r) [expr {$array_y + $r * $pitch_y}]}

    # Check that no riser joint sits on a gate line that passes it
    foreach route $routes {
        lassign $route x1 x2 cell track
        lassign $cell c r bit
        lassign $riser(${bit}_${c}_$r) riser_x
        foreach other $routes {
            if {[lindex $other 3] < $track && abs([lindex $other 2 3] - $riser_x) < 0.8} {
                error "cap_bank: the riser of cell ${bit}_${c}_$r meets a gate line"
            }
        }
    }

    # Place the units, dummies around the edge
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
                set role($r,$c) dummy
            } else {
                set role($r,$c) [lindex $active_rows [expr {$r - 1}] [expr {$c - 1}]]
            }
            place C${r}_$c $plate_x($c) $plate_y($r) sg13g2::cap_cmim w $unit_side l $unit_side
        }
    }
    puts "cap_bank: [expr {$rows * $columns}] units in $rows rows of $columns"

    # Draw each cell under its plate, its gate line down the channel and its track to the gate feed
    foreach route $routes {
        lassign $route x1 x2 cell track
        lassign $cell c r bit slot
        set name ${bit}_${c}_$r
        set landing_x [expr {$plate_x($c) - $channel + $landing_dx}]
        set gate_y [cell $name $plate_x($c) $plate_y($r) $landing_x]
        rect m2 $slot [expr {$gate_y - 0.145}] [expr {$plate_x($c) + 2.3}] [expr {$gate_y + 0.145}]
        vias $slot [expr {$gate_y - 0.2}] [expr {$slot + 0.5}] [expr {$gate_y + 0.2}] via2

        lassign $riser($name) riser_x riser_y
        set y [expr {$track_y0 + $track * $track_pitch}]
        rect m2 $x1 $y $x2 [expr {$y + 0.5}]
        rect m4 $riser_x [expr {$riser_y - 0.2}] [expr {$riser_x + 0.5}] [expr {$y + 0.5}]
        vias $riser_x [expr {$y + 0.05}] [expr {$riser_x + 0.5}] [expr {$y + 0.45}] via2 via3
        rect m3 $slot $y [expr {$slot + 0.5}] [expr {$gate_y + 0.2}]
        vias $slot [expr {$y + 0.05}] [expr {$slot + 0.5}] [expr {$y + 0.45}] via2
    }

    # Join the dummies on Metal5 and TopMetal1, and the active top plates into G
    set top_inset 0.8
    set top_side [expr {$plate_side - 2 * $top_inset}]
    lassign $bridge bridge_low bridge_high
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
                    rect m6 [expr {$x + 2.85}] [expr {$y + $top_inset + $top_side - 0.5}] \
                        [expr {$x + 6.85}] [expr {$y + $pitch_y + $top_inset + 0.5}]
                }
            }
        }
    }
    set short_x [expr {$plate_x(0) + $plate_side + 1.9}]
    set short_y [expr {$plate_y(0) + ($bridge_low + $bridge_high) / 2.0 - 0.5}]
    vias $short_x $short_y [expr {$short_x + 1.0}] [expr {$short_y + 1.0}] via5
    set vss_x1 0.05
    set vss_x2 0.55
    rect m5 $vss_x1 [expr {$plate_y(0) + 0.05}] [expr {$plate_x(0) + 0.5}] [expr {$plate_y(0) + 0.55}]
    vias $vss_x1 [expr {$plate_y(0) + 0.05}] $vss_x2 [expr {$plate_y(0) + 0.55}] via1 via2 via3 via4
    rect m1 $vss_x1 0 $vss_x2 [expr {$plate_y(0) + 0.55}]

    # Raise every active unit's landing to the LNA_IN plane, a C0 plate on a Metal5 stub
    for {set c 1} {$c < $columns - 1} {incr c} {
        set x [expr {$plate_x($c) - $channel + $landing_dx}]
        for {set r 1} {$r < $rows - 1} {incr r} {
            set y [expr {$plate_y($r) + $landing_dy}]
            set vias {via5 via6}
            if {$role($r,$c) eq "in"} {
                rect m5 [expr {$x - 0.1}] [expr {$y + 0.2}] [expr {$plate_x($c) + 0.2}] [expr {$y + $landing_side - 0.2}]
            } else {
                set vias {via4 via5 via6}
            }
            stack $x $y [expr {$x + $landing_side}] [expr {$y + $landing_side}] {*}$vias
        }
    }

    # Cover the active units with the LNA_IN plane on TopMetal2, out to the left edge
    # The plane faces G's top plates, which only adds to the bank's fixed part, and keeps LNA_IN's wiring off
    # VSS. It stays under 30 um wide so that it needs no slits.
    set plane_x1 [expr {$plate_x(1) - $channel + $landing_dx}]
    set plane_x2 [expr {$plate_x([expr {$columns - 2}]) - 0.7}]
    set plane_y1 [expr {$plate_y(1) + $landing_dy}]
    set plane_y2 [expr {$plate_y([expr {$rows - 2}]) + $landing_dy + $landing_side}]
    rect m7 $plane_x1 $plane_y1 $plane_x2 $plane_y2
    set port_y1 $plane_y1
    set port_y2 [expr {$plane_y1 + 3.0}]
    rect m7 0 $port_y1 $plane_x1 $port_y2

    # Tie the switch and return rings of each row to VSS along their lower edges
    # The switch ring's Metal1 runs 0.19 um from the gate contacts, so its line stays 0.16 um wide.
    set last [expr {$columns - 1}]
    for {set r 1} {$r < $rows - 1} {incr r} {
        set y [expr {$plate_y($r) + 0.3 + $ring_margin}]
        rect m1 $vss_x1 [expr {$y - 0.08}] [expr {$plate_x($last) - 0.5}] [expr {$y + 0.08}]
    }

    # Take G from the middle row's last top plate across the right dummies on TopMetal2, down to TopMetal1 at the
    # edge, each change of layer an array of TopVia2 cuts over a whole plate
    set middle [expr {$rows / 2}]
    set exit_x [expr {$plate_x([expr {$last - 1}]) + 1.3}]
    set exit_y1 [expr {$plate_y($middle) + 1.3}]
    set exit_y2 [expr {$plate_y($middle) + $plate_side - 1.3}]
    set g_y [expr {($exit_y1 + $exit_y2) / 2.0}]
    vias $exit_x $exit_y1 [expr {$exit_x + $plate_side - 2.6}] $exit_y2 via6
    set pad_x [expr {$plate_x($last) + $top_inset + $top_side + 1.7}]
    set width [expr {$pad_x + 5.0}]
    rect m7 $exit_x $exit_y1 [expr {$pad_x + 4.0}] $exit_y2
    rect m6 $pad_x $exit_y1 $width $exit_y2
    vias $pad_x $exit_y1 [expr {$pad_x + 4.0}] $exit_y2 via6
    set height [expr {$plate_y([expr {$rows - 1}]) + $plate_side}]
    if {$band_right > $width} {error "cap_bank: the gate feeds are wider than the array"}

    # Draw the CTRIM buses from the pins at the left
    foreach bit $bus_order {
        set pin_x($bit) [expr {2.5 + [lsearch $bus_order $bit] * 1.0}]
        set xs [lsort -real $bus_x($bit)]
        rect m2 $pin_x($bit) $bus_y($bit) [lindex $xs end] [expr {$bus_y($bit) + 0.5}]
        rect m3 [expr {$pin_x($bit) - 0.25}] 0 [expr {$pin_x($bit) + 0.25}] [expr {$bus_y($bit) + 0.5}]
        vias [expr {$pin_x($bit) - 0.2}] [expr {$bus_y($bit) + 0.05}] [expr {$pin_x($bit) + 0.2}] [expr {$bus_y($bit) + 0.45}] via2
    }

    # Tie the gate feeds' rings to VSS along their lower edges
    set ring_y [expr {$band_y + $ring_margin}]
    rect m1 $vss_x1 [expr {$ring_y - 0.15}] $band_right [expr {$ring_y + 0.15}]
    vias $vss_x1 0 $vss_x2 0.5 via1 via2

    # Label the ports at the edges
    port_label LNA_IN 1 metal7 0 $port_y1 2.0 $port_y2 0 [expr {($port_y1 + $port_y2) / 2.0}]
    port_label G 2 metal6 [expr {$width - 1.0}] [expr {$g_y - 1.5}] $width [expr {$g_y + 1.5}] $width $g_y
    set index 3
    foreach bit {3 2 1 0} {
        set x $pin_x($bit)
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
