namespace eval ::tile {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # PORTS
    # {name edges use class}, in the order of the schematic's subcircuit
    variable ports {
        {vin  left       signal inout}
        {vout right      signal inout}
        {clk  {left right} signal input}
        {en   {left right} signal input}
        {vdd  {left right} power  inout}
        {vss  {left right} ground inout}
    }

    variable cap_gap    2.2   ;# switch top to the capacitor plates (um)

    # CAPACITOR ARRAY EDGES (um)
    variable array_spines {left {csp outp vss} right {csn outn vss}}
    variable spine_gap   0.70   ;# grid edge to the first spine, 1.34 um clear of a capm
    variable spine_pitch 1.00
    variable spine_width 0.60
    variable bus_gap     0.40   ;# grid edge to the summing-node bus
    variable bus_width   1.00
    variable plate_bus_gap 1.60  ;# grid edge to a Cs top-plate bus, met5.2 from the other half's strips
}

interp alias {} ::tile::units {} ::paint::units
interp alias {} ::tile::paint_rect {} ::paint::rect
interp alias {} ::tile::square {} ::paint::square
interp alias {} ::tile::snap {} ::paint::snap
interp alias {} ::tile::stubs {} ::stubs::draw

# INPUT
proc ::tile::read_sizes {path} {
    set sizes [::dicts::load $path sizes]
    if {![dict exists $sizes kit] || [dict get $sizes kit] ne "sky130"} {
        error "$path is not a sky130 sizes file"
    }
    return $sizes
}

# PINS
# Metal2 pins over the track ends at the cell edges.
proc ::tile::pins {switch left right} {
    variable ports
    set tracks [dict get $switch tracks]
    set half [expr {[dict get $switch track_width] / 2.0}]
    set index 1
    foreach port $ports {
        lassign $port net edges use class
        set y [dict get $tracks $net]
        foreach edge $edges {
            if {$edge eq "left"} {
                set x0 $left
                set x1 1.0
            } else {
                set x0 [expr {[dict get $switch width] - 1.0}]
                set x1 $right
            }
            paint_rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            label $net c metal2
            port make $index
            port use $use
            port class $class
        }
        incr index
    }
}

# BOOT_SWITCH
proc ::tile::boot_switch {sizes} {
    variable cap_gap
    foreach key {nand_n nand_p inv_n inv_p charge bottom connect gate_up
                 gate_down gate_hold cascode discharge follow main} {
        ::switch_leaf::device_size $sizes $key
    }
    foreach key {cap_boot cap_hold} {
        foreach field {w l} {
            ::cap_leaf::side $sizes $key $field
        }
    }
    set switch [::switch_leaf::draw $sizes boot_switch_fets]
    set caps [::cap_leaf::draw $sizes boot_switch_caps]

    # PLACEMENT
    # Switch at the origin, capacitors centred above it.
    ::switch_leaf::new_cell boot_switch
    getcell boot_switch_fets child 0 0 parent 0 0
    set width [dict get $switch width]
    set caps_x [snap [expr {($width - [dict get $caps width]) / 2.0}]]
    set caps_y [snap [expr {[dict get $switch height] + $cap_gap}]]
    getcell boot_switch_caps child 0 0 parent [units $caps_x]i [units $caps_y]i
    stubs $switch $caps $caps_x $caps_y

    set left [expr {min(0, $caps_x)}]
    set right [expr {max($width, $caps_x + [dict get $caps width])}]
    pins $switch $left $right
    set top [expr {$caps_y + [dict get $caps height]}]
    property FIXED_BBOX "[units $left] 0 [units $right] [units $top]"
    return [list [expr {$right - $left}] $top]
}

# CAP_ARRAY
# Unit cells on the pattern's grid, bottom row first. Each row's metal2
# tracks end on metal3 spines, the p half's on the left and the n half's on
# the right, vss on both. The summing-node tracks on metal4 end on buses,
# p at the top and n at the bottom, each track running past the other bus's
# edge only on its own side. The metal5 strips of the Cs top plates run
# along the row boundaries and end on buses over the spines, topp on the
# left and topn on the right.
proc ::tile::cap_array {sizes} {
    variable spine_gap
    variable spine_pitch
    variable spine_width
    variable bus_gap
    variable bus_width
    variable plate_bus_gap
    variable array_spines

    if {![dict exists $sizes cap_array pattern]} {
        error "sizes have no cap_array pattern"
    }
    set pattern [dict get $sizes cap_array pattern]
    set columns [string length [lindex $pattern 0]]
    set rows [llength $pattern]
    foreach row $pattern {
        if {[string length $row] != $columns || ![regexp {^[PNpnd]+$} $row]} {
            error "sizes: cap_array pattern row '$row' is garbled"
        }
    }
    set side [::unit_cap::side $sizes]
    lassign [::unit_cap::pitch $sizes] pitch_x pitch_y
    set cells {}
    foreach letter {P N p n d} {
        dict set cells $letter [dict get [::unit_cap::draw $sizes $letter] name]
    }

    # UNITS
    ::switch_leaf::new_cell cap_array
    set y 0
    foreach row $pattern {
        for {set x 0} {$x < $columns} {incr x} {
            set cell [dict get $cells [string index $row $x]]
            getcell $cell child 0 0 parent [units [expr {$x * $pitch_x}]]i [units [expr {$y * $pitch_y}]]i
        }
        incr y
    }
    set right [expr {$columns * $pitch_x}]
    set top [expr {$rows * $pitch_y}]

    # Odd rows are turned upside down in place, so that each row boundary
    # holds the via4 sites of one half. Every unit cell spans its row exactly.
    for {set row 1} {$row < $rows} {incr row 2} {
        box values 0 [units [expr {$row * $pitch_y}]]i [units $right]i [units [expr {($row + 1) * $pitch_y}]]i
        select clear
        select area
        upsidedown
    }
    select clear

    # BOTTOM-PLATE SPINES
    set half_track [expr {$::unit_cap::track_width / 2.0}]
    set half_spine [expr {$spine_width / 2.0}]
    set spine_x {}
    foreach {edge nets} $array_spines {
        set place 0
        foreach net $nets {
            set offset [expr {$spine_gap + $half_spine + $place * $spine_pitch}]
            if {$edge eq "left"} {
                set x [expr {-$offset}]
            } else {
                set x [expr {$right + $offset}]
            }
            lappend spine_x $edge $net $x
            paint_rect m3 [expr {$x - $half_spine}] 0 [expr {$x + $half_spine}] $top
            for {set row 0} {$row < $rows} {incr row} {
                foreach track [::unit_cap::track_y $side $net] {
                    if {$row % 2} {
                        set track [expr {$pitch_y - $track}]
                    }
                    set track [expr {$row * $pitch_y + $track}]
                    if {$edge eq "left"} {
                        paint_rect m2 [expr {$x - $half_spine}] [expr {$track - $half_track}] 0 [expr {$track + $half_track}]
                    } else {
                        paint_rect m2 $right [expr {$track - $half_track}] [expr {$x + $half_spine}] [expr {$track + $half_track}]
                    }
                    ::unit_cap::track_via $x $track
                }
            }
            incr place
        }
    }

    # SUMMING-NODE BUSES
    lassign [::unit_cap::origin] x0
    set x1 [expr {$x0 + $side}]
    set p_low [expr {$x1 + [lindex $::unit_cap::sum_p 0]}]
    set n_low [expr {$x0 - $::unit_cap::column_gap + [lindex $::unit_cap::sum_n 0]}]
    set track_wide [expr {[lindex $::unit_cap::sum_p 1] - [lindex $::unit_cap::sum_p 0]}]
    set bus_top [expr {$top + $bus_gap + $bus_width}]
    set bus_bottom [expr {-$bus_gap - $bus_width}]
    for {set x 0} {$x < $columns} {incr x} {
        set p_x [expr {$x * $pitch_x + $p_low}]
        set n_x [expr {$x * $pitch_x + $n_low}]
        paint_rect m4 $p_x $top [expr {$p_x + $track_wide}] $bus_top
        paint_rect m4 $n_x $bus_bottom [expr {$n_x + $track_wide}] 0
    }
    set last [expr {($columns - 1) * $pitch_x}]
    paint_rect m4 $p_low [expr {$top + $bus_gap}] [expr {$last + $p_low + $track_wide}] $bus_top
    paint_rect m4 $n_low $bus_bottom [expr {$last + $n_low + $track_wide}] [expr {-$bus_gap}]

    # TOP-PLATE BUSES
    # Each bus takes the edge strip from the outer spine's edge, so the
    # array keeps its size. The strips of a half lie on every other row
    # boundary, p on the even ones, and the outer half of the first and the
    # last strip is drawn here.
    set left [expr {-($spine_gap + ([llength [dict get $array_spines left]] - 1) * $spine_pitch + $spine_width)}]
    set far [expr {$right + $spine_gap + ([llength [dict get $array_spines right]] - 1) * $spine_pitch + $spine_width}]
    if {$left + $::unit_cap::m5_width > -$plate_bus_gap + 1e-9 \
            || $far - $::unit_cap::m5_width < $right + $plate_bus_gap - 1e-9} {
        error "cap_array: the edge strips cannot hold the top-plate buses"
    }
    set body [expr {$::unit_cap::m5_width / 2.0}]
    set strips {topp {} topn {}}
    for {set boundary 0} {$boundary <= $rows} {incr boundary} {
        set y [expr {$boundary * $pitch_y}]
        dict lappend strips [expr {$boundary % 2 ? "topn" : "topp"}] [list [expr {$y - $body}] [expr {$y + $body}]]
    }
    paint_rect m5 0 [expr {-$body}] $right 0
    paint_rect m5 0 $top $right [expr {$top + $body}]
    set plate_buses {}
    foreach net {topp topn} bus_x [list [list $left [expr {-$plate_bus_gap}]] [list [expr {$right + $plate_bus_gap}] $far]] {
        lassign $bus_x bus_x0 bus_x1
        set pieces [dict get $strips $net]
        foreach piece $pieces {
            lassign $piece low high
            if {$net eq "topp"} {
                paint_rect m5 $bus_x1 $low 0 $high
            } else {
                paint_rect m5 $right $low $bus_x0 $high
            }
        }
        set bus [list $bus_x0 [lindex $pieces 0 0] $bus_x1 [lindex $pieces end 1]]
        paint_rect m5 {*}$bus
        dict set plate_buses $net $bus
    }

    # PORTS
    # Each port is labelled on its bus or on each of its spines, in the
    # order of the schematic's subcircuit.
    set pieces [list \
        sump [list metal4 $p_low [expr {$top + $bus_gap}] [expr {$p_low + $track_wide}] $bus_top] \
        sumn [list metal4 $n_low $bus_bottom [expr {$n_low + $track_wide}] [expr {-$bus_gap}]] \
        topp [list metal5 {*}[dict get $plate_buses topp]] \
        topn [list metal5 {*}[dict get $plate_buses topn]]]
    foreach {edge net x} $spine_x {
        lappend pieces $net [list metal3 [expr {$x - $half_spine}] 0 [expr {$x + $half_spine}] $top]
    }
    set index 1
    foreach net {sump sumn topp topn csp csn outp outn vss} {
        set found 0
        foreach {name piece} $pieces {
            if {$name ne $net} {
                continue
            }
            lassign $piece layer x0 y0 x1 y1
            box values [units $x0]i [units $y0]i [units $x1]i [units $y1]i
            label $net c $layer
            port make $index
            port use [expr {$net eq "vss" ? "ground" : "signal"}]
            port class inout
            incr found
        }
        if {!$found} {
            error "cap_array: port $net has no metal"
        }
        incr index
    }

    # EDGES
    # The sizes predict the array's area from these strips.
    set drawn [dict create left [expr {-$left}] right [expr {$far - $right}] \
        bottom [expr {-$bus_bottom}] top [expr {$bus_top - $top}]]
    dict for {edge width} $drawn {
        if {![dict exists $sizes cap_array edges $edge]} {
            error "sizes have no cap_array edges $edge"
        }
        set given [dict get $sizes cap_array edges $edge]
        if {![string is double -strict $given] || abs($given - $width) > 1e-6} {
            error "sizes: cap_array edges $edge is '$given' um, the tile draws [format %.3f $width] um"
        }
    }
    return [list [expr {$far - $left}] [expr {$bus_top - $bus_bottom}]]
}


# BUILD
# TILE_CELL names the cell (boot_switch by default); TILE_SIZES and
# TILE_OUT override the sizes file and the output folder, relative to the
# project root.
proc ::tile::main {} {
    variable root
    source [file join $root layout paint.tcl]
    global env
    set cell boot_switch
    if {[info exists env(TILE_CELL)]} {
        set cell $env(TILE_CELL)
    }
    set sizes_path [::paint::setting $root TILE_SIZES build/sky130/sizes.tcl]
    set out_dir [::paint::setting $root TILE_OUT build/sky130/layout]
    ::paint::check_magic

    source [file join $root size dicts.tcl]
    source [file join $root layout stubs.tcl]
    source [file join $root layout leaf sky130 switch.tcl]
    source [file join $root layout leaf sky130 boot_cap.tcl]
    source [file join $root layout leaf sky130 unit_cap.tcl]
    set sizes [read_sizes $sizes_path]
    switch -- $cell {
        boot_switch {
            lassign [boot_switch $sizes] width height
        }
        cap_array {
            lassign [cap_array $sizes] width height
        }
        default {
            error "no cell '$cell' is built here"
        }
    }
    ::paint::write_views $cell $out_dir
    puts [format "tile: %s is %.3f x %.3f um" $cell $width $height]
}

if {[catch {::tile::main} message]} {
    puts stderr "tile: $message"
    if {[namespace exists ::paint]} {
        ::paint::remove_partial
    }
    exit 1
}
exit 0
