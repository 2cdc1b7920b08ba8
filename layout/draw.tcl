# Shared drawing helpers

# Round to the 5 nm grid
proc snap {args} {
    set values {}
    foreach value $args {lappend values [format %.3f [expr {round($value * 200) / 200.0}]]}
    return $values
}

# Set the box on the 5 nm grid
proc box_um {x1 y1 x2 y2} {
    lassign [snap $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Paint one box of each via, which stacks them with their metals
proc vias {x1 y1 x2 y2 args} {
    box_um $x1 $y1 $x2 $y2
    foreach via $args {paint $via}
}

# The same, with TopMetal1 around TopVia1 by 0.42 um (TV1.d), more than Magic's contact gives
proc stack {x1 y1 x2 y2 args} {
    if {"via5" in $args} {
        rect m6 [expr {$x1 - 0.42}] [expr {$y1 - 0.42}] [expr {$x2 + 0.42}] [expr {$y2 + 0.42}]
    }
    vias $x1 $y1 $x2 $y2 {*}$args
}

# Paint via boxes of a width at each pitch step, centred across x1 to x2
# Magic gives one contact area one node, so a long strip of cuts would meet its metals at a single point.
proc via_row {x1 y1 x2 y2 pitch width args} {
    set count [expr {int(floor(($x2 - $x1 - $width) / $pitch + 1e-6)) + 1}]
    set start [expr {($x1 + $x2 - ($count - 1) * $pitch) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$start + $k * $pitch}]
        vias [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 {*}$args
    }
}

# Place a kit device with its lower left corner at x y and return its box
proc place {instance x y generator args} {
    box_um $x $y $x $y
    magic::gencell $generator $instance {*}$args
    select cell $instance
    return [box values]
}

# Label a block's port and keep its place for the level above. Without an index, Magic numbers the port.
proc block_label {cell name layer x1 y1 x2 y2 x y {index ""}} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make {*}$index
    set ::pin($cell.$name) [list [format %.3f $x] [format %.3f $y] $layer]
}

# Place an upright rsil and return its box, centre, contact offset and half width
# The generator's guard ring around rsil is too close to its EXTBlock (EXTB.c), so it is left off.
proc place_rsil {instance x y size} {
    lassign $size width length
    lassign [place $instance $x $y sg13g2::rsil w $width l $length bar 0 guard 0] x1 y1 x2 y2
    return [list $x1 $y1 $x2 $y2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
        [expr {$length / 2.0 + 0.2}] [expr {$width / 2.0}]]
}

# Read a block's marker rectangles back in as a cell of their own, since Magic writes no GDS layer it lacks
proc add_markers {cell markers} {
    set path [file normalize $::layout_dir/${cell}_marks.gds]
    file mkdir [file dirname $path]
    write_gds $path ${cell}_marks $markers
    gds readonly true
    gds read $path
    gds readonly false
    load $cell -silent
    box values 0 0 0 0
    getcell ${cell}_marks
}

# Open a block's cell empty, so that a second drawing starts clean
proc open_block {cell} {
    units microns
    catch {cellname create $cell}
    load $cell -silent
    box values 0 0 0 0
    select top cell
    delete
}

# Keep a block's size for the level above and save it with the kit cells that it uses
# Each kit cell is written once, since Magic reports a second write of a shared cell as an error.
proc save_block {cell width height} {
    set ::size($cell) [list [format %.3f $width] [format %.3f $height]]
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "$cell: %.2f x %.2f um, drawn box %.2f %.2f %.2f %.2f" $width $height $x1 $y1 $x2 $y2]
    file mkdir $::layout_dir
    set cells {}
    foreach child [concat $cell [cellname list children $cell]] {
        if {[info exists ::saved_cells] && $child in $::saved_cells} continue
        cellname filepath $child $::layout_dir
        lappend cells $child
        lappend ::saved_cells $child
    }
    writeall force {*}$cells
    puts "$cell: saved $::layout_dir/$cell.mag"
}

# Put via2 on every other source or drain stripe of a transistor
proc strap_stripes {center_x fingers parity y1 y2 pitch} {
    for {set k $parity} {$k <= $fingers} {incr k 2} {
        set x [expr {$center_x + ($k - $fingers / 2.0) * $pitch}]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# Write a GDS cell of plain rectangles, given as layer datatype x1 y1 x2 y2 in um
proc write_gds {path name rects} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set records [list 0x0002 [binary format S 600] 0x0102 $stamp]
    set text $name
    if {[string length $text] % 2} {append text "\0"}
    lappend records 0x0206 $text 0x0305 [binary decode hex 3E4189374BC6A7EF3944B82FA09B5A51]
    lappend records 0x0502 $stamp 0x0606 $text
    foreach rect $rects {
        lassign $rect layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        lappend records 0x0800 "" 0x0D02 [binary format S $layer] 0x0E02 [binary format S $datatype]
        lappend records 0x1003 [binary format I* $points] 0x1100 ""
    }
    lappend records 0x0700 "" 0x0400 ""
    set data ""
    foreach {type payload} $records {
        append data [binary format SS [expr {[string length $payload] + 4}] $type] $payload
    }
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}
