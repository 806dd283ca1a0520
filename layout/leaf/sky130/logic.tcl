namespace eval ::logic_leaf {
    # SLOTS
    # {NMOS PMOS} from the left, "" for none. The two devices of a slot share
    # their column places, so a gate that both take is one column.
    variable slots {
        {nand1_b nand1_d} {nand1_a nand1_c} {inv1_n inv1_p}
        {nand2_b nand2_d} {nand2_a nand2_c} {inv2_n inv2_p}
        {enb_n enb_p} {readyb_n readyb_p} {ok_n ok_p}
    }
    for {set stage 1} {$stage <= 3} {incr stage} {
        lappend slots [list pass${stage}_n pass${stage}_p] [list clear$stage {}] \
            [list invr${stage}_n invr${stage}_p] [list invq${stage}_n invq${stage}_p]
    }
    lappend slots {nor_a nor_c} {nor_b nor_d} {bufb_n bufb_p} {buf_n buf_p} \
        {run_a run_c} {run_b run_d} {hold_n hold_p} {cm_b cm_d} {cm_a cm_c} {cm_n cm_p}
    unset stage

    # PITCHES (um)
    variable well_clear  0.40   ;# n-well to the substrate ring
    variable well_margin 1.20   ;# n-well edge to the first slot, room for the tap column
    variable track_clear 1.20   ;# device tops to the nearest track
    variable slot_gap    0.40
}

interp alias {} ::logic_leaf::units {} ::paint::units
interp alias {} ::logic_leaf::paint_rect {} ::paint::rect

# CHANNEL ROUTING
# Levels for the nets from the bottom up, left edge first. Where an NMOS
# column and a PMOS column share a place, the NMOS net must lie lower,
# since the one column rises to its track and the other drops to its own.
# Nets on one level keep a metal2 space apart.
proc ::logic_leaf::levels {spans below} {
    set levels {}
    set left [dict keys $spans]
    set level 0
    while {[llength $left] > 0} {
        set ready {}
        foreach net $left {
            set blocked 0
            foreach pair $below {
                lassign $pair low high
                if {$high eq $net && $low in $left} {
                    set blocked 1
                    break
                }
            }
            if {!$blocked} {
                lappend ready [list $net {*}[dict get $spans $net]]
            }
        }
        if {[llength $ready] == 0} {
            error "layout: logic nets [join $left {, }] need each other lower"
        }
        set end -1e9
        set placed {}
        foreach entry [lsort -real -index 1 $ready] {
            lassign $entry net low high
            if {$low >= $end + 0.14 - 1e-9} {
                dict set levels $net $level
                lappend placed $net
                set end $high
            }
        }
        set kept {}
        foreach net $left {
            if {$net ni $placed} {
                lappend kept $net
            }
        }
        set left $kept
        incr level
    }
    return $levels
}

# LAYOUT
# Draws cell NAME: the NMOS row on the substrate at the bottom, the PMOS row
# upside down in an n-well at the top, the channel of metal2 tracks between
# them and a substrate tap ring round the whole. Ports in left_nets and
# right_nets have their tracks run out to that edge and are pinned there.
# Returns the size and the height of every track.
proc ::logic_leaf::draw {sizes name left_nets right_nets} {
    variable slots
    variable well_clear
    variable well_margin
    variable track_clear
    variable slot_gap
    set tap_width $::switch_leaf::tap_width
    set column_width $::switch_leaf::column_width
    set track_width $::switch_leaf::track_width
    set track_pitch $::switch_leaf::track_pitch

    # DEVICE CELLS
    set devices {}
    foreach device [dict get $::netlist::cells logic devices] {
        dict set devices [lindex $device 0] $device
    }
    set geometries {}
    set slot_widths {}
    set deepest [dict create nmos 0 pmos 0]
    foreach slot $slots {
        set slot_width 0
        foreach device_name $slot kind {nmos pmos} {
            if {$device_name eq ""} {
                continue
            }
            if {![dict exists $devices $device_name]} {
                error "layout: logic has no device $device_name"
            }
            lassign [dict get $devices $device_name] - device_kind key drain gate source body
            if {$device_kind ne $kind || $body ne [expr {$kind eq "nmos" ? "vss" : "vdd"}]} {
                error "layout: logic $device_name is $device_kind on $body, not in the $kind row"
            }
            if {[dict exists $geometries $device_name]} {
                error "layout: logic $device_name has two slots"
            }
            lassign [::switch_leaf::device_size $sizes $key logic] finger length fingers
            set cell ${name}_$device_name
            set geometry [::switch_leaf::device_cell $cell $kind $finger $length $fingers]
            dict set geometry cell $cell
            dict set geometry nets [list $drain $gate $source]
            dict set geometries $device_name $geometry
            set slot_width [expr {max($slot_width, [dict get $geometry right] - [dict get $geometry left])}]
            dict set deepest $kind [expr {max([dict get $deepest $kind], [::row_leaf::depth $geometry $kind])}]
        }
        lappend slot_widths $slot_width
    }
    foreach device_name [dict keys $devices] {
        if {![dict exists $geometries $device_name]} {
            error "layout: logic $device_name has no slot"
        }
    }

    # SLOT PLACES
    # Both devices of a slot are centred on it; they must have the same
    # column places.
    set well_left [expr {$tap_width + $well_clear}]
    set cursor [expr {$well_left + $well_margin}]
    set centres {}
    foreach slot $slots slot_width $slot_widths {
        set centre [expr {$cursor + $slot_width / 2.0}]
        lappend centres $centre
        set cursor [expr {$cursor + $slot_width + $slot_gap}]
        lassign $slot nmos pmos
        if {$nmos ne "" && $pmos ne ""} {
            foreach field {first last} {
                if {abs([dict get $geometries $nmos $field] - [dict get $geometries $pmos $field]) > 1e-9} {
                    error "layout: logic $nmos and $pmos differ in their column places"
                }
            }
        }
    }
    set well_right [expr {$cursor - $slot_gap + 0.3}]
    set width [expr {$well_right + $well_clear + $tap_width}]

    # COLUMNS
    # {x pad-y net row} for each pad; the pad heights are from the line of
    # device tops, upwards in the NMOS row and downwards in the PMOS row.
    set columns {}
    foreach slot $slots centre $centres {
        foreach device_name $slot row {nmos pmos} {
            if {$device_name eq ""} {
                continue
            }
            set geometry [dict get $geometries $device_name]
            set top [dict get $geometry top]
            lassign [dict get $geometry nets] drain gate source
            lappend columns \
                [list [expr {$centre + [dict get $geometry gate_x]}] [expr {[dict get $geometry gate_y] - $top}] $gate $row] \
                [list $centre [expr {[dict get $geometry middle] - $top}] $drain $row] \
                [list [expr {$centre + [dict get $geometry source_x]}] [expr {[dict get $geometry source_y] - $top}] $source $row]
        }
    }
    set tap_x [expr {$well_left + 0.6}]
    lappend columns [list $tap_x 0 vdd tap]

    # SPANS AND ORDER
    set spans {}
    foreach column $columns {
        lassign $column x - net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x - 0.23)}] [expr {max($high, $x + 0.23)}]]
        } else {
            dict set spans $net [list [expr {$x - 0.23}] [expr {$x + 0.23}]]
        }
    }
    foreach net [concat $left_nets $right_nets] {
        if {$net ni [dict get $::netlist::cells logic ports]} {
            error "layout: logic has no port $net"
        }
        if {![dict exists $spans $net]} {
            error "layout: logic port $net has no column"
        }
    }
    dict for {net span} $spans {
        lassign $span low high
        if {$net in $left_nets} {
            set low 0
        }
        if {$net in $right_nets} {
            set high $width
        }
        dict set spans $net [list $low $high]
    }
    set pitch $::switch_leaf::column_pitch
    set below {}
    foreach upper $columns {
        lassign $upper x - net row
        if {$row eq "nmos"} {
            continue
        }
        foreach lower $columns {
            lassign $lower other_x - other_net other_row
            if {$other_row ne "nmos" || abs($x - $other_x) >= $pitch - 1e-6} {
                continue
            }
            if {$other_net eq $net && abs($x - $other_x) < 1e-9} {
                continue
            }
            if {$other_net eq $net} {
                error [format "layout: logic columns of %s at x %.3f and %.3f are too close" $net $x $other_x]
            }
            if {[list $other_net $net] ni $below} {
                lappend below [list $other_net $net]
            }
        }
    }
    set levels [levels $spans $below]
    set count [expr {[tcl::mathfunc::max {*}[dict values $levels]] + 1}]

    # HEIGHTS
    set nmos_line [expr {$tap_width + 0.4 + [dict get $deepest nmos]}]
    set first_track [expr {$nmos_line + $track_clear}]
    set pmos_line [expr {$first_track + ($count - 1) * $track_pitch + $track_clear}]
    set track_y {}
    dict for {net level} $levels {
        dict set track_y $net [expr {$first_track + $level * $track_pitch}]
    }
    set well_bottom [expr {$pmos_line - 0.75}]
    set tap_bottom [expr {$pmos_line + [dict get $deepest pmos] - 0.25 - $tap_width}]
    set tap_top [expr {$tap_bottom + $tap_width}]
    set well_top [expr {$tap_top + 0.25}]
    set height [expr {$well_top + $well_clear + $tap_width}]

    # DEVICES
    ::switch_leaf::new_cell $name
    foreach slot $slots centre $centres {
        lassign $slot nmos pmos
        if {$nmos ne ""} {
            set geometry [dict get $geometries $nmos]
            set y [expr {$nmos_line - [dict get $geometry top]}]
            getcell [dict get $geometry cell] child 0 0 parent [units $centre]i [units $y]i
        }
        if {$pmos ne ""} {
            set geometry [dict get $geometries $pmos]
            set y [expr {$pmos_line + [dict get $geometry top]}]
            getcell [dict get $geometry cell] v child 0 0 parent [units $centre]i [units $y]i
        }
    }

    # N-WELL
    paint_rect nwell $well_left $well_bottom $well_right $well_top
    ::switch_leaf::tap_strip [expr {$well_left + 0.3}] $tap_bottom \
        [expr {$well_right - 0.3}] $tap_top nsd nsc
    ::switch_leaf::stack_to_metal2 $tap_x [expr {$tap_bottom + $tap_width / 2.0}] li

    # COLUMN METAL
    set half [expr {$column_width / 2.0}]
    foreach column $columns {
        lassign $column x offset net row
        switch -- $row {
            nmos {set y [expr {$nmos_line + $offset}]}
            pmos {set y [expr {$pmos_line - $offset}]}
            tap  {set y [expr {$tap_bottom + $tap_width / 2.0}]}
        }
        set track [dict get $track_y $net]
        ::switch_leaf::via_to_metal3 $x $y
        paint_rect m3 [expr {$x - $half}] [expr {min($y, $track) - $half}] \
            [expr {$x + $half}] [expr {max($y, $track) + $half}]
        ::switch_leaf::via_to_metal3 $x $track
    }

    # TRACKS
    set half [expr {$track_width / 2.0}]
    dict for {net span} $spans {
        lassign $span low high
        set y [dict get $track_y $net]
        paint_rect m2 $low [expr {$y - $half}] $high [expr {$y + $half}]
    }

    # SUBSTRATE RING
    ::switch_leaf::tap_ring 0 0 $width $height psd psc
    set vss_y [dict get $track_y vss]
    if {"vss" in $left_nets} {
        ::switch_leaf::stack_to_metal2 [expr {$tap_width / 2.0}] $vss_y li
    }
    if {"vss" in $right_nets} {
        ::switch_leaf::stack_to_metal2 [expr {$width - $tap_width / 2.0}] $vss_y li
    }

    # PINS
    set index 1
    foreach net [dict get $::netlist::cells logic ports] {
        set y [dict get $track_y $net]
        set ends {}
        if {$net in $left_nets} {
            lappend ends 0 1.0
        }
        if {$net in $right_nets} {
            lappend ends [expr {$width - 1.0}] $width
        }
        foreach {x0 x1} $ends {
            paint_rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            label $net c metal2
            port make $index
            port use [switch -- $net {vdd {list power} vss {list ground} default {list signal}}]
            port class inout
        }
        incr index
    }
    property FIXED_BBOX "0 0 [units $width] [units $height]"

    # FLATTEN
    ::switch_leaf::flatten_devices $geometries
    return [dict create width $width height $height tracks $track_y \
        track_width $track_width]
}
