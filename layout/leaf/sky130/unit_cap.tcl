namespace eval ::unit_cap {
    # VARIANTS
    # {letter cell bottom-net half top}. A Cs top plate drops to its half's
    # metal5 strip, a Ci top plate reaches its half's summing-node track.
    variable variants {
        {P unit_cap_cs_p csp p strip}
        {N unit_cap_cs_n csn n strip}
        {p unit_cap_ci_p outp p track}
        {n unit_cap_ci_n outn n track}
        {d unit_cap_dummy vss {} {}}
    }

    # Metal2 tracks under each row, from the bottom up, centred on the row's
    # centre line. A vss track lies between any two bottom-plate tracks, so
    # a Cs track couples to a Ci track only through the plates above. The
    # outer vss tracks face the metal5 strips on the row boundaries. The
    # extraction gives most of a strip's fringe to the nearest track, several
    # times what the next one gets, so a bottom-plate track there would tilt
    # the ratio of its half.
    variable tracks {vss csp vss outp vss outn vss csn vss}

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
    variable stub_width   0.40
    variable stub_cut     0.40   ;# a Cs stub's end to the summing-node track

    # The Ci tracks load the op-amp's output, so they take the wider steps
    # between track centres, and every track is of the minimum width, with a
    # pad under its via2.
    variable track_width  0.14
    variable track_steps  {0.50 0.50 0.70 0.70 0.70 0.70 0.50 0.50}
    variable pad_length   0.46   ;# via2.4a along the track

    # Every other row is placed upside down, so each row boundary carries
    # the metal5 strip of one half, which both rows share. A strip is the
    # minimum width along the boundary and widens over each unit's via4 site
    # of that half. The sites reach into the row gap past the top plate, and
    # a site's metal4 is drawn in every unit, the via4 only on a Cs unit.
    variable via4_side     1.18
    variable via4_overhang 0.695 ;# site past the top plate's edge
    variable via4_surround 0.12  ;# metal5 round a via4
    variable m4_wide_space 0.40  ;# met4.5b, between the facing sites of two rows
    variable m5_width      1.60  ;# met5.1
    variable m5_space      1.60  ;# met5.2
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

# Centres of a net's tracks in an upright cell, from the bottom up.
proc ::unit_cap::track_y {side net} {
    variable tracks
    variable track_steps
    variable row_gap
    if {[llength $track_steps] != [llength $tracks] - 1} {
        error "unit_cap: [llength $tracks] tracks need [expr {[llength $tracks] - 1}] steps"
    }
    set y [expr {($row_gap + $side - [::tcl::mathop::+ {*}$track_steps]) / 2.0}]
    set places {}
    foreach track_net $tracks step [concat $track_steps 0] {
        if {$track_net eq $net} {
            lappend places [::paint::snap $y]
        }
        set y [expr {$y + $step}]
    }
    if {$places eq ""} {
        error "no track for net $net"
    }
    return $places
}

# Via2 onto a track, with its metal2 pad.
proc ::unit_cap::track_via {x y} {
    variable pad_length
    set half [expr {$pad_length / 2.0}]
    paint_rect m2 [expr {$x - $half}] [expr {$y - 0.14}] [expr {$x + $half}] [expr {$y + 0.14}]
    square via2 $x $y 0.28
}

# Capm's lower-left corner in the cell.
proc ::unit_cap::origin {} {
    variable column_gap
    variable boundary
    variable row_gap
    return [list [expr {$column_gap - $boundary}] [expr {$row_gap / 2.0}]]
}

# Via4 site of the p half, {bottom top} in an upright cell, and how far
# its strip reaches into the cell. The n half's is the mirror image about the
# row's centre line.
proc ::unit_cap::site_y {side} {
    variable contact_inset
    variable via4_side
    variable via4_overhang
    variable via4_surround
    lassign [origin] - y0
    set low [::paint::snap [expr {$y0 + $contact_inset - 0.005 - $via4_overhang}]]
    set high [expr {$low + $via4_side}]
    return [list $low $high [expr {$high + $via4_surround}]]
}

# DRAWING
# One variant, upright, with the cell's lower-left corner at the origin.
# Every variant holds the same tracks, strips, plate, via4 sites and tab,
# and every unit of a half the same stub. They differ in which track the
# tab drops to, which site holds a via4, and whether the stub reaches its
# summing-node track: a Cs unit's stub stops short of it. A dummy's top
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
    variable stub_cut
    variable column_gap
    variable via4_side
    variable via4_surround
    variable m4_wide_space
    variable m5_width
    variable m5_space

    set entry [lsearch -inline -index 0 $variants $letter]
    if {$entry eq ""} {
        error "no unit variant '$letter'"
    }
    lassign $entry - name net summing top
    set side [side $sizes]
    lassign [pitch $sizes] width height
    lassign [origin] x0 y0
    set x1 [expr {$x0 + $side}]
    set y1 [expr {$y0 + $side}]
    set top_inset [expr {$contact_inset - 0.005}]

    # VIA4 SITES AND STRIPS
    lassign [site_y $side] p_low p_high reach
    set n_low [expr {$height - $p_high}]
    set n_high [expr {$height - $p_low}]
    if {2 * $p_low < $m4_wide_space - 1e-9 || $p_high <= $y0 + $top_inset} {
        error "unit_cap: the via4 sites of two rows do not fit their row gap"
    }
    if {$reach < $m5_width - 1e-9 || $height - 2 * $reach < $m5_space - 1e-9} {
        error "sizes: a row pitch of $height um cannot hold two metal5 strips"
    }
    if {$via4_side + 2 * $via4_surround > $m5_width + 1e-9} {
        error "unit_cap: a metal5 strip is narrower than its via4 site"
    }

    if {[cellname list exists $name] ne "0"} {
        error "layout: cell $name already exists"
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0

    # TRACKS
    set half [expr {$track_width / 2.0}]
    foreach track_net [lsort -unique $tracks] {
        foreach y [track_y $side $track_net] {
            paint_rect m2 0 [expr {$y - $half}] $width [expr {$y + $half}]
        }
    }
    set sum_n_low [expr {$x0 - $column_gap + [lindex $sum_n 0]}]
    paint_rect m4 [expr {$x1 + [lindex $sum_p 0]}] 0 [expr {$x1 + [lindex $sum_p 1]}] $height
    paint_rect m4 $sum_n_low 0 [expr {$x0 - $column_gap + [lindex $sum_n 1]}] $height

    # STRIPS
    # Each cell holds half of the boundary's width; the other half is in the
    # row across the boundary.
    set site_x [expr {($x0 + $x1) / 2.0}]
    set body [expr {$m5_width / 2.0}]
    paint_rect m5 0 0 $width $body
    paint_rect m5 0 [expr {$height - $body}] $width $height
    paint_rect m5 [expr {$site_x - $body}] 0 [expr {$site_x + $body}] $reach
    paint_rect m5 [expr {$site_x - $body}] [expr {$height - $reach}] [expr {$site_x + $body}] $height

    # PLATES
    # Magic cannot stack a via4 on the MIM contact, so the via3 array stops
    # short of both sites in every unit.
    paint_rect m3 [expr {$x0 - $plate_margin}] [expr {$y0 - $plate_margin}] \
        [expr {$x1 + $plate_margin}] [expr {$y1 + $plate_margin}]
    paint_rect mimcap $x0 $y0 $x1 $y1
    set site_half [expr {$via4_side / 2.0}]
    set hole_x0 [expr {$site_x - $site_half}]
    set hole_x1 [expr {$site_x + $site_half}]
    set cc_x0 [expr {$x0 + $contact_inset}]
    set cc_y0 [expr {$y0 + $contact_inset}]
    set cc_x1 [expr {$x1 - $contact_inset}]
    set cc_y1 [expr {$y1 - $contact_inset}]
    paint_rect mimcc $cc_x0 $cc_y0 $hole_x0 $cc_y1
    paint_rect mimcc $hole_x1 $cc_y0 $cc_x1 $cc_y1
    paint_rect mimcc $hole_x0 [expr {max($cc_y0, $p_high)}] $hole_x1 [expr {min($cc_y1, $n_low)}]
    paint_rect m4 [expr {$x0 + $top_inset}] [expr {$y0 + $top_inset}] \
        [expr {$x1 - $top_inset}] [expr {$y1 - $top_inset}]
    paint_rect m4 $hole_x0 $p_low $hole_x1 $p_high
    paint_rect m4 $hole_x0 $n_low $hole_x1 $n_high
    if {$top eq "strip"} {
        if {$summing eq "p"} {
            paint_rect via4 $hole_x0 $p_low $hole_x1 $p_high
        } else {
            paint_rect via4 $hole_x0 $n_low $hole_x1 $n_high
        }
    }

    # TAB TO THE TRACK
    # A dummy's tab takes the middle vss track.
    set places [track_y $side $net]
    set track [lindex $places [expr {[llength $places] / 2}]]
    set via_x [expr {$x1 + $via_centre}]
    paint_rect m3 $x1 [expr {$track - 0.22}] [expr {$x1 + $tab_end}] [expr {$track + 0.22}]
    track_via $via_x $track

    # TOP PLATE TO ITS SUMMING NODE
    # The stub runs midway between the tracks of its half, so that it lies
    # as near the Cs track and tab as the Ci ones.
    # An n stub only bridges the 0.4 um to its track, so a Cs n unit has none.
    set stub_y 0
    if {$summing ne ""} {
        set stub_y [expr {([track_y $side cs$summing] + [track_y $side out$summing]) / 2.0}]
    }
    set stub_half [expr {$stub_width / 2.0}]
    set p_end [expr {$x1 + [lindex $sum_p 1]}]
    if {$top eq "strip"} {
        set p_end [expr {$x1 + [lindex $sum_p 0] - $stub_cut}]
    }
    switch -- $summing {
        p {
            paint_rect m4 [expr {$x1 - $top_inset}] [expr {$stub_y - $stub_half}] \
                $p_end [expr {$stub_y + $stub_half}]
        }
        n {
            if {$top eq "track"} {
                paint_rect m4 $sum_n_low [expr {$stub_y - $stub_half}] \
                    [expr {$x0 + $top_inset}] [expr {$stub_y + $stub_half}]
            }
        }
        default {
            square via3 $via_x $track 0.32
            paint_rect m4 [expr {$x1 - $top_inset}] [expr {$track - 0.3}] \
                [expr {$x1 + $tab_end}] [expr {$track + 0.3}]
        }
    }
    return [dict create name $name width $width height $height]
}
