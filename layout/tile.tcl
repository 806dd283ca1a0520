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
    variable partial {}
}

interp alias {} ::tile::units {} ::paint::units
interp alias {} ::tile::paint_rect {} ::paint::rect
interp alias {} ::tile::square {} ::paint::square
interp alias {} ::tile::snap {} ::paint::snap
interp alias {} ::tile::stubs {} ::stubs::draw
interp alias {} ::tile::clear_dates {} ::paint::clear_dates

# INPUT
proc ::tile::read_sizes {path} {
    set sizes [::dicts::load $path sizes]
    if {![dict exists $sizes kit] || [dict get $sizes kit] ne "sky130"} {
        error "$path is not a sky130 sizes file"
    }
    foreach key {nand_n nand_p inv_n inv_p charge bottom connect gate_up
                 gate_down gate_hold cascode discharge follow main} {
        ::switch_leaf::device_size $sizes $key
    }
    foreach key {cap_boot cap_hold} {
        foreach field {w l} {
            ::cap_leaf::side $sizes $key $field
        }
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

# BUILD
# BOOT_SWITCH_SIZES and BOOT_SWITCH_OUT override the sizes file and the
# output folder, relative to the project root.
proc ::tile::main {} {
    variable root
    variable cap_gap
    variable partial

    source [file join $root layout paint.tcl]
    set sizes_path [::paint::setting $root BOOT_SWITCH_SIZES build/sky130/sizes.tcl]
    set out_dir [::paint::setting $root BOOT_SWITCH_OUT build/sky130/layout]
    ::paint::check_magic

    source [file join $root size dicts.tcl]
    source [file join $root layout stubs.tcl]
    source [file join $root layout leaf sky130 switch.tcl]
    source [file join $root layout leaf sky130 boot_cap.tcl]
    set sizes [read_sizes $sizes_path]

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

    # OUTPUT
    file mkdir $out_dir
    set gds [file join $out_dir boot_switch.gds]
    set lef [file join $out_dir boot_switch.lef]
    set partial [list $gds.part $lef.part]
    gds nodatestamp yes
    gds write $gds.part
    lef write $lef.part -hide
    foreach path $partial {
        if {![file exists $path]} {
            error "Magic wrote no $path"
        }
    }
    clear_dates $gds.part
    file rename -force $gds.part $gds
    file rename -force $lef.part $lef
    set partial {}
    puts [format "tile: boot_switch is %.3f x %.3f um" [expr {$right - $left}] $top]
}

if {[catch {::tile::main} message]} {
    puts stderr "tile: $message"
    foreach path $::tile::partial {
        file delete $path
    }
    exit 1
}
exit 0
