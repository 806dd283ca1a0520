namespace eval ::stubs {
    variable stub_width 0.40
    variable stub_pitch 0.80
}

interp alias {} ::stubs::paint_rect {} ::paint::rect
interp alias {} ::stubs::square {} ::paint::square
interp alias {} ::stubs::snap {} ::paint::snap

# CAPACITOR STUBS
# The x of a stub inside [low, high], as near the middle as the metal3
# columns of the row below and the stubs already placed allow.
proc ::stubs::column_x {net low high bottom top blocked} {
    variable stub_pitch
    set middle [expr {($low + $high) / 2.0}]
    set best {}
    for {set x [snap $low]} {$x <= $high + 1e-9} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach column $blocked {
            lassign $column other_x other_low other_high
            if {abs($x - $other_x) < $stub_pitch - 1e-6 && $bottom < $other_high && $other_low < $top} {
                set clear 0
                break
            }
        }
        if {$clear && ($best eq "" || abs($x - $middle) < abs($best - $middle))} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "layout: no room for the $net stub between x $low and $high"
    }
    return [snap $best]
}

# The x of each capacitor terminal's stub, as {net x ...}, in the order
# of the terminals.
proc ::stubs::place {row caps caps_x caps_y} {
    variable stub_width
    set tracks [dict get $row tracks]
    set blocked [dict get $row columns]
    set half [expr {$stub_width / 2.0}]
    set places {}
    dict for {net terminal} [dict get $caps terminals] {
        lassign $terminal layer low high edge
        set low [expr {$caps_x + $low + 0.6}]
        set high [expr {$caps_x + $high - 0.6}]
        set edge [expr {$caps_y + $edge}]
        set track [dict get $tracks $net]
        set x [column_x $net $low $high [expr {$track - $half}] $edge $blocked]
        lappend blocked [list $x [expr {$track - $half}] $edge $net]
        lappend places $net $x
    }
    return $places
}

# Each capacitor terminal drops on metal3 to its track in the channel
# below.
proc ::stubs::draw {row caps caps_x caps_y} {
    variable stub_width
    set tracks [dict get $row tracks]
    set spans [dict get $row spans]
    set half [expr {$stub_width / 2.0}]
    set track_half [expr {[dict get $row track_width] / 2.0}]

    foreach {net x} [place $row $caps $caps_x $caps_y] {
        lassign [dict get $caps terminals $net] layer low high edge
        set edge [expr {$caps_y + $edge}]
        set track [dict get $tracks $net]

        # The via3 under the top plate is held 1.34 um below the capm,
        # because its metal3 is not on the bottom plate's net.
        if {$layer eq "m4"} {
            set via_y [expr {$caps_y - 1.6}]
            paint_rect m4 [expr {$x - 0.3}] [expr {$via_y - 0.3}] [expr {$x + 0.3}] [expr {$edge + 0.3}]
            square via3 $x $via_y 0.32
            square m3 $x $via_y 0.44
            set stub_top $via_y
        } else {
            set stub_top [expr {$edge + 0.1}]
        }
        paint_rect m3 [expr {$x - $half}] [expr {$track - $half}] [expr {$x + $half}] $stub_top
        square via2 $x $track 0.28
        square m3 $x $track $stub_width

        lassign [dict get $spans $net] track_low track_high
        if {$x - 0.23 < $track_low} {
            paint_rect m2 [expr {$x - 0.23}] [expr {$track - $track_half}] \
                $track_low [expr {$track + $track_half}]
        }
        if {$x + 0.23 > $track_high} {
            paint_rect m2 $track_high [expr {$track - $track_half}] \
                [expr {$x + 0.23}] [expr {$track + $track_half}]
        }
    }
}
