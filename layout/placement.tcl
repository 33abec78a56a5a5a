# Placement tables of the DAC arrays: reading and checking
#
# Sourced by layout/pdac_array.tcl and layout/ndac_array.tcl before they draw
# anything, and run alone as
#   tclsh layout/placement.tcl TABLE [ARRAY]
# which prints what is wrong with TABLE as a table of ARRAY (pdac_array
# unless named) and exits 1, or exits 0.

namespace eval placement {
    # Per array: the core's rows and columns; the fingers of each group; the
    # groups whose centroids must lie at the core's centre; the group that
    # must take the slots nearest the centre; the group found in every row;
    # the groups spread over as many rows as they have fingers.
    variable arrays [dict create]
    # source: 13 x 12 core; DAC bit k 4 x 2^k, trim bit k 2^k, one spare
    dict set arrays pdac_array [dict create \
        rows 13 columns 12 \
        counts {G0 4 G1 8 G2 16 G3 32 G4 64 T0 1 T1 2 T2 4 T3 8 T4 16 dummy 1} \
        centred {G0 G1 G2 G3 G4 T0 T1 T2 T3 T4} \
        nearest T0 every_row G4 spread {T0 T1 T2 T3 T4}]
    # sink: 10 x 14 core; DAC bit k 4 x 2^k, centring cell 16. Ten rows give
    # N1's eight fingers a row each, and the even grid has four slots at
    # equal distance from the centre, N0's four.
    dict set arrays ndac_array [dict create \
        rows 10 columns 14 \
        counts {N0 4 N1 8 N2 16 N3 32 N4 64 C 16} \
        centred {N0 N1 N2 N3 N4 C} \
        nearest N0 every_row N4 spread {N1 N2 N3 C}]
}

# the rules of a named array, or an error
proc placement::rules {array} {
    variable arrays
    if {![dict exists $arrays $array]} {
        error "placement: no array '$array'; known: [join [dict keys $arrays] {, }]"
    }
    return [dict get $arrays $array]
}

# table as a list of rows, the top row first; errors for what can't be read
proc placement::read {path rules} {
    set rows [dict get $rules rows]
    set columns [dict get $rules columns]
    set counts [dict get $rules counts]
    set table {}
    set errors {}
    if {[catch {open $path r} channel]} {
        return [list {} [list "can't read $path"]]
    }
    set lines [split [::read $channel] "\n"]
    close $channel
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend table [regexp -all -inline {\S+} $line]
    }
    if {[llength $table] != $rows} {
        lappend errors "the table has [llength $table] rows, not $rows"
    }
    set number 0
    foreach row $table {
        incr number
        if {[llength $row] != $columns} {
            lappend errors "row $number from the top has [llength $row] slots, not $columns"
        }
        set column 0
        foreach group $row {
            incr column
            if {![dict exists $counts $group]} {
                lappend errors "unknown group '$group' in row $number from the top, column $column"
            }
        }
    }
    return [list $table $errors]
}

# what is wrong with a table that reads: counts, centroids, the central
# group, the group in every row, the spread groups' rows. Centroid failures
# come worst first.
proc placement::check {table rules} {
    set rows [dict get $rules rows]
    set columns [dict get $rules columns]
    set counts [dict get $rules counts]
    set errors {}

    # slots of each group as {column row}, row 0 at the bottom
    set slots [dict create]
    foreach group [dict keys $counts] { dict set slots $group {} }
    set row [expr {$rows - 1}]
    foreach line $table {
        set column 0
        foreach group $line {
            if {[dict exists $slots $group]} {
                dict lappend slots $group [list $column $row]
            }
            incr column
        }
        incr row -1
    }

    foreach group [dict keys $counts] {
        set have [llength [dict get $slots $group]]
        set want [dict get $counts $group]
        if {$have != $want} {
            lappend errors "$group has $have slots, not $want"
        }
    }

    # centroid within half a pitch of the core's centre, in x and in y
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]
    set off {}
    foreach group [dict get $rules centred] {
        set list [dict get $slots $group]
        if {[llength $list] == 0} continue
        set sum_x 0.0
        set sum_y 0.0
        foreach slot $list {
            set sum_x [expr {$sum_x + [lindex $slot 0]}]
            set sum_y [expr {$sum_y + [lindex $slot 1]}]
        }
        set dx [expr {abs($sum_x / [llength $list] - $centre_x)}]
        set dy [expr {abs($sum_y / [llength $list] - $centre_y)}]
        set worst [expr {max($dx, $dy)}]
        if {$worst > 0.5 + 1e-9} {
            lappend off [list $worst [format \
                "centroid of %s is %.2f columns and %.2f rows from the core's centre (at most 0.5)" \
                $group $dx $dy]]
        }
    }
    foreach item [lsort -real -decreasing -index 0 $off] {
        lappend errors [lindex $item 1]
    }

    # the central group's fingers in the slots nearest the centre: as near
    # as the group's k-th nearest slot, for k fingers
    set nearest [dict get $rules nearest]
    set fingers [dict get $counts $nearest]
    set distances {}
    for {set x 0} {$x < $columns} {incr x} {
        for {set y 0} {$y < $rows} {incr y} {
            lappend distances [expr {hypot($x - $centre_x, $y - $centre_y)}]
        }
    }
    set reach [lindex [lsort -real $distances] [expr {$fingers - 1}]]
    foreach slot [dict get $slots $nearest] {
        set distance [expr {hypot([lindex $slot 0] - $centre_x, [lindex $slot 1] - $centre_y)}]
        if {$distance > $reach + 1e-9} {
            if {$fingers == 1} {
                lappend errors [format "%s is %.2f pitches from the core's centre; the nearest slot is %.2f" \
                                    $nearest $distance $reach]
            } else {
                lappend errors [format \
                    "%s is %.2f pitches from the core's centre; the nearest %d slots are within %.2f" \
                    $nearest $distance $fingers $reach]
            }
        }
    }

    # one group in every row; each spread group in as many rows as it has fingers
    set every [dict get $rules every_row]
    set without {}
    for {set y 0} {$y < $rows} {incr y} {
        set found 0
        foreach slot [dict get $slots $every] {
            if {[lindex $slot 1] == $y} { set found 1 }
        }
        if {!$found} { lappend without [expr {$rows - $y}] }
    }
    if {[llength $without]} {
        lappend errors "rows without $every, counted from the top: [join $without {, }]"
    }
    foreach group [dict get $rules spread] {
        set used {}
        foreach slot [dict get $slots $group] {
            if {[lindex $slot 1] ni $used} { lappend used [lindex $slot 1] }
        }
        set want [expr {min([dict get $counts $group], $rows)}]
        if {[llength [dict get $slots $group]] == [dict get $counts $group]
                && [llength $used] < $want} {
            lappend errors "$group lies in [llength $used] rows, not $want"
        }
    }
    return $errors
}

# table that passes as one of the array's, or an error naming every fault;
# the source array's script names no array
proc placement::load {path {array pdac_array}} {
    set rules [placement::rules $array]
    lassign [placement::read $path $rules] table errors
    if {![llength $errors]} {
        set errors [placement::check $table $rules]
    }
    if {[llength $errors]} {
        error "placement: $path fails as a table of $array:\n  [join $errors "\n  "]"
    }
    return $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh layout/placement.tcl TABLE \[ARRAY\]"
        exit 2
    }
    set array pdac_array
    if {[llength $argv] == 2} { set array [lindex $argv 1] }
    if {[catch {placement::load [lindex $argv 0] $array} message]} {
        puts stderr $message
        exit 1
    }
    puts "placement: [lindex $argv 0] passes as a table of $array"
}
