# ndac_array: the NMOS sink array, drawn from the kit's sg13_hv_nmos generator
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ndac_array.tcl
#
# writes build/layout/ndac_array.gds. NDAC_PLACEMENT names another placement
# table and NDAC_GDS another output, for tests.
#
# A slot is one finger stack: the 3u/4u mirror finger with its own 6u/1u
# cascode above it in the same column, joined by their own mid node on
# Metal1. The core's slots come from the placement table; a ring of dummy
# slots (gate, drain and source at VSS) surrounds it. A p-substrate tie
# stripe runs under every row's VSS rail and a tie ring surrounds the whole,
# so no N+ lies more than about 6 um from a tie (LU.b).
#
# Routes, all straight:
#   Metal1  VSS rail per row, joined to the ring's sides; VBN line per core
#           row, a stub up to each active mirror gate
#   Metal2  per column a VSS strap over the mirror sources, from the ring's
#           bottom side to its top side; per core column OUT over the
#           cascode drains; a stub from each cascode gate down to its
#           track; the VBN trunk right of the straps
#   Metal3  six gate tracks per row, N4..N0 then C from the top
#   Metal4  one vertical line per gate group at the left edge; OUT bus on top
#
# VSS is the ring, labelled on its bottom and top sides, where the level
# above feeds it; the straps carry each column's current to both, so the
# drop peaks mid-array and the placement balances the groups over it (DR22).

source [file join [file dirname [file normalize [info script]]] placement.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ndac {
    # slot pitch; the mirror's active is 4.68 wide, Act.b 0.21, and its
    # thick-oxide marker (5.22) merges with the next one's
    variable pitch_x 5.2
    # row pitch: tie stripe, VBN, mirror, mid node, cascode, gate contact
    variable pitch_y 12.8
    # device origins above the row's base
    variable mirror_y 3.6
    variable cascode_y 9.0
    # tie stripe and VSS rail, VBN line
    variable rail {0.0 1.0}
    variable vbn {1.3 1.6}
    # Metal2, x from the slot's centre: the VSS strap 2 um wide, centred on
    # the mirror's source strip, 7 Ohm end to end, about 0.01 mV mid-column
    # at full scale (DR22); OUT on the cascode's drain strip
    variable vss_strap {1.19 3.19}
    variable out_strap {-0.79 -0.59}
    # the generator's Metal1 from each device's origin: the mirror's drain
    # and source columns (outer edges) and its gate contact's bottom; the
    # cascode's drain and source columns and its gate contact's top
    variable mirror_m1 {-2.32 2.34}
    variable mirror_gate -1.705
    variable cascode_m1 {-0.84 0.82}
    variable cascode_source 0.56
    variable cascode_gate 3.205
    # mid node band over the mirror's drain column top (1.525)
    variable mid {1.25 1.8}
    # cascode gate contact, centre height
    variable gate_y 12.125
    # gate tracks from the top, under the gate contact's via pad; a slot's
    # stub runs down to its group's
    variable tracks {N4 N3 N2 N1 N0 C}
    variable track_top 11.4
    variable track_pitch 0.75
    # Metal4 group lines over the ring's left side
    variable line_pitch 0.6
    # VBN trunk, clear of the last strap
    variable trunk_gap 0.6
    # tie ring: gap to the slots, width; a 2 um side is 45 squares of Metal1
    # (5 Ohm), about 0.06 mV from its middle to its ends with half the
    # full-scale 187 uA
    variable ring_gap 0.5
    variable ring_width 2.0
}

# the three device cells, from the kit's generator
proc ndac::devices {} {
    # mirror 3u/4u: gate contact below, the source's Metal2 strip under the VSS strap;
    # cascode 6u/1u: gate contact above, the drain's Metal2 strip becomes OUT
    draw::stack_cells ndac sg13_hv_nmos 3 4 6 1
}

proc ndac::track_y {group} {
    variable tracks
    variable track_top
    variable track_pitch
    return [draw::track_y $tracks $track_top $track_pitch $group]
}

# a slot centred at x on the row based at y; group is N0..N4, C or dummy
proc ndac::slot {group x y} {
    variable mirror_y
    variable cascode_y
    variable vbn
    variable mirror_m1
    variable mirror_gate
    variable cascode_m1
    variable cascode_source
    variable cascode_gate
    variable mid
    variable gate_y
    set mirror [expr {$y + $mirror_y}]
    set cascode [expr {$y + $cascode_y}]
    draw::place ndac_mirror $x $mirror
    # mid node: mirror drain (left) across, then up into the cascode's
    # source column, which starts 3.025 below its origin
    set band [expr {$mirror + [lindex $mid 0]}]
    draw::paint_box m1 [expr {$x + [lindex $mirror_m1 0]}] $band \
        [expr {$x + [lindex $cascode_m1 1]}] [expr {$mirror + [lindex $mid 1]}]
    draw::paint_box m1 [expr {$x + $cascode_source}] $band \
        [expr {$x + [lindex $cascode_m1 1]}] [expr {$cascode - 2.7}]
    if {$group eq "dummy"} {
        draw::place ndac_cascode_dummy $x $cascode
        # gate, drain and source to VSS: from the mirror's gate contact up to
        # its columns (from -1.335), from the cascode's gate contact down
        # over its columns' tops (2.835)
        draw::paint_box m1 [expr {$x + [lindex $mirror_m1 0]}] [expr {$mirror + $mirror_gate}] \
            [expr {$x + [lindex $mirror_m1 1]}] [expr {$mirror + $mirror_gate + 0.505}]
        draw::paint_box m1 [expr {$x + [lindex $cascode_m1 0]}] [expr {$cascode + $cascode_gate - 0.605}] \
            [expr {$x + [lindex $cascode_m1 1]}] [expr {$cascode + $cascode_gate}]
        return
    }
    draw::place ndac_cascode $x $cascode
    # mirror gate to VBN, into its contact
    draw::paint_box m1 [expr {$x - 0.3}] [expr {$y + [lindex $vbn 0]}] \
        [expr {$x + 0.3}] [expr {$mirror + $mirror_gate + 0.055}]
    # cascode gate down to its group's track
    set track [expr {$y + [ndac::track_y $group]}]
    draw::via via1 m1 m2 $x [expr {$y + $gate_y}]
    draw::paint_box m2 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] [expr {$y + $gate_y + 0.15}]
    draw::via via2 m2 m3 $x $track
}

# the whole array from a checked table (top row first)
proc ndac::draw {table} {
    variable pitch_x
    variable pitch_y
    variable rail
    variable vbn
    variable vss_strap
    variable out_strap
    variable cascode_y
    variable tracks
    variable line_pitch
    variable trunk_gap
    variable ring_gap
    variable ring_width

    set rows [llength $table]
    set columns [llength [lindex $table 0]]
    # slots with the ring: column 0 and columns + 1, row 0 and rows + 1
    set width [expr {($columns + 2) * $pitch_x}]
    set top [expr {($rows + 2) * $pitch_y}]

    ndac::devices
    cellname create ndac_array
    load ndac_array
    select top cell

    # slots, row 0 at the bottom
    draw::slots $table $pitch_x $pitch_y ndac::slot

    # VBN trunk right of the last strap; the ring outside it
    set trunk [expr {$width - 0.5 * $pitch_x + [lindex $vss_strap 1] + $trunk_gap + 0.15}]
    set left [expr {-$ring_gap}]
    set right [expr {$trunk + 0.15 + $ring_gap}]
    set bottom [expr {-$ring_gap}]
    set ceiling [expr {$top + [lindex $rail 1] + $ring_gap}]
    set w $ring_width

    # tie stripe under every row, and one above the top row; its VSS rail
    # runs on to the ring's left and right sides
    for {set row 0} {$row <= $rows + 2} {incr row} {
        set y [expr {$row * $pitch_y}]
        draw::paint_box hvpsd 0 [expr {$y + [lindex $rail 0]}] $width [expr {$y + [lindex $rail 1]}]
        draw::paint_box hvpsc 0.2 [expr {$y + 0.2}] [expr {$width - 0.2}] [expr {$y + 0.8}]
        draw::paint_box m1 [expr {$left - $w}] [expr {$y + [lindex $rail 0]}] \
            [expr {$right + $w}] [expr {$y + [lindex $rail 1]}]
    }

    # p-substrate tie ring, Metal1 over it
    set sides [list [list [expr {$left - $w}] [expr {$bottom - $w}] [expr {$right + $w}] $bottom] \
                    [list [expr {$left - $w}] $ceiling [expr {$right + $w}] [expr {$ceiling + $w}]] \
                    [list [expr {$left - $w}] $bottom $left $ceiling] \
                    [list $right $bottom [expr {$right + $w}] $ceiling]]
    foreach side $sides {
        lassign $side a b c d
        draw::paint_box hvpsd $a $b $c $d
        draw::paint_box m1 $a $b $c $d
        draw::paint_box hvpsc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }

    # Metal2 straps: VSS from the ring's bottom side to its top side, joined
    # to every rail and to both sides; OUT up to the bus over the top side
    set bus [expr {$ceiling + $w / 2.0}]
    for {set column 0} {$column < $columns + 2} {incr column} {
        set x [expr {($column + 0.5) * $pitch_x}]
        set x1 [expr {$x + [lindex $vss_strap 0]}]
        set x2 [expr {$x + [lindex $vss_strap 1]}]
        draw::paint_box m2 $x1 [expr {$bottom - $w}] $x2 [expr {$ceiling + $w}]
        for {set row 0} {$row <= $rows + 2} {incr row} {
            set y [expr {$row * $pitch_y}]
            draw::paint_box via1 [expr {$x1 + 0.1}] [expr {$y + [lindex $rail 0] + 0.2}] \
                [expr {$x2 - 0.1}] [expr {$y + [lindex $rail 1] - 0.2}]
        }
        draw::paint_box via1 [expr {$x1 + 0.1}] [expr {$bottom - $w + 0.2}] [expr {$x2 - 0.1}] [expr {$bottom - 0.2}]
        draw::paint_box via1 [expr {$x1 + 0.1}] [expr {$ceiling + 0.2}] [expr {$x2 - 0.1}] [expr {$ceiling + $w - 0.2}]
        # OUT only over the core's columns, from the lowest core cascode's drain
        if {$column < 1 || $column > $columns} continue
        set xo [expr {$x + ([lindex $out_strap 0] + [lindex $out_strap 1]) / 2.0}]
        draw::out_column $xo [expr {$pitch_y + $cascode_y - 3.0}] $bus
    }
    # OUT bus on Metal4 over the ring's top side
    draw::paint_box m4 $pitch_x [expr {$bus - 0.5}] [expr {$width - $pitch_x}] [expr {$bus + 0.5}]
    draw::label_box OUT m4 $pitch_x [expr {$bus - 0.5}] [expr {$width - $pitch_x}] [expr {$bus + 0.5}]

    # per core row: VBN line to the trunk, the six gate tracks to their lines
    # over the ring's left side and the left column of dummies
    set lines_left [expr {$left - $w + 0.3}]
    for {set row 1} {$row <= $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        draw::paint_box m1 $pitch_x [expr {$y + [lindex $vbn 0]}] [expr {$trunk + 0.15}] [expr {$y + [lindex $vbn 1]}]
        draw::via via1 m1 m2 $trunk [expr {$y + ([lindex $vbn 0] + [lindex $vbn 1]) / 2.0}]
        set index 0
        foreach group $tracks {
            set x [expr {$lines_left + $line_pitch * $index}]
            set ty [expr {$y + [ndac::track_y $group]}]
            draw::paint_box m3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {($columns + 1) * $pitch_x}] [expr {$ty + 0.15}]
            draw::via via3 m3 m4 $x $ty
            incr index
        }
    }

    # ports: gate lines and VBN at the lower edge, below the ring; VSS on
    # the ring's bottom and top sides
    set edge [expr {$bottom - $w - 0.5}]
    set index 0
    foreach group $tracks {
        set x [expr {$lines_left + $line_pitch * $index}]
        set ty [expr {$rows * $pitch_y + [ndac::track_y $group]}]
        draw::paint_box m4 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$ty + 0.15}]
        draw::label_box $group m4 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$edge + 0.5}]
        incr index
    }
    set vbn_top [expr {$rows * $pitch_y + [lindex $vbn 1]}]
    draw::paint_box m2 [expr {$trunk - 0.15}] $edge [expr {$trunk + 0.15}] $vbn_top
    draw::label_box VBN m2 [expr {$trunk - 0.15}] $edge [expr {$trunk + 0.15}] [expr {$edge + 0.5}]
    foreach side [lrange $sides 0 1] {
        draw::label_box VSS m1 {*}$side
    }
}

draw::run ndac_array NDAC ndac::draw [file dirname [file normalize [info script]]]
