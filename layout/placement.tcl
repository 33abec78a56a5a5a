# pdac_array placement table: reading and checking
#
# Sourced by layout/pdac_array.tcl before it draws anything, and run alone as
#   tclsh layout/placement.tcl TABLE
# which prints what is wrong with TABLE and exits 1, or exits 0.

namespace eval placement {
    # core of 13 rows by 12 columns
    variable rows 13
    variable columns 12
    # fingers of each group: DAC bit k 4 x 2^k, trim bit k 2^k, one spare
    variable counts [dict create G0 4 G1 8 G2 16 G3 32 G4 64 \
                         T0 1 T1 2 T2 4 T3 8 T4 16 dummy 1]
    variable groups {G0 G1 G2 G3 G4 T0 T1 T2 T3 T4}
}

# table as a list of rows, the top row first; errors for what can't be read
proc placement::read {path} {
    variable rows
    variable columns
    variable counts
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

# what is wrong with a table that reads: counts, centroids, T0, rows of G4
# and of the trim groups. Centroid failures come worst first.
proc placement::check {table} {
    variable rows
    variable columns
    variable counts
    variable groups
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
    foreach group $groups {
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

    # trim bit 0 in a slot nearest the centre
    set nearest Inf
    for {set x 0} {$x < $columns} {incr x} {
        for {set y 0} {$y < $rows} {incr y} {
            set nearest [expr {min($nearest, hypot($x - $centre_x, $y - $centre_y))}]
        }
    }
    foreach slot [dict get $slots T0] {
        set distance [expr {hypot([lindex $slot 0] - $centre_x, [lindex $slot 1] - $centre_y)}]
        if {$distance > $nearest + 1e-9} {
            lappend errors [format "T0 is %.2f pitches from the core's centre; the nearest slot is %.2f" \
                                $distance $nearest]
        }
    }

    # bit 4 in every row; each trim group in as many rows as it has fingers
    set without {}
    for {set y 0} {$y < $rows} {incr y} {
        set found 0
        foreach slot [dict get $slots G4] {
            if {[lindex $slot 1] == $y} { set found 1 }
        }
        if {!$found} { lappend without [expr {$rows - $y}] }
    }
    if {[llength $without]} {
        lappend errors "rows without G4, counted from the top: [join $without {, }]"
    }
    foreach group {T0 T1 T2 T3 T4} {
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

# table that passes, or an error naming every fault
proc placement::load {path} {
    lassign [placement::read $path] table errors
    if {![llength $errors]} {
        set errors [placement::check $table]
    }
    if {[llength $errors]} {
        error "placement: $path fails:\n  [join $errors "\n  "]"
    }
    return $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/placement.tcl TABLE"
        exit 2
    }
    if {[catch {placement::load [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
    puts "placement: [lindex $argv 0] passes"
}
