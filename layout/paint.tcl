namespace eval ::paint {
    variable partial {}   ;# files half written, removed when a build fails
}

# Magic works on a 0.005 um grid once the sky130A rc file has run, so um
# become whole internal units.
proc ::paint::units {value} {
    return [expr {int(round($value * 200.0))}]
}

proc ::paint::rect {layer x0 y0 x1 y1} {
    box values [units $x0]i [units $y0]i [units $x1]i [units $y1]i
    paint $layer
}

proc ::paint::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::paint::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Magic stamps the library and each structure with the time of writing,
# even under nodatestamp. Copying the zero creation date over every
# modification date makes a rebuild byte-identical.
proc ::paint::clear_dates {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set offset 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            break
        }
        if {($type == 0x01 || $type == 0x05) && $length == 28} {
            set created [string range $data [expr {$offset + 4}] [expr {$offset + 15}]]
            set data [string replace $data [expr {$offset + 16}] [expr {$offset + 27}] $created]
        }
        incr offset $length
    }
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# A path from the environment variable, or the default, relative to the
# project root unless absolute.
proc ::paint::setting {root name default} {
    global env
    set value $default
    if {[info exists env($name)]} {
        set value $env($name)
    }
    if {[file pathtype $value] eq "relative"} {
        return [file join $root $value]
    }
    return $value
}

proc ::paint::check_magic {} {
    if {[tech name] ne "sky130A"} {
        error "Magic has loaded technology [tech name], not sky130A"
    }
    box values 0 0 1um 1um
    if {[box width] != 200} {
        error "Magic's internal grid is not 0.005 um"
    }
}


# GDS and LEF of the cell in Magic's edit window, each written under a
# temporary name and renamed once both exist.
proc ::paint::write_views {cell out_dir} {
    variable partial
    file mkdir $out_dir
    set gds [file join $out_dir $cell.gds]
    set lef [file join $out_dir $cell.lef]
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
}

proc ::paint::remove_partial {} {
    variable partial
    foreach path $partial {
        file delete $path
    }
    set partial {}
}
