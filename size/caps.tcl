namespace eval size {
    variable boltzmann 1.380649e-23   ;# J/K

    # CAPACITOR ARRAY CHOICES
    variable ratio_share  5e-4    ;# integer ratio error, of a1
    variable unit_ceiling 400     ;# largest Ns + Ni searched
    variable unit_grid    0.01    ;# um, unit side, so that a unit's centre stays on the 0.005 um grid
    variable aspect_max   2.0     ;# array height over width, or width over height
    variable mismatch_share 3e-3  ;# 3 sigma of Cs/Ci from unit mismatch

    # Per kit: the MIM mismatch (sigma of a capacitor times the square root
    # of its area) and the room the array's wiring takes. SKY130 ships two
    # model libraries that disagree on the MIM: 2.8% um in the ngspice one
    # and 0.47% um (sw_mm_cmim) in the combined one, which the sign-off
    # simulations use. The array is sized on the larger.
    #
    # column and row are the gaps between unit capacitors, as
    # layout/leaf/KIT/unit_cap.tcl draws them, and left, right, bottom and
    # top the strips outside the grid of unit cells that hold the
    # bottom-plate spines and the summing-node buses, as layout/tile.tcl
    # draws them. Both layout files refuse sizes that disagree.
    variable array_kits {
        sky130 {mismatch 0.028 mismatch_simulated 0.0047 column 2.21 row 1.60 left 3.30 right 3.30 bottom 1.40 top 1.40}
    }
}

# SAMPLING AND INTEGRATING CAPACITORS
# Cs from the in-band kT/C noise at the hot end of the range, with the
# spec's floor factor over the minimum.
proc size::sampling_cap {spec} {
    variable boltzmann
    foreach key {temp_range osr noise_budget noise_floor} {
        if {![dict exists $spec $key]} {
            error "spec has no $key"
        }
    }
    set kelvin [expr {[lindex [dict get $spec temp_range] 1] + 273.15}]
    set budget [dict get $spec noise_budget]
    return [expr {[dict get $spec noise_floor] * 4.0 * $boltzmann * $kelvin
        / ([dict get $spec osr] * $budget * $budget)}]
}

proc size::integrating_cap {spec} {
    return [expr {[sampling_cap $spec] / [dict get $spec a1]}]
}

# INTEGER RATIO
proc size::ratio_error {ns ni a1} {
    return [expr {double($ns) / $ni / $a1 - 1.0}]
}

# Smallest Ns + Ni whose Ns/Ni lies within the tolerance of a1: {Ns Ni
# error}. Only one pair of that total can lie within it, because between
# two fractions of one total there is always one of a smaller total.
proc size::integer_ratio {a1 tolerance ceiling} {
    if {![string is double -strict $a1] || $a1 <= 0} {
        error "a1 is '$a1', not a positive number"
    }
    set best {}
    for {set total 2} {$total <= $ceiling} {incr total} {
        for {set ni 1} {$ni < $total} {incr ni} {
            set ns [expr {$total - $ni}]
            set error [ratio_error $ns $ni $a1]
            if {abs($error) <= $tolerance} {
                return [list $ns $ni $error]
            }
            if {$best eq "" || abs($error) < abs([lindex $best 2])} {
                set best [list $ns $ni $error]
            }
        }
    }
    lassign $best ns ni error
    error [format "no Ns/Ni within %.3g%% of a1 = %s with Ns + Ni up to %d; the best pair is %d/%d at %+.3f%%" \
        [expr {100.0 * $tolerance}] $a1 $ceiling $ns $ni [expr {100.0 * $error}]]
}

# GRID
# Odd numbers of rows and columns inside the dummy ring, so that every cell
# has a mirror cell through the centre and each group can have its centroid
# exactly there. The smallest array with the ring and its edge strips wins,
# then the one with fewer spare cells.
proc size::array_grid {units pitch_x pitch_y gaps} {
    variable aspect_max
    set best {}
    for {set columns 3} {$columns <= $units} {incr columns 2} {
        set rows [expr {int(ceil(double($units) / $columns))}]
        if {$rows % 2 == 0} {
            incr rows
        }
        if {$rows < 3} {
            set rows 3
        }
        lassign [array_size $rows $columns $pitch_x $pitch_y $gaps] width height
        if {max($width / $height, $height / $width) > $aspect_max} {
            continue
        }
        set area [expr {$width * $height}]
        set spare [expr {$rows * $columns - $units}]
        if {$best eq "" || $area < [lindex $best 0] - 1e-9
                || (abs($area - [lindex $best 0]) <= 1e-9 && $spare < [lindex $best 3])} {
            set best [list $area $rows $columns $spare]
        }
    }
    if {$best eq ""} {
        error "no array of $units units stays within an aspect ratio of $aspect_max"
    }
    return [lrange $best 1 2]
}

# Width and height of the array with its dummy ring and edge strips, in um.
proc size::array_size {rows columns pitch_x pitch_y gaps} {
    foreach key {left right bottom top} {
        if {![dict exists $gaps $key]} {
            error "array gaps have no $key"
        }
    }
    set width [expr {($columns + 2) * $pitch_x + [dict get $gaps left] + [dict get $gaps right]}]
    set height [expr {($rows + 2) * $pitch_y + [dict get $gaps bottom] + [dict get $gaps top]}]
    return [list $width $height]
}

# PATTERN
# Letters: P and N are Cs units of the p and n halves, p and n their Ci
# units, d a dummy. Cells pair up through the centre and each pair takes one
# group, so every group is symmetric about the centre. A group of odd size
# takes, with its partner of the other half, three pairs split as the
# triples (a, b, c) and (-a, -b, -c), whose sums are zero, and the centre
# cell is a dummy. The pairs are dealt to the groups in a smooth weighted
# round robin along a serpentine, which spreads every group over the array.
proc size::array_pattern {rows columns ns ni} {
    if {$rows % 2 == 0 || $columns % 2 == 0 || $rows < 3 || $columns < 3} {
        error "the array grid must be odd in both directions and at least 3 x 3, not $rows x $columns"
    }
    set spare [expr {$rows * $columns - 2 * ($ns + $ni)}]
    if {$spare < 1} {
        error "a $rows x $columns grid has no room for 2 x ($ns + $ni) units and a centre dummy"
    }
    set mid_x [expr {($columns - 1) / 2}]
    set mid_y [expr {($rows - 1) / 2}]
    set cells {}
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $columns} {incr x} {
            dict set cells $x,$y ""
        }
    }
    dict set cells $mid_x,$mid_y d

    # TRIPLES
    set triples {{1 0 -1 1 0 -1} {2 0 -2 2 0 -2}}
    set pairs_of {}
    foreach {plus minus count} [list P N $ns p n $ni] {
        set pairs [expr {$count / 2}]
        if {$count % 2} {
            set triple [lindex $triples 0]
            set reach 0
            foreach value $triple {
                set reach [expr {max($reach, abs($value))}]
            }
            if {[llength $triples] == 0 || $reach > min($mid_x, $mid_y)} {
                error "no room for the odd groups' triples in a $rows x $columns grid"
            }
            set triples [lrange $triples 1 end]
            foreach {dx dy} $triple {
                dict set cells [expr {$mid_x + $dx}],[expr {$mid_y + $dy}] $plus
                dict set cells [expr {$mid_x - $dx}],[expr {$mid_y - $dy}] $minus
            }
            incr pairs -1
        }
        dict set pairs_of $plus $pairs
        dict set pairs_of $minus $pairs
    }
    dict set pairs_of d [expr {($spare - 1) / 2}]

    # SERPENTINE OVER HALF THE GRID
    set order {}
    for {set y $mid_y} {$y < $rows} {incr y} {
        set xs {}
        for {set x 0} {$x < $columns} {incr x} {
            if {$y == $mid_y && $x <= $mid_x} {
                continue
            }
            lappend xs $x
        }
        if {($y - $mid_y) % 2} {
            set xs [lreverse $xs]
        }
        foreach x $xs {
            if {[dict get $cells $x,$y] eq ""} {
                lappend order $x $y
            }
        }
    }
    set total [tcl::mathop::+ {*}[dict values $pairs_of]]
    if {[llength $order] / 2 != $total} {
        error "internal: [expr {[llength $order] / 2}] free pairs for $total"
    }

    # SMOOTH WEIGHTED ROUND ROBIN
    set credit {}
    dict for {group weight} $pairs_of {
        dict set credit $group 0
    }
    set left $pairs_of
    foreach {x y} $order {
        set chosen ""
        dict for {group weight} $pairs_of {
            if {[dict get $left $group] == 0} {
                continue
            }
            dict incr credit $group $weight
            if {$chosen eq "" || [dict get $credit $group] > [dict get $credit $chosen]} {
                set chosen $group
            }
        }
        dict incr credit $chosen [expr {-$total}]
        dict incr left $chosen -1
        dict set cells $x,$y $chosen
        dict set cells [expr {2 * $mid_x - $x}],[expr {2 * $mid_y - $y}] $chosen
    }

    # DUMMY RING
    set ring [string repeat d [expr {$columns + 2}]]
    set pattern [list $ring]
    for {set y 0} {$y < $rows} {incr y} {
        set row d
        for {set x 0} {$x < $columns} {incr x} {
            append row [dict get $cells $x,$y]
        }
        lappend pattern ${row}d
    }
    lappend pattern $ring
    return $pattern
}

# Pattern rows run from the bottom up. A pattern is well formed when its
# rows are of one length and hold only the five letters.
proc size::pattern_check {pattern} {
    if {[llength $pattern] < 3} {
        error "garbled pattern: fewer than three rows"
    }
    set width [string length [lindex $pattern 0]]
    foreach row $pattern {
        if {[string length $row] != $width} {
            error "garbled pattern: rows of different lengths"
        }
        if {![regexp {^[PNpnd]+$} $row]} {
            error "garbled pattern: row '$row' holds a letter other than P N p n d"
        }
    }
}

proc size::pattern_count {pattern letter} {
    pattern_check $pattern
    set count 0
    foreach row $pattern {
        incr count [regexp -all $letter $row]
    }
    return $count
}

# Centroid of one group, in pitches from the array centre: {x y}.
proc size::centroid {pattern letter} {
    set count [pattern_count $pattern $letter]
    if {$count == 0} {
        error "the pattern holds no unit '$letter'"
    }
    set mid_x [expr {([string length [lindex $pattern 0]] - 1) / 2.0}]
    set mid_y [expr {([llength $pattern] - 1) / 2.0}]
    set sum_x 0.0
    set sum_y 0.0
    set y 0
    foreach row $pattern {
        for {set x 0} {$x < [string length $row]} {incr x} {
            if {[string index $row $x] eq $letter} {
                set sum_x [expr {$sum_x + $x - $mid_x}]
                set sum_y [expr {$sum_y + $y - $mid_y}]
            }
        }
        incr y
    }
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Every active unit has a unit on each of its four sides.
proc size::ring_complete {pattern} {
    pattern_check $pattern
    set height [llength $pattern]
    set width [string length [lindex $pattern 0]]
    for {set y 0} {$y < $height} {incr y} {
        for {set x 0} {$x < $width} {incr x} {
            if {[string index [lindex $pattern $y] $x] eq "d"} {
                continue
            }
            if {$x == 0 || $y == 0 || $x == $width - 1 || $y == $height - 1} {
                return 0
            }
        }
    }
    return 1
}

# MISMATCH
# Sigma of Cs/Ci, from independent units of the kit's mismatch coefficient.
proc size::ratio_sigma {mismatch side dw ns ni} {
    set unit [expr {$mismatch / ($side + $dw)}]
    return [expr {$unit * sqrt(1.0 / $ns + 1.0 / $ni)}]
}

# DESIGN
proc size::cap_array {spec kit} {
    variable ratio_share
    variable unit_ceiling
    variable unit_grid
    variable array_kits
    set name [dict get $kit name]
    if {![dict exists $array_kits $name]} {
        error "no capacitor array wiring is known for kit '$name'"
    }
    set gaps [dict get $array_kits $name]

    set cs_target [sampling_cap $spec]
    lassign [integer_ratio [dict get $spec a1] $ratio_share $unit_ceiling] ns ni error
    set cu_target [expr {$cs_target / $ns}]
    lassign [mim_data $kit tt] ca dw
    set side [mim_side $cu_target $ca $dw $unit_grid [dict get $kit mim_min]]
    set pitch_x [expr {$side + [dict get $gaps column]}]
    set pitch_y [expr {$side + [dict get $gaps row]}]
    lassign [array_grid [expr {2 * ($ns + $ni)}] $pitch_x $pitch_y $gaps] rows columns
    set pattern [array_pattern $rows $columns $ns $ni]
    return [dict create \
        unit [list w [um $side] l [um $side]] \
        pitch [list x [um $pitch_x] y [um $pitch_y]] \
        edges [dict filter $gaps key left right bottom top] \
        pattern $pattern]
}

# HAND FIGURES
proc size::caps_predict {spec kit array corner} {
    variable array_kits
    set pattern [dict get $array pattern]
    set side [dict get $array unit w]
    set ns [pattern_count $pattern P]
    set ni [pattern_count $pattern p]
    lassign [mim_data $kit $corner] ca dw
    set cu [mim_cap $side $ca $dw]
    set gaps [dict get $array_kits [dict get $kit name]]
    set c $corner
    return [dict create \
        unit_cap_${c}_ff [expr {1e15 * $cu}] \
        cs_${c}_ff [expr {1e15 * $ns * $cu}] \
        ci_${c}_ff [expr {1e15 * $ni * $cu}] \
        ratio_$c [expr {double($ns) / $ni}] \
        ratio_sigma_${c}_pct [expr {100.0 * [ratio_sigma [dict get $gaps mismatch] $side $dw $ns $ni]}] \
        ratio_sigma_simulated_${c}_pct \
            [expr {100.0 * [ratio_sigma [dict get $gaps mismatch_simulated] $side $dw $ns $ni]}]]
}

proc size::caps_predict_all {spec kit array} {
    set pattern [dict get $array pattern]
    set ns [pattern_count $pattern P]
    set ni [pattern_count $pattern p]
    lassign [dict get $array pitch] - pitch_x - pitch_y
    set rows [expr {[llength $pattern] - 2}]
    set columns [expr {[string length [lindex $pattern 0]] - 2}]
    lassign [array_size $rows $columns $pitch_x $pitch_y [dict get $array edges]] width height
    set predicted [dict create \
        cs_target_ff [expr {1e15 * [sampling_cap $spec]}] \
        ratio_error_pct [expr {100.0 * [ratio_error $ns $ni [dict get $spec a1]]}] \
        array_width_um $width array_height_um $height array_area_um2 [expr {$width * $height}]]
    foreach corner {ss_hot tt ff_cold} {
        set predicted [dict merge $predicted [caps_predict $spec $kit $array $corner]]
    }
    return $predicted
}

proc size::caps_limits {spec predicted} {
    variable ratio_share
    variable mismatch_share
    set error [dict get $predicted ratio_error_pct]
    set sigma [dict get $predicted ratio_sigma_tt_pct]
    return [list \
        [list "integer ratio error" ratio_error_pct [expr {abs($error)}] <= [expr {100.0 * $ratio_share}] % \
            [expr {abs($error) <= 100.0 * $ratio_share}]] \
        [list "Cs/Ci mismatch, 3 sigma at tt" ratio_sigma_tt_pct [expr {3.0 * $sigma}] <= \
            [expr {100.0 * $mismatch_share}] % [expr {3.0 * $sigma <= 100.0 * $mismatch_share}]]]
}

proc size::caps_report {kit array predicted} {
    variable sizing_corner
    variable typical_corner
    set pattern [dict get $array pattern]
    set ns [pattern_count $pattern P]
    set ni [pattern_count $pattern p]
    set rows [llength $pattern]
    set columns [string length [lindex $pattern 0]]
    set spare [expr {[pattern_count $pattern d] - 2 * ($rows + $columns) + 4}]
    set s $sizing_corner
    set t $typical_corner
    set lines [list "" "CAPACITOR ARRAY" \
        [format "Cs from kT/C                         %10.1f fF" [dict get $predicted cs_target_ff]] \
        [format "integer ratio Ns/Ni                  %6d/%-3d = %.6f, %+.3f%% from a1" \
            $ns $ni [expr {double($ns) / $ni}] [dict get $predicted ratio_error_pct]] \
        [format "unit side                            %10s um square" [dict get $array unit w]] \
        [format "pitch                                %10s x %s um" \
            [dict get $array pitch x] [dict get $array pitch y]] \
        [format "grid with the dummy ring             %6d rows x %d columns, %d spare cells inside" \
            $rows $columns $spare] \
        [format "array                                %10.1f x %.1f um, %.0f um2" \
            [dict get $predicted array_width_um] [dict get $predicted array_height_um] \
            [dict get $predicted array_area_um2]] \
        "" [format "%-38s %10s %10s %10s" figure $s $t ff_cold]]
    foreach {key label unit} {
        unit_cap_%_ff      "unit capacitor Cu"      fF
        cs_%_ff            "Cs"                     fF
        ci_%_ff            "Ci"                     fF
        ratio_%            "Cs/Ci"                  ""
        ratio_sigma_%_pct  "Cs/Ci sigma, 2.8% um"   %
        ratio_sigma_simulated_%_pct "Cs/Ci sigma, 0.47% um" %
    } {
        set values {}
        foreach corner [list $s $t ff_cold] {
            lappend values [number [dict get $predicted [string map [list % $corner] $key]]]
        }
        lappend lines [format "%-38s %10s %10s %10s  %s" $label {*}$values $unit]
    }
    lappend lines "" "Pattern, top row first (P N: Cs of the p and n halves, p n: their Ci, d: dummy)"
    foreach row [lreverse $pattern] {
        lappend lines "    $row"
    }
    return $lines
}
