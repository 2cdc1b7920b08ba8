# Core layout

if {![info exists ::layout_dir]} {set ::layout_dir build/layout}
set ::core_dir [file dirname [file normalize [info script]]]
source [file join $::core_dir draw.tcl]
set ::core_blocks {cap_bank lna_stage1 lna_stage2 supply_decap bias_dac}

# Footprints held for a block whose script is missing, so that the others keep their places
array set ::core_placeholder {cap_bank {157 75} bias_dac {100 60}}

# Build the blocks
# Each block script runs in the global namespace, so this script keeps its own state in ::core_* names only.
set ::core_present {}
foreach ::core_block $::core_blocks {
    set ::core_script [file join $::core_dir $::core_block.tcl]
    if {[file exists $::core_script]} {
        puts "lna_core: building $::core_block from $::core_script"
        source $::core_script
        lappend ::core_present $::core_block
    } else {
        puts "lna_core: $::core_script is missing, so $::core_block is left out and lna_core cannot pass LVS"
        set ::size($::core_block) $::core_placeholder($::core_block)
    }
}

# List the vias between two metals, given as metal1 to metal7
proc vias_between {layer1 layer2} {
    set level1 [string index $layer1 end]
    set level2 [string index $layer2 end]
    set vias {}
    for {set level [expr {min($level1, $level2)}]} {$level < max($level1, $level2)} {incr level} {
        lappend vias via$level
    }
    return $vias
}

proc present {block} {
    return [expr {$block in $::core_present}]
}

# Place a block with its origin at x y, rounded to the 10 nm grid
proc place_block {block x y} {
    set x [format %.2f [expr {round($x * 100) / 100.0}]]
    set y [format %.2f [expr {round($y * 100) / 100.0}]]
    set ::origin($block) [list $x $y]
    if {![present $block]} return
    box values 0 0 0 0
    getcell $block child 0 0 parent ${x}um ${y}um
    puts "lna_core: $block at $x $y"
}

# Give a block's pin in the core's coordinates
proc pin {block port} {
    lassign $::origin($block) x0 y0
    lassign $::pin($block.$port) x y layer
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] $layer]
}

proc port_label {name index layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Draw a bias line from a pin on a block's top edge up a metal2 riser, along metal3 and up a metal2 riser
# into a pin on another block's bottom edge
proc dogleg {from to jog_y} {
    set half 0.3
    lassign $from x1 y1 layer1
    lassign $to x2 y2 layer2
    rect m2 [expr {$x1 - $half}] [expr {$y1 + 0.4}] [expr {$x1 + $half}] [expr {$jog_y + $half}]
    rect m3 [expr {min($x1, $x2) - $half}] [expr {$jog_y - $half}] [expr {max($x1, $x2) + $half}] [expr {$jog_y + $half}]
    rect m2 [expr {$x2 - $half}] [expr {$jog_y - $half}] [expr {$x2 + $half}] [expr {$y2 - 0.4}]
    foreach x [list $x1 $x2] {
        stack [expr {$x - $half}] [expr {$jog_y - $half}] [expr {$x + $half}] [expr {$jog_y + $half}] via2
    }

    # Reach into each pin on its own metal
    foreach {x y layer low high} [list $x1 $y1 $layer1 0.4 1.0 $x2 $y2 $layer2 -1.0 -0.4] {
        rect [string map {metal m} $layer] [expr {$x - $half}] [expr {$y + min($low, -0.5)}] \
            [expr {$x + $half}] [expr {$y + max($high, 0.5)}]
        set vias [vias_between $layer metal2]
        if {$vias ne ""} {
            stack [expr {$x - $half}] [expr {$y + $low}] [expr {$x + $half}] [expr {$y + $high}] {*}$vias
        }
    }
}

units microns
cellname create lna_core
load lna_core -silent
box values 0 0 0 0

lassign $::size(cap_bank) bank_w bank_h
lassign $::size(lna_stage1) stage1_w stage1_h
lassign $::size(lna_stage2) stage2_w stage2_h
lassign $::size(supply_decap) decap_w decap_h
lassign $::size(bias_dac) bias_w bias_h
set strap 4.0
set spacing 3.0

# Plan the columns, the bank at the left edge and the bias DAC below the stages
set bank_x 2.0
set trunk_x1 [expr {$bank_x + $bank_w + 1.0}]
set trunk_x2 [expr {$trunk_x1 + $strap}]
set stage1_x [expr {$bank_x + $bank_w + 2.0}]
set stage2_x [expr {$stage1_x + $stage1_w + 3.0}]
set bias_x [expr {$trunk_x2 + $spacing}]
set decap_x [expr {$bias_x + $bias_w + $spacing}]
set core_w [expr {max($stage2_x + $stage2_w, $decap_x + $decap_w) + 2.0 + $spacing + $strap}]

# Plan the rows: the bias DAC above the bottom VSS strap, a channel over it for its VDD, VB1, VB3 and the
# stages' VSS, then the stages aligned on TANK and the bank on G
set bias_y [expr {$strap + $spacing}]
set bottom_h [expr {max($bias_y + $bias_h, $decap_h)}]
set vdd_link_y [expr {$bottom_h + 2.0}]
set vb1_jog [expr {$vdd_link_y + $strap + 1.0}]
set vb3_jog [expr {$vb1_jog + 1.5}]
set channel_y [expr {$vdd_link_y + $strap + $spacing}]
set stage_low [expr {$channel_y + $strap + $spacing}]
set tank_step [expr {[lindex $::pin(lna_stage1.TANK) 1] - [lindex $::pin(lna_stage2.TANK) 1]}]
set stage1_y [expr {$stage_low + max(0.0, -$tank_step)}]
set stage2_y [expr {$stage1_y + $tank_step}]
if {[present cap_bank]} {
    set bank_y [expr {$stage1_y + [lindex $::pin(lna_stage1.G) 1] - [lindex $::pin(cap_bank.G) 1]}]
} else {
    set bank_y [expr {$stage1_y - 40.0}]
}

# Raise the stages when a bank whose G sits high would reach below its trim pins' room
set bank_floor 8.0
if {$bank_y < $bank_floor} {
    set lift [expr {$bank_floor - $bank_y}]
    puts [format "lna_core: stages raised by %.2f um to keep G straight" $lift]
    set stage1_y [expr {$stage1_y + $lift}]
    set stage2_y [expr {$stage2_y + $lift}]
    set bank_y $bank_floor
}
set core_h [expr {max($stage1_y + $stage1_h, $stage2_y + $stage2_h, $bank_y + $bank_h) + $spacing + $strap}]
puts [format "lna_core: core %.2f x %.2f um" $core_w $core_h]

# Place the blocks
place_block cap_bank $bank_x $bank_y
place_block lna_stage1 $stage1_x $stage1_y
place_block lna_stage2 $stage2_x $stage2_y
place_block bias_dac $bias_x $bias_y
place_block supply_decap $decap_x 0

# Join the bank to M1 through G on TopMetal1, from the bank's right edge into the stage's left column
if {[present cap_bank]} {
    lassign [pin cap_bank G] x1 g_y
    rect m6 [expr {$x1 - 1.0}] [expr {$g_y - 1.5}] [expr {$stage1_x + 1.0}] [expr {$g_y + 1.5}]
}

# Run LNA_IN to the left edge on TopMetal2
set input_y [expr {$bank_y + 14.57}]
if {[present cap_bank]} {set input_y [lindex [pin cap_bank LNA_IN] 1]}
rect m7 0 [expr {$input_y - 1.5}] [expr {$bank_x + 1.0}] [expr {$input_y + 1.5}]
port_label LNA_IN 14 metal7 0 [expr {$input_y - 1.5}] 0.5 [expr {$input_y + 1.5}]

# Join the stages through TANK on TopMetal1
lassign [pin lna_stage1 TANK] x1 tank_y
rect m6 [expr {$x1 - 1.0}] [expr {$tank_y - 1.25}] [expr {$stage2_x + 1.0}] [expr {$tank_y + 1.25}]
port_label TANK 16 metal6 $x1 [expr {$tank_y - 1.25}] [expr {$x1 + 1.0}] [expr {$tank_y + 1.25}]

# Run RFOUT to the right edge on TopMetal1
lassign [pin lna_stage2 RFOUT] x1 out_y
rect m6 [expr {$x1 - 1.0}] [expr {$out_y - 1.5}] $core_w [expr {$out_y + 1.5}]
port_label RFOUT 1 metal6 [expr {$core_w - 1.0}] [expr {$out_y - 1.5}] $core_w [expr {$out_y + 1.5}]

# Label SRC on a metal4 tab under stage 1, where Ls connects
lassign [pin lna_stage1 SRC] src_x src_y
rect m4 [expr {$src_x - 6.0}] [expr {$src_y - 1.5}] [expr {$src_x + 6.0}] [expr {$src_y + 0.5}]
port_label SRC 15 metal4 [expr {$src_x - 6.0}] [expr {$src_y - 1.5}] [expr {$src_x + 6.0}] [expr {$src_y - 0.5}]

# Run the capacitor code down to the bottom edge
set index 6
foreach bit {3 2 1 0} {
    if {[present cap_bank]} {
        lassign [pin cap_bank CTRIM$bit] x y layer
        rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$y + 0.5}]
        port_label CTRIM$bit $index metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
    }
    incr index
}

# Run the bias DAC's reference, enable and code down to the bottom edge and feed VB1 and VB3 up to the stages
if {[present bias_dac]} {
    set index 4
    foreach port {IREF EN ITRIM3 ITRIM2 ITRIM1 ITRIM0} {
        lassign [pin bias_dac $port] x y layer
        set layer [string map {metal m} $layer]
        rect $layer [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$y + 0.5}]
        port_label $port $index $layer [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
        incr index
        if {$port eq "EN"} {set index 10}
    }
    dogleg [pin bias_dac VB1] [pin lna_stage1 VB1] $vb1_jog
    dogleg [pin bias_dac VB3] [pin lna_stage2 VB3] $vb3_jog
}

# Draw the VSS straps on TopMetal2: the channel under the stages, the trunk beside the bank and the bottom edge
set channel_x2 [expr {$core_w - $strap - $spacing}]
rect m7 $trunk_x1 $channel_y $channel_x2 [expr {$channel_y + $strap}]
rect m7 $trunk_x1 0 $trunk_x2 [expr {$channel_y + $strap}]
rect m7 $trunk_x1 0 [expr {$decap_x + $decap_w}] $strap
foreach block {lna_stage1 lna_stage2} {
    lassign $::origin($block) x y
    lassign $::size($block) w h
    foreach tab [list 2.0 [expr {$w - 6.0}]] {
        rect m7 [expr {$x + $tab}] $channel_y [expr {$x + $tab + $strap}] [expr {$y + $strap}]
    }
}
port_label VSS 3 metal7 $trunk_x1 $channel_y $trunk_x2 [expr {$channel_y + $strap}]

# Tie the bank's VSS pin to the trunk under the bank
if {[present cap_bank]} {
    lassign [pin cap_bank VSS] x y layer
    rect m3 [expr {$x - 0.25}] [expr {$y - 5.0}] [expr {$x + 0.25}] [expr {$y + 0.5}]
    stack [expr {$x - 1.0}] [expr {$y - 6.0}] [expr {$x + 1.0}] [expr {$y - 4.0}] {*}[vias_between $layer metal7]
    rect m7 [expr {$x - 1.0}] [expr {$y - 7.0}] $trunk_x2 [expr {$y - 3.0}]
}

# Tie the bias DAC's VSS pin to the trunk on metal4, under the pins beside it
if {[present bias_dac]} {
    lassign [pin bias_dac VSS] x y layer
    set jog_y [expr {$bias_y - 2.0}]
    # A column of via3 cuts and a 1.8 um metal4 keep the block's ground within a millivolt of the trunk, since
    # one cut of about 20 ohm lifted it and its replicas by several millivolts against the stages
    rect m3 [expr {$x - 0.25}] $jog_y [expr {$x + 0.25}] [expr {$y + 0.5}]
    stack [expr {$x - 0.25}] $jog_y [expr {$x + 0.25}] [expr {$jog_y + 1.8}] via3
    rect m4 [expr {$trunk_x1 + 0.5}] $jog_y [expr {$x + 0.25}] [expr {$jog_y + 1.8}]
    stack [expr {$trunk_x1 + 0.5}] [expr {$jog_y - 1.2}] [expr {$trunk_x2 - 0.5}] [expr {$jog_y + 1.8}] via4 via5 via6
}

# Draw the VDD straps on TopMetal2: along the top, down the right edge and into the decoupling
set top_y [expr {$core_h - $strap}]
set right_x [expr {$core_w - $strap}]
rect m7 $stage1_x $top_y $core_w $core_h
rect m7 $right_x [expr {$decap_h - $strap}] $core_w $core_h
rect m7 [expr {$decap_x + $decap_w - 1.0}] [expr {$decap_h - $strap}] $right_x $decap_h

# Raise the bias DAC's VDD pin into a strap over the channel
if {[present bias_dac]} {
    lassign [pin bias_dac VDD] x y layer
    set link_y2 [expr {$vdd_link_y + $strap}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] [expr {$vdd_link_y + 1.0}]
    stack [expr {$x - 1.5}] [expr {$vdd_link_y + 0.5}] [expr {$x + 1.5}] [expr {$link_y2 - 0.5}] {*}[vias_between $layer metal7]
    rect m7 [expr {$x - 2.0}] $vdd_link_y $core_w $link_y2
}
foreach block {lna_stage1 lna_stage2} {
    lassign $::origin($block) x y
    lassign $::size($block) w h
    foreach tab [list 2.0 [expr {$w - 6.0}]] {
        rect m7 [expr {$x + $tab}] [expr {$y + $h - $strap}] [expr {$x + $tab + $strap}] $core_h
    }
}
port_label VDD 2 metal7 $right_x $top_y $core_w $core_h

# Write the core and add the EXTBlock that Magic leaves off rppd
select top cell
puts "lna_core: [llength [cellname list children lna_core]] blocks placed"
file mkdir $::layout_dir
cellname filepath lna_core $::layout_dir
writeall force lna_core
set ::core_gds [file join $::layout_dir lna_core.gds]
gds write $::core_gds
puts "lna_core: wrote $::core_gds"

set ::core_fix {
import sys
import klayout.db as db

# Cover each rppd's poly with EXTBlock, 0.18 um beyond it (Rppd.d)
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
resistor = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.name.startswith("rppd") or not cell.shapes(block).is_empty():
        continue
    body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(resistor))).merged()
    cell.shapes(block).insert(body.sized(180))
    print(f"lna_core: EXTBlock added to {cell.name}")
layout.write(sys.argv[1])
}
set ::core_python python3
if {[info exists ::env(PYTHON_EXE)]} {set ::core_python $::env(PYTHON_EXE)}
puts [exec $::core_python -c $::core_fix $::core_gds]
quit -noprompt
