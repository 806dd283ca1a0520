namespace eval ::cap_leaf {
    # MIM RULES (um)
    variable plate_margin  0.20   ;# metal3 bottom plate round the capm
    variable contact_inset 0.20   ;# capm round the via3 array under the top plate
    variable plate_gap     1.20   ;# between the two bottom plates
    variable via_clear     1.00   ;# strap via3 to the boot_cap capm
}

interp alias {} ::cap_leaf::units {} ::paint::units
interp alias {} ::cap_leaf::paint_rect {} ::paint::rect

proc ::cap_leaf::side {sizes key field {cell boot_switch}} {
    if {![dict exists $sizes $cell $key $field]} {
        error "sizes have no $cell $key $field"
    }
    set value [dict get $sizes $cell $key $field]
    if {![string is double -strict $value] || $value < 2.0 - 1e-9} {
        error "sizes: $cell $key $field is '$value', not a side of at least 2 um"
    }
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "sizes: $cell $key $field $value um is off the 0.005 um grid"
    }
    return $value
}

# One cap_mim_m3_1 with the lower-left capm corner at (x, y), laid out as
# the kit generator does: a via3 array over the capm under the metal4 top
# plate, on a metal3 bottom plate. The generator itself centres the capm,
# which would put a side of an odd number of grid steps off the grid.
proc ::cap_leaf::mim {x y width length} {
    variable plate_margin
    variable contact_inset
    set x1 [expr {$x + $width}]
    set y1 [expr {$y + $length}]
    paint_rect m3 [expr {$x - $plate_margin}] [expr {$y - $plate_margin}] \
        [expr {$x1 + $plate_margin}] [expr {$y1 + $plate_margin}]
    paint_rect mimcap $x $y $x1 $y1
    paint_rect mimcc [expr {$x + $contact_inset}] [expr {$y + $contact_inset}] \
        [expr {$x1 - $contact_inset}] [expr {$y1 - $contact_inset}]
    set top_inset [expr {$contact_inset - 0.005}]
    paint_rect m4 [expr {$x + $top_inset}] [expr {$y + $top_inset}] \
        [expr {$x1 - $top_inset}] [expr {$y1 - $top_inset}]
}

# LAYOUT
# hold_cap on the left, boot_cap on the right. The hold_cap top plate and
# the boot_cap bottom plate are both boot_bottom, joined by a metal4 strap
# and a via3 column on a widened boot_cap plate. Returns the cell size and,
# for each terminal, its layer and the stretch of bottom edge that a stub
# may leave from.
proc ::cap_leaf::draw {sizes name} {
    variable plate_margin
    variable contact_inset
    variable plate_gap
    variable via_clear

    set hold_width [side $sizes cap_hold w]
    set hold_length [side $sizes cap_hold l]
    set boot_width [side $sizes cap_boot w]
    set boot_length [side $sizes cap_boot l]

    if {[cellname list exists $name] ne "0"} {
        error "layout: cell $name already exists"
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0

    # HOLD_CAP
    set hold_x $plate_margin
    mim $hold_x $plate_margin $hold_width $hold_length
    set hold_plate_right [expr {$hold_x + $hold_width + $plate_margin}]

    # BOOT_CAP
    set boot_plate_left [expr {$hold_plate_right + $plate_gap}]
    set via_left [expr {$boot_plate_left + 0.1}]
    set via_right [expr {$via_left + 0.32}]
    set boot_x [expr {$via_right + $via_clear}]
    mim $boot_x $plate_margin $boot_width $boot_length
    paint_rect m3 $boot_plate_left 0 $boot_x [expr {$boot_length + 2 * $plate_margin}]
    set boot_plate_right [expr {$boot_x + $boot_width + $plate_margin}]

    # BOOT_BOTTOM STRAP
    set strap_top [expr {min($hold_length, $boot_length) + $plate_margin - $contact_inset}]
    set strap_bottom [expr {$plate_margin + $contact_inset - 0.005}]
    paint_rect via3 $via_left [expr {$strap_bottom + 0.06}] $via_right [expr {$strap_top - 0.06}]
    paint_rect m4 [expr {$hold_x + $hold_width - $contact_inset}] $strap_bottom \
        [expr {$via_right + 0.06}] $strap_top

    set top_inset [expr {$contact_inset - 0.005}]
    set terminals [dict create \
        vss [list m3 0 $hold_plate_right 0] \
        boot_bottom [list m3 $boot_plate_left $boot_plate_right 0] \
        boot_top [list m4 [expr {$boot_x + $top_inset}] \
            [expr {$boot_x + $boot_width - $top_inset}] [expr {$plate_margin + $top_inset}]]]
    set height [expr {max($hold_length, $boot_length) + 2 * $plate_margin}]
    return [dict create width $boot_plate_right height $height terminals $terminals]
}
