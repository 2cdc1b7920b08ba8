# Bias DAC layout

namespace eval bias_dac {
    # Device sizes, w l in um and units as in the schematic
    variable dac_unit {1 4}              ;# 1.6% sigma a unit in moderate inversion
    variable dac_units {MREF 20 MUF 12 MU3 8 MU2 4 MU1 2 MU0 1 MB2 8 MTC 2 MTR 1 MNA 2 MNB1 2 MNB3 2}   ;# 2.5 uA a unit from 50 uA
    variable switch_finger {1 0.13}      ;# one finger a DAC unit, as 0.5 um left the DAC 1.6% short at ss, 1.08 V, -40 C
    variable cascode_unit {8 0.6}        ;# L=0.6u halves the pull of VRT on SUM against 0.3u
    variable cascode_units {MCAS 10 MC2 1}   ;# MC2 is one MCAS finger at 5 uA, MCAS density at the reset code
    variable pmos_unit {8 2}             ;# large units for matching, as the schematic draws them
    variable comparator_units {MPR 4 MPA 4 MPB1 4 MPB3 4}   ;# four units on one DAC unit's 2.5 uA: weak inversion
    variable mirror_units {MPCD 2 MPC 2}     ;# 5 uA from MTC into MC2 and MB2, about 0.3 V of room at 1.08 V
    variable replica_unit {5 0.13}       ;# whole fingers of M1, M2 and M3 at their density
    variable replica_units {MR1 2 MR2 1 MR3 2}   ;# two fingers halve the area mismatch of one
    variable inverter_p {1 0.13}         ;# minimum inverters, they drive only gates
    variable inverter_n {0.5 0.13}       ;# minimum inverters
    variable reference_off {2 0.13}      ;# sinks the 50 uA at about 20 mV when disabled
    variable clear_off {0.5 0.13}        ;# MOFFC clears VC
    variable gate_off {1 0.13}           ;# MOFFP, MOFF1 and MOFF3 pull their nodes to the rails
    variable reference_piece {0.5 75.5}  ;# RR0 to RR3 rsil, 4.1k in four pieces: 0.22 V at the reset code
    variable stage1_piece {1 79.6}       ;# RS0 and RS1 rsil, 1.1k in two pieces: 0.22 V at 200 uA
    variable tap_piece {1 72.5}          ;# RDA rsil, 0.51k: the tap X3T sits 0.22 V down
    variable lower_piece {1 61}          ;# RDB rsil, 0.42k: with RDA 15 times Rd, so X3 follows D3 of M3
    variable filter_cap 30               ;# CF1 and CF3 cap_cmim side, 1.35 pF each

    # Array plans
    variable dac_columns 13              ;# five rows of 13 hold the 64 units, MTR's twin the only dummy inside

    # rsil pieces from the bottom up, each with its size and its left and right nets, so that RR and RS share a
    # centre and RDA and RDB sit in the middle
    variable resistor_plan [list \
        RR0 $reference_piece VDD RR_1 \
        RS0 $stage1_piece VDD RS_1 \
        RR1 $reference_piece RR_2 RR_1 \
        RDA $tap_piece VDD X3T \
        RDB $lower_piece X3 X3T \
        RR2 $reference_piece RR_2 RR_3 \
        RS1 $stage1_piece X1 RS_1 \
        RR3 $reference_piece VRT RR_3]

    # Each net that a comparator senses, and the piece at whose terminal it is sensed
    variable sense_taps {VRT RR3 X1 RS1 X3T RDA}

    # Drain, gate and source of each device
    variable nets {
        MREF {IREF IREF VSS} MUF {NUF IREF VSS} MU3 {NU3 IREF VSS} MU2 {NU2 IREF VSS}
        MU1 {NU1 IREF VSS} MU0 {NU0 IREF VSS} MB2 {YB YB VSS}
        MTC {PC IREF VSS} MTR {GP IREF VSS} MNA {NA NA VSS} MNB1 {VB1 NA VSS} MNB3 {VB3 NA VSS}
        MCAS {VRT VC SUM} MC2 {VC VC YB}
        MPR {GP GP VRT_SENSE} MPA {NA GP VRT_SENSE} MPB1 {VB1 GP X1_SENSE} MPB3 {VB3 GP X3T_SENSE}
        MPCD {PC PC VDD} MPC {VC PC VDD}
        MR1 {Z1 VB1 VSS} MR2 {X1 VDD Z1} MR3 {X3 VB3 VSS}
        MNE1 {ENB EN VSS} MNE2 {ENI ENB VSS} MOFFR {IREF ENB VSS}
        MSF {SUM ENI NUF} MS0 {SUM ITRIM0 NU0} MS1 {SUM ITRIM1 NU1} MS2 {SUM ITRIM2 NU2} MS3 {SUM ITRIM3 NU3}
        MOFFC {VC ENB VSS} MOFF1 {VB1 ENB VSS} MOFF3 {VB3 ENB VSS}
        MPE1 {ENB EN VDD} MPE2 {ENI ENB VDD} MOFFP {GP ENI VDD}
    }

    # Wiring sizes
    variable track_pitch 0.6             ;# 0.3 um Metal2 tracks and Metal3 stubs
    variable pin_pitch 1.5
    variable tap_height 1.0              ;# an ntap must be 1 um wide
    variable device_gap 0.3
    variable resistor_gap 1.0            ;# between two pieces, room for a sense line beside two force lines

    # Spines on the left, the filter outputs first so the caps reach them
    variable spine_order {VB1 VB3 IREF EN ITRIM3 VSS ITRIM2 ITRIM1 ITRIM0 VDD ENB ENI
        NUF NU3 NU2 NU1 NU0 SUM YB VC PC GP NA VRT VRT_SENSE X1_SENSE X3T_SENSE X1 X3 Z1}
    # VRT_SENSE, X1_SENSE and X3T_SENSE carry only the comparators' currents from the resistors' own terminals, so
    # the drops of the DAC's current along VRT and of the replicas' currents along X1 and X3T stay out of the
    # comparison.
    variable bottom_pins {IREF EN ITRIM3 ITRIM2 ITRIM1 ITRIM0 VSS}
    variable top_pins {VB1 VB3 VDD}
    variable ports {IREF EN ITRIM3 ITRIM2 ITRIM1 ITRIM0 VB1 VB3 VDD VSS}

    # Drawing state
    variable cursor 0
    variable row_x 0
    variable row_right 0
    variable rows_drawn 0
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

# Draw the rsil pieces lying along x, one above another about a common centre, with a dummy at each end.
# Each end on a net with a spine leaves on a metal2 force line, the pieces of a chain join on metal3 in a lane
# beyond the longest piece, and a sensed terminal takes a line of its own from the gap above its piece.
proc bias_dac::resistor_group {} {
    variable cursor
    variable row_x
    variable row_right
    variable rows_drawn
    variable tap_height
    variable track_pitch
    variable resistor_gap
    variable resistor_plan
    variable sense_taps
    variable spine_order
    variable tracks

    # Size the dummies as the longest and widest piece
    set longest 0
    set widest 0
    foreach {name size left right} $resistor_plan {
        lassign $size w l
        set longest [expr {max($longest, $l)}]
        set widest [expr {max($widest, $w)}]
    }
    set dummy [list $widest $longest]
    set pieces [list RDUMMY0 $dummy VSS VSS {*}$resistor_plan RDUMMY1 $dummy VSS VSS]
    set pitch [expr {$widest + $resistor_gap}]

    # Count the joins on each side, so that no retuned length can bring two chains onto one lane
    set join_side {}
    foreach {name size left right} $resistor_plan {
        foreach net [list $left $right] side {-1 1} {
            if {$net ni $spine_order} {dict set join_side $net $side}
        }
    }
    array set lanes {-1 0 1 0}
    dict for {net side} $join_side {incr lanes($side)}

    # Place the pieces and note their ends. The generator's poly runs 0.35 um past the body and its contacts sit
    # 0.2 um past it, under a metal2 pad 0.14 um narrower than the piece.
    set y_r $cursor
    set cx [expr {$row_x + $longest / 2.0 + 1.0 + $lanes(-1) * $track_pitch}]
    set y [expr {$y_r + $tap_height + 1.0 + $widest / 2.0}]
    set ends {}
    foreach {name size left right} $pieces {
        lassign $size w l
        place_rsil $name [expr {$cx - $l / 2.0 - 0.35}] [expr {$y - $w / 2.0}] $size
        select cell $name
        clockwise 90
        set reach [expr {$l / 2.0 + 0.2}]
        set half [expr {$w / 2.0 - 0.07}]
        if {$left eq $right} {
            # Short a dummy along its length
            rect m2 [expr {$cx - $reach - 0.3}] [expr {$y - $half}] [expr {$cx + $reach + 0.2}] [expr {$y + $half}]
            dict lappend ends $left [list $name -1 [expr {$cx - $reach}] $y $half]
        } else {
            dict lappend ends $left [list $name -1 [expr {$cx - $reach}] $y $half]
            dict lappend ends $right [list $name 1 [expr {$cx + $reach}] $y $half]
        }
        set top [expr {$y + $w / 2.0 + 0.18}]
        set y [expr {$y + $pitch}]
    }
    puts "bias_dac: [expr {[llength $pieces] / 4}] rsil pieces about x = [snap $cx] um, [snap $pitch] um apart"

    array set used {-1 0 1 0}
    dict for {net list} $ends {
        if {$net in $spine_order} {
            # Run a force line from each left end to the net's spine
            foreach end $list {
                lassign $end name side x y half
                if {$side > 0} {error "bias_dac: $name takes $net at its right end, away from the spines"}
                rect m2 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
                lappend tracks($net) [list [expr {$x - 0.25}] [expr {$y - $half}] [expr {$y + $half}]]
            }
            continue
        }

        # Join a chain's ends on metal3 in the next lane of their side
        if {[llength $list] < 2} {error "bias_dac: $net reaches a single end and has no spine"}
        set sides {}
        set ys {}
        foreach end $list {
            lassign $end name side x y half
            lappend sides $side
            lappend ys $y
        }
        if {[llength [lsort -unique $sides]] > 1} {error "bias_dac: $net joins ends on both sides"}
        set join_x [expr {$cx + $side * ($longest / 2.0 + 0.8 + $used($side) * $track_pitch)}]
        incr used($side)
        foreach end $list {
            lassign $end name side x y half
            rect m2 [expr {min($x - $side * 0.2, $join_x + $side * 0.2)}] [expr {$y - $half}] \
                [expr {max($x - $side * 0.2, $join_x + $side * 0.2)}] [expr {$y + $half}]
            vias [expr {$join_x - 0.15}] [expr {$y - $half}] [expr {$join_x + 0.15}] [expr {$y + $half}] via2
        }
        rect m3 [expr {$join_x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
            [expr {$join_x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    }

    # Take each sensed terminal up to the gap above its piece and along it to a spine of its own
    foreach {net name} $sense_taps {
        set found {}
        foreach end [dict get $ends $net] {
            if {[lindex $end 0] eq $name} {set found $end}
        }
        if {$found eq ""} {error "bias_dac: $name has no end on $net"}
        lassign $found name side x y half
        set gap_y [expr {$y + $pitch / 2.0}]
        vias [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] via2
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$gap_y + 0.15}]
        vias [expr {$x - 0.15}] [expr {$gap_y - 0.15}] [expr {$x + 0.15}] [expr {$gap_y + 0.15}] via2
        lappend tracks(${net}_SENSE) [list [expr {$x + 0.15}] [expr {$gap_y - 0.15}] [expr {$gap_y + 0.15}]]
    }
    set right [expr {$cx + $longest / 2.0 + 0.6 + $lanes(1) * $track_pitch}]
    set row_right [expr {max($row_right, $right)}]

    # Tie the substrate under the pieces to VSS through a tap strip
    set x1 [expr {$row_x - 0.3}]
    set x2 [expr {$right + 0.3}]
    rect psd $x1 $y_r $x2 [expr {$y_r + $tap_height}]
    vias [expr {$x1 + 0.07}] [expr {$y_r + 0.07}] [expr {$x2 - 0.07}] [expr {$y_r + $tap_height - 0.07}] psc
    rect m1 [expr {$x1 + 0.02}] [expr {$y_r + 0.07}] [expr {$x2 - 0.02}] [expr {$y_r + $tap_height - 0.07}]
    vias [expr {$x1 + 0.1}] [expr {$y_r + 0.2}] [expr {$x2 - 0.1}] [expr {$y_r + $tap_height - 0.2}] via1
    rect m2 $x1 [expr {$y_r + 0.07}] $x2 [expr {$y_r + $tap_height - 0.07}]
    lappend tracks(VSS) [list $x1 [expr {$y_r + 0.07}] [expr {$y_r + $tap_height - 0.07}]]

    set cursor [expr {$top + 0.5}]
    incr rows_drawn
    puts "bias_dac: row $rows_drawn (resistors) of [expr {[llength $pieces] / 4}] pieces, [snap $y_r] to [snap $cursor] um"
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

# Count the units of an array
proc bias_dac::total {counts} {
    set total 0
    foreach {type count} $counts {incr total $count}
    return $total
}

# Tcl looks up a plain name in the global namespace inside namespace eval, so the drawing runs in a
# procedure and cannot overwrite the top script's variables.
proc bias_dac::draw {} {
    foreach name [info vars ::bias_dac::*] {variable [namespace tail $name]}
    open_block bias_dac

    # The first spine sits 0.7 um in, where the TopMetal1 around its TopVia1 meets the left edge.
    # A pin's spine keeps 1.5 um from its neighbours, so the level above can widen it on metal3.
    set spine_x {}
    set x 0.7
    set last ""
    foreach net $spine_order {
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

    # Replicas first, next to the spines and the VSS pin, then the enable inverters, shutdown devices and DAC
    # switches, and the cascode with its bias copy in the middle.
    # A drop at the replicas' sources would raise VB1 and VB3 one for one, so the replicas sit here and not by
    # their loads, where the drop along X1 and X3 would lower only their drains.
    set items [lindex [unit_rows n MR $replica_unit $replica_units [total $replica_units]] 0]
    foreach {instance size nf} [list MNE1 $inverter_n 1 MNE2 $inverter_n 1 MOFFR $reference_off 1 \
            MS0 $switch_finger [dict get $dac_units MU0] MS1 $switch_finger [dict get $dac_units MU1] \
            MS2 $switch_finger [dict get $dac_units MU2] MS3 $switch_finger [dict get $dac_units MU3] \
            MSF $switch_finger [dict get $dac_units MUF] MOFFC $clear_off 1 MOFF1 $gate_off 1 MOFF3 $gate_off 1] {
        lappend items [list $instance {*}$size $nf {*}[dict get $nets $instance]]
    }
    lappend items {*}[lindex [unit_rows n MC $cascode_unit $cascode_units [total $cascode_units]] 0]
    row n $items

    # Reference, DAC units, YB diode and the comparators' sinks, interleaved
    foreach items [unit_rows n MU $dac_unit $dac_units $dac_columns] {row n $items}

    # Comparators interleaved, the cascode bias mirror, PMOS inverters and the GP pull-up
    set items [lindex [unit_rows p MP $pmos_unit $comparator_units [total $comparator_units]] 0]
    lappend items {*}[lindex [unit_rows p MM $pmos_unit $mirror_units [total $mirror_units]] 0]
    foreach {instance size} [list MPE1 $inverter_p MPE2 $inverter_p MOFFP $gate_off] {
        lappend items [list $instance {*}$size 1 {*}[dict get $nets $instance]]
    }
    row p $items

    # Reference resistor and the replicas' loads
    resistor_group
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
        if {$net ni $spine_order && [llength $tracks($net)] > 1} {error "bias_dac: $net spans rows but has no spine"}
    }
    foreach net $spine_order {
        if {![info exists tracks($net)]} {error "bias_dac: the spine of $net reaches no track"}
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

    # Save the cell and the kit cells it uses
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 < -0.001 || $y1 < -0.001 || $y2 > $height + 0.001} {error "bias_dac: drawn outside 0 0 $width $height"}
    save_block bias_dac {*}[snap $x2 $height]
}

bias_dac::draw
