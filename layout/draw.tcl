# draw: the painting steps that both array scripts share, in Magic's Tcl.
# Sourced by layout/pdac_array.tcl and layout/ndac_array.tcl; every
# coordinate is in um.

namespace eval draw {}

# a box of one layer
proc draw::paint_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# one via of 0.2 um centred at x y, with metal pads 0.05 beyond it on every
# side (the kit's 0.2 um cut and its 0.05 enclosure)
proc draw::via {via below above x y} {
    draw::paint_box $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw::paint_box $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw::paint_box $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a port: a label over a box of one layer
proc draw::label_box {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# an instance of a cell with its origin at x y
proc draw::place {cell x y {orientation 0}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# one core column's OUT: a 0.2 um Metal2 strap from y_from up to the Metal4
# bus at height bus, through Via2 and Via3, with a Metal3 pad of 0.3 x 0.6 um
# under the stack (M3.d: a lone pad needs 0.144 um2)
proc draw::out_column {x y_from bus} {
    draw::paint_box m2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $bus
    draw::via via2 m2 m3 $x $bus
    draw::via via3 m3 m4 $x $bus
    draw::paint_box m3 [expr {$x - 0.15}] [expr {$bus - 0.3}] [expr {$x + 0.15}] [expr {$bus + 0.3}]
}

# the three cells of a finger stack, from the kit's generator: NAME_mirror
# (gate contact below, a Metal2 strip on its source for the supply strap),
# NAME_cascode (gate contact above, a Metal2 strip on its drain, which
# becomes OUT) and NAME_cascode_dummy (the same with no via to OUT)
proc draw::stack_cells {name device mirror_w mirror_l cascode_w cascode_l} {
    set cell [magic::gencell_makecell sg13g2::$device w $mirror_w l $mirror_l nf 1 m 1 guard 0 \
                  topc 0 botc 1 viagate 0 viadrn 0 viasrc 100 doports 0]
    cellname rename $cell ${name}_mirror
    set cell [magic::gencell_makecell sg13g2::$device w $cascode_w l $cascode_l nf 1 m 1 guard 0 \
                  topc 1 botc 0 viagate 0 viadrn 100 viasrc 0 doports 0]
    cellname rename $cell ${name}_cascode
    set cell [magic::gencell_makecell sg13g2::$device w $cascode_w l $cascode_l nf 1 m 1 guard 0 \
                  topc 1 botc 0 viagate 0 viadrn 0 viasrc 0 doports 0]
    cellname rename $cell ${name}_cascode_dummy
}

# a group's gate track above its row's base: the tracks from the top down
proc draw::track_y {tracks top pitch group} {
    return [expr {$top - $pitch * [lsearch -exact $tracks $group]}]
}

# every slot of a checked table (top row first) and of the ring of dummies
# around it, row 0 at the bottom: `slot GROUP X Y` draws one
proc draw::slots {table pitch_x pitch_y slot} {
    set rows [llength $table]
    set columns [llength [lindex $table 0]]
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set group dummy
            if {$row >= 1 && $row <= $rows && $column >= 1 && $column <= $columns} {
                set group [lindex $table [expr {$rows - $row}] [expr {$column - 1}]]
            }
            $slot $group [expr {($column + 0.5) * $pitch_x}] [expr {$row * $pitch_y}]
        }
    }
}

# an array script's body: the placement table (layout/CELL_placement.txt, or
# $PREFIX_PLACEMENT) checked before anything is drawn, `draw TABLE`, and the
# GDS written to build/layout/CELL.gds (or $PREFIX_GDS); any error ends
# Magic with exit status 1
proc draw::run {cell prefix draw here} {
    if {[catch {
        set table_path [file join $here ${cell}_placement.txt]
        if {[info exists ::env(${prefix}_PLACEMENT)]} { set table_path [set ::env(${prefix}_PLACEMENT)] }
        set gds [file normalize [file join $here .. build layout $cell.gds]]
        if {[info exists ::env(${prefix}_GDS)]} { set gds [set ::env(${prefix}_GDS)] }
        set table [placement::load $table_path $cell]
        $draw $table
        file mkdir [file dirname $gds]
        select top cell
        gds write $gds
        puts "$cell: [llength $table] x [llength [lindex $table 0]] core, wrote $gds"
    } message]} {
        puts stderr $message
        exit 1
    }
    quit -noprompt
}
