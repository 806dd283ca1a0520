namespace eval ::switch_leaf {
    # DEVICES
    # {name kind size-key group drain gate source}, placed left to right
    variable devices {
        {nand_d    pmos nand_p    supply_well ckb         en       vdd}
        {nand_c    pmos nand_p    supply_well ckb         clk      vdd}
        {inv_p     pmos inv_p     supply_well ck          ckb      vdd}
        {charge    pmos charge    boot_well   boot_top    gate     vdd}
        {connect   pmos connect   boot_well   gate        gate_ctl boot_top}
        {gate_up   pmos gate_up   boot_well   gate_ctl    gate     boot_top}
        {nand_b    nmos nand_n    substrate   nand_mid    en       vss}
        {nand_a    nmos nand_n    substrate   ckb         clk      nand_mid}
        {inv_n     nmos inv_n     substrate   ck          ckb      vss}
        {discharge nmos discharge substrate   dis_mid     ckb      vss}
        {cascode   nmos cascode   substrate   gate        vdd      dis_mid}
        {gate_down nmos gate_down substrate   gate_ctl    ck       boot_bottom}
        {gate_hold nmos gate_hold substrate   gate_ctl    gate     boot_bottom}
        {bottom    nmos bottom    substrate   boot_bottom ckb      vss}
        {follow    nmos follow    isolated    vin         gate     boot_bottom}
        {main      nmos main      isolated    vin         gate     vout}
    }
    variable groups {supply_well boot_well substrate isolated}
    variable well_net {boot_well boot_top supply_well vdd}

    # CHANNEL
    # Tracks from the bottom up. The capacitor nets are on top, where the
    # stubs from the plates above land.
    variable tracks {vout vdd vin en clk dis_mid nand_mid ckb ck gate_ctl gate
                     vss boot_bottom boot_top}
    variable left_ports  {vin clk en vdd vss}
    variable right_ports {vout clk en vdd vss}

    # PITCHES (um)
    variable tap_width     0.41
    variable column_width  0.40   ;# metal3 columns and their via pads
    variable column_pitch  0.80
    variable track_width   0.46
    variable track_pitch   0.90
    variable well_ring     1.43   ;# n-well ring across the deep n-well edge
    variable edge_clear    0.30
}

interp alias {} ::switch_leaf::units {} ::paint::units
interp alias {} ::switch_leaf::paint_rect {} ::paint::rect
interp alias {} ::switch_leaf::square {} ::paint::square

proc ::switch_leaf::new_cell {name} {
    if {[cellname list exists $name] ne "0"} {
        error "layout: cell $name already exists"
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0
}

# VIAS
proc ::switch_leaf::stack_to_metal2 {x y from} {
    if {$from eq "li"} {
        square li $x $y 0.33
        square mcon $x $y 0.17
    }
    square m1 $x $y 0.38
    square via1 $x $y 0.26
    square m2 $x $y 0.40
}

proc ::switch_leaf::via_to_metal3 {x y} {
    variable column_width
    square via2 $x $y 0.28
    square m3 $x $y $column_width
}

# TAPS
proc ::switch_leaf::tap_strip {x0 y0 x1 y1 diffusion contact {inset 0.12}} {
    paint_rect $diffusion $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        paint_rect li $x0 [expr {$middle - 0.085}] $x1 [expr {$middle + 0.085}]
        paint_rect $contact [expr {$x0 + $inset}] [expr {$middle - 0.085}] \
            [expr {$x1 - $inset}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        paint_rect li [expr {$middle - 0.085}] $y0 [expr {$middle + 0.085}] $y1
        paint_rect $contact [expr {$middle - 0.085}] [expr {$y0 + $inset}] \
            [expr {$middle + 0.085}] [expr {$y1 - $inset}]
    }
}

# Contact rows stop 0.6 um short of the corners so that those of two sides
# keep their spacing.
proc ::switch_leaf::tap_ring {x0 y0 x1 y1 diffusion contact} {
    variable tap_width
    set inner_x0 [expr {$x0 + $tap_width}]
    set inner_y0 [expr {$y0 + $tap_width}]
    set inner_x1 [expr {$x1 - $tap_width}]
    set inner_y1 [expr {$y1 - $tap_width}]
    tap_strip $x0 $y0 $x1 $inner_y0 $diffusion $contact 0.6
    tap_strip $x0 $inner_y1 $x1 $y1 $diffusion $contact 0.6
    tap_strip $x0 $y0 $inner_x0 $y1 $diffusion $contact 0.6
    tap_strip $inner_x1 $y0 $x1 $y1 $diffusion $contact 0.6
}

# SIZES
proc ::switch_leaf::on_grid {value step} {
    set count [expr {$value / $step}]
    return [expr {abs($count - round($count)) < 1e-6}]
}

proc ::switch_leaf::device_size {sizes key {cell boot_switch}} {
    if {![dict exists $sizes $cell $key]} {
        error "sizes have no $cell $key"
    }
    set entry [dict get $sizes $cell $key]
    if {[catch {dict size $entry}]} {
        error "sizes: $cell $key is not a dict"
    }
    foreach field {w l nf} {
        if {![dict exists $entry $field]} {
            error "sizes: $cell $key has no $field"
        }
        set value [dict get $entry $field]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes: $cell $key $field is '$value', not a positive number"
        }
    }
    set width [dict get $entry w]
    set length [dict get $entry l]
    set fingers [dict get $entry nf]
    if {$fingers != int($fingers)} {
        error "sizes: $cell $key nf is '$fingers', not a whole number"
    }
    set fingers [expr {int($fingers)}]
    set finger [expr {double($width) / $fingers}]
    if {![on_grid $finger 0.005]} {
        error "sizes: $cell $key finger width $width/$fingers is off the 0.005 um grid"
    }
    if {$finger < 0.42 - 1e-9} {
        error "sizes: $cell $key finger width [format %.3f $finger] um is under 0.42 um"
    }
    # The generator centres the gate on its origin, so a length of an odd
    # number of grid steps would put both gate edges off the grid.
    if {![on_grid $length 0.01] || $length < 0.15 - 1e-9} {
        error "sizes: $cell $key length $length um must be at least 0.15 um and a multiple of 0.01 um"
    }
    return [list $finger $length $fingers]
}

# Places a group's devices left to right from the cursor, their tops on the
# line. Returns the metal3 columns of their pads, the lowest bottom and the
# right edge of the last slot.
proc ::switch_leaf::place_group {placed group cursor top_line} {
    set columns {}
    set lowest $top_line
    dict for {device_name geometry} $placed {
        if {[dict get $geometry group] ne $group} {
            continue
        }
        set center_x [expr {$cursor - [dict get $geometry left]}]
        set center_y [expr {$top_line - [dict get $geometry top]}]
        box values [units $center_x]i [units $center_y]i \
            [units $center_x]i [units $center_y]i
        getcell [dict get $geometry cell] child 0 0 parent \
            [units $center_x]i [units $center_y]i
        lassign [dict get $geometry nets] drain gate source
        lappend columns [list [expr {$center_x + [dict get $geometry gate_x]}] \
            [expr {$center_y + [dict get $geometry gate_y]}] $gate]
        lappend columns [list $center_x \
            [expr {$center_y + [dict get $geometry middle]}] $drain]
        lappend columns [list [expr {$center_x + [dict get $geometry source_x]}] \
            [expr {$center_y + [dict get $geometry source_y]}] $source]
        set lowest [expr {min($lowest, $center_y + [dict get $geometry bottom])}]
        set cursor [expr {$center_x + [dict get $geometry right] + 0.4}]
    }
    set slots_right [expr {$cursor - 0.4}]
    return [list $columns $lowest $slots_right]
}

# DEVICE GEOMETRY
# The generator stretches a multi-finger device to an effective length of
# 0.185 um between its contact columns. It is given 0.19 instead, which
# keeps every column on the grid.
proc ::switch_leaf::column_step {length fingers} {
    if {$fingers > 1 && $length < 0.19} {
        return [expr {0.19 + 0.29}]
    }
    return [expr {$length + 0.29}]
}

proc ::switch_leaf::drawn_width {finger} {
    if {[on_grid $finger 0.01]} {
        return $finger
    }
    return [expr {$finger + 0.005}]
}

# Places relative to the device cell origin. With poly contacts on top
# only, the generator centres the bounding box rather than the diffusion,
# and the diffusion centre ends up (0.325 + 0.165 - 0.13) / 2 = 0.18 um
# below the origin.
proc ::switch_leaf::outline {finger length fingers} {
    set step [column_step $length $fingers]
    set drawn [drawn_width $finger]
    set middle -0.18
    set top [expr {$middle + $drawn / 2.0}]
    set bottom [expr {$middle - $drawn / 2.0}]
    set first [expr {-$fingers * $step / 2.0}]
    set last [expr {$fingers * $step / 2.0}]
    return [dict create step $step middle $middle top $top bottom $bottom \
        first $first last $last \
        gate_x [expr {$first - 0.6}] gate_y [expr {$top + 0.325}] \
        source_x [expr {$last + 0.6}] source_y [expr {$bottom - 0.45}] \
        left [expr {$first - 0.8}] right [expr {$last + 0.8}] \
        low [expr {$bottom - 0.7}]]
}

# One transistor in a cell of its own. The kit generator draws the fingers
# and their contacts; the gate bar, drain strap, source bar and pads are
# added here.
proc ::switch_leaf::device_cell {cell kind finger length fingers} {
    set geometry [outline $finger $length $fingers]
    dict with geometry {}
    set drawn [drawn_width $finger]
    if {$kind eq "nmos"} {
        set generator sky130::sky130_fd_pr__nfet_01v8
        set diffusion ndiff
        set gate_type nfet
    } else {
        set generator sky130::sky130_fd_pr__pfet_01v8
        set diffusion pdiff
        set gate_type pfet
    }

    new_cell $cell
    set parameters [dict merge [${generator}_defaults] [dict create \
        w $drawn l $length nf $fingers m 1 guard 0 topc 1 botc 0 \
        min_allc 0 min_effl 0.19 gate_to_polycont 0.325]]
    ${generator}_draw $parameters

    set gate_xs {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend gate_xs [expr {$first + ($index + 0.5) * $step}]
    }

    # ODD FINGER WIDTH
    # The generator grows the diffusion both ways from its centre, so an odd
    # number of grid steps is drawn one step wider and the step is cut off
    # the bottom again.
    if {$drawn != $finger} {
        set cut [expr {$bottom + 0.005}]
        box values [units [expr {$first - 0.3}]]i [units $bottom]i \
            [units [expr {$last + 0.3}]]i [units $cut]i
        erase $diffusion
        erase $gate_type
        foreach finger_x $gate_xs {
            paint_rect poly [expr {$finger_x - $length / 2.0}] $bottom \
                [expr {$finger_x + $length / 2.0}] $cut
        }
    }

    # GATE BAR
    # The top poly contacts of neighbouring fingers are closer than the
    # poly and li spacing, so bars of both fill the gaps between them.
    set gate_first [lindex $gate_xs 0]
    set gate_last [lindex $gate_xs end]
    paint_rect poly [expr {$gate_first - 0.165}] [expr {$top + 0.16}] \
        [expr {$gate_last + 0.165}] [expr {$top + 0.49}]
    paint_rect li [expr {$gate_first - 0.165}] [expr {$top + 0.24}] \
        [expr {$gate_last + 0.165}] [expr {$top + 0.41}]
    paint_rect m1 [expr {$gate_x - 0.19}] [expr {$top + 0.21}] \
        [expr {$gate_last + 0.145}] [expr {$top + 0.44}]
    stack_to_metal2 $gate_x $gate_y m1

    # DRAIN STRAP
    set drains {}
    set sources {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set column_x [expr {$first + $index * $step}]
        if {$index % 2 == 0} {
            lappend drains $column_x
        } else {
            lappend sources $column_x
        }
    }
    foreach column_x $drains {
        paint_rect m1 [expr {$column_x - 0.13}] [expr {$middle - 0.16}] \
            [expr {$column_x + 0.13}] [expr {$middle + 0.16}]
        square via1 $column_x $middle 0.26
    }
    set strap_left [expr {min([lindex $drains 0] - 0.13, -0.2)}]
    set strap_right [expr {max([lindex $drains end] + 0.13, 0.2)}]
    paint_rect m2 $strap_left [expr {$middle - 0.2}] $strap_right [expr {$middle + 0.2}]

    # SOURCE BAR
    foreach column_x $sources {
        paint_rect m1 [expr {$column_x - 0.115}] [expr {$bottom - 0.2}] \
            [expr {$column_x + 0.115}] $bottom
    }
    paint_rect m1 [expr {[lindex $sources 0] - 0.115}] [expr {$bottom - 0.7}] \
        [expr {$source_x + 0.19}] [expr {$bottom - 0.2}]
    stack_to_metal2 $source_x $source_y m1
    return $geometry
}

# LAYOUT
# Draws cell NAME and returns its size, the height and extent of each
# track, and every metal3 column, for the level above.
proc ::switch_leaf::draw {sizes name} {
    variable devices
    variable groups
    variable well_net
    variable tracks
    variable left_ports
    variable right_ports
    variable tap_width
    variable column_width
    variable track_width
    variable track_pitch
    variable well_ring
    variable edge_clear

    # DEVICE CELLS
    set placed {}
    foreach device $devices {
        lassign $device device_name kind key group
        lassign [device_size $sizes $key] finger length fingers
        set cell ${name}_$device_name
        set geometry [device_cell $cell $kind $finger $length $fingers]
        dict set geometry cell $cell
        dict set geometry group $group
        dict set geometry nets [lrange $device 4 6]
        dict set placed $device_name $geometry
    }

    # ROW HEIGHT
    # Device tops line up on top_line. Below it each group needs room for
    # its deepest device and, in the wells, the taps and rings under it.
    set deepest 0
    dict for {device_name geometry} $placed {
        set height [expr {[dict get $geometry top] - [dict get $geometry bottom]}]
        switch -- [dict get $geometry group] {
            isolated {
                set depth [expr {$height + 0.9 + $tap_width + 0.2 + $well_ring}]
            }
            substrate {
                set depth [expr {[dict get $geometry top] - [dict get $geometry low]}]
            }
            default {
                set depth [expr {$height + 0.9 + $tap_width + 0.25}]
            }
        }
        set deepest [expr {max($deepest, $depth)}]
    }
    set top_line [expr {$tap_width + 0.4 + $deepest}]

    new_cell $name

    # ROW
    # Each device takes a slot as wide as its fingers plus its gate and
    # source pads. A metal3 column rises from each of its three pads.
    set columns {}
    set wells {}
    set cursor [expr {$tap_width + $edge_clear}]
    foreach group $groups {
        set group_left $cursor
        switch -- $group {
            isolated  {set cursor [expr {$cursor + 2.5}]}
            substrate {set cursor [expr {$cursor + 0.2}]}
            default   {set cursor [expr {$cursor + 1.2}]}
        }
        lassign [place_group $placed $group $cursor $top_line] group_columns lowest slots_right
        lappend columns {*}$group_columns

        switch -- $group {
            isolated {
                # DEEP N-WELL
                # The n-well ring and its taps are on vdd. The isolated
                # p-well inside is boot_bottom, tapped by its own p+ ring.
                set x0 $group_left
                set x1 [expr {$slots_right + 2.5}]
                set y0 [expr {$lowest - 0.9 - $tap_width - 0.2 - $well_ring}]
                set y1 [expr {$top_line + 0.7 + $tap_width + 0.2 + $well_ring}]
                paint_rect dnwell [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] \
                    [expr {$x1 - 0.4}] [expr {$y1 - 0.4}]
                paint_rect pwell [expr {$x0 + $well_ring}] [expr {$y0 + $well_ring}] \
                    [expr {$x1 - $well_ring}] [expr {$y1 - $well_ring}]
                paint_rect nwell $x0 $y0 [expr {$x0 + $well_ring}] $y1
                paint_rect nwell [expr {$x1 - $well_ring}] $y0 $x1 $y1
                paint_rect nwell $x0 $y0 $x1 [expr {$y0 + $well_ring}]
                paint_rect nwell $x0 [expr {$y1 - $well_ring}] $x1 $y1
                set band [expr {($well_ring - $tap_width) / 2.0}]
                tap_ring [expr {$x0 + $band}] [expr {$y0 + $band}] \
                    [expr {$x1 - $band}] [expr {$y1 - $band}] nsd nsc
                set inset [expr {$well_ring + 0.2}]
                tap_ring [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                    [expr {$x1 - $inset}] [expr {$y1 - $inset}] psd psc
                set corner [expr {$band + $tap_width / 2.0}]
                lappend columns [list [expr {$x0 + $corner}] \
                    [expr {$y1 - $corner}] vdd li]
                set corner [expr {$inset + $tap_width / 2.0}]
                lappend columns [list [expr {$x0 + $corner}] \
                    [expr {$y1 - $corner}] boot_bottom li]
                set deep [list [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]]
                set deep_top $y1
                set cursor [expr {$x1 + 0.5}]
            }
            substrate {
                set cursor [expr {$slots_right + 0.5}]
            }
            default {
                # N-WELL
                set x0 $group_left
                set x1 [expr {$slots_right + 0.3}]
                set tap_top [expr {$lowest - 0.9}]
                set tap_bottom [expr {$tap_top - $tap_width}]
                paint_rect nwell $x0 [expr {$tap_bottom - 0.25}] $x1 [expr {$top_line + 0.75}]
                tap_strip [expr {$x0 + 0.3}] $tap_bottom [expr {$x1 - 0.3}] $tap_top nsd nsc
                lappend columns [list [expr {$x0 + 0.6}] \
                    [expr {$tap_bottom + $tap_width / 2.0}] [dict get $well_net $group] li]
                dict set wells $group [list $x0 $x1]
                set cursor [expr {$x1 + 1.5}]
            }
        }
    }
    set width [expr {$cursor - 0.5 + $edge_clear + $tap_width}]
    dict for {group extent} $wells {
        lassign $extent x0 x1
        set gap [expr {max([lindex $deep 0] - $x1, $x0 - [lindex $deep 1])}]
        if {$gap < 4.5} {
            error [format "layout: the %s n-well is %.2f um from the deep n-well, under 4.5 um" $group $gap]
        }
    }

    # CHANNEL
    lassign [channel [expr {$deep_top + 0.6}] $tracks] track_y height

    # COLUMNS
    set spans {}
    set drawn_columns {}
    set half [expr {$column_width / 2.0}]
    foreach column $columns {
        lassign $column x y net from
        if {$from eq "li"} {
            stack_to_metal2 $x $y li
        }
        via_to_metal3 $x $y
        set track [dict get $track_y $net]
        paint_rect m3 [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$track + $half}]
        via_to_metal3 $x $track
        lappend drawn_columns [list $x [expr {$y - $half}] [expr {$track + $half}] $net]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    check_columns $drawn_columns

    # TRACKS
    set half [expr {$track_width / 2.0}]
    foreach net $tracks {
        if {![dict exists $spans $net]} {
            error "layout: net $net has no column"
        }
        lassign [dict get $spans $net] low high
        set low [expr {$low - 0.23}]
        set high [expr {$high + 0.23}]
        if {$net in $left_ports} {
            set low 0
        }
        if {$net in $right_ports} {
            set high $width
        }
        dict set spans $net [list $low $high]
        set y [dict get $track_y $net]
        paint_rect m2 $low [expr {$y - $half}] $high [expr {$y + $half}]
    }

    # SUBSTRATE RING
    tap_ring 0 0 $width $height psd psc
    stack_to_metal2 [expr {$tap_width / 2.0}] [dict get $track_y vss] li
    stack_to_metal2 [expr {$width - $tap_width / 2.0}] [dict get $track_y vss] li

    # FLATTEN
    flatten_devices $placed

    return [dict create width $width height $height tracks $track_y \
        spans $spans columns $drawn_columns track_width $track_width]
}

# Metal3 columns closer than the column pitch must not overlap in height,
# even on one net, since two such columns do not touch.
# Heights of the channel's tracks from the first up, and the cell's height
# over them with the top tap ring.
proc ::switch_leaf::channel {first_track tracks} {
    variable track_pitch
    variable track_width
    variable tap_width
    set track_y {}
    set index 0
    foreach net $tracks {
        dict set track_y $net [expr {$first_track + $index * $track_pitch}]
        incr index
    }
    set height [expr {$first_track + ($index - 1) * $track_pitch + \
        $track_width / 2.0 + 0.5 + $tap_width}]
    return [list $track_y $height]
}

# Each placed device's cell is flattened into the leaf and then deleted,
# so the GDS holds one flat cell.
proc ::switch_leaf::flatten_devices {placed} {
    box values 0 0 0 0
    select top cell
    dict for {device_name geometry} $placed {
        flatten -doinplace [dict get $geometry cell]_0
    }
    select clear
    dict for {device_name geometry} $placed {
        cellname delete [dict get $geometry cell]
    }
}

proc ::switch_leaf::check_columns {columns} {
    variable column_pitch
    set count [llength $columns]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $columns $first] x low high net
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $columns $second] other_x other_low other_high other_net
            if {abs($x - $other_x) < $column_pitch - 1e-6 && $low < $other_high && $other_low < $high} {
                error [format "layout: metal3 columns of %s and %s at x %.3f and %.3f overlap" \
                    $net $other_net $x $other_x]
            }
        }
    }
}

# PLAIN SWITCH AND KEEPER
# Every device of CELL in the schematic on the substrate in one row, its
# channel over the row with each track in TRACKS (from the bottom up) run
# out to both sides, and a tap ring round the whole, tied to vss. Each port
# is pinned on metal2 at both ends of its track.
proc ::switch_leaf::substrate_cell {sizes cell tracks} {
    variable tap_width
    variable column_width
    variable track_width
    variable track_pitch
    variable edge_clear

    # DEVICE CELLS
    set placed {}
    set deepest 0
    foreach device [dict get $::netlist::cells $cell devices] {
        lassign $device device_name kind key drain gate source body
        if {$kind ne "nmos" || $body ne "vss"} {
            error "layout: $cell $device_name is $kind on $body, not NMOS on vss"
        }
        lassign [device_size $sizes $key $cell] finger length fingers
        set geometry [device_cell ${cell}_$device_name $kind $finger $length $fingers]
        dict set geometry cell ${cell}_$device_name
        dict set geometry group substrate
        dict set geometry nets [list $drain $gate $source]
        dict set placed $device_name $geometry
        set deepest [expr {max($deepest, [dict get $geometry top] - [dict get $geometry low])}]
    }
    set top_line [expr {$tap_width + 0.4 + $deepest}]

    # ROW
    new_cell $cell
    set cursor [expr {$tap_width + $edge_clear + 0.2}]
    lassign [place_group $placed substrate $cursor $top_line] columns lowest slots_right
    set width [expr {$slots_right + $edge_clear + $tap_width}]

    # CHANNEL
    lassign [channel [expr {$top_line + 1.2}] $tracks] track_y height

    # COLUMNS
    set drawn_columns {}
    set half [expr {$column_width / 2.0}]
    foreach column $columns {
        lassign $column x y net
        if {![dict exists $track_y $net]} {
            error "layout: net $net of $cell has no track"
        }
        via_to_metal3 $x $y
        set track [dict get $track_y $net]
        paint_rect m3 [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$track + $half}]
        via_to_metal3 $x $track
        lappend drawn_columns [list $x [expr {$y - $half}] [expr {$track + $half}] $net]
    }
    check_columns $drawn_columns

    # TRACKS
    set half [expr {$track_width / 2.0}]
    dict for {net y} $track_y {
        paint_rect m2 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }

    # SUBSTRATE RING
    tap_ring 0 0 $width $height psd psc
    stack_to_metal2 [expr {$tap_width / 2.0}] [dict get $track_y vss] li
    stack_to_metal2 [expr {$width - $tap_width / 2.0}] [dict get $track_y vss] li

    # PINS
    set index 1
    foreach net [dict get $::netlist::cells $cell ports] {
        set y [dict get $track_y $net]
        foreach {x0 x1} [list 0 1.0 [expr {$width - 1.0}] $width] {
            paint_rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            label $net c metal2
            port make $index
            port use [expr {$net eq "vss" ? "ground" : "signal"}]
            port class inout
        }
        incr index
    }
    property FIXED_BBOX "0 0 [units $width] [units $height]"

    # FLATTEN
    flatten_devices $placed
    return [dict create width $width height $height tracks $track_y \
        track_width $track_width]
}
