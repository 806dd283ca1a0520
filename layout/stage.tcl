namespace eval ::stage {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # PORTS
    variable ports {vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias}

    # LEFT CHANNEL
    # Metal3 lanes from the outer edge in. The summing node and the output
    # only rise from the channel over the band to the op-amp, the summing
    # node between the supplies. en keeps p1cmb off p2g, because p2g's
    # rising edge lifted the NAND output beside it 0.18 V over vdd when they
    # ran side by side, and ready, which only a replica's current holds, runs
    # between the two references, because a clock lane beside it kicked it
    # 0.31 V under vss. shield is a vss lane between vinp and ibias, a
    # high-impedance current input, so that an input change in p2 does not
    # kick the op-amp's bias while the output settles.
    variable lanes {vinp shield ibias vcmx ready vcm p1d p2d p1 p2 hold run preset presetb
                    p1g p1cm p1cmb en p2g p2b vss sumn vdd voutp}
    variable lane_widths {vss 1.0 vdd 1.0}

    # The op-amp's ports on the stage's nets, all taken at its left edge but
    # inn and outn.
    variable amp_nets {
        inp sumn inn sump outp voutp outn voutn vcm vcm p1 p1cm p1b p1cmb
        p2 p2g p2b p2b preset preset presetb presetb en en ibias ibias
        ready ready vdd vdd vss vss
    }

    # CHANNELS
    # Metal2 tracks over the band, from the bottom up, the summing node
    # beside vcmx only. The n half's tracks under the band are those up to
    # vcmx turned about the band's centre, on metal4 over the logic, and
    # under them run the nets that join the two sides. run lies between the
    # supplies, because beside p1d it was kicked 0.19 V over vdd, where only
    # its NOR's series PMOS hold it.
    variable top_tracks {bot p2g preset p1g voutp vcmx sumn}
    variable bottom_tracks {vss run vdd p1d p2d vcm hold}

    # PITCHES (um)
    variable pitch        0.90   ;# metal2 tracks
    variable lane_space   0.40   ;# metal3 lanes
    variable edge_clear   0.60   ;# lane edge to a cell or to the stage edge
    variable row_gap      0.60   ;# between the cells of a column
    variable channel_gap  1.20   ;# cell edge to the nearest track
    variable inner_gap    6.80   ;# column edge to the array's cell origin

    variable side p
    variable centre {0 0}
    variable lane_points {}
    variable track_points {}
}

interp alias {} ::stage::units {} ::paint::units
interp alias {} ::stage::snap {} ::paint::snap

# INPUT
# Pins of a LEF macro, each {layer x0 y0 x1 y1 ...}, and its size.
proc ::stage::read_lef {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "$path has no SIZE"
    }
    set pins {}
    foreach {match name body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $text] {
        set rects {}
        set layer ""
        foreach line [split $body \n] {
            if {[regexp {LAYER (\S+) ;} $line -> layer]} {
                continue
            }
            if {[regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x0 y0 x1 y1]} {
                lappend rects [list $layer $x0 $y0 $x1 $y1]
            }
        }
        dict set pins $name $rects
    }
    return [dict create width $width height $height pins $pins]
}

proc ::stage::pin {macro name} {
    if {![dict exists $macro pins $name]} {
        error "layout: no pin $name in a LEF that the stage reads"
    }
    return [lindex [dict get $macro pins $name] 0]
}

# Centre height of a pin.
proc ::stage::pin_y {macro name} {
    lassign [pin $macro $name] layer x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# DRAWING
# Band pieces are drawn for the p half and turned about the band's centre
# for the n half.
proc ::stage::point {x y} {
    variable side
    variable centre
    if {$side eq "n"} {
        lassign $centre cx cy
        return [list [expr {2 * $cx - $x}] [expr {2 * $cy - $y}]]
    }
    return [list $x $y]
}

proc ::stage::rect {layer x0 y0 x1 y1} {
    lassign [point $x0 $y0] a b
    lassign [point $x1 $y1] c d
    ::paint::rect $layer [expr {min($a, $c)}] [expr {min($b, $d)}] \
        [expr {max($a, $c)}] [expr {max($b, $d)}]
}

proc ::stage::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A cell by its lower-left corner.
proc ::stage::place {cell x y} {
    variable side
    if {$side eq "n"} {
        lassign [point $x $y] px py
        getcell $cell 180 child 0 0 parent [units $px]i [units $py]i
    } else {
        getcell $cell child 0 0 parent [units $x]i [units $y]i
    }
}

# A vertical metal3 of NET at x reaches height y; a horizontal metal2 or
# metal4 of NET at height y reaches x. They are drawn at the end, over their
# extent.
proc ::stage::lane_point {net x y} {
    variable lane_points
    lassign [point $x $y] px py
    dict lappend lane_points [list $net [format %.3f $px]] $py
}

proc ::stage::track_point {net y x {layer m2}} {
    variable track_points
    lassign [point $x $y] px py
    dict lappend track_points [list $net [format %.3f $py] $layer] $px
}

# A via where a lane meets a track on metal2 or metal4.
proc ::stage::connect {net x y {layer m2}} {
    if {$layer eq "m2"} {
        square via2 $x $y 0.28
        square m3 $x $y 0.40
    } else {
        via3 $x $y
    }
    lane_point $net $x $y
    track_point $net $y $x $layer
}

# Metal2 from a lane at x to PIN_X, inside a pin at a cell's edge, with the
# via on the lane.
proc ::stage::stub {net x y pin_x} {
    connect $net $x $y
    track_point $net $y $pin_x
}

proc ::stage::via3 {x y} {
    square via3 $x $y 0.32
    square m3 $x $y 0.44
    square m4 $x $y 0.60
}

# WIDTHS gives the width of some lanes by their x.
proc ::stage::draw_lanes {widths} {
    variable lane_points
    variable track_points
    dict for {key heights} $lane_points {
        lassign $key net x
        set width 0.4
        if {[dict exists $widths $x]} {
            set width [dict get $widths $x]
        }
        set half [expr {$width / 2.0}]
        ::paint::rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$heights] - 0.2}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
    }
    dict for {key places} $track_points {
        lassign $key net y layer
        set half [expr {$layer eq "m2" ? 0.23 : 0.3}]
        ::paint::rect $layer [expr {[tcl::mathfunc::min {*}$places] - $half}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$places] + $half}] [expr {$y + $half}]
    }
}

# BAND HALF
# The p half's column left of the array: s3 at the bottom, s1 over it and
# the row of small switches on top (keeper, s2, s4), with the wiring to the
# array, to the lanes in LANE_X and to the tracks over the band. Drawn for
# the n half turned about the band's centre.
proc ::stage::band_half {geometry half} {
    variable row_gap
    variable top_tracks
    variable pitch
    dict with geometry {}
    set bot bot$half
    set top top$half
    set layer [expr {$half eq "p" ? "m2" : "m4"}]
    set sum [expr {$half eq "p" ? "sump" : "sumn"}]
    set boot_width [dict get $boot width]
    set boot_height [dict get $boot height]
    set plain_width [dict get $plain width]
    set keeper_width [dict get $keeper width]
    set column_right [expr {$column_left + $boot_width}]

    # BOOTSTRAPPED SWITCHES
    # s3 takes vcm and p2d, s1 the input and p1d, both enabled by run.
    set s1_y [expr {$band_bottom + $boot_height + $row_gap}]
    foreach {boot_y input clock} [list $band_bottom vcm p2d $s1_y vin$half p1d] {
        place boot_switch $column_left $boot_y
        foreach {pin net} [list vin $input clk $clock en run vdd vdd vss vss] {
            set lane [dict get $lane_x [string map {vinn vinp} $net]]
            stub $net $lane [expr {$boot_y + [pin_y $boot $pin]}] [expr {$column_left + 0.5}]
        }
        stub $bot $plate_lane [expr {$boot_y + [pin_y $boot vout]}] [expr {$column_right - 0.5}]
        stub vss $shield_lane [expr {$boot_y + [pin_y $boot vss]}] [expr {$column_right - 0.5}]
    }
    lane_point vss $shield_lane [expr {$band_bottom + 0.5}]
    lane_point vss $shield_lane [expr {$band_top - 0.5}]

    # ARRAY VSS
    # The array's dummies and shield tracks hang on its vss spine. No
    # device of the schematic's array reaches vss, so LVS would pass with the
    # spine floating. It is tied to the shield lane under the array's lowest
    # metal2.
    set vss_x [expr {$array_x + [dict get $array_edges vss_x]}]
    set vss_y [expr {$array_y + 0.3}]
    stub vss $shield_lane $vss_y $vss_x
    square via2 $vss_x $vss_y 0.28
    square m3 $vss_x $vss_y 0.40

    # BOTTOM PLATES
    # Metal2 into the Cs bottom-plate spine at row boundaries, where the
    # array's own metal2 leaves 1.6 um.
    set spine_x [expr {$array_x + [dict get $array_edges cs_x]}]
    set low [expr {$band_bottom + [pin_y $boot vout]}]
    for {set row 1} {$row < $array_rows} {incr row} {
        set y [expr {$array_y + $row * $array_pitch}]
        if {$y > $low} {
            stub $bot $plate_lane $y $spine_x
            connect $bot $spine_x $y
        }
    }

    # SMALL SWITCHES
    # Their nets rise through the gaps between them to the tracks over the
    # band, on metal4 for the n half, where the tracks run over the logic.
    set level_y [dict create]
    set index 0
    foreach name $top_tracks {
        incr index
        dict set level_y $name [expr {$band_top + $index * $pitch}]
    }
    set row_y [expr {$s1_y + $boot_height + $row_gap}]
    set keeper_tracks [dict get $keeper tracks]
    set plain_tracks [dict get $plain tracks]
    set keeper_right [expr {$column_left + $keeper_width}]
    set gap_lanes {}
    set x [expr {$keeper_right + 0.6}]
    foreach name {bot vss vcmx p1g preset} {
        dict set gap_lanes $name $x
        set x [expr {$x + 0.8}]
    }
    set s2_x [expr {[dict get $gap_lanes preset] + 0.6}]
    set s2_right [expr {$s2_x + $plain_width}]
    set p2g_x [expr {$s2_right + 0.6}]
    set s4_x [expr {$p2g_x + 0.6}]
    set s4_right [expr {$s4_x + $plain_width}]
    place keeper $column_left $row_y
    place plain_switch $s2_x $row_y
    place plain_switch $s4_x $row_y

    # KEEPER
    foreach {pin net} {b vcm hold hold vss vss} {
        stub $net [dict get $lane_x $net] [expr {$row_y + [dict get $keeper_tracks $pin]}] \
            [expr {$column_left + 0.5}]
    }
    set x [dict get $gap_lanes bot]
    stub $bot $x [expr {$row_y + [dict get $keeper_tracks a]}] [expr {$keeper_right - 0.5}]
    connect $bot $x [dict get $level_y bot] $layer
    connect $bot $plate_lane [dict get $level_y bot] $layer

    # S2
    # Its vss comes from the keeper's, the rest from the channel.
    set x [dict get $gap_lanes vss]
    stub vss $x [expr {$row_y + [dict get $keeper_tracks vss]}] [expr {$keeper_right - 0.5}]
    stub vss $x [expr {$row_y + [dict get $plain_tracks vss]}] [expr {$s2_x + 0.5}]
    foreach {pin net} {b vcmx clk p1g preset preset} {
        set x [dict get $gap_lanes $net]
        stub $net $x [expr {$row_y + [dict get $plain_tracks $pin]}] [expr {$s2_x + 0.5}]
        connect $net $x [dict get $level_y $net] $layer
        if {$half eq "p"} {
            connect $net [dict get $lane_x $net] [dict get $level_y $net]
        }
    }

    # S4
    # The top plate, preset and vss come straight across from s2.
    foreach {pin net} [list a $top preset preset vss vss] {
        set y [expr {$row_y + [dict get $plain_tracks $pin]}]
        track_point $net $y [expr {$s2_right - 0.5}]
        track_point $net $y [expr {$s4_x + 0.5}]
    }
    stub p2g $p2g_x [expr {$row_y + [dict get $plain_tracks clk]}] [expr {$s4_x + 0.5}]
    connect p2g $p2g_x [dict get $level_y p2g] $layer
    if {$half eq "p"} {
        connect p2g [dict get $lane_x p2g] [dict get $level_y p2g]
    }

    # TOP PLATE
    # Down to a via4 beside the array's metal5 bus, at the bus's end.
    set x [expr {$s4_right + 0.6}]
    set y [expr {$row_y + [dict get $plain_tracks a]}]
    stub $top $x $y [expr {$s4_right - 0.5}]
    lassign [dict get $array_edges top_bus] bus_x0 bus_y0 bus_x1 bus_y1
    set via_y [expr {$array_y + $bus_y1 - 0.8}]
    set via_x [expr {$array_x + $bus_x0 - 0.8}]
    lane_point $top $x $via_y
    via3 $x $via_y
    rect m4 [expr {$x - 0.3}] [expr {$via_y - 0.3}] $via_x [expr {$via_y + 0.3}]
    square via4 $via_x $via_y 1.18
    square m4 $via_x $via_y 1.18
    rect m5 [expr {$via_x - 0.8}] [expr {$via_y - 0.8}] [expr {$array_x + $bus_x0 + 0.3}] [expr {$via_y + 0.8}]

    # SUMMING NODE
    # Up to the array's metal4 bus, carried out past its end.
    set x [expr {$s4_right + 1.4}]
    stub $sum $x [expr {$row_y + [dict get $plain_tracks b]}] [expr {$s4_right - 0.5}]
    lassign [dict get $array_edges sum_bus] bus_x0 bus_y0 bus_x1 bus_y1
    set bus_y [expr {$array_y + ($bus_y0 + $bus_y1) / 2.0}]
    lane_point $sum $x $bus_y
    via3 $x $bus_y
    rect m4 [expr {$x - 0.3}] [expr {$array_y + $bus_y0}] [expr {$array_x + $bus_x0 + 0.5}] [expr {$array_y + $bus_y1}]
    return $level_y
}

# BUILD
# STAGE_SIZES, STAGE_IN and STAGE_OUT override the sizes file, the folder
# of the existing cells' GDS and LEF, and the output folder, relative to
# the project root.
proc ::stage::main {} {
    variable root
    variable ports
    variable lanes
    variable lane_widths
    variable amp_nets
    variable top_tracks
    variable bottom_tracks
    variable pitch
    variable lane_space
    variable edge_clear
    variable channel_gap
    variable inner_gap
    variable side
    variable centre

    source [file join $root layout paint.tcl]
    set sizes_path [::paint::setting $root STAGE_SIZES build/sky130/sizes.tcl]
    set in_dir [::paint::setting $root STAGE_IN build/sky130/layout]
    set out_dir [::paint::setting $root STAGE_OUT build/sky130/layout]
    ::paint::check_magic

    source [file join $root size netlist.tcl]
    source [file join $root layout stubs.tcl]
    source [file join $root layout leaf sky130 switch.tcl]
    source [file join $root layout leaf sky130 row.tcl]
    source [file join $root layout leaf sky130 logic.tcl]
    set sizes [::dicts::load $sizes_path sizes]
    if {![dict exists $sizes kit] || [dict get $sizes kit] ne "sky130"} {
        error "$sizes_path is not a sky130 sizes file"
    }
    set used {}
    foreach instance [dict get $::netlist::cells sc_integrator instances] {
        lassign $instance name cell
        dict set used $cell 1
    }
    foreach cell {boot_switch plain_switch keeper cap_array opamp logic} {
        if {![dict exists $used $cell]} {
            error "layout: the stage's schematic has no $cell"
        }
    }

    # CELLS
    set plain [::switch_leaf::substrate_cell $sizes plain_switch {vss a b clk preset}]
    set keeper [::switch_leaf::substrate_cell $sizes keeper {vss a b hold}]
    set logic [::logic_leaf::draw $sizes logic \
        {en ready p1 p2 p1g p1cm p1cmb p2g p2b preset presetb run hold vdd vss} {preset hold}]
    gds readonly true
    foreach cell {boot_switch opamp cap_array} {
        gds read [file join $in_dir $cell.gds]
        set macro($cell) [read_lef [file join $in_dir $cell.lef]]
    }
    set boot $macro(boot_switch)
    set amp $macro(opamp)
    set array $macro(cap_array)

    # ARRAY EDGES
    # The array's cell origin is the lower-left corner of its unit grid; the
    # spines, buses and pins lie round it.
    set array_rows [llength [dict get $sizes cap_array pattern]]
    set array_pitch [dict get $sizes cap_array pitch y]
    lassign [pin $array csp] - x0 - x1 spine_top
    set array_edges [dict create cs_x [expr {($x0 + $x1) / 2.0}] spine_top $spine_top]
    lassign [pin $array outp] - x0 - x1
    dict set array_edges out_x [expr {($x0 + $x1) / 2.0}]
    lassign [pin $array outn] - x0 - x1
    dict set array_edges outn_x [expr {($x0 + $x1) / 2.0}]
    lassign [pin $array vss] - x0 - x1
    dict set array_edges vss_x [expr {($x0 + $x1) / 2.0}]
    dict set array_edges top_bus [lrange [pin $array topp] 1 end]
    dict set array_edges sum_bus [lrange [pin $array sump] 1 end]
    dict set array_edges sumn_bus [lrange [pin $array sumn] 1 end]
    set array_left -[dict get $sizes cap_array edges left]
    set array_bottom -[dict get $sizes cap_array edges bottom]
    set array_width [dict get $array width]
    set array_height [dict get $array height]

    # The band is drawn for the p half and turned for the n half, so the
    # array's n-half pins must be its p-half pins turned about its centre.
    set turn_x [expr {2 * $array_left + $array_width}]
    set turn_y [expr {2 * $array_bottom + $array_height}]
    foreach {p_pin n_pin} {topp topn sump sumn csp csn outp outn} {
        lassign [pin $array $p_pin] layer x0 y0 x1 y1
        set turned [list $layer [expr {$turn_x - $x1}] [expr {$turn_y - $y1}] \
            [expr {$turn_x - $x0}] [expr {$turn_y - $y0}]]
        foreach a $turned b [pin $array $n_pin] {
            if {$a ne $b && abs($a - $b) > 1e-6} {
                error "layout: the array's $n_pin is not its $p_pin turned about its centre"
            }
        }
    }

    # LANES
    set lane_x {}
    set x $edge_clear
    foreach net $lanes {
        set width 0.4
        if {[dict exists $lane_widths $net]} {
            set width [dict get $lane_widths $net]
        }
        dict set lane_x $net [snap [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + $lane_space}]
    }
    set column_left [snap [expr {$x - $lane_space + $edge_clear}]]

    # HEIGHTS
    # Under the band, the n half's small-switch tracks and then the joins.
    set small_tracks [lsearch $top_tracks sumn]
    set logic_height [dict get $logic height]
    set band_bottom [snap [expr {max($logic_height + $channel_gap, \
        ($small_tracks + [llength $bottom_tracks]) * $pitch + 1.0)}]]
    set band_top [expr {$band_bottom + $array_height}]
    set array_y [expr {$band_bottom - $array_bottom}]
    set amp_y [snap [expr {$band_top + [llength $top_tracks] * $pitch + $channel_gap}]]
    set height [expr {$amp_y + [dict get $amp height]}]
    set bottom_y {}
    set index $small_tracks
    foreach net $bottom_tracks {
        incr index
        dict set bottom_y $net [expr {$band_bottom - $index * $pitch}]
    }

    # WIDTHS
    set boot_width [dict get $boot width]
    set column_right [expr {$column_left + $boot_width}]
    set array_x [expr {$column_right + $inner_gap}]
    set sumn_lane [expr {$column_right + 0.8}]
    set shield_lane [expr {$column_right + 1.8}]
    set plate_lane [expr {$column_right + 2.8}]
    if {$plate_lane + 0.5 > $array_x + $array_left - 1e-9} {
        error "layout: the inner gap is too narrow for its lanes"
    }
    set centre_x [expr {$array_x + $array_left + $array_width / 2.0}]
    set centre_y [expr {$band_bottom + $array_height / 2.0}]
    set amp_right [expr {$column_left + [dict get $amp width]}]
    set sump_lane [expr {$amp_right + 0.6}]
    set right_shield [expr {$amp_right + 1.4}]
    set voutn_lane [expr {$amp_right + 2.2}]
    set width [expr {$voutn_lane + 0.2 + $edge_clear}]
    if {2 * $centre_x - [dict get $lane_x vinp] + 0.2 > $sump_lane - 0.6} {
        error "layout: the n half's lanes reach the op-amp's right-edge lanes"
    }

    ::switch_leaf::new_cell sc_integrator

    # PLACEMENT
    getcell cap_array child 0 0 parent [units $array_x]i [units $array_y]i
    getcell opamp child 0 0 parent [units $column_left]i [units $amp_y]i
    # The logic is upside down, so that its n-well keeps clear of the deep
    # n-well of s3p over it.
    getcell logic v child 0 0 parent [units $column_left]i [units $logic_height]i

    # BAND
    set centre [list $centre_x $centre_y]
    set geometry [dict create boot $boot plain $plain keeper $keeper \
        lane_x $lane_x column_left $column_left band_bottom $band_bottom \
        band_top $band_top array_x $array_x array_y $array_y array_rows $array_rows \
        array_pitch $array_pitch array_edges $array_edges \
        shield_lane $shield_lane plate_lane $plate_lane]
    foreach side {p n} {
        set level_y [band_half $geometry $side]
    }
    set side p

    # JOINS UNDER THE BAND
    # The n half's small switches take vcmx, p1g, preset and p2g from the
    # left lanes, and the nets that both halves use cross here.
    foreach net {p2g preset p1g vcmx} {
        set y [expr {2 * $centre_y - [dict get $level_y $net]}]
        connect $net [dict get $lane_x $net] $y m4
    }
    dict for {net y} $bottom_y {
        connect $net [dict get $lane_x $net] $y m4
        connect $net [expr {2 * $centre_x - [dict get $lane_x $net]}] $y m4
    }

    # LOGIC
    set logic_width [dict get $logic width]
    dict for {net y} [dict get $logic tracks] {
        if {$net in [dict get $::netlist::cells logic ports]} {
            stub $net [dict get $lane_x $net] [expr {$logic_height - $y}] [expr {$column_left + 0.5}]
        }
    }
    set x [expr {$column_left + $logic_width + 0.6}]
    foreach net {preset hold} {
        set y [expr {$logic_height - [dict get $logic tracks $net]}]
        stub $net $x $y [expr {$column_left + $logic_width - 0.5}]
        if {$net eq "preset"} {
            set y [expr {2 * $centre_y - [dict get $level_y preset]}]
        } else {
            set y [dict get $bottom_y hold]
        }
        connect $net $x $y m4
        set x [expr {$x + 0.8}]
    }

    # SHIELD
    # From the foot of the lanes to the op-amp's ibias pin, tied to the vss
    # track under the band.
    set x [dict get $lane_x shield]
    lane_point vss $x 0.2
    lane_point vss $x [expr {$amp_y + [pin_y $amp ibias]}]
    connect vss $x [dict get $bottom_y vss] m4

    # OP-AMP, LEFT EDGE
    foreach {port net} $amp_nets {
        if {$port in {inn outn}} {
            continue
        }
        stub $net [dict get $lane_x $net] [expr {$amp_y + [pin_y $amp $port]}] \
            [expr {$column_left + 0.5}]
    }

    # SUMN
    # From the array's bottom bus up the inner gap of the p half, then over
    # the band to the op-amp's inp.
    lassign [dict get $array_edges sumn_bus] bus_x0 bus_y0 bus_x1 bus_y1
    set bus_y [expr {$array_y + ($bus_y0 + $bus_y1) / 2.0}]
    via3 $sumn_lane $bus_y
    ::paint::rect m4 [expr {$sumn_lane - 0.3}] [expr {$array_y + $bus_y0}] \
        [expr {$array_x + $bus_x0 + 0.5}] [expr {$array_y + $bus_y1}]
    lane_point sumn $sumn_lane $bus_y
    connect sumn $sumn_lane [dict get $level_y sumn]
    connect sumn [dict get $lane_x sumn] [dict get $level_y sumn]

    # VOUTP
    set x [expr {$array_x + [dict get $array_edges out_x]}]
    set spine_top [expr {$array_y + [dict get $array_edges spine_top]}]
    ::paint::rect m3 [expr {$x - 0.3}] [expr {$spine_top - 0.5}] [expr {$x + 0.3}] [dict get $level_y voutp]
    connect voutp $x [dict get $level_y voutp]
    connect voutp [dict get $lane_x voutp] [dict get $level_y voutp]

    # SUMP
    # From the array's top bus out on metal4 past the n column, then up the
    # op-amp's right edge to its inn.
    lassign [dict get $array_edges sum_bus] bus_x0 bus_y0 bus_x1 bus_y1
    set bus_y [expr {$array_y + ($bus_y0 + $bus_y1) / 2.0}]
    ::paint::rect m4 [expr {$array_x + $bus_x1 - 0.5}] [expr {$array_y + $bus_y0}] \
        [expr {$sump_lane + 0.3}] [expr {$array_y + $bus_y1}]
    via3 $sump_lane $bus_y
    lane_point sump $sump_lane $bus_y
    stub sump $sump_lane [expr {$amp_y + [pin_y $amp inn]}] [expr {$amp_right - 0.5}]

    # A vss lane off the op-amp's right edge keeps the n output off the
    # summing node.
    stub vss $right_shield [expr {$amp_y + [pin_y $amp vss]}] [expr {$amp_right - 0.5}]
    lane_point vss $right_shield $bus_y
    lane_point vss $right_shield [expr {$amp_y + [pin_y $amp outn] + 1.0}]

    # VOUTN
    set x [expr {$array_x + [dict get $array_edges outn_x]}]
    set y [dict get $level_y bot]
    ::paint::rect m3 [expr {$x - 0.3}] [expr {$spine_top - 0.5}] [expr {$x + 0.3}] $y
    connect voutn $x $y
    connect voutn $voutn_lane $y
    stub voutn $voutn_lane [expr {$amp_y + [pin_y $amp outn]}] [expr {$amp_right - 0.5}]

    # PORTS
    # Labelled at the foot of their lanes, and the outputs on their stubs
    # into the op-amp, which then pins them as it pins its own.
    set labels {}
    foreach net $ports {
        switch -- $net {
            vinn {
                set x [expr {2 * $centre_x - [dict get $lane_x vinp]}]
            }
            voutp {
                set x [expr {[dict get $lane_x voutp] + 0.3}]
            }
            voutn {
                set x [expr {$voutn_lane - 0.3}]
            }
            default {
                set x [dict get $lane_x $net]
            }
        }
        if {$net in {voutp voutn}} {
            set y [expr {$amp_y + [pin_y $amp [string map {vout out} $net]]}]
            dict set labels $net [list metal2 $x $y 0.1 0.2]
        } else {
            lane_point $net $x 0.2
            dict set labels $net [list metal3 $x 0.5 0.2 0.3]
        }
    }
    set widths {}
    dict for {net lane_width} $lane_widths {
        set x [dict get $lane_x $net]
        dict set widths [format %.3f $x] $lane_width
        dict set widths [format %.3f [expr {2 * $centre_x - $x}]] $lane_width
    }
    draw_lanes $widths
    set index 1
    dict for {net label} $labels {
        lassign $label layer x y half_x half_y
        box values [units [expr {$x - $half_x}]]i [units [expr {$y - $half_y}]]i \
            [units [expr {$x + $half_x}]]i [units [expr {$y + $half_y}]]i
        label $net c $layer
        port make $index
        port use [switch -- $net {vdd {list power} vss {list ground} default {list signal}}]
        port class [expr {$net in {voutp voutn} ? "output" : ($net in {vdd vss} ? "inout" : "input")}]
        incr index
    }
    property FIXED_BBOX "0 0 [units $width] [units $height]"

    # OUTPUT
    ::paint::write_views sc_integrator $out_dir
    puts [format "stage: sc_integrator is %.3f x %.3f um" $width $height]
}

if {[catch {::stage::main} message]} {
    puts stderr "stage: $message"
    if {[namespace exists ::paint]} {
        ::paint::remove_partial
    }
    exit 1
}
exit 0
