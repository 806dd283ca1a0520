namespace eval ::unit_cap {
    # VARIANTS
    # {letter cell bottom-net half}; the top plate is on the half's summing node.
    variable variants {
        {P unit_cap_cs_p csp p}
        {N unit_cap_cs_n csn n}
        {p unit_cap_ci_p outp p}
        {n unit_cap_ci_n outn n}
        {d unit_cap_dummy vss {}}
    }

    # Metal2 tracks under each row, from the bottom up.
    variable tracks {csp outp vss outn csn}

    # GEOMETRY (um, from the capm edges)
    # Across a column gap, left to right: the tab that carries the bottom
    # plate down to its track, the p summing-node track, the n one, then the
    # next unit. The column gap is split between the two cells at the
    # boundary. The top plates are wider than 3 um, so every other metal4
    # keeps 0.4 um from them.
    variable plate_margin 0.20   ;# metal3 round the capm
    variable contact_inset 0.20  ;# capm round the via3 array
    variable tab_end      0.50   ;# tab from the capm's right edge
    variable via_centre   0.28   ;# via2 (and a dummy's via3) on the tab
    variable sum_p        {0.90 1.30}
    variable sum_n        {1.60 2.00}
    variable boundary     1.45   ;# column boundary, from the capm's right edge
    variable column_gap   2.21   ;# capm to capm across a column gap
    variable row_gap      1.60
    variable track_width  0.40
    variable track_margin 0.50   ;# lowest and highest track centre inside the capm
    variable stub_width   0.40
}

interp alias {} ::unit_cap::units {} ::paint::units
interp alias {} ::unit_cap::paint_rect {} ::paint::rect
interp alias {} ::unit_cap::square {} ::paint::square

proc ::unit_cap::side {sizes} {
    foreach field {w l} {
        if {![dict exists $sizes cap_array unit $field]} {
            error "sizes have no cap_array unit $field"
        }
    }
    set side [dict get $sizes cap_array unit w]
    if {![string is double -strict $side] || $side < 2.0 - 1e-9} {
        error "sizes: cap_array unit w is '$side', not a side of at least 2 um"
    }
    if {abs($side - [dict get $sizes cap_array unit l]) > 1e-9} {
        error "sizes: the cap_array unit is not square"
    }
    set steps [expr {$side / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "sizes: cap_array unit side $side um is off the 0.01 um grid"
    }
    return $side
}

# The pitch the sizes ask for must hold the gaps drawn here.
proc ::unit_cap::pitch {sizes} {
    variable column_gap
    variable row_gap
    set side [side $sizes]
    foreach axis {x y} gap [list $column_gap $row_gap] {
        if {![dict exists $sizes cap_array pitch $axis]} {
            error "sizes have no cap_array pitch $axis"
        }
        set value [dict get $sizes cap_array pitch $axis]
        if {![string is double -strict $value]} {
            error "sizes: cap_array pitch $axis is '$value', not a number"
        }
        if {abs($value - $side - $gap) > 1e-6} {
            error "sizes: cap_array pitch $axis is $value um, the unit cell draws [expr {$side + $gap}] um"
        }
    }
    return [list [dict get $sizes cap_array pitch x] [dict get $sizes cap_array pitch y]]
}

proc ::unit_cap::track_y {side net} {
    variable tracks
    variable row_gap
    variable track_margin
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {
        error "no track for net $net"
    }
    set step [expr {($side - 2 * $track_margin) / ([llength $tracks] - 1)}]
    return [::paint::snap [expr {$row_gap / 2.0 + $track_margin + $index * $step}]]
}

# Capm's lower-left corner in the cell.
proc ::unit_cap::origin {} {
    variable column_gap
    variable boundary
    variable row_gap
    return [list [expr {$column_gap - $boundary}] [expr {$row_gap / 2.0}]]
}

# DRAWING
# One variant, with the cell's lower-left corner at the origin. Every
# variant holds the same tracks, plate and tab; they differ in which track
# the tab drops to and which way the top plate's stub goes. A dummy's top
# plate is joined to its bottom plate through a via3 on the tab.
proc ::unit_cap::draw {sizes letter} {
    variable variants
    variable tracks
    variable plate_margin
    variable contact_inset
    variable tab_end
    variable via_centre
    variable sum_p
    variable sum_n
    variable track_width
    variable stub_width
    variable column_gap

    set entry [lsearch -inline -index 0 $variants $letter]
    if {$entry eq ""} {
        error "no unit variant '$letter'"
    }
    lassign $entry - name net summing
    set side [side $sizes]
    lassign [pitch $sizes] width height
    lassign [origin] x0 y0
    set x1 [expr {$x0 + $side}]
    set y1 [expr {$y0 + $side}]

    if {[cellname list exists $name] ne "0"} {
        error "layout: cell $name already exists"
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0

    # TRACKS
    set half [expr {$track_width / 2.0}]
    foreach track $tracks {
        set y [track_y $side $track]
        paint_rect m2 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
    set n_low [expr {$x0 - $column_gap + [lindex $sum_n 0]}]
    paint_rect m4 [expr {$x1 + [lindex $sum_p 0]}] 0 [expr {$x1 + [lindex $sum_p 1]}] $height
    paint_rect m4 $n_low 0 [expr {$x0 - $column_gap + [lindex $sum_n 1]}] $height

    # PLATES
    paint_rect m3 [expr {$x0 - $plate_margin}] [expr {$y0 - $plate_margin}] \
        [expr {$x1 + $plate_margin}] [expr {$y1 + $plate_margin}]
    paint_rect mimcap $x0 $y0 $x1 $y1
    paint_rect mimcc [expr {$x0 + $contact_inset}] [expr {$y0 + $contact_inset}] \
        [expr {$x1 - $contact_inset}] [expr {$y1 - $contact_inset}]
    set top_inset [expr {$contact_inset - 0.005}]
    paint_rect m4 [expr {$x0 + $top_inset}] [expr {$y0 + $top_inset}] \
        [expr {$x1 - $top_inset}] [expr {$y1 - $top_inset}]

    # TAB TO THE TRACK
    set track [track_y $side $net]
    set via_x [expr {$x1 + $via_centre}]
    paint_rect m3 $x1 [expr {$track - 0.22}] [expr {$x1 + $tab_end}] [expr {$track + 0.22}]
    square via2 $via_x $track 0.28

    # TOP PLATE TO ITS SUMMING NODE
    # The stub runs between the second and third tracks, clear of every tab.
    set stub_y [expr {([track_y $side [lindex $tracks 1]] + [track_y $side [lindex $tracks 2]]) / 2.0}]
    set stub_half [expr {$stub_width / 2.0}]
    switch -- $summing {
        p {
            paint_rect m4 [expr {$x1 - $top_inset}] [expr {$stub_y - $stub_half}] \
                [expr {$x1 + [lindex $sum_p 1]}] [expr {$stub_y + $stub_half}]
        }
        n {
            paint_rect m4 $n_low [expr {$stub_y - $stub_half}] \
                [expr {$x0 + $top_inset}] [expr {$stub_y + $stub_half}]
        }
        default {
            square via3 $via_x $track 0.32
            paint_rect m4 [expr {$x1 - $top_inset}] [expr {$track - 0.3}] \
                [expr {$x1 + $tab_end}] [expr {$track + 0.3}]
        }
    }
    return [dict create name $name width $width height $height]
}
