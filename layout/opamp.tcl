namespace eval ::opamp_tile {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # PORTS
    # {name track edges use class}, in the order of the schematic's
    # subcircuit. The p half is on the left, the n half on the right.
    variable ports {
        {inp     in@     left         signal input}
        {inn     in@     right        signal input}
        {outp    out@    left         signal output}
        {outn    out@    right        signal output}
        {vcm     vcm     {left right} signal input}
        {p1      p1      {left right} signal input}
        {p1b     p1b     {left right} signal input}
        {p2      p2      {left right} signal input}
        {p2b     p2b     {left right} signal input}
        {preset  preset  {left right} signal input}
        {presetb presetb {left right} signal input}
        {en      en      {left right} signal input}
        {ibias   ibias   {left right} signal input}
        {ready   ready   left         signal output}
        {vdd     vdd     {left right} power  inout}
        {vss     vss     {left right} ground inout}
    }

    # CHANNEL
    # Tracks from the bottom up, each {half-net centre-net}. A net on both
    # sides runs the whole width; the others share a height, each in its
    # own part. The capacitor nets are on top, where the stubs land, those
    # with the most device columns lowest, since a column blocks the stubs
    # of every track under its own. ready runs over them all, where it
    # blocks no stub because it has no column in the halves. vcm keeps p1b
    # off p2, whose rising edge otherwise lifts the weakly held p1b over vdd.
    # off runs between the supplies for the same reason: beside en, its
    # full-width track was lifted 0.18 V over vdd as en rose.
    variable slots {
        {vss vss} {off off} {vdd vdd} {en en} {ibias ibias}
        {p1 p1} {p1b p1b} {vcm vcm} {p2 p2} {p2b p2b} {preset preset} {presetb presetb}
        {nbias nbias} {vbnc vbnc} {vbpc vbpc} {vbt vbt} {vbp vbp} {vbnull vbnull} {tail tail}
        {in@ {}} {fold_@ on} {o1@ {}} {top_@ null_mid} {supply_@ {}}
        {out@ {}} {sample_@ {}} {refresh_@ {}} {ctl ctl} {comp_@ {}}
        {ready ready}
    }

    # Groups of the centre column by body net, from the p half.
    variable centre_groups {vss vdd}

    variable inner_margin 0.75   ;# row ends to the half and centre edges (um)
    variable top_clear    0.50   ;# plates to the tap ring
}

interp alias {} ::opamp_tile::units {} ::paint::units
interp alias {} ::opamp_tile::paint_rect {} ::paint::rect
interp alias {} ::opamp_tile::snap {} ::paint::snap

# INPUT
proc ::opamp_tile::read_sizes {path devices caps} {
    set sizes [::dicts::load $path sizes]
    if {![dict exists $sizes kit] || [dict get $sizes kit] ne "sky130"} {
        error "$path is not a sky130 sizes file"
    }
    foreach device $devices {
        ::switch_leaf::device_size $sizes [lindex $device 2] opamp
    }
    foreach cap $caps {
        foreach field {w l} {
            ::cap_leaf::side $sizes [lindex $cap 1] $field opamp
        }
    }
    return $sizes
}

# The half's entries are those whose name holds @; the rest are shared.
proc ::opamp_tile::split_entries {list} {
    set half {}
    set shared {}
    foreach entry [dict get $::netlist::cells opamp $list] {
        if {[string first @ [lindex $entry 0]] >= 0} {
            lappend half $entry
        } else {
            lappend shared $entry
        }
    }
    return [list $half $shared]
}

# PINS
# Metal2 pins over the track ends at the cell edges.
proc ::opamp_tile::pins {tracks width track_width} {
    variable ports
    set half [expr {$track_width / 2.0}]
    set index 1
    foreach port $ports {
        lassign $port name net edges use class
        set y [dict get $tracks $net]
        foreach edge $edges {
            if {$edge eq "left"} {
                paint_rect m2 0 [expr {$y - $half}] 1.0 [expr {$y + $half}]
            } else {
                paint_rect m2 [expr {$width - 1.0}] [expr {$y - $half}] $width [expr {$y + $half}]
            }
            label $name c metal2
            port make $index
            port use $use
            port class $class
        }
        incr index
    }
}

# BUILD
# OPAMP_SIZES and OPAMP_OUT override the sizes file and the output folder,
# relative to the project root.
proc ::opamp_tile::main {} {
    variable root
    variable slots
    variable centre_groups
    variable inner_margin
    variable top_clear
    variable ports

    source [file join $root layout paint.tcl]
    set sizes_path [::paint::setting $root OPAMP_SIZES build/sky130/sizes.tcl]
    set out_dir [::paint::setting $root OPAMP_OUT build/sky130/layout]
    ::paint::check_magic

    source [file join $root size netlist.tcl]
    source [file join $root layout stubs.tcl]
    source [file join $root layout leaf sky130 switch.tcl]
    source [file join $root layout leaf sky130 boot_cap.tcl]
    source [file join $root layout leaf sky130 row.tcl]
    source [file join $root layout leaf sky130 opamp_half.tcl]
    lassign [split_entries devices] half_devices centre_devices
    lassign [split_entries caps] half_caps centre_caps
    if {[llength $centre_caps] > 0} {
        error "layout: shared capacitors [join $centre_caps {, }] have no place"
    }
    set sizes [read_sizes $sizes_path [concat $half_devices $centre_devices] $half_caps]

    # CHANNEL
    set tap_width $::switch_leaf::tap_width
    set track_pitch $::switch_leaf::track_pitch
    set track_width $::switch_leaf::track_width
    set top_line [::row_leaf::top_line $sizes opamp [concat $half_devices $centre_devices]]
    set first_track [::row_leaf::first_track $top_line]
    set half_tracks {}
    set centre_tracks {}
    set shared {}
    set index 0
    foreach slot $slots {
        lassign $slot half_net centre_net
        set y [expr {$first_track + $index * $track_pitch}]
        if {$half_net ne ""} {
            dict set half_tracks $half_net $y
        }
        if {$centre_net ne ""} {
            dict set centre_tracks $centre_net $y
        }
        if {$half_net eq $centre_net} {
            lappend shared $half_net
        }
        incr index
    }
    set channel_top [expr {$first_track + ($index - 1) * $track_pitch + $track_width / 2.0}]
    set edge_ports {}
    foreach port $ports {
        lappend edge_ports [lindex $port 1]
    }

    # HALF
    set outer_margin [expr {$tap_width + $::switch_leaf::edge_clear}]
    set half [::opamp_half::draw $sizes opamp_half $half_devices $half_caps [dict create \
        track_y $half_tracks top_line $top_line \
        left_margin $outer_margin right_margin $inner_margin \
        left_nets $edge_ports right_nets $shared]]

    # CENTRE COLUMN
    set centre_width [snap [expr {[::row_leaf::extent $sizes opamp $centre_devices \
        $centre_groups $inner_margin] + $inner_margin}]]
    set centre [::row_leaf::draw $sizes opamp opamp_centre $centre_devices [dict create \
        groups $centre_groups track_y $centre_tracks top_line $top_line \
        left_margin $inner_margin width $centre_width \
        left_nets $shared right_nets $shared]]

    # PLACEMENT
    # The n half is the p half mirrored about the vertical axis.
    set half_width [dict get $half width]
    set width [expr {2 * $half_width + $centre_width}]
    set height [snap [expr {max([dict get $half height], $channel_top) + $top_clear + $tap_width}]]
    ::switch_leaf::new_cell opamp
    getcell opamp_half child 0 0 parent 0 0
    getcell opamp_centre child 0 0 parent [units $half_width]i 0
    getcell opamp_half h child 0 0 parent [units $width]i 0

    # SUBSTRATE RING
    ::switch_leaf::tap_ring 0 0 $width $height psd psc
    set vss_y [dict get $half_tracks vss]
    ::switch_leaf::stack_to_metal2 [expr {$tap_width / 2.0}] $vss_y li
    ::switch_leaf::stack_to_metal2 [expr {$width - $tap_width / 2.0}] $vss_y li

    pins $half_tracks $width $track_width
    property FIXED_BBOX "0 0 [units $width] [units $height]"

    # OUTPUT
    ::paint::write_views opamp $out_dir
    puts [format "opamp: %.3f x %.3f um" $width $height]
}

if {[catch {::opamp_tile::main} message]} {
    puts stderr "opamp: $message"
    if {[namespace exists ::paint]} {
        ::paint::remove_partial
    }
    exit 1
}
exit 0
