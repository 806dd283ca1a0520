namespace eval ::opamp_half {
    # Groups by body net, from the outer edge to the centre column. The
    # input device is next to the centre, nearest its twin and the tail.
    variable groups {vss vdd tail}

    # MIM ROW (um)
    variable capm_gap    1.20   ;# between two capm on one bottom plate
    variable plate_clear 3.00   ;# last track to the bottom plates

    # Each bottom plate runs out to the left of its first capm, and its stub
    # leaves from that tab. The stub window there is 1 um wide and keeps
    # the stub pitch from any top plate's stub, which on a 2 um capm would
    # otherwise leave no room for both.
    variable tab_width   1.45
}

interp alias {} ::opamp_half::paint_rect {} ::paint::rect

# CAPACITORS
# Capacitors that share a bottom net sit side by side on one metal3 plate,
# and the plates follow each other in the order of the first capacitor on
# each. Returns the plates, each {net {cap ...}}.
proc ::opamp_half::plates {caps} {
    set plates {}
    foreach cap $caps {
        lassign $cap name key top bottom
        dict lappend plates $bottom $cap
    }
    return $plates
}

# The row of plates with its lower-left corner at the origin: its size,
# each capm {x y width length}, each bottom plate {x0 y0 x1 y1} and, for
# each terminal, its layer and the stretch of bottom edge that a stub may
# leave from, as ::stubs::draw takes them.
proc ::opamp_half::plate_row {sizes caps} {
    variable capm_gap
    variable tab_width
    set margin $::cap_leaf::plate_margin
    set top_inset [expr {$::cap_leaf::contact_inset - 0.005}]
    set mims {}
    set bottoms {}
    set terminals {}
    set height 0
    set plate_left 0
    dict for {bottom members} [plates $caps] {
        set capm_x [expr {$plate_left + $tab_width + $margin}]
        set plate_height 0
        foreach cap $members {
            lassign $cap name key top
            set side_x [::cap_leaf::side $sizes $key w opamp]
            set side_y [::cap_leaf::side $sizes $key l opamp]
            if {[dict exists $terminals $top]} {
                error "layout: two capacitors have the top plate $top"
            }
            lappend mims [list $capm_x $margin $side_x $side_y]
            dict set terminals $top [list m4 [expr {$capm_x + $top_inset}] \
                [expr {$capm_x + $side_x - $top_inset}] [expr {$margin + $top_inset}]]
            set plate_height [expr {max($plate_height, $side_y + 2 * $margin)}]
            set capm_x [expr {$capm_x + $side_x + $capm_gap}]
        }
        set plate_right [expr {$capm_x - $capm_gap + $margin}]
        lappend bottoms [list $plate_left 0 $plate_right $plate_height]
        if {[dict exists $terminals $bottom]} {
            error "layout: net $bottom is both a top and a bottom plate"
        }
        dict set terminals $bottom [list m3 $plate_left [expr {$plate_left + 2.2}] 0]
        set height [expr {max($height, $plate_height)}]
        set plate_left [expr {$plate_right + $::cap_leaf::plate_gap}]
    }
    set width [expr {$plate_left - $::cap_leaf::plate_gap}]
    return [dict create width $width height $height mims $mims bottoms $bottoms \
        terminals $terminals]
}

# The plates' x nearest the middle of [low, high] that leaves each
# terminal room for its stub between the columns below.
proc ::opamp_half::plates_x {row plates caps_y low high} {
    set middle [::paint::snap [expr {($low + $high) / 2.0}]]
    set steps [expr {int(ceil(($high - $low) / 0.1))}]
    for {set step 0} {$step <= $steps} {incr step} {
        foreach sign {1 -1} {
            set x [::paint::snap [expr {$middle + $sign * $step * 0.05}]]
            if {$x < $low - 1e-9 || $x > $high + 1e-9} {
                continue
            }
            if {![catch {::stubs::place $row $plates $x $caps_y}]} {
                return $x
            }
        }
    }
    error "layout: no place over the row of the op-amp half leaves every capacitor stub room"
}

# LAYOUT
# Draws cell NAME: the half's row and channel with its capacitors over the
# channel, its outer edge on the left. Options as ::row_leaf::draw takes
# them, less groups and width, and with right_margin.
proc ::opamp_half::draw {sizes name devices caps options} {
    variable groups
    variable plate_clear
    dict with options {}

    set row_width [expr {[::row_leaf::extent $sizes opamp $devices $groups $left_margin] + $right_margin}]
    set plates [plate_row $sizes $caps]
    set plates_width [dict get $plates width]
    set width [::paint::snap [expr {max($row_width, $left_margin + $plates_width + $right_margin)}]]

    dict set options groups $groups
    dict set options width $width
    set row [::row_leaf::draw $sizes opamp $name $devices $options]

    # MIM ROW
    set last_track [tcl::mathfunc::max {*}[dict values [dict get $row tracks]]]
    set caps_y [::paint::snap [expr {$last_track + $plate_clear}]]
    set caps_x [plates_x $row $plates $caps_y $left_margin \
        [expr {$width - $right_margin - $plates_width}]]
    foreach mim [dict get $plates mims] {
        lassign $mim x y side_x side_y
        ::cap_leaf::mim [expr {$caps_x + $x}] [expr {$caps_y + $y}] $side_x $side_y
    }
    foreach bottom [dict get $plates bottoms] {
        lassign $bottom x0 y0 x1 y1
        paint_rect m3 [expr {$caps_x + $x0}] [expr {$caps_y + $y0}] \
            [expr {$caps_x + $x1}] [expr {$caps_y + $y1}]
    }
    ::stubs::draw $row $plates $caps_x $caps_y

    dict set row height [expr {$caps_y + [dict get $plates height]}]
    return $row
}
