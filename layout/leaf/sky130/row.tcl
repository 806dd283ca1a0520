namespace eval ::row_leaf {
    # PITCHES (um)
    variable well_margin 1.2    ;# n-well edge to the first slot, room for the tap column
    variable group_gap   1.5    ;# between the groups of a row, over the n-well spacing
    variable track_clear 1.2    ;# device tops to the first track
}

interp alias {} ::row_leaf::units {} ::paint::units
interp alias {} ::row_leaf::paint_rect {} ::paint::rect

# A device sits in the group of its body net: the substrate for vss, an
# n-well of that net for a PMOS.
proc ::row_leaf::group_of {device} {
    lassign $device name kind key drain gate source body
    if {($kind eq "nmos") != ($body eq "vss")} {
        error "layout: $name is $kind on body $body; only NMOS sit in the substrate, on vss"
    }
    return $body
}

# Height a device needs under the common line of device tops.
proc ::row_leaf::depth {geometry kind} {
    set tap_width $::switch_leaf::tap_width
    if {$kind eq "nmos"} {
        return [expr {[dict get $geometry top] - [dict get $geometry low]}]
    }
    set height [expr {[dict get $geometry top] - [dict get $geometry bottom]}]
    return [expr {$height + 0.9 + $tap_width + 0.25}]
}

# The line of device tops over the bottom tap ring, for every device of
# every row that shares the channel.
proc ::row_leaf::top_line {sizes cell devices} {
    set tap_width $::switch_leaf::tap_width
    set deepest 0
    foreach device $devices {
        lassign $device name kind key
        lassign [::switch_leaf::device_size $sizes $key $cell] finger length fingers
        set geometry [::switch_leaf::outline $finger $length $fingers]
        set deepest [expr {max($deepest, [depth $geometry $kind])}]
    }
    return [expr {$tap_width + 0.4 + $deepest}]
}

proc ::row_leaf::first_track {top_line} {
    variable track_clear
    return [expr {$top_line + $track_clear}]
}

# Width of a row from its left margin to the end of its last group.
proc ::row_leaf::extent {sizes cell devices groups left_margin} {
    variable well_margin
    variable group_gap
    set cursor $left_margin
    foreach group $groups {
        set members 0
        set well [expr {$group ne "vss"}]
        set cursor [expr {$cursor + ($well ? $well_margin : 0.2)}]
        foreach device $devices {
            if {[group_of $device] ne $group} {
                continue
            }
            lassign $device name kind key
            lassign [::switch_leaf::device_size $sizes $key $cell] finger length fingers
            set geometry [::switch_leaf::outline $finger $length $fingers]
            set cursor [expr {$cursor + [dict get $geometry right] - [dict get $geometry left] + 0.4}]
            incr members
        }
        if {$members == 0} {
            error "layout: no device of $cell has body $group"
        }
        set cursor [expr {$cursor - 0.4 + ($well ? 0.3 : 0)}]
        if {$group ne [lindex $groups end]} {
            set cursor [expr {$cursor + $group_gap}]
        }
    }
    return $cursor
}

# LAYOUT
# Draws cell NAME: the devices in one row, grouped by body net from the
# left, and over them a channel of metal2 tracks at the heights of
# TRACK_Y, reached by a metal3 column from each gate, drain and source.
# Options: groups, track_y, top_line, left_margin, width, left_nets and
# right_nets (tracks run out to that edge). Returns what ::stubs::draw
# and the level above need.
proc ::row_leaf::draw {sizes cell name devices options} {
    variable well_margin
    variable group_gap
    set tap_width $::switch_leaf::tap_width
    set column_width $::switch_leaf::column_width
    set track_width $::switch_leaf::track_width
    dict with options {}

    foreach device $devices {
        set group [group_of $device]
        if {$group ni $groups} {
            error "layout: [lindex $device 0] has body $group, not one of $groups"
        }
    }

    # DEVICE CELLS
    set placed {}
    foreach device $devices {
        lassign $device device_name kind key drain gate source
        lassign [::switch_leaf::device_size $sizes $key $cell] finger length fingers
        set device_cell ${name}_[string map {@ h} $device_name]
        set geometry [::switch_leaf::device_cell $device_cell $kind $finger $length $fingers]
        dict set geometry cell $device_cell
        dict set geometry group [group_of $device]
        dict set geometry nets [list $drain $gate $source]
        dict set placed $device_name $geometry
    }

    ::switch_leaf::new_cell $name

    # ROW
    set columns {}
    set cursor $left_margin
    foreach group $groups {
        set well [expr {$group ne "vss"}]
        set group_left $cursor
        set cursor [expr {$cursor + ($well ? $well_margin : 0.2)}]
        lassign [::switch_leaf::place_group $placed $group $cursor $top_line] group_columns lowest slots_right
        lappend columns {*}$group_columns
        set cursor $slots_right

        # N-WELL
        # Tapped along its bottom to the group's body net.
        if {$well} {
            set x0 $group_left
            set x1 [expr {$slots_right + 0.3}]
            set tap_top [expr {$lowest - 0.9}]
            set tap_bottom [expr {$tap_top - $tap_width}]
            paint_rect nwell $x0 [expr {$tap_bottom - 0.25}] $x1 [expr {$top_line + 0.75}]
            ::switch_leaf::tap_strip [expr {$x0 + 0.3}] $tap_bottom [expr {$x1 - 0.3}] $tap_top nsd nsc
            lappend columns [list [expr {$x0 + 0.6}] \
                [expr {$tap_bottom + $tap_width / 2.0}] $group li]
            set cursor $x1
        }
        if {$group ne [lindex $groups end]} {
            set cursor [expr {$cursor + $group_gap}]
        }
    }
    if {$cursor > $width + 1e-9} {
        error [format "layout: the row of %s is %.3f um wide, over its %.3f um" $name $cursor $width]
    }

    # COLUMNS
    set spans {}
    set drawn_columns {}
    set half [expr {$column_width / 2.0}]
    foreach column $columns {
        lassign $column x y net from
        if {![dict exists $track_y $net]} {
            error "layout: net $net of $name has no track"
        }
        if {$from eq "li"} {
            ::switch_leaf::stack_to_metal2 $x $y li
        }
        ::switch_leaf::via_to_metal3 $x $y
        set track [dict get $track_y $net]
        paint_rect m3 [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$track + $half}]
        ::switch_leaf::via_to_metal3 $x $track
        lappend drawn_columns [list $x [expr {$y - $half}] [expr {$track + $half}] $net]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    ::switch_leaf::check_columns $drawn_columns

    # TRACKS
    set tracks {}
    set half [expr {$track_width / 2.0}]
    dict for {net y} $track_y {
        set to_left [expr {$net in $left_nets}]
        set to_right [expr {$net in $right_nets}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            set low [expr {$low - 0.23}]
            set high [expr {$high + 0.23}]
        } elseif {$to_left && $to_right} {
            set low 0
            set high $width
        } else {
            continue
        }
        if {$to_left} {
            set low 0
        }
        if {$to_right} {
            set high $width
        }
        dict set spans $net [list $low $high]
        dict set tracks $net $y
        paint_rect m2 $low [expr {$y - $half}] $high [expr {$y + $half}]
    }

    # FLATTEN
    ::switch_leaf::flatten_devices $placed

    return [dict create width $width tracks $tracks spans $spans \
        columns $drawn_columns track_width $track_width]
}
