# Bias DAC layout

namespace eval bias_dac {
    # Device sizes, w l in um and units as in the schematic
    variable dac_unit {1 4}              ;# 2.2% sigma a unit in moderate inversion
    variable dac_units {MREF 20 MUF 12 MU3 8 MU2 4 MU1 2 MU0 1 MB2 2}   ;# 2.5 uA a unit from 50 uA
    variable switch_finger {0.5 0.13}    ;# one finger a DAC unit, so every unit sees the same drop
    variable cascode_unit {4 0.3}        ;# MCAS density at IDAC/10 in MC2
    variable cascode_units {MCAS 10 MC2 1}   ;# MCAS is 10 copies of MC2
    variable mirror_unit {8 2}           ;# low Vov keeps MP3 in saturation, L=2u for output resistance
    variable mirror_units {MPD 10 MP1 38 MP3 82 MPC 1}   ;# 5 uA a unit, so 190 uA into MR1 and 410 uA into MR3
    variable replica_unit {5 0.13}       ;# whole fingers of M1, M2 and M3 at their density
    variable replica_units {MR1 2 MR2 1 MR3 2}   ;# two fingers halve the area mismatch of one
    variable inverter_p {1 0.13}         ;# minimum inverters, they drive only gates
    variable inverter_n {0.5 0.13}       ;# minimum inverters
    variable reference_off {2 0.13}      ;# sinks the 50 uA at about 20 mV when disabled
    variable clear_off {0.5 0.13}        ;# MOFFC clears VC, MENC cuts RCB
    variable gate_off {1 0.13}           ;# MOFFP, MOFF1 and MOFF3 pull their nodes to the rails
    variable start_resistor {0.5 150}    ;# RCB rhigh, about 440k for 1 uA of start-up current
    variable start_segments 2            ;# RCB in series pieces that fit the block's width
    variable filter_resistors {RF1 {0.5 12} RF3 {0.5 16}}   ;# rppd 6.4k and 8.5k set the VB start-up
    variable filter_cap 30               ;# CF1 and CF3 cap_cmim side, 1.35 pF each

    # Array plans
    variable dac_columns 17              ;# rows of 17 units, dummies filling the last places
    variable mirror_columns 27

    # Drain, gate and source of each device
    variable nets {
        MREF {IREF IREF VSS} MUF {NUF IREF VSS} MU3 {NU3 IREF VSS} MU2 {NU2 IREF VSS}
        MU1 {NU1 IREF VSS} MU0 {NU0 IREF VSS} MB2 {YB YB VSS}
        MCAS {PG VC SUM} MC2 {VC VC YB}
        MPD {PG PG VDD} MP1 {R1 PG VDD} MP3 {R3 PG VDD} MPC {VC PG VDD}
        MR1 {R1DRAIN R1 VSS} MR2 {R1 VDD R1DRAIN} MR3 {R3 R3 VSS}
        MNE1 {ENB EN VSS} MNE2 {ENI ENB VSS} MOFFR {IREF ENB VSS}
        MSF {SUM ENI NUF} MS0 {SUM ITRIM0 NU0} MS1 {SUM ITRIM1 NU1} MS2 {SUM ITRIM2 NU2} MS3 {SUM ITRIM3 NU3}
        MOFFC {VC ENB VSS} MOFF1 {VB1 ENB VSS} MOFF3 {VB3 ENB VSS}
        MPE1 {ENB EN VDD} MPE2 {ENI ENB VDD} MENC {RT ENB VDD} MOFFP {PG ENI VDD}
    }

    # Wiring sizes
    variable track_pitch 0.6             ;# 0.3 um Metal2 tracks and Metal3 stubs
    variable pin_pitch 1.5
    variable tap_height 1.0              ;# an ntap must be 1 um wide
    variable device_gap 0.3
    variable resistor_gap 1.2

    # Spines on the left, the filter outputs first so the caps reach them
    variable spine_order {VB1 VB3 IREF EN ITRIM3 VSS ITRIM2 ITRIM1 ITRIM0 VDD ENB ENI
        NUF NU3 NU2 NU1 NU0 SUM YB VC PG RT R1 R1DRAIN R3 R1K R3K}
    # R1K and R3K are second spines of R1 and R3 that carry no current. They take the filter resistors to the
    # replicas' own row, so VB1 and VB3 see the replicas' gates and not the drop of the mirror's current along R1
    # and R3, which set M1 and M3 about 10 and 20 mV high.
    variable kelvin_nets {R1 R3}
    variable bottom_pins {IREF EN ITRIM3 ITRIM2 ITRIM1 ITRIM0 VSS}
    variable top_pins {VB1 VB3 VDD}
    variable ports {IREF EN ITRIM3 ITRIM2 ITRIM1 ITRIM0 VB1 VB3 VDD VSS}

    # Drawing state
    variable cursor 0
    variable row_x 0
    variable row_right 0
    variable rows_drawn 0
    variable markers {}
    variable tracks
    array set tracks {}
}

source [file join [file dirname [file normalize [info script]]] draw.tcl]

if {![info exists ::layout_dir]} {set ::layout_dir build/layout}
puts "bias_dac: drawing into $::layout_dir"

# Lay out unit counts on an odd grid, each unit opposite its twin through the centre
proc bias_dac::arrange {counts columns} {
    set total 0
    foreach {type count} $counts {incr total $count}
    set rows [expr {int(ceil(double($total) / $columns))}]
    if {$rows % 2 == 0} {incr rows}
    set cells [expr {$rows * $columns}]
    set pairs [expr {$cells / 2}]

    # Give the centre to the smallest odd count and pair every other odd unit with a dummy
    set centre dummy
    set odd {}
    foreach {type count} $counts {if {$count % 2} {lappend odd [list $type $count]}}
    set odd [lsort -integer -index 1 $odd]
    if {[llength $odd] && $cells % 2} {
        set centre [lindex $odd 0 0]
        set odd [lrange $odd 1 end]
    }
    set want {}
    foreach {type count} $counts {
        set half [expr {$count / 2}]
        if {$half} {lappend want [list $type $type] $half}
    }
    foreach item $odd {lappend want [list [lindex $item 0] dummy] 1}
    set used 0
    foreach {pair count} $want {incr used $count}
    if {$used > $pairs} {error "bias_dac: $total units do not fit $rows x $columns"}
    if {$used < $pairs} {lappend want {dummy dummy} [expr {$pairs - $used}]}

    # Deal the pairs out in proportion, so each kind spreads over the grid
    set placed {}
    foreach {pair count} $want {dict set placed $pair 0}
    set slots [lrepeat $cells dummy]
    for {set slot 0} {$slot < $pairs} {incr slot} {
        set best ""
        set lag -1e9
        foreach {pair count} $want {
            set behind [expr {double($slot + 1) * $count / $pairs - [dict get $placed $pair]}]
            if {$behind > $lag} {set lag $behind; set best $pair}
        }
        dict incr placed $best
        lset slots $slot [lindex $best 0]
        lset slots [expr {$cells - 1 - $slot}] [lindex $best 1]
    }
    if {$cells % 2} {lset slots $pairs $centre}
    set plan {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend plan [lrange $slots [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $plan
}

# Place one transistor with its diffusion's lower left corner at x y_a and wire its terminals.
# Its drains join on a metal3 bar below it, its sources on a metal2 bar further down, and its gate
# comes up to a pad on top. Returns its width, top, well top and the stubs for the row's tracks.
proc bias_dac::transistor {instance kind w l nf x y_a dnet gnet snet tie} {
    set pitch [expr {$l + 0.38}]
    set bar [expr {$nf * $pitch / 2.0}]
    set cx [expr {$x + $bar + 0.15}]
    set cy [expr {$y_a + $w / 2.0 + 0.095}]
    set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set well [expr {$kind eq "n" ? 0 : 0.31}]
    set below [expr {$kind eq "n" ? 0.275 : 0.405}]
    place $instance [expr {$cx - $bar - 0.15 - $well}] [expr {$cy - $w / 2.0 - $below}] \
        sg13g2::$generator w $w l $l nf $nf guard 0 conn_gates 1 topc 1 botc 0 viagate 0
    set top [expr {$cy + $w / 2.0}]

    # Drains on metal3, sources on metal2
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            rect m2 [expr {$xk - 0.1}] [expr {$y_a - 0.85}] [expr {$xk + 0.1}] $cy
            vias [expr {$xk - 0.1}] [expr {$y_a - 0.8}] [expr {$xk + 0.1}] [expr {$y_a - 0.45}] via2
            lappend drains $xk
        } else {
            rect m2 [expr {$xk - 0.1}] [expr {$y_a - 1.65}] [expr {$xk + 0.1}] $cy
            lappend sources $xk
        }
    }
    rect m3 [expr {[lindex $drains 0] - 0.15}] [expr {$y_a - 0.85}] [expr {[lindex $drains end] + 0.15}] [expr {$y_a - 0.4}]
    rect m2 [expr {[lindex $sources 0] - 0.1}] [expr {$y_a - 1.65}] [expr {[lindex $sources end] + 0.1}] [expr {$y_a - 1.35}]
    set source_x [lindex $sources 0]
    vias [expr {$source_x - 0.1}] [expr {$y_a - 1.65}] [expr {$source_x + 0.1}] [expr {$y_a - 1.35}] via2

    # A single finger on the tie takes its source down through a column of via2 cuts, since one cut of about
    # 20 ohm lifts a replica's source by some millivolts against the stage that it sets
    if {$nf == 1 && $snet eq $tie} {
        rect m3 [expr {$source_x - 0.15}] [expr {$y_a - 1.65}] [expr {$source_x + 0.15}] [expr {$y_a - 0.1}]
        vias [expr {$source_x - 0.1}] [expr {$y_a - 1.65}] [expr {$source_x + 0.1}] [expr {$y_a - 0.1}] via2
    }

    # A long gate takes its via over the channel, a short one beside the last stripe
    if {$l >= 0.66} {
        set gate_x $cx
        set right [expr {$cx + $bar + 0.15}]
        rect m1 [expr {$cx - 0.3}] [expr {$top + 0.045}] [expr {$cx + 0.3}] [expr {$top + 0.27}]
        vias [expr {$cx - 0.1}] [expr {$top + 0.06}] [expr {$cx + 0.1}] [expr {$top + 0.26}] via1
        rect m2 [expr {$cx - 0.25}] [expr {$top + 0.01}] [expr {$cx + 0.25}] [expr {$top + 0.6}]
    } else {
        set gate_x [expr {$cx + $bar + 0.55}]
        set right [expr {$cx + $bar + 0.75}]
        rect m1 [expr {$cx + $bar - 0.1}] [expr {$top + 0.02}] [expr {$cx + $bar + 0.75}] [expr {$top + 0.25}]
        vias [expr {$gate_x - 0.1}] [expr {$top + 0.035}] [expr {$gate_x + 0.1}] [expr {$top + 0.235}] via1
        rect m2 [expr {$gate_x - 0.15}] [expr {$top - 0.015}] [expr {$gate_x + 0.15}] [expr {$top + 0.6}]
    }
    vias [expr {$gate_x - 0.1}] [expr {$top + 0.33}] [expr {$gate_x + 0.1}] [expr {$top + 0.53}] via2

    # A dummy takes all three terminals down to the tie
    set dummy [expr {$dnet eq $tie && $gnet eq $tie && $snet eq $tie}]
    set up [expr {$dummy ? "down" : "up"}]
    set stubs [list [list [lindex $drains 0] [expr {$y_a - 0.6}] $up $dnet] \
        [list $gate_x [expr {$top + 0.43}] $up $gnet] \
        [list $source_x [expr {$y_a - 1.5}] down $snet]]
    return [list [expr {$right - $x}] [expr {$top + 0.6}] [expr {$cy + $w / 2.0 + 0.215}] $stubs]
}

# Draw a row of transistors over its tie strip, one metal2 track for each net above and below
proc bias_dac::row {kind items} {
    variable cursor
    variable row_x
    variable track_pitch
    variable tap_height
    variable device_gap
    variable tracks
    variable row_right
    variable rows_drawn
    set tie [expr {$kind eq "n" ? "VSS" : "VDD"}]

    # Collect the nets above and below the devices
    set up {}
    set down {}
    foreach item $items {
        lassign $item instance w l nf dnet gnet snet
        set dummy [expr {$dnet eq $tie && $gnet eq $tie && $snet eq $tie}]
        if {!$dummy} {
            foreach net [list $dnet $gnet] {
                if {[lsearch -exact $up $net] < 0} {lappend up $net}
            }
        }
        if {$snet ne $tie && [lsearch -exact $down $snet] < 0} {lappend down $snet}
    }
    set y_r $cursor
    set y_a [expr {$y_r + 3.5 + $track_pitch * [llength $down]}]

    # Place the devices left to right
    set x $row_x
    set stubs {}
    set top $y_a
    set well_top $y_a
    foreach item $items {
        lassign $item instance w l nf dnet gnet snet
        lassign [transistor $instance $kind $w $l $nf $x $y_a $dnet $gnet $snet $tie] width device_top device_well device_stubs
        set x [expr {$x + $width + $device_gap}]
        set top [expr {max($top, $device_top)}]
        set well_top [expr {max($well_top, $device_well)}]
        lappend stubs {*}$device_stubs
    }
    set right [expr {$x - $device_gap}]
    set row_right [expr {max($row_right, $right)}]

    # Place the tracks
    set index 0
    foreach net $down {
        set y [expr {$y_r + 1.5 + $track_pitch * $index}]
        set track(down,$net) [list $y [expr {$y + 0.3}]]
        incr index
    }
    set index 0
    foreach net $up {
        set y [expr {$top + 0.45 + $track_pitch * $index}]
        set track(up,$net) [list $y [expr {$y + 0.3}]]
        incr index
    }
    set track(down,$tie) [list [expr {$y_r + 0.07}] [expr {$y_r + $tap_height - 0.07}]]

    # Run each stub to its track
    foreach stub $stubs {
        lassign $stub x y direction net
        set key $direction,$net
        lassign $track($key) t1 t2
        if {$direction eq "up"} {
            rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] $t2
        } else {
            rect m3 [expr {$x - 0.15}] $t1 [expr {$x + 0.15}] [expr {$y + 0.1}]
        }
        if {$key eq "down,$tie"} {
            vias [expr {$x - 0.15}] $t1 [expr {$x + 0.15}] $t2 via2
        } else {
            vias [expr {$x - 0.15}] [expr {max($t1, ($t1 + $t2) / 2.0 - 0.15)}] [expr {$x + 0.15}] [expr {min($t2, ($t1 + $t2) / 2.0 + 0.15)}] via2
        }
        lappend reach($key) $x
    }
    foreach key [array names reach] {
        if {$key eq "down,$tie"} continue
        set xs [lsort -real $reach($key)]
        lassign $track($key) t1 t2
        set x1 [expr {[lindex $xs 0] - 0.15}]
        rect m2 $x1 $t1 [expr {[lindex $xs end] + 0.15}] $t2
        lappend tracks([lindex [split $key ,] 1]) [list $x1 $t1 $t2]
    }

    # Tie the row to its supply through a tap strip under the tie track
    set x1 [expr {$row_x - 0.3}]
    set x2 [expr {$right + 0.3}]
    if {$kind eq "n"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.6}] [expr {$y_r - 0.6}] [expr {$x2 + 0.6}] $well_top
    }
    rect $diffusion $x1 $y_r $x2 [expr {$y_r + $tap_height}]
    vias [expr {$x1 + 0.07}] [expr {$y_r + 0.07}] [expr {$x2 - 0.07}] [expr {$y_r + $tap_height - 0.07}] $contact
    rect m1 [expr {$x1 + 0.02}] [expr {$y_r + 0.07}] [expr {$x2 - 0.02}] [expr {$y_r + $tap_height - 0.07}]
    vias [expr {$x1 + 0.1}] [expr {$y_r + 0.2}] [expr {$x2 - 0.1}] [expr {$y_r + $tap_height - 0.2}] via1
    lassign $track(down,$tie) t1 t2
    rect m2 $x1 $t1 $x2 $t2
    lappend tracks($tie) [list $x1 $t1 $t2]

    set cursor [expr {$top + 0.45 + $track_pitch * [llength $up] + 0.5}]
    incr rows_drawn
    puts "bias_dac: row $rows_drawn ($kind) of [llength $items] devices, [snap $y_r] to [snap $cursor] um"
}

# Draw a row of resistors lying along x, each end taken up to a track
proc bias_dac::resistor_row {items} {
    variable cursor
    variable row_x
    variable track_pitch
    variable tap_height
    variable resistor_gap
    variable tracks
    variable row_right
    variable markers
    variable rows_drawn
    set y_r $cursor
    set ring_y [expr {$y_r + $tap_height + 0.6}]
    set cy [expr {$ring_y + 0.81}]
    set top [expr {$ring_y + 1.62 + 0.2}]
    set up {}
    foreach item $items {
        foreach net [lrange $item 4 5] {if {[lsearch -exact $up $net] < 0} {lappend up $net}}
    }
    set index 0
    foreach net $up {
        set y [expr {$top + 0.45 + $track_pitch * $index}]
        set track($net) [list $y [expr {$y + 0.3}]]
        incr index
    }

    set x $row_x
    foreach item $items {
        lassign $item instance generator w l left_net right_net
        set half [expr {$l / 2.0 + 0.99}]
        place $instance $x $ring_y sg13g2::$generator w $w l $l bar 0
        select cell $instance
        clockwise 90
        set cx [expr {$x + $half}]
        set dx [expr {$l / 2.0 + 0.43 + 0.18}]
        set layers [expr {$generator eq "rhigh" ? {{7 0} {111 0}} : {{111 0}}}]
        foreach layer $layers {
            lappend markers [list {*}$layer {*}[snap [expr {$cx - $dx}] [expr {$cy - $w / 2.0 - 0.18}] \
                [expr {$cx + $dx}] [expr {$cy + $w / 2.0 + 0.18}]]]
        }
        rect m1 [expr {$cx - 1.0}] [expr {$y_r + 0.5}] [expr {$cx + 1.0}] [expr {$ring_y + 0.15}]
        foreach end [list [expr {$cx - $l / 2.0 - 0.24}] [expr {$cx + $l / 2.0 + 0.24}]] net [list $left_net $right_net] {
            lassign $track($net) t1 t2
            rect m2 [expr {$end - 0.3}] [expr {$cy - 0.3}] [expr {$end + 0.3}] [expr {$cy + 0.3}]
            vias [expr {$end - 0.2}] [expr {$cy - 0.2}] [expr {$end + 0.2}] [expr {$cy + 0.2}] via2
            rect m3 [expr {$end - 0.15}] [expr {$cy - 0.3}] [expr {$end + 0.15}] $t2
            vias [expr {$end - 0.15}] $t1 [expr {$end + 0.15}] $t2 via2
            lappend reach($net) $end
        }
        set x [expr {$x + 2 * $half + $resistor_gap}]
    }
    set right [expr {$x - $resistor_gap}]
    set row_right [expr {max($row_right, $right)}]
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        lassign $track($net) t1 t2
        rect m2 [expr {[lindex $xs 0] - 0.15}] $t1 [expr {[lindex $xs end] + 0.15}] $t2
        lappend tracks($net) [list [expr {[lindex $xs 0] - 0.15}] $t1 $t2]
    }

    # Tie the rings to VSS through a tap strip
    set x1 [expr {$row_x - 0.3}]
    set x2 [expr {$right + 0.3}]
    rect psd $x1 $y_r $x2 [expr {$y_r + $tap_height}]
    vias [expr {$x1 + 0.07}] [expr {$y_r + 0.07}] [expr {$x2 - 0.07}] [expr {$y_r + $tap_height - 0.07}] psc
    rect m1 [expr {$x1 + 0.02}] [expr {$y_r + 0.07}] [expr {$x2 - 0.02}] [expr {$y_r + $tap_height - 0.07}]
    vias [expr {$x1 + 0.1}] [expr {$y_r + 0.2}] [expr {$x2 - 0.1}] [expr {$y_r + $tap_height - 0.2}] via1
    rect m2 $x1 [expr {$y_r + 0.07}] $x2 [expr {$y_r + $tap_height - 0.07}]
    lappend tracks(VSS) [list $x1 [expr {$y_r + 0.07}] [expr {$y_r + $tap_height - 0.07}]]

    set cursor [expr {$top + 0.45 + $track_pitch * [llength $up] + 0.5}]
    incr rows_drawn
    puts "bias_dac: row $rows_drawn (resistors) of [llength $items] devices, [snap $y_r] to [snap $cursor] um"
}

# List the rows of one unit array, a dummy at each end of every row
proc bias_dac::unit_rows {kind prefix size counts columns} {
    variable nets
    set tie [expr {$kind eq "n" ? "VSS" : "VDD"}]
    lassign $size w l
    set plan [arrange $counts $columns]
    set serial 0
    set lines {}
    foreach line $plan {
        set items {}
        foreach type [list dummy {*}$line dummy] {
            set terminals [expr {$type eq "dummy" ? [list $tie $tie $tie] : [dict get $nets $type]}]
            lappend items [list ${prefix}_$serial $w $l 1 {*}$terminals]
            incr serial
        }
        lappend lines $items
    }
    puts "bias_dac: $prefix array of [llength $plan] rows: [join $plan { / }]"
    return $lines
}

# Label a port, numbered as the level above expects
proc bias_dac::port_label {name index layer x1 y1 x2 y2 x y} {
    block_label bias_dac $name $layer $x1 $y1 $x2 $y2 {*}[snap $x $y] $index
}

# Tcl looks up a plain name in the global namespace inside namespace eval, so the drawing runs in a
# procedure and cannot overwrite the top script's variables.
proc bias_dac::draw {} {
    foreach name [info vars ::bias_dac::*] {variable [namespace tail $name]}
    open_block bias_dac

    # The first spine sits 0.7 um in, where the TopMetal1 around its TopVia1 meets the left edge.
    # A pin's spine keeps 1.5 um from its neighbours, so the level above can widen it on metal3.
    set spines $spine_order
    for {set k 1} {$k < $start_segments} {incr k} {lappend spines RCB_TAP$k}
    set spine_x {}
    set x 0.7
    set last ""
    foreach net $spines {
        if {$last ne ""} {
            set pins [concat $bottom_pins $top_pins]
            set wide [expr {$net in $pins || $last in $pins}]
            set x [expr {$x + ($wide ? $pin_pitch : $track_pitch)}]
        }
        dict set spine_x $net $x
        set last $net
    }
    set row_x [expr {$x + 1.5}]
    set row_right $row_x
    set cursor 0.6
    set rows_drawn 0
    array unset tracks
    set markers {}

    # Enable inverters, shutdown devices and DAC switches, then the cascode with its bias copy
    # in the middle and the replicas
    set items {}
    foreach {instance size nf} [list MNE1 $inverter_n 1 MNE2 $inverter_n 1 MOFFR $reference_off 1 \
            MS0 $switch_finger [dict get $dac_units MU0] MS1 $switch_finger [dict get $dac_units MU1] \
            MS2 $switch_finger [dict get $dac_units MU2] MS3 $switch_finger [dict get $dac_units MU3] \
            MSF $switch_finger [dict get $dac_units MUF] MOFFC $clear_off 1 MOFF1 $gate_off 1 MOFF3 $gate_off 1] {
        lappend items [list $instance {*}$size $nf {*}[dict get $nets $instance]]
    }
    set cascodes 0
    foreach {type count} $cascode_units {incr cascodes $count}
    lappend items {*}[lindex [unit_rows n MC $cascode_unit $cascode_units $cascodes] 0]
    set replicas 0
    foreach {type count} $replica_units {incr replicas $count}
    # The replicas come first, next to the spines, so the mirror's current reaches them along a short track
    set items [concat [lindex [unit_rows n MR $replica_unit $replica_units $replicas] 0] $items]
    row n $items

    # Reference, DAC units and the YB diode, interleaved
    foreach items [unit_rows n MU $dac_unit $dac_units $dac_columns] {row n $items}

    # PMOS inverters and pull-ups
    set items {}
    foreach {instance size} [list MPE1 $inverter_p MPE2 $inverter_p MENC $clear_off MOFFP $gate_off] {
        lappend items [list $instance {*}$size 1 {*}[dict get $nets $instance]]
    }
    row p $items

    # PMOS mirror, interleaved
    foreach items [unit_rows p MP $mirror_unit $mirror_units $mirror_columns] {row p $items}

    # Start-up resistor in series pieces and the filter resistors
    lassign $start_resistor start_w start_l
    set piece [expr {$start_l / $start_segments}]
    set ends [list RT]
    for {set k 1} {$k < $start_segments} {incr k} {lappend ends RCB_TAP$k}
    lappend ends VC
    set first_row {}
    set second_row {}
    for {set k 0} {$k < $start_segments} {incr k} {
        set item [list RCB$k rhigh $start_w $piece [lindex $ends $k] [lindex $ends [expr {$k + 1}]]]
        if {$k % 2} {lappend second_row $item} else {lappend first_row $item}
    }
    lappend first_row [list RF1 rppd {*}[dict get $filter_resistors RF1] R1 VB1]
    lappend second_row [list RF3 rppd {*}[dict get $filter_resistors RF3] R3 VB3]
    foreach net $kelvin_nets {set mirror_tracks($net) [llength $tracks($net)]}
    resistor_row $first_row
    resistor_row $second_row
    foreach net $kelvin_nets {
        set count $mirror_tracks($net)
        set tracks(${net}K) [concat [lrange $tracks($net) 0 0] [lrange $tracks($net) $count end]]
        set tracks($net) [lrange $tracks($net) 0 [expr {$count - 1}]]
    }
    set height [expr {$cursor + 0.5}]
    set width [expr {$row_right + 1.0}]

    # Filter caps over the upper rows, bottom plates on the VSS spine and top plates beside it
    set plate [expr {$filter_cap + 1.2}]
    set cap_x [expr {[dict get $spine_x VSS] - 0.3}]
    set cap_y [expr {$height - 2 * $plate - 3.0}]
    foreach cap {CF1 CF3} net {VB1 VB3} {
        place $cap $cap_x $cap_y sg13g2::cap_cmim w $filter_cap l $filter_cap
        set vss_x [dict get $spine_x VSS]
        vias [expr {$vss_x - 0.15}] [expr {$cap_y + 0.1}] [expr {$vss_x + 0.15}] [expr {$cap_y + $plate - 0.1}] via3 via4
        lappend tracks(VSS) [list $vss_x $cap_y [expr {$cap_y + $plate}]]
        set x [dict get $spine_x $net]
        set y [expr {$cap_y + $plate / 2.0}]
        rect m5 [expr {$x - 0.5}] [expr {$y - 2.0}] [expr {$x + 0.5}] [expr {$y + 1.0}]
        vias [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}] via5
        vias [expr {$x - 0.15}] [expr {$y - 1.9}] [expr {$x + 0.15}] [expr {$y - 1.1}] via3 via4
        rect m6 [expr {$x - 0.7}] [expr {$y - 1.0}] [expr {$cap_x + 3.0}] [expr {$y + 1.0}]
        lappend tracks($net) [list $x [expr {$y - 2.0}] [expr {$y + 1.0}]]
        set cap_y [expr {$cap_y + $plate + 3.0}]
    }

    # Run the spines and take each track to its spine
    foreach net [array names tracks] {
        if {$net ni $spines && [llength $tracks($net)] > 1} {error "bias_dac: $net spans rows but has no spine"}
    }
    foreach net $spines {
        if {![info exists tracks($net)]} continue
        set x [dict get $spine_x $net]
        set low 1e9
        set high -1e9
        foreach item $tracks($net) {
            lassign $item x1 t1 t2
            if {$x1 > $x} {
                rect m2 [expr {$x - 0.15}] $t1 $x1 $t2
                vias [expr {$x - 0.15}] $t1 [expr {$x + 0.15}] $t2 via2
            }
            set low [expr {min($low, $t1)}]
            set high [expr {max($high, $t2)}]
        }
        if {[lsearch -exact $bottom_pins $net] >= 0} {set low 0}
        if {[lsearch -exact $top_pins $net] >= 0} {set high $height}
        rect m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }

    # Label the ports at the edges
    set index 1
    foreach net $ports {
        set x [dict get $spine_x $net]
        if {[lsearch -exact $bottom_pins $net] >= 0} {
            rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
            port_label $net $index metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5 $x 0
        } else {
            rect m3 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height
            port_label $net $index metal3 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height $x $height
        }
        incr index
    }

    # Add the resistor implant and block layers that Magic does not write
    add_markers bias_dac $markers

    # Save the cell and the kit cells it uses
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 < -0.001 || $y1 < -0.001 || $y2 > $height + 0.001} {error "bias_dac: drawn outside 0 0 $width $height"}
    save_block bias_dac {*}[snap $x2 $height]
}

bias_dac::draw
