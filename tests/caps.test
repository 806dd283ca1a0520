package require tcltest 2
namespace import ::tcltest::*

set caps_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $caps_root size size.tcl]

set caps_spec [::dicts::load [file join $caps_root spec sky130.tcl] spec]
set caps_kit [::dicts::load [file join $caps_root size kits sky130.tcl] kit]
set caps_array [size::cap_array $caps_spec $caps_kit]

namespace eval caps_test {}

proc caps_test::near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

proc caps_test::with_choice {name value script} {
    set saved [set ::size::$name]
    set ::size::$name $value
    try {
        uplevel 1 $script
    } finally {
        set ::size::$name $saved
    }
}

proc caps_test::counts {pattern} {
    set result {}
    foreach letter {P N p n} {
        lappend result [size::pattern_count $pattern $letter]
    }
    return $result
}

# Every group's centroid at the centre, to a rounding error.
proc caps_test::centred {pattern} {
    foreach letter {P N p n} {
        foreach value [size::centroid $pattern $letter] {
            if {abs($value) > 1e-9} {
                return 0
            }
        }
    }
    return 1
}

# SAMPLING CAPACITOR
# 7 x 4kT/(64 x (25 uV)^2) at 85 C: 4 x 1.380649e-23 x 358.15 = 1.977918e-20,
# over 4e-8 is 0.494480 pF, and seven of those 3.46136 pF.
test caps-1.1 {Cs is seven times the in-band kT/C minimum at 85 C} -body {
    caps_test::near [size::sampling_cap $caps_spec] 3.46136e-12 1e-5
} -result 1

test caps-1.2 {a spec without the noise budget is an error} -body {
    size::sampling_cap [dict remove $caps_spec noise_budget]
} -returnCodes error -result {spec has no noise_budget}

# INTEGER RATIO
test caps-2.1 {a1 = 0.8587 within 0.05% gives 67/78} -body {
    lassign [size::integer_ratio 0.8587 5e-4 400] ns ni error
    list $ns $ni [format %.4f [expr {100.0 * $error}]]
} -result {67 78 0.0320}

test caps-2.2 {a tolerance just under 67/78's error passes it over for a larger total} -body {
    set error [size::ratio_error 67 78 0.8587]
    lassign [size::integer_ratio 0.8587 [expr {$error * 0.999}] 1000] ns ni found
    list [expr {$ns + $ni > 145}] [expr {abs($found) <= $error * 0.999}]
} -result {1 1}

test caps-2.3 {a tolerance of exactly 67/78's error still takes it} -body {
    lrange [size::integer_ratio 0.8587 [expr {abs([size::ratio_error 67 78 0.8587])}] 400] 0 1
} -result {67 78}

test caps-2.4 {no pair under the ceiling names the best pair, found last} -body {
    size::integer_ratio 0.45 0.01 3
} -returnCodes error -result {no Ns/Ni within 1% of a1 = 0.45 with Ns + Ni up to 3; the best pair is 1/2 at +11.111%}

test caps-2.5 {no pair under the ceiling names the best pair, found first} -body {
    size::integer_ratio 1.1 0.01 3
} -returnCodes error -result {no Ns/Ni within 1% of a1 = 1.1 with Ns + Ni up to 3; the best pair is 1/1 at -9.091%}

test caps-2.6 {a garbled a1 is an error} -body {
    size::integer_ratio 0.8x 5e-4 400
} -returnCodes error -result {a1 is '0.8x', not a positive number}

test caps-2.7 {the design stops when no pair is found under the ceiling} -body {
    caps_test::with_choice unit_ceiling 50 {
        size::cap_array $caps_spec $caps_kit
    }
} -returnCodes error -match glob -result {no Ns/Ni within 0.05% of a1 = 0.8587 with Ns + Ni up to 50; the best pair is *}

# PATTERN
test caps-3.1 {the design's pattern holds 67 and 78 units a half, all four centred} -body {
    set pattern [dict get $caps_array pattern]
    list [caps_test::counts $pattern] [caps_test::centred $pattern] [size::ring_complete $pattern]
} -result {{67 67 78 78} 1 1}

test caps-3.2 {odd groups of both sizes stay centred} -body {
    set pattern [size::array_pattern 5 5 3 5]
    list [caps_test::counts $pattern] [caps_test::centred $pattern] [size::ring_complete $pattern]
} -result {{3 3 5 5} 1 1}

test caps-3.3 {even groups stay centred} -body {
    set pattern [size::array_pattern 5 7 6 10]
    list [caps_test::counts $pattern] [caps_test::centred $pattern]
} -result {{6 6 10 10} 1}

test caps-3.4 {a grid with room for the units but not the centre dummy is an error} -body {
    size::array_pattern 3 5 3 5
} -returnCodes error -result {a 3 x 5 grid has no room for 2 x (3 + 5) units and a centre dummy}

test caps-3.5 {a grid just large enough takes every cell but the centre} -body {
    set pattern [size::array_pattern 3 5 3 4]
    list [caps_test::counts $pattern] [caps_test::centred $pattern] [size::pattern_count $pattern d]
} -result {{3 3 4 4} 1 21}

test caps-3.6 {an even grid is an error} -body {
    size::array_pattern 4 5 3 4
} -returnCodes error -result {the array grid must be odd in both directions and at least 3 x 3, not 4 x 5}

test caps-3.7 {the odd groups' triples need two cells round the centre} -body {
    size::array_pattern 3 9 5 7
} -returnCodes error -result {no room for the odd groups' triples in a 3 x 9 grid}

test caps-3.8 {the centroid of a group off the centre, in pitches} -body {
    size::centroid {ddddd dPdnd dNdpd ddddd} P
} -result {-1.0 -0.5}

test caps-3.9 {a ring with one active unit on the edge is incomplete} -body {
    list [size::ring_complete {ddddd dPNpd dndPd ddddd}] [size::ring_complete {ddPdd dPNpd dndPd ddddd}]
} -result {1 0}

test caps-3.10 {garbled patterns are errors} -body {
    list [catch {size::pattern_count {ddd dxd ddd} P} first] $first \
        [catch {size::pattern_count {ddd dPdd ddd} P} second] $second
} -result {1 {garbled pattern: row 'dxd' holds a letter other than P N p n d} 1 {garbled pattern: rows of different lengths}}

# GRID
# Tall cells make fewer rows than columns and wide cells the other way
# round, so the smallest area is picked whichever comes first. With tall
# cells 7 x 15 takes 17 x 27 = 459 cell areas, against 483 for 5 x 21.
test caps-4.1 {the smallest array is picked with tall cells} -body {
    size::array_grid 100 1.0 3.0 {column 0 row 0 left 0 right 0 bottom 0 top 0}
} -result {7 15}

test caps-4.2 {the smallest array is picked with wide cells} -body {
    size::array_grid 100 3.0 1.0 {column 0 row 0 left 0 right 0 bottom 0 top 0}
} -result {15 7}

test caps-4.3 {the aspect limit holds the grid near square} -body {
    lassign [size::array_grid 290 7.15 6.54 {column 2.21 row 1.6 left 3.3 right 3.3 bottom 1.4 top 1.4}] rows columns
    lassign [size::array_size $rows $columns 7.15 6.54 {column 2.21 row 1.6 left 3.3 right 3.3 bottom 1.4 top 1.4}] width height
    list $rows $columns [expr {max($width / $height, $height / $width) <= 2.0}]
} -result {13 23 1}

test caps-4.4 {the array's size counts the ring and the edge strips} -body {
    lassign [size::array_size 13 23 7.15 6.54 {column 2.21 row 1.6 left 3.3 right 3.3 bottom 1.4 top 1.4}] width height
    list [format %.2f $width] [format %.2f $height]
} -result {185.35 100.90}

test caps-4.5 {missing array gaps are an error} -body {
    size::array_size 13 23 7.15 6.54 {column 2.21 row 1.6}
} -returnCodes error -result {array gaps have no left}

# UNIT AND MISMATCH
# Cu = 3.4614 pF / 67 = 51.66 fF; 2 fF/um^2 x (s + 0.15)^2 holds it from
# s = 4.933, on the 0.01 um grid 4.94 um, 51.82 fF at tt.
test caps-5.1 {the unit side holds Cs/Ns at tt on its grid} -body {
    list [dict get $caps_array unit] [format %.2f [expr {1e15 * [size::mim_cap 4.94 2e-15 0.15]}]]
} -result {{w 4.94 l 4.94} 51.82}

# 2.8% um / 5.09 um x sqrt(1/67 + 1/78) = 0.55010% x 0.16657 = 0.09163%.
test caps-5.2 {the ratio's mismatch sigma by hand} -body {
    format %.5f [expr {100.0 * [size::ratio_sigma 0.028 4.94 0.15 67 78]}]
} -result 0.09163

test caps-5.3 {the mismatch limit is missed just past 0.3% at 3 sigma} -body {
    set predicted {ratio_error_pct 0.032 ratio_sigma_tt_pct 0.10001}
    lindex [lindex [size::caps_limits $caps_spec $predicted] 1] end
} -result 0

test caps-5.4 {the mismatch limit is met just inside 0.3% at 3 sigma} -body {
    set predicted {ratio_error_pct 0.032 ratio_sigma_tt_pct 0.09999}
    lindex [lindex [size::caps_limits $caps_spec $predicted] 1] end
} -result 1

test caps-5.5 {the integer ratio limit is missed just past 0.05%, either sign} -body {
    set result {}
    foreach error {0.05 0.0501 -0.0501} {
        lappend result [lindex [lindex [size::caps_limits $caps_spec [list ratio_error_pct $error ratio_sigma_tt_pct 0.05]] 0] end]
    }
    set result
} -result {1 0 0}

test caps-5.6 {a kit without array wiring is an error} -body {
    size::cap_array $caps_spec [dict replace $caps_kit name nokit]
} -returnCodes error -result {no capacitor array wiring is known for kit 'nokit'}

test caps-5.7 {the predicted Cs and Ci follow the corner's MIM data} -body {
    set predicted [size::caps_predict_all $caps_spec $caps_kit $caps_array]
    list [format %.1f [dict get $predicted cs_tt_ff]] [format %.1f [dict get $predicted ci_tt_ff]] \
        [expr {[dict get $predicted cs_ss_hot_ff] > [dict get $predicted cs_tt_ff]}] \
        [format %.6f [dict get $predicted ratio_ss_hot]] [format %.0f [dict get $predicted array_area_um2]]
} -result {3471.7 4041.7 1 0.858974 18702}

cleanupTests
