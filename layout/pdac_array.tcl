# pdac_array: the PMOS source array, drawn from the kit's sg13_hv_pmos generator
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pdac_array.tcl
#
# writes build/layout/pdac_array.gds. PDAC_PLACEMENT names another placement
# table and PDAC_GDS another output, for tests.
#
# A slot is one finger stack: the 4u/2u mirror finger with its own 8u/1u
# cascode above it in the same column, joined by their own mid node on
# Metal1. The core's slots come from the placement table; a ring of dummy
# slots (gate, drain and source at VDD) surrounds it. One N-well holds the
# whole array; a p-substrate tie ring, the port VSS, surrounds the well.
#
# Routes, all straight:
#   Metal1  VDD rail per row, over an N-well tie stripe (LU.a, DR13);
#           VBP line per row, a stub up to each active mirror gate
#   Metal2  per column: VDD strap over the mirror sources; per core column
#           OUT over the cascode drains; a stub from each cascode gate down
#           to its track
#   Metal3  ten gate tracks per row, G4..G0 then T4..T0 from the top
#   Metal4  one vertical line per gate group at the left edge; OUT bus on top

source [file join [file dirname [file normalize [info script]]] placement.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval pdac {
    # slot pitch; the mirror's active is 2.68 wide, Act.b 0.21
    variable pitch_x 3.0
    # row pitch: tie stripe, VBP, mirror, mid node, cascode, gate contact
    variable pitch_y 15.6
    # device origins above the row's base
    variable mirror_y 4.1
    variable cascode_y 10.95
    # tie stripe and VDD rail, VBP line
    variable rail {0.0 1.0}
    variable vbp {1.3 1.6}
    # Metal2 straps, x from the slot's centre: the generator's via strips,
    # VDD on the mirror's source (right), OUT on the cascode's drain (left),
    # 1.68 apart with the gate stub between them
    variable vdd_strap {1.09 1.29}
    variable out_strap {-0.79 -0.59}
    # cascode gate contact, centre height
    variable gate_y 15.075
    # gate tracks from the top; a slot's stub runs down to its group's
    variable tracks {G4 G3 G2 G1 G0 T4 T3 T2 T1 T0}
    variable track_top 14.05
    variable track_pitch 0.75
    # Metal4 group lines left of the array
    variable line_pitch 0.6
    # N-well margin around the slots, tie ring gap and width
    variable well_margin 1.0
    variable ring_gap 1.0
    variable ring_width 1.0
}

# the three device cells, from the kit's generator
proc pdac::devices {} {
    # mirror 4u/2u: gate contact below, the source's Metal2 strip becomes the VDD strap;
    # cascode 8u/1u: gate contact above, the drain's Metal2 strip becomes OUT
    draw::stack_cells pdac sg13_hv_pmos 4 2 8 1
}

proc pdac::track_y {group} {
    variable tracks
    variable track_top
    variable track_pitch
    return [draw::track_y $tracks $track_top $track_pitch $group]
}

# a slot centred at x on the row based at y; group is G0..T4 or dummy
proc pdac::slot {group x y} {
    variable mirror_y
    variable cascode_y
    variable vbp
    variable gate_y
    draw::place pdac_mirror $x [expr {$y + $mirror_y}]
    # mid node: mirror drain (left) across under the cascode to its source (right)
    draw::paint_box m1 [expr {$x - 1.32}] [expr {$y + 6.0}] [expr {$x + 0.82}] [expr {$y + 6.55}]
    draw::paint_box m1 [expr {$x + 0.56}] [expr {$y + 6.0}] [expr {$x + 0.82}] [expr {$y + 7.1}]
    if {$group eq "dummy"} {
        draw::place pdac_cascode_dummy $x [expr {$y + $cascode_y}]
        # gate, drain and source to VDD: the mirror's bottom, the cascode's top
        draw::paint_box m1 [expr {$x - 1.34}] [expr {$y + 1.895}] [expr {$x + 1.32}] [expr {$y + 2.4}]
        draw::paint_box m1 [expr {$x - 0.84}] [expr {$y + 14.6}] [expr {$x + 0.82}] [expr {$y + 15.155}]
        return
    }
    draw::place pdac_cascode $x [expr {$y + $cascode_y}]
    # mirror gate to VBP
    draw::paint_box m1 [expr {$x - 0.3}] [expr {$y + [lindex $vbp 0]}] [expr {$x + 0.3}] [expr {$y + 1.95}]
    # cascode gate down to its group's track
    set track [expr {$y + [pdac::track_y $group]}]
    draw::via via1 m1 m2 $x [expr {$y + $gate_y}]
    draw::paint_box m2 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] [expr {$y + $gate_y + 0.15}]
    draw::via via2 m2 m3 $x $track
}

# the whole array from a checked table (top row first)
proc pdac::draw {table} {
    variable pitch_x
    variable pitch_y
    variable rail
    variable vbp
    variable vdd_strap
    variable out_strap
    variable cascode_y
    variable tracks
    variable line_pitch
    variable well_margin
    variable ring_gap
    variable ring_width

    set rows [llength $table]
    set columns [llength [lindex $table 0]]
    # slots with the ring: column 0 and columns + 1, row 0 and rows + 1
    set width [expr {($columns + 2) * $pitch_x}]
    set top [expr {($rows + 2) * $pitch_y}]

    pdac::devices
    cellname create pdac_array
    load pdac_array
    select top cell

    # slots, row 0 at the bottom
    draw::slots $table $pitch_x $pitch_y pdac::slot

    # VBP trunk right of the ring of slots, on Metal2
    set trunk [expr {$width + 0.5}]
    # tie stripe and VDD rail under every row, and one above the top row
    for {set row 0} {$row <= $rows + 2} {incr row} {
        set y [expr {$row * $pitch_y}]
        draw::paint_box hvnsd 0 [expr {$y + [lindex $rail 0]}] $width [expr {$y + [lindex $rail 1]}]
        draw::paint_box hvnsc 0.2 [expr {$y + 0.2}] [expr {$width - 0.2}] [expr {$y + 0.8}]
        draw::paint_box m1 0 [expr {$y + [lindex $rail 0]}] $width [expr {$y + [lindex $rail 1]}]
    }

    # Metal2 straps: VDD from the bottom rail to the top one, OUT up to the bus
    set bus [expr {$top + 2.0}]
    for {set column 0} {$column < $columns + 2} {incr column} {
        set x [expr {($column + 0.5) * $pitch_x}]
        draw::paint_box m2 [expr {$x + [lindex $vdd_strap 0]}] 0.35 [expr {$x + [lindex $vdd_strap 1]}] [expr {$top + 0.65}]
        for {set row 0} {$row <= $rows + 2} {incr row} {
            set y [expr {$row * $pitch_y + 0.5}]
            draw::paint_box via1 [expr {$x + [lindex $vdd_strap 0]}] [expr {$y - 0.1}] \
                [expr {$x + [lindex $vdd_strap 1]}] [expr {$y + 0.1}]
        }
        # OUT only over the core's columns, from the lowest core cascode's drain
        if {$column < 1 || $column > $columns} continue
        set xo [expr {$x + ([lindex $out_strap 0] + [lindex $out_strap 1]) / 2.0}]
        draw::out_column $xo [expr {$pitch_y + $cascode_y - 4.0}] $bus
    }
    # OUT bus on Metal4 above the top rail
    draw::paint_box m4 $pitch_x [expr {$bus - 0.5}] [expr {$width - $pitch_x}] [expr {$bus + 0.5}]
    draw::label_box OUT m4 $pitch_x [expr {$bus - 0.5}] [expr {$width - $pitch_x}] [expr {$bus + 0.5}]

    # per core row: VBP line to the trunk, the ten gate tracks to their lines
    # the group lines lie over the ring and the left column of dummies
    set lines_left [expr {-$well_margin - $ring_gap - $ring_width + 0.3}]
    for {set row 1} {$row <= $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        draw::paint_box m1 $pitch_x [expr {$y + [lindex $vbp 0]}] [expr {$trunk + 0.15}] [expr {$y + [lindex $vbp 1]}]
        draw::via via1 m1 m2 $trunk [expr {$y + ([lindex $vbp 0] + [lindex $vbp 1]) / 2.0}]
        set index 0
        foreach group $tracks {
            set x [expr {$lines_left + $line_pitch * $index}]
            set ty [expr {$y + [pdac::track_y $group]}]
            draw::paint_box m3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {($columns + 1) * $pitch_x}] [expr {$ty + 0.15}]
            draw::via via3 m3 m4 $x $ty
            incr index
        }
    }

    # ports at the lower edge, below the tie ring
    set bottom [expr {-$well_margin - $ring_gap - $ring_width - 0.5}]
    set index 0
    foreach group $tracks {
        set x [expr {$lines_left + $line_pitch * $index}]
        set ty [expr {$rows * $pitch_y + [pdac::track_y $group]}]
        draw::paint_box m4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$ty + 0.15}]
        draw::label_box $group m4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.5}]
        incr index
    }
    set vbp_top [expr {$rows * $pitch_y + [lindex $vbp 1]}]
    draw::paint_box m2 [expr {$trunk - 0.15}] $bottom [expr {$trunk + 0.15}] $vbp_top
    draw::label_box VBP m2 [expr {$trunk - 0.15}] $bottom [expr {$trunk + 0.15}] [expr {$bottom + 0.5}]
    draw::label_box VDD m1 0 [lindex $rail 0] $width [lindex $rail 1]

    # one N-well over the array and the trunk
    set well [list [expr {-$well_margin}] [expr {-$well_margin}] \
                  [expr {$trunk + 0.15 + $well_margin}] [expr {$top + [lindex $rail 1] + $well_margin}]]
    draw::paint_box nwell {*}$well
    # p-substrate tie ring around it
    lassign $well x1 y1 x2 y2
    set inner [list [expr {$x1 - $ring_gap}] [expr {$y1 - $ring_gap}] [expr {$x2 + $ring_gap}] [expr {$y2 + $ring_gap}]]
    lassign $inner x1 y1 x2 y2
    set w $ring_width
    set sides [list [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1] \
                      [list [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]] \
                      [list [expr {$x1 - $w}] $y1 $x1 $y2] \
                      [list $x2 $y1 [expr {$x2 + $w}] $y2]]
    foreach side $sides {
        lassign $side a b c d
        draw::paint_box hvpsd $a $b $c $d
        draw::paint_box m1 $a $b $c $d
    }
    lassign [lindex $sides 0] a b c d
    draw::label_box VSS m1 $a $b $c $d
    foreach side [list [list [expr {$x1 - $w + 0.2}] [expr {$y1 - $w + 0.2}] [expr {$x2 + $w - 0.2}] [expr {$y1 - 0.2}]] \
                      [list [expr {$x1 - $w + 0.2}] [expr {$y2 + 0.2}] [expr {$x2 + $w - 0.2}] [expr {$y2 + $w - 0.2}]] \
                      [list [expr {$x1 - $w + 0.2}] [expr {$y1 - 0.2}] [expr {$x1 - 0.2}] [expr {$y2 + 0.2}]] \
                      [list [expr {$x2 + 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + $w - 0.2}] [expr {$y2 + 0.2}]]] {
        draw::paint_box hvpsc {*}$side
    }
}

draw::run pdac_array PDAC pdac::draw [file dirname [file normalize [info script]]]
