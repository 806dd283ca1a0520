package require tcltest 2
namespace import ::tcltest::*

set opamp_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $opamp_root size size.tcl]
source [file join $opamp_root size netlist.tcl]

set opamp_spec [::dicts::load [file join $opamp_root spec sky130.tcl] spec]
set opamp_kit [::dicts::load [file join $opamp_root size kits sky130.tcl] kit]

set opamp_design [size::opamp_design $opamp_spec $opamp_kit]
set opamp_sizes [size::opamp_sizes $opamp_spec $opamp_kit $opamp_design]
set opamp_predicted [size::opamp_predict_all $opamp_spec $opamp_kit $opamp_sizes]

namespace eval opamp_test {}

proc opamp_test::near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# Run a script with one of the op-amp design choices changed, and put it back.
proc opamp_test::with_choice {name value script} {
    set saved [set ::size::$name]
    set ::size::$name $value
    try {
        uplevel 1 $script
    } finally {
        set ::size::$name $saved
    }
}

# A kit holding one saturation table, rows {Vgs j_low gm_id_low gds_id_low j_mid gm_id_mid gds_id_mid}.
proc opamp_test::table_kit {corner kind length rows} {
    set kit {}
    dict set kit saturation $corner $kind $length $rows
    return $kit
}

# Two PMOS rows whose low and mid columns differ in gm/Id, so a swapped
# column moves the answer, at the two corners vcmx reads.
proc opamp_test::vcmx_kit {ss_vdd ff_vdd} {
    set rows {
        {0.6 1e-7 24 0.2 1e-7 20 0.1}
        {1.0 1e-5 12 0.2 1e-5 10 0.1}
    }
    set kit {}
    foreach corner {ss_hot ff_cold} vdd [list $ss_vdd $ff_vdd] {
        dict set kit corner $corner vdd $vdd
        dict set kit saturation $corner pmos 1 $rows
        dict set kit saturation $corner pmos 2 $rows
    }
    return $kit
}

# Tail 10 uA through a 10 um tail: 1 uA/um in the source and, over two
# 5 um input devices, 1 uA/um in the pair.
proc opamp_test::vcmx_sizes {} {
    return [dict create input {w 5.0 l 1.0 nf 2} tail {w 10.0 l 2.0 nf 3} \
        vbp_diode [list w [expr {10.0 * $::size::ibias / 1e-5}] l 2.0 nf 1]]
}

# The whole op-amp at one tail current, at the sized design's Cc, with
# the output's kick over its load and wiring.
proc opamp_test::stage {tail} {
    global opamp_spec opamp_kit opamp_design
    set side [dict get $opamp_design comp_side]
    set plate [expr {$::size::plate_cap * ($side + 0.28) ** 2}]
    set cs [size::sampling_cap $opamp_spec]
    set ci [size::integrating_cap $opamp_spec]
    set step [dict get $opamp_design step]
    set load [expr {[dict get $opamp_spec cload] + $::size::output_wiring + [dict get $opamp_design sense] + $plate}]
    set jump [expr {$step / [dict get $opamp_spec a1] * [size::kick $cs $::size::summing_cap $ci $load]}]
    size::stage_at $opamp_spec $opamp_kit $tail [dict get $opamp_design cc] $plate [dict get $opamp_design sense] \
        [dict get $opamp_design beta] $cs $ci $step $jump [dict get $opamp_spec settle_time]
}

proc opamp_test::limit_value {rows name} {
    lindex [lsearch -inline -index 0 $rows $name] end
}

# SAMPLING AND INTEGRATING CAPACITORS
test opamp-1.1 {Cs is the floor over kT/C at the hot end of the range} {
    # 2 x 4kT/(100 x (10 uV)^2) at 300 K: 8 x 4.141947e-21 / 1e-8
    set spec {temp_range {-40 26.85} osr 100 noise_budget 1e-5 noise_floor 2 a1 0.5}
    opamp_test::near [size::sampling_cap $spec] 3.3135576e-12 1e-6
} 1

test opamp-1.2 {Ci is Cs over a1} {
    set spec {temp_range {-40 26.85} osr 100 noise_budget 1e-5 noise_floor 2 a1 0.5}
    opamp_test::near [size::integrating_cap $spec] 6.6271152e-12 1e-6
} 1

test opamp-1.3 {the project spec gives Cs of about 3.46 pF} {
    opamp_test::near [size::sampling_cap $opamp_spec] [expr {7 * 4 * 1.380649e-23 * 358.15 / (64 * 25e-6 * 25e-6)}]
} 1

test opamp-1.4 {a spec without the noise floor fails} -body {
    size::sampling_cap [dict remove $opamp_spec noise_floor]
} -returnCodes error -result {spec has no noise_floor}

# SATURATION TABLES
test opamp-2.1 {table takes Vgs and the low or the mid columns} {
    set kit [opamp_test::table_kit tt nmos 1 {
        {0.4 1e-8 20 0.5 2e-8 19 0.25}
        {0.6 1e-6 10 0.4 2e-6 9 0.2}
    }]
    list [size::table $kit tt nmos 1.0 low] [size::table $kit tt nmos 1.0 mid]
} {{{0.4 1e-8 20 0.5} {0.6 1e-6 10 0.4}} {{0.4 2e-8 19 0.25} {0.6 2e-6 9 0.2}}}

test opamp-2.2 {group_table reads its group's kind, length and column} {
    set rows {
        {0.4 1e-8 20 0.5 2e-8 19 0.25}
        {0.6 1e-6 10 0.4 2e-6 9 0.2}
    }
    set kit {}
    dict set kit saturation tt pmos 1 $rows
    dict set kit saturation tt nmos 2 [lreverse $rows]
    list [size::group_table $kit tt input] [size::group_table $kit tt nmirror]
} {{{0.4 2e-8 19 0.25} {0.6 2e-6 9 0.2}} {{0.6 1e-6 10 0.4} {0.4 1e-8 20 0.5}}}

test opamp-2.3 {a length or corner the kit lacks fails} {
    set kit [opamp_test::table_kit tt nmos 1 {{0.4 1e-8 20 0.5 2e-8 19 0.25} {0.6 1e-6 10 0.4 2e-6 9 0.2}}]
    list [catch {size::table $kit tt nmos 0.5 low} one] $one \
        [catch {size::table $kit ss_hot nmos 1.0 low} two] $two \
        [catch {size::table $kit tt pmos 1.0 low} three] $three
} {1 {kit has no nmos saturation table at tt, l 0.5} 1 {kit has no nmos saturation table at ss_hot, l 1.0} 1 {kit has no pmos saturation table at tt, l 1.0}}

test opamp-2.4 {an unknown drain voltage column fails} -body {
    set kit [opamp_test::table_kit tt nmos 1 {{0.4 1e-8 20 0.5 2e-8 19 0.25} {0.6 1e-6 10 0.4 2e-6 9 0.2}}]
    size::table $kit tt nmos 1.0 high
} -returnCodes error -result {no drain voltage column 'high' in the saturation tables}

test opamp-2.5 {a short row, a long row and a non-number fail} {
    set result {}
    foreach row {{0.6 1e-6 10 0.4 2e-6 9} {0.6 1e-6 10 0.4 2e-6 9 0.2 0.1} {0.6 1e-6 ten 0.4 2e-6 9 0.2}} {
        set kit [opamp_test::table_kit tt nmos 1 [list {0.4 1e-8 20 0.5 2e-8 19 0.25} $row]]
        lappend result [catch {size::table $kit tt nmos 1.0 low} message] \
            [string match "garbled nmos saturation row at tt, l 1.0: *" $message]
    }
    set result
} {1 1 1 1 1 1}

test opamp-2.6 {a table of one row fails} -body {
    size::table [opamp_test::table_kit tt nmos 1 {{0.4 1e-8 20 0.5 2e-8 19 0.25}}] tt nmos 1.0 low
} -returnCodes error -result {kit nmos saturation table at tt, l 1.0 has under two rows}

test opamp-2.7 {between is linear in Vgs, gm/Id and gds/Id and logarithmic in density} {
    # log midpoint of 1e-6 and 1e-4
    set point [size::between {0.5 1e-6 20 0.1} {0.6 1e-4 10 0.3} 0.5]
    list [opamp_test::near [dict get $point vgs] 0.55] [opamp_test::near [dict get $point j] 1e-5] \
        [opamp_test::near [dict get $point gm_id] 15.0] [opamp_test::near [dict get $point gds_id] 0.2]
} {1 1 1 1}

test opamp-2.8 {at_gm_id picks the falling side of a table that rises first} {
    # gm/Id 22 lies between 20 and 26 on the rising side and between 24 and 16
    # on the falling side: a quarter of the way from 0.4 V to 0.5 V
    set rows {
        {0.2 1e-10 20.0 0.1}
        {0.3 1e-9  26.0 0.1}
        {0.4 1e-8  24.0 0.1}
        {0.5 1e-7  16.0 0.1}
        {0.6 1e-6  8.0  0.1}
    }
    set point [size::at_gm_id $rows 22.0]
    list [opamp_test::near [dict get $point vgs] 0.425] [opamp_test::near [dict get $point j] [expr {1e-8 * 10 ** 0.25}]] \
        [opamp_test::near [dict get $point gm_id] 22.0]
} {1 1 1}

test opamp-2.9 {at_gm_id interpolates between whole-number gm/Id values} {
    # the kit prints gm/Id with %.5g, so a row may read 24 or 16, and the groups ask for 14 or 8
    set point [size::at_gm_id {{0.4 1e-8 24 0.1} {0.5 1e-7 16 0.1}} 22]
    opamp_test::near [dict get $point vgs] 0.425
} 1

test opamp-2.10 {at_gm_id at the peak and at the last row} {
    set rows {{0.2 1e-10 20 0.1} {0.3 1e-9 26 0.1} {0.4 1e-8 24 0.1} {0.5 1e-7 16 0.1} {0.6 1e-6 8 0.1}}
    list [opamp_test::near [dict get [size::at_gm_id $rows 26] vgs] 0.3] \
        [opamp_test::near [dict get [size::at_gm_id $rows 8] vgs] 0.6]
} {1 1}

test opamp-2.11 {gm/Id above the peak or below the last row fails} {
    set rows {{0.2 1e-10 20 0.1} {0.3 1e-9 26 0.1} {0.4 1e-8 24 0.1} {0.5 1e-7 16 0.1} {0.6 1e-6 8 0.1}}
    list [catch {size::at_gm_id $rows 26.001} one] $one [catch {size::at_gm_id $rows 7.999} two] $two
} {1 {gm/Id 26.001 is outside the characterised table} 1 {gm/Id 7.999 is outside the characterised table}}

test opamp-2.12 {at_density interpolates on a log scale between rows} {
    # log midpoint of 1e-8 and 1e-6
    set rows {{0.3 1e-10 26 0.1} {0.4 1e-8 24 0.2} {0.6 1e-6 8 0.4}}
    set point [size::at_density $rows 1e-7]
    list [opamp_test::near [dict get $point vgs] 0.5] [opamp_test::near [dict get $point gm_id] 16.0] \
        [opamp_test::near [dict get $point gds_id] 0.3]
} {1 1 1}

test opamp-2.13 {a density outside the table fails} {
    set rows {{0.3 1e-10 26 0.1} {0.4 1e-8 24 0.2} {0.6 1e-6 8 0.4}}
    list [catch {size::at_density $rows 1.01e-6} one] $one [catch {size::at_density $rows 0.99e-10} two] $two
} {1 {current density 1.01e-6 A/um is outside the characterised table} 1 {current density 0.99e-10 A/um is outside the characterised table}}

test opamp-2.14 {at_vgs interpolates linearly between rows} {
    # three quarters of the way
    set rows {{0.3 1e-10 26 0.1} {0.4 1e-8 24 0.2} {0.6 1e-6 8 0.4}}
    set point [size::at_vgs $rows 0.55]
    list [opamp_test::near [dict get $point gm_id] 12.0] [opamp_test::near [dict get $point j] [expr {1e-8 * 10 ** 1.5}]]
} {1 1}

test opamp-2.15 {a Vgs outside the table fails} {
    set rows {{0.3 1e-10 26 0.1} {0.4 1e-8 24 0.2} {0.6 1e-6 8 0.4}}
    list [catch {size::at_vgs $rows 0.61} one] $one [catch {size::at_vgs $rows 0.29} two] $two
} {1 {Vgs 0.61 V is outside the characterised table} 1 {Vgs 0.29 V is outside the characterised table}}

test opamp-2.16 {saturation voltage is 2 over gm/Id} {
    list [opamp_test::near [size::saturation_voltage 8] 0.25] [opamp_test::near [size::saturation_voltage 20] 0.1]
} {1 1}

test opamp-2.17 {parallel resistances} {
    list [opamp_test::near [size::parallel 1000.0 1000.0] 500.0] \
        [opamp_test::near [size::parallel 1000.0 2000.0 2000.0] 500.0] [opamp_test::near [size::parallel 300.0] 300.0]
} {1 1 1}

# LOOP
test opamp-3.1 {feedback factor is Ci over the summing node's total} {
    opamp_test::near [size::feedback_factor 1e-12 2e-12 1e-12] [expr {1.0 / (1.0 + 2.0 + 1.0)}]
} 1

test opamp-3.2 {effective load adds Ci in series with Cs and Cp} {
    opamp_test::near [size::effective_load 1e-12 0.1e-12 1e-12 2e-12 1e-12] [expr {(1.0 + 0.1 + 1.0 * 3.0 / 4.0) * 1e-12}]
} 1

test opamp-3.3 {slew rate limited by the first stage} {
    # 10 uA / 2 pF = 5 V/us against 20 uA / 2 pF = 10 V/us
    opamp_test::near [size::slew_rate 10e-6 1e-12 20e-6 1e-12] 5e6
} 1

test opamp-3.4 {slew rate limited by the second stage} {
    # 10 uA / 2 pF = 5 V/us against 6 uA / 2 pF = 3 V/us
    opamp_test::near [size::slew_rate 10e-6 1e-12 6e-6 1e-12] 3e6
} 1

test opamp-3.5 {the effective slew rate is the step study's share of the rate} {
    opamp_test::with_choice slew_share 0.5 {
        set rate [size::effective_slew 4e6]
    }
    opamp_test::near $rate 2e6
} 1

test opamp-3.6 {second pole from gm2, Cc, C1 and C2} {
    opamp_test::near [size::second_pole 1e-4 1e-12 0.1e-12 1e-12] [expr {1e-4 * 1e-12 / (0.1e-24 + 1e-12 * 1.1e-12)}]
} 1

test opamp-3.7 {gm for a pole is the inverse of the second pole} {
    list [opamp_test::near [size::gm_for_pole 1e8 1e-12 0.1e-12 1e-12] [expr {1e8 * 1.2e-24 / 1e-12}]] \
        [opamp_test::near [size::second_pole [size::gm_for_pole 1e8 1e-12 0.1e-12 1e-12] 1e-12 0.1e-12 1e-12] 1e8]
} {1 1}

test opamp-3.8 {phase margin: 45 deg with p2 at the crossover and rz at 1/gm2} {
    opamp_test::near [size::phase_margin 1e7 1e7 1e-4 1e4 1e-12] 45.0
} 1

test opamp-3.9 {a nulling resistor over 1/gm2 adds phase, under it takes phase} {
    # zero at 1 / (1 pF x 10 kohm) = 1e8 rad/s, atan(0.1) = 5.7106 deg
    set turn [expr {atan(0.1) * 180.0 / acos(-1.0)}]
    list [opamp_test::near [size::phase_margin 1e7 1e7 1e-4 2e4 1e-12] [expr {45.0 + $turn}]] \
        [opamp_test::near [size::phase_margin 1e7 1e7 1e-4 0.0 1e-12] [expr {45.0 - $turn}]]
} {1 1}

test opamp-3.12 {a third pole 1/(rz c1) at the crossover takes 45 deg} {
    # rz = 1/gm2 puts the zero at infinity and p2 far away leaves 90 deg;
    # 1e4 ohm x 1e-11 F puts the third pole at wc
    opamp_test::near [size::phase_margin 1e7 1e15 1e-4 1e4 1e-12 1e-11] 45.0 1e-4
} 1

test opamp-3.13 {no c1 leaves the third pole out, a small one takes a little} {
    set plain [size::phase_margin 1e7 1e7 1e-4 2e4 1e-12]
    list [opamp_test::near [size::phase_margin 1e7 1e7 1e-4 2e4 1e-12 0.0] $plain] \
        [expr {[size::phase_margin 1e7 1e7 1e-4 2e4 1e-12 1e-15] < $plain}]
} {1 1}

test opamp-3.10 {gain in dB} {
    list [opamp_test::near [size::gain_db 1000.0] 60.0] [opamp_test::near [size::gain_db 10.0] 20.0]
} {1 1}

test opamp-3.11 {CMFB refresh keeps Cs/(Cs + Cr) of its error each cycle} {
    # 0.8^20 = 0.0115 and 0.8^21 = 0.0092 against a 1 % band
    size::refresh_cycles 100e-15 25e-15 0.01
} 21

# SETTLING
test opamp-4.1 {the kick is Ci over Ci + CL times Cs over the summing node with Ci in series with CL} {
    # Ci = CL = 1 pF in series is 0.5 pF; 0.5 x 2 / (2 + 0.5 + 0.5)
    opamp_test::near [size::kick 2e-12 0.5e-12 1e-12 1e-12] [expr {0.5 * 2.0 / 3.0}]
} 1

test opamp-4.2 {two-pole error, overdamped: roots -1 and -4} {
    # s^2 + 5 s + 4: wc 0.8, p2 5, e(t) = (4 exp(-t) - exp(-4 t)) / 3
    list [opamp_test::near [size::two_pole_error 1.0 0.8 5.0] [expr {(4.0 * exp(-1.0) - exp(-4.0)) / 3.0}]] \
        [opamp_test::near [size::two_pole_error 0.25 0.8 5.0] [expr {(4.0 * exp(-0.25) - exp(-1.0)) / 3.0}]]
} {1 1}

test opamp-4.3 {two-pole error, critically damped: double root at -2} {
    # s^2 + 4 s + 4: wc 1, p2 4, e(t) = (1 + 2 t) exp(-2 t)
    list [opamp_test::near [size::two_pole_error 1.0 1.0 4.0] [expr {3.0 * exp(-2.0)}]] \
        [opamp_test::near [size::two_pole_error 0.5 1.0 4.0] [expr {2.0 * exp(-1.0)}]]
} {1 1}

test opamp-4.4 {two-pole error, underdamped: the envelope of exp(-t) (cos t + sin t)} {
    # s^2 + 2 s + 2: wc 1, p2 2, envelope sqrt(2) exp(-t)
    list [opamp_test::near [size::two_pole_error 1.0 1.0 2.0] [expr {sqrt(2.0) * exp(-1.0)}]] \
        [opamp_test::near [size::two_pole_error 3.0 1.0 2.0] [expr {sqrt(2.0) * exp(-3.0)}]]
} {1 1}

test opamp-4.5 {two-pole error is 1 at and before the step} {
    list [size::two_pole_error 0.0 1.0 2.0] [size::two_pole_error -1e-9 1.0 2.0] [size::two_pole_error 0 0.8 5.0]
} {1.0 1.0 1.0}

test opamp-4.6 {moving two-pole error, underdamped: exp(-t) cos t from 1 at velocity -1} {
    # s^2 + 2 s + 2: wc 1, p2 2
    list [opamp_test::near [size::two_pole_moving 1.0 1.0 -1.0 1.0 2.0] [expr {exp(-1.0) * cos(1.0)}]] \
        [opamp_test::near [size::two_pole_moving 0.0 0.3 -1.0 1.0 2.0] 0.3]
} {1 1}

test opamp-4.7 {moving two-pole error from rest is the step response} {
    # roots -1 and -4 (wc 0.8, p2 5), and the double root at -2 (wc 1, p2 4)
    list [opamp_test::near [size::two_pole_moving 1.0 1.0 0.0 0.8 5.0] [size::two_pole_error 1.0 0.8 5.0]] \
        [opamp_test::near [size::two_pole_moving 0.5 1.0 0.0 1.0 4.0] [size::two_pole_error 0.5 1.0 4.0]]
} {1 1}

test opamp-4.8 {the zero crossing, underdamped, overdamped and critically damped} {
    # exp(-t) cos t crosses at pi/2; roots -1, -4 from 1 at -8 cross at
    # ln(7/4)/3; (1 - 2 t) exp(-2 t) crosses at 0.5
    list [opamp_test::near [size::two_pole_zero 1.0 -1.0 1.0 2.0] [expr {acos(-1.0) / 2.0}]] \
        [opamp_test::near [size::two_pole_zero 1.0 -8.0 0.8 5.0] [expr {log(7.0 / 4.0) / 3.0}]] \
        [opamp_test::near [size::two_pole_zero 1.0 -4.0 1.0 4.0] 0.5] \
        [expr {abs([size::two_pole_moving [size::two_pole_zero 1.0 -1.4 1.0 2.0] 1.0 -1.4 1.0 2.0]) < 1e-12}]
} {1 1 1 1}

test opamp-4.9 {an overdamped or critical loop that leaves slewing slowly never crosses} {
    # from rest the roots -1, -4 and the double root stay positive
    list [size::two_pole_zero 1.0 0.0 0.8 5.0] [size::two_pole_zero 1.0 -2.0 1.0 4.0] \
        [opamp_test::near [size::two_pole_zero 1.0 -2.1 1.0 4.0] 10.0 1e-6]
} {Inf Inf 1}

test opamp-4.10 {the cut-off swing spans cutoff_decades of density in the table} {
    set rows {{0.3 1e-9 26 0.1} {0.5 1e-7 20 0.1} {0.7 1e-5 10 0.1}}
    set two [size::cutoff_swing $rows 1e-5]
    opamp_test::with_choice cutoff_decades 1.0 {
        set one [size::cutoff_swing $rows 1e-5]
    }
    list [opamp_test::near $two 0.2] [opamp_test::near $one 0.1]
} {1 1}

test opamp-4.11 {a cut-off under the table fails} -body {
    size::cutoff_swing {{0.3 1e-9 26 0.1} {0.5 1e-7 20 0.1} {0.7 1e-5 10 0.1}} 0.99e-7
} -returnCodes error -match glob -result {current density * A/um is outside the characterised table}

test opamp-4.12 {a step just under SR/wc settles linearly from the lead, just over it slews} {
    # share 0.5 of 4 V/us over wc 8e6 hands over at 0.25 V
    opamp_test::with_choice slew_share 0.5 {
        set under [size::step_response 0.2499 0.1 4e6 8e6 5e7 0.2 1e-9]
        set over [size::step_response 0.2501 0.1 4e6 8e6 5e7 0.2 1e-9]
    }
    lassign [size::settle $under 201e-9] slewing error
    list [dict get $under slewing] [opamp_test::near $slewing 1e-9] \
        [opamp_test::near $error [expr {0.2499 * (4.0 * exp(-2.0) - exp(-8.0)) / 3.0}]] \
        [dict get $over slewing] [opamp_test::near [dict get $over slewed] [expr {1e-9 + 0.1 / 8e6 + 0.0001 / 2e6}]]
} {0 1 1 1 1}

# A step of 0.75 V with a kick of 0.2 V at 4 V/us, share 0.5, wc 8e6 and
# p2 1.6e7 (sigma and the damped frequency both 8e6), a lead of 2 ns and
# a cut-off swing of 0.2 V.
proc opamp_test::response {} {
    opamp_test::with_choice slew_share 0.5 {
        set response [size::step_response 0.75 0.2 4e6 8e6 1.6e7 0.2 2e-9]
    }
    return $response
}

test opamp-4.13 {the kick costs jump over twice the rate, then the step slews at the share} {
    set response [opamp_test::response]
    # 2 ns + 0.2 V / 8 V/us, then 0.5 V at 2 V/us
    list [opamp_test::near [dict get $response start] 27e-9] [opamp_test::near [dict get $response slewed] 277e-9] \
        [opamp_test::near [dict get $response handover] 0.25]
} {1 1 1}

test opamp-4.14 {the overshoot: the loop crosses zero, the driver climbs back its swing} {
    set response [opamp_test::response]
    # leaving at 1/3 with velocity -wc/3 gives exp(-s t) cos(s t), which
    # crosses at pi/2 over 8e6; sqrt(2 x 0.2 / (8e6 x 2e6)) = 158.1 ns, and
    # 2 V/us over that time, over four times the step
    set recovery [expr {sqrt(0.4 / 1.6e13)}]
    list [opamp_test::near [dict get $response zero] [expr {277e-9 + acos(-1.0) / 2.0 / 8e6}]] \
        [opamp_test::near [dict get $response recovery] $recovery] \
        [opamp_test::near [dict get $response overshoot] [expr {2e6 * $recovery / 3.0}]] \
        [opamp_test::near [dict get $response peak] [expr {[dict get $response zero] + $recovery}]]
} {1 1 1 1}

test opamp-4.15 {the error through the response, each piece and its joins} {
    set r [opamp_test::response]
    set peak [dict get $r peak]
    list [size::step_error $r 1e-9] \
        [opamp_test::near [size::step_error $r 14.5e-9] [expr {1.0 + 0.2 / 0.75 / 2.0}]] \
        [opamp_test::near [size::step_error $r 127e-9] [expr {1.0 - 2e6 * 100e-9 / 0.75}]] \
        [opamp_test::near [size::step_error $r [expr {277e-9 - 1e-15}]] [expr {1.0 / 3.0}] 1e-6] \
        [opamp_test::near [size::step_error $r [expr {277e-9 + 1e-15}]] [expr {1.0 / 3.0}] 1e-6] \
        [expr {[size::step_error $r [dict get $r zero]] < 1e-9}] \
        [opamp_test::near [size::step_error $r $peak] [dict get $r overshoot]] \
        [opamp_test::near [size::step_error $r [expr {$peak + 100e-9}]] \
            [expr {[dict get $r overshoot] * [size::two_pole_error 100e-9 8e6 1.6e7]}]]
} {1.0 1 1 1 1 1 1 1}

test opamp-4.16 {an overdamped loop that never crosses leaves no overshoot} {
    # p2 at 8 wc: the slewing velocity is too slow to cross zero
    opamp_test::with_choice slew_share 0.5 {
        set response [size::step_response 0.75 0.2 4e6 8e6 6.4e7 0.2 2e-9]
    }
    list [dict get $response zero] [dict get $response overshoot] \
        [opamp_test::near [size::step_error $response 400e-9] \
            [size::two_pole_moving 123e-9 [expr {1.0 / 3.0}] [expr {-2e6 / 0.75}] 8e6 6.4e7]]
} {Inf 0.0 1}

test opamp-4.17 {settle gives the handover instant and the error in volts at the window} {
    set response [opamp_test::response]
    set window 600e-9
    lassign [size::settle $response $window] slewing error
    list [opamp_test::near $slewing 277e-9] [opamp_test::near $error [expr {0.75 * [size::step_error $response $window]}]]
} {1 1}

test opamp-4.18 {the step study's share: 0.65 of the rate} {
    opamp_test::near [size::effective_slew 4e6] 2.6e6
} 1

# NOISE
test opamp-5.1 {op-amp noise from 2 kT gamma F beta / Cc} {
    # 300 K, F 2, beta 0.5, ((1 + 0.25) / 1)^2 = 1.5625, Cc 1 pF, OSR 64
    opamp_test::near [size::opamp_noise 300.0 2.0 0.5 1e-12 0.25e-12 1e-12 64] \
        [expr {2.0 * 1.380649e-23 * 300.0 * $size::noise_gamma * 2.0 * 0.5 * 1.5625 / (1e-12 * 64)}]
} 1

test opamp-5.2 {noise factor adds the sink and top gm over the input's} {
    opamp_test::near [size::noise_factor 10e-6 5e-6 3e-6] [expr {1.0 + (5.0 + 3.0) / 10.0}]
} 1

test opamp-5.3 {noise_cc is the Cc whose noise fills its share of the budget} {
    set cc [size::noise_cc 300.0 2.0 0.5 1e-12 0.25e-12 64 25e-6]
    set unit [expr {2.0 * 1.380649e-23 * 300.0 * $size::noise_gamma * 2.0 * 0.5 * 1.5625 / 64}]
    list [opamp_test::near $cc [expr {$unit / ($size::noise_share * 25e-6 * 25e-6)}]] \
        [opamp_test::near [size::opamp_noise 300.0 2.0 0.5 1e-12 0.25e-12 $cc 64] [expr {$size::noise_share * 25e-6 * 25e-6}]]
} {1 1}

# GEOMETRY AND BIAS
test opamp-6.1 {op-amp devices take fingers of at most 4 um on the grid} {
    list [size::device_size 8.0 0.5] [size::device_size 8.001 0.5] [size::device_size 0.1 2.0]
} {{w 8.0 l 0.5 nf 2} {w 8.01 l 0.5 nf 3} {w 0.42 l 2.0 nf 1}}

test opamp-6.2 {a bias diode just wider than 0.42 um keeps ibias} {
    set density [expr {$size::ibias / 0.42 * (1 - 1e-6)}]
    lassign [size::bias_branch $density] width current
    list [opamp_test::near $width [expr {0.42 / (1 - 1e-6)}]] [expr {$current == $size::ibias}]
} {1 1}

test opamp-6.3 {a bias diode just narrower than 0.42 um stays at 0.42 um and draws more} {
    set density [expr {$size::ibias / 0.42 * (1 + 1e-6)}]
    lassign [size::bias_branch $density] width current
    list $width [opamp_test::near $current [expr {$size::ibias * (1 + 1e-6)}]]
} {0.42 1}

test opamp-6.4 {a bias branch just under four times ibias holds, just over fails} {
    set edge [expr {4.0 * $size::ibias / 0.42}]
    lassign [size::bias_branch [expr {$edge * (1 - 1e-6)}]] width current
    list $width [opamp_test::near $current [expr {4.0 * $size::ibias * (1 - 1e-6)}]] \
        [catch {size::bias_branch [expr {$edge * (1 + 1e-6)}]} message] [string match "*over four times ibias" $message]
} {0.42 1 1 1}

test opamp-6.5 {body shift from the kit's gamma and phi} {
    set kit {widths {1} nmos {tt {w1 {gamma 0.4 phi 0.8}}}}
    list [size::body_shift $kit tt nmos 0.0] \
        [opamp_test::near [size::body_shift $kit tt nmos 1.0] [expr {0.4 * (sqrt(1.8) - sqrt(0.8))}]]
} {0.0 1}

test opamp-6.6 {mirror currents and the supply current from the widths} {
    # tail 2.5 uA x 8/2 = 10 uA, second 2.5 uA x 20/2 = 25 uA; supply 3 x 2.5 pin, nbias
    # and the ready replica, 2.5 x (4 + 3)/2 vbnc and top, 2.5 x 2/1 vbpc, 2.5 x 1/2 the
    # nulling device's replica, two tails and two seconds
    set sizes {vbp_diode {w 2.0} bias_diode {w 1.0} vbnc_source {w 4.0} top_diode {w 3.0}
        vbpc_sink {w 2.0} null_source {w 1.0} tail {w 8.0} load {w 20.0}}
    set i $size::ibias
    list [opamp_test::near [size::tail_current $sizes] [expr {4.0 * $i}]] \
        [opamp_test::near [size::second_current $sizes] [expr {10.0 * $i}]] \
        [opamp_test::near [size::supply_current $sizes] [expr {3.0 * $i + 3.5 * $i + 2.0 * $i + 0.5 * $i + 8.0 * $i + 20.0 * $i}]]
} {1 1 1}

test opamp-6.9 {the load cut drops cut_drop at the second stage's current} {
    # kp 50 uA/V^2 per square, vth 0.8 V at 1.8 V: 0.15 x 40 uA / (50e-6 x 1.0 x 5 mV) = 24 um
    set kit {widths {3} corner {tt {vdd 1.8}} pmos {tt {w3 {kp 50e-6 vth 0.8}}}}
    dict get [size::cut_size $kit tt 40e-6] w
} 24.0

test opamp-6.7 {bias start is the slower line, whichever it is} {
    # nbias: six NMOS gates of 1 fF; vbp: six PMOS gates of 2 fF
    set kit {widths {1} nmos {tt {w1 {cox 1e-15 cov 0 vth 0}}} pmos {tt {w1 {cox 2e-15 cov 0 vth 0}}}}
    set sizes {}
    foreach key {bias_diode vbp_sink vbpc_sink top_sink sink vbp_diode vbnc_source null_source tail load} {
        dict set sizes $key {w 1.0 l 1.0 nf 1}
    }
    set i $size::ibias
    list [opamp_test::near [size::bias_start $kit tt $sizes {vgs_sink 0.5 vgs_tail 0.8}] [expr {12e-15 * 0.8 / $i}]] \
        [opamp_test::near [size::bias_start $kit tt $sizes {vgs_sink 2.0 vgs_tail 0.8}] [expr {6e-15 * 2.0 / $i}]]
} {1 1}

test opamp-6.10 {below the threshold a bias line carries only the overlap of its gates} {
    # vbp: six PMOS gates of 2 fF with 0.1 fF overlap each side, threshold
    # 0.5 V of a 0.8 V swing; nbias carries nothing
    set kit {widths {1} nmos {tt {w1 {cox 0 cov 0 vth 0}}} pmos {tt {w1 {cox 1.8e-15 cov 0.1e-15 vth 0.5}}}}
    set sizes {}
    foreach key {bias_diode vbp_sink vbpc_sink top_sink sink vbp_diode vbnc_source null_source tail load} {
        dict set sizes $key {w 1.0 l 1.0 nf 1}
    }
    set i $size::ibias
    opamp_test::near [size::bias_start $kit tt $sizes {vgs_sink 0.5 vgs_tail 0.8}] \
        [expr {(6 * 0.2e-15 * 0.5 + 6 * 2e-15 * 0.3) / $i}]
} 1

test opamp-6.8 {the bench load is cload, the output wiring and Ci in series with Cs and Cp} {
    set spec {temp_range {-40 26.85} osr 100 noise_budget 1e-5 noise_floor 2 a1 0.5 cload 1e-12}
    set cs 3.3135576e-12
    set ci [expr {2.0 * $cs}]
    set cp $size::summing_cap
    opamp_test::near [size::bench_load $spec] [expr {1e-12 + $size::output_wiring + $ci * ($cs + $cp) / ($ci + $cs + $cp)}] 1e-6
} 1

# VCMX
test opamp-7.1 {vcmx leaves the pair's Vgs, the tail's saturation and the headroom, at the lower corner} {
    # 1 uA/um in each: 1.62 - 0.8 (pair, mid column) - 2/18 (tail, low column) - 0.1 = 0.609
    opamp_test::with_choice headroom 0.1 {
        set result [list [size::vcmx [opamp_test::vcmx_kit 1.62 1.70] [opamp_test::vcmx_sizes]] \
            [size::vcmx [opamp_test::vcmx_kit 1.70 1.62] [opamp_test::vcmx_sizes]]]
    }
    set result
} {0.60 0.60}

test opamp-7.2 {vcmx just over its floor holds on the grid, just under fails} {
    set drop [expr {0.8 + 2.0 / 18.0 + $size::headroom}]
    set above [expr {$drop + 0.1511}]
    set below [expr {$drop + 0.1489}]
    list [size::vcmx [opamp_test::vcmx_kit $above $above] [opamp_test::vcmx_sizes]] \
        [catch {size::vcmx [opamp_test::vcmx_kit $below $below] [opamp_test::vcmx_sizes]} message] $message
} {0.15 1 {vcmx would be 0.140 V, under 0.15 V}}

test opamp-7.3 {the sized vcmx is on the 10 mV grid between 0.15 V and VDD/2} {
    set vcmx [size::vcmx $opamp_kit $opamp_sizes]
    list [string is double -strict $vcmx] [expr {abs($vcmx * 100.0 - round($vcmx * 100.0)) < 1e-9}] \
        [expr {$vcmx >= 0.15 && $vcmx <= [dict get $opamp_spec vdd] / 2.0}]
} {1 1 1}

# SIZING
test opamp-8.1 {the design settles within 0.08 % at ss_hot} {
    list [expr {[dict get $opamp_design error] <= 0.08e-2}] \
        [expr {[dict get $opamp_predicted opamp_settle_error_pct_ss_hot] <= 0.08}]
} {1 1}

test opamp-8.2 {the tail current is the least that settles} {
    set target [expr {[dict get $opamp_spec settle_error] / $size::settle_margin}]
    set tail [dict get $opamp_design tail]
    list [expr {[dict get [opamp_test::stage $tail] error] <= $target}] \
        [expr {[dict get [opamp_test::stage [expr {$tail * 0.998}]] error] > $target}]
} {1 1}

test opamp-8.3 {the stage's figures follow from its tail current and Cc} {
    set stage [opamp_test::stage 5e-6]
    set gm1 [expr {[dict get $size::groups input gm_id] * 5e-6 / 2.0}]
    set wc [expr {[dict get $stage beta] * $gm1 / [dict get $stage cc]}]
    set second [expr {[dict get $stage gm2] / [dict get $size::groups driver gm_id]}]
    list [opamp_test::near [dict get $stage gm1] $gm1 1e-6] [opamp_test::near [dict get $stage wc] $wc 1e-6] \
        [opamp_test::near [dict get $stage p2] [expr {$size::pole_ratio * $wc}] 1e-6] \
        [opamp_test::near [dict get $stage second] $second 1e-6] \
        [opamp_test::near [dict get $stage core] [expr {2.0 * 5e-6 + 2.0 * $second}] 1e-6] \
        [opamp_test::near [dict get $stage rate] [size::slew_rate 5e-6 [dict get $stage cc] $second [dict get $stage c2]] 1e-6]
} {1 1 1 1 1 1}

test opamp-8.4 {without the noise limit the least supply lies inside the Cc grid} {
    # the supply falls with Cc while the slew and p2 bind, then rises with the tail
    opamp_test::with_choice noise_share 100.0 {
        set design [size::opamp_design $opamp_spec $opamp_kit]
    }
    set side [dict get $design comp_side]
    lassign $size::comp_sides from to
    list [expr {$side >= $from + 1.0 && $side <= $to - 1.0}] [expr {[dict get $design core] <= [dict get $opamp_design core]}]
} {1 1}

test opamp-8.5 {the Cc with the least supply current is kept, first or last on the grid} {
    opamp_test::with_choice noise_share 100.0 {
        set side [dict get [size::opamp_design $opamp_spec $opamp_kit] comp_side]
        set sides {}
        foreach grid [list [list [expr {$side - 1.0}] $side 1.0] [list $side [expr {$side + 1.0}] 1.0]] {
            opamp_test::with_choice comp_sides $grid {
                lappend sides [expr {[dict get [size::opamp_design $opamp_spec $opamp_kit] comp_side] - $side}]
            }
        }
    }
    set sides
} {0.0 0.0}

test opamp-8.6 {the design's least Cc is noise_cc at the hot end} {
    # F = 1 + (8 + 8/2) / (14/2) with the group gm/Id targets
    set groups $size::groups
    set factor [expr {1.0 + ([dict get $groups nmirror gm_id] + [dict get $groups pmirror gm_id] / 2.0) / ([dict get $groups input gm_id] / 2.0)}]
    set cs [size::sampling_cap $opamp_spec]
    set ci [size::integrating_cap $opamp_spec]
    set cp $size::summing_cap
    set beta [expr {$ci / ($ci + $cs + $cp)}]
    set unit [expr {2.0 * 1.380649e-23 * 358.15 * $size::noise_gamma * $factor * $beta * (($cs + $cp) / $cs) ** 2 / 64}]
    list [opamp_test::near [dict get $opamp_design noise_factor] $factor] \
        [opamp_test::near [dict get $opamp_design least_cc] [expr {$unit / ($size::noise_share * 25e-6 * 25e-6)}] 1e-6] \
        [expr {[dict get $opamp_design cc] >= [dict get $opamp_design least_cc]}]
} {1 1 1}

test opamp-8.7 {a Cc just under the noise limit is skipped, just over it is taken} {
    # the noise limit lies past the least-supply Cc, so the least Cc allowed is kept
    set side [dict get $opamp_design comp_side]
    lassign [size::mim_data $opamp_kit ss_hot] ca dw
    set cc [size::mim_cap $side $ca $dw]
    set scale [expr {$size::noise_share * [dict get $opamp_design least_cc] / $cc}]
    set sides {}
    foreach share [list [expr {$scale / (1 + 1e-6)}] [expr {$scale / (1 - 1e-6)}]] {
        opamp_test::with_choice noise_share $share {
            set moved [expr {[dict get [size::opamp_design $opamp_spec $opamp_kit] comp_side] - $side}]
            lappend sides [expr {round($moved / [lindex $size::comp_sides 2])}]
        }
    }
    set sides
} {1 0}

test opamp-8.8 {no Cc settles in a window too short} -body {
    size::opamp_design [dict replace $opamp_spec settle_time 2e-9] $opamp_kit
} -returnCodes error -result {no Cc from 8.0 to 25.0 um settles within the spec}

test opamp-8.9 {the sizes hold every key the op-amp netlist needs} {
    set missing {}
    foreach device [dict get $::netlist::cells opamp devices] {
        foreach half {p n} {
            set key [string map [list @ $half] [lindex $device 2]]
            foreach field {w l nf} {
                if {![dict exists $opamp_sizes $key $field] || ![string is double -strict [dict get $opamp_sizes $key $field]]} {
                    lappend missing "$key $field"
                }
            }
        }
    }
    foreach cap [dict get $::netlist::cells opamp caps] {
        foreach half {p n} {
            set key [string map [list @ $half] [lindex $cap 1]]
            foreach field {w l} {
                if {![dict exists $opamp_sizes $key $field] || ![string is double -strict [dict get $opamp_sizes $key $field]]} {
                    lappend missing "$key $field"
                }
            }
        }
    }
    lsort -unique $missing
} {}

test opamp-8.10 {the mirrors carry the design's currents within the finger grid} {
    list [opamp_test::near [size::tail_current $opamp_sizes] [dict get $opamp_design tail] 0.01] \
        [opamp_test::near [size::second_current $opamp_sizes] [dict get $opamp_design second] 0.01]
} {1 1}

test opamp-8.11 {the null device gives null_factor/gm2 at the sizing corner} {
    # the finger width is snapped up by the grid and the length by 0.01 um
    set corner $size::sizing_corner
    set product [expr {[dict get $opamp_predicted opamp_null_ohm_$corner]
        * [dict get $opamp_predicted opamp_gm_driver_$corner] / $size::null_factor}]
    set null [dict get $opamp_sizes null]
    set wider [expr {1.0 - 0.005 * [dict get $null nf] / [dict get $null w]}]
    set longer [expr {[dict get $null l] / ([dict get $null l] - 0.01)}]
    list [expr {$product >= $wider}] [expr {$product <= $longer}]
} {1 1}

test opamp-8.14 {the nulling device and its replica at the least length, the level diode at the driver's density} {
    set driver [dict get $opamp_sizes driver]
    set level [dict get $opamp_sizes null_level]
    set density [expr {[size::second_current $opamp_sizes] / [dict get $driver w]}]
    set replica [expr {$size::null_share * $size::ibias / [dict get $level w]}]
    list [dict get $opamp_sizes null l] [dict get $opamp_sizes null_diode] [dict get $level l] \
        [opamp_test::near $replica $density 0.02] \
        [opamp_test::near [size::tail_current [dict replace $opamp_sizes tail [dict get $opamp_sizes null_source]]] \
            [expr {$size::null_share * $size::ibias}] 0.01]
} {0.15 {w 0.42 l 0.15 nf 1} 0.5 1 1}

test opamp-8.12 {the null device is the same whatever the order of the corners} {
    set reversed $opamp_kit
    set corners [dict get $opamp_kit corner]
    dict set reversed corner [dict create {*}[concat {*}[lreverse [lmap {name value} $corners {list $name $value}]]]]
    list [expr {[lindex [dict keys $corners] 0] ne [lindex [dict keys [dict get $reversed corner]] 0]}] \
        [expr {[dict get [size::opamp_sizes $opamp_spec $reversed $opamp_design] null] eq [dict get $opamp_sizes null]}]
} {1 1}

test opamp-8.13 {opamp is the design's sizes} {
    expr {[size::opamp $opamp_spec $opamp_kit] eq $opamp_sizes}
} 1

# NULLING DEVICE
# A kit whose driver table gives gm/Id 20 at every density in its mid
# column, and whose slope factor, from the low column's lowest row, is
# 1/(25 Vt): n = 1.5465 at 27 C.
proc opamp_test::null_kit {} {
    set kit [opamp_test::table_kit tt nmos 0.5 {{0.3 1e-9 25 0.1 1e-9 20 0.1} {0.6 1e-3 20 0.1 1e-3 20 0.1}}]
    dict set kit corner tt temp 27.0
    return $kit
}

test opamp-11.3 {one square of the nulling device conducts n gm_r over the replica's squares} {
    # 0.42/0.15 = 2.8 squares at 1.25 uA and gm/Id 20: gm_r 25 uS, so one
    # square is 2.8 / (1.5465 x 25 uS) = 72.42 kohm
    set vt [expr {$size::boltzmann * 300.15 / $size::electron_charge}]
    set n [expr {1.0 / (25.0 * $vt)}]
    set sheet [size::null_sheet [opamp_test::null_kit] tt {w 0.42 l 0.15 nf 1} 1.25e-6]
    list [opamp_test::near $sheet [expr {2.8 / ($n * 20.0 * 1.25e-6)}] 1e-6] [format %.0f $sheet]
} {1 72422}

test opamp-11.4 {the nulling device is sized for null_factor/gm2, a larger gm2 asking more squares} {
    set kit [opamp_test::null_kit]
    set sheet [size::null_sheet $kit tt [size::null_diode_size] [expr {$size::null_share * $size::ibias}]]
    set small [size::null_device $kit tt 0.5e-3]
    set large [size::null_device $kit tt 1.0e-3]
    set rz [expr {$sheet / ([dict get $small w] / [dict get $small l])}]
    list [expr {$rz * 0.5e-3 <= $size::null_factor && $rz * 0.5e-3 > 0.99 * $size::null_factor}] \
        [expr {[dict get $large w] > 1.9 * [dict get $small w]}]
} {1 1}

test opamp-11.5 {the nulling resistance follows the replica current that the mirror gives} {
    set kit [opamp_test::null_kit]
    set sizes {vbp_diode {w 4.0 l 2.0 nf 1} null_source {w 2.0 l 2.0 nf 1}
        null_diode {w 0.42 l 0.15 nf 1} null {w 3.0 l 0.15 nf 1}}
    set half [size::null_resistance $kit tt $sizes]
    dict set sizes null_source {w 4.0 l 2.0 nf 1}
    list [opamp_test::near [expr {$half / [size::null_resistance $kit tt $sizes]}] 2.0 1e-9] \
        [opamp_test::near $half [expr {[size::null_sheet $kit tt {w 0.42 l 0.15 nf 1} 1.25e-6] / 20.0}] 1e-9]
} {1 1}

test opamp-11.6 {a sheet for a missing sizes entry fails} -body {
    size::null_resistance [opamp_test::null_kit] tt {vbp_diode {w 4.0 l 2.0 nf 1} null {w 3.0 l 0.15 nf 1}}
} -returnCodes error -result {key "null_source" not known in dictionary}

test opamp-11.7 {the hold phase crosses over higher by the ratio of its feedback factor} {
    set errors {}
    foreach corner {tt ss_hot ff_cold} {
        set ratio [expr {[dict get $opamp_predicted opamp_hold_crossover_mhz_$corner]
            / [dict get $opamp_predicted opamp_crossover_mhz_$corner]}]
        lappend errors [opamp_test::near $ratio [expr {[dict get $opamp_predicted opamp_hold_beta_$corner]
            / [dict get $opamp_predicted opamp_beta_$corner]}] 1e-9]
    }
    list $errors [expr {[dict get $opamp_predicted opamp_hold_beta_tt] > [dict get $opamp_predicted opamp_beta_tt]}]
} {{1 1 1} 1}

# The tracked nulling device of the sized op-amp in ngspice: the driver at
# the second stage's current sets o1, the replica stack is fed by its PMOS
# mirror from a diode at ibias, and the device is read between o1 and 1 mV
# over it.
proc opamp_test::ngspice_null {process temp vdd sizes} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set device {{key sizes} {
        set size [dict get $sizes $key]
        return "w=[dict get $size w] l=[dict get $size l] nf=[dict get $size nf]"
    }}
    set lines [list "* tracked nulling device" ".lib $lib $process" ".temp $temp" "Vdd vdd 0 $vdd" \
        "Idrv vdd o1 [size::second_current $sizes]" \
        "Xdrv o1 o1 0 0 sky130_fd_pr__nfet_01v8 [apply $device driver $sizes]" \
        "Iref vbp 0 $size::ibias" \
        "Xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 [apply $device vbp_diode $sizes]" \
        "Xps vbz vbp vdd vdd sky130_fd_pr__pfet_01v8 [apply $device null_source $sizes]" \
        "Xrd vbz vbz mid 0 sky130_fd_pr__nfet_01v8 [apply $device null_diode $sizes]" \
        "Xlv mid mid 0 0 sky130_fd_pr__nfet_01v8 [apply $device null_level $sizes]" \
        "Ed top o1 one 0 1" "Vone one 0 1e-3" "Vm top d 0" \
        "Xz d vbz o1 0 sky130_fd_pr__nfet_01v8 [apply $device null $sizes]" \
        ".control" "op" "let rz = 1e-3 / abs(i(Vm))" {echo "rz = $&rz"} ".endc" ".end"]
    set folder [file join [::tcltest::temporaryDirectory] opamp_null_[pid]]
    file mkdir $folder
    set path [file join $folder null.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $path 2>@1} output
    cd $here
    file delete -force $folder
    if {![regexp -line {^rz = (\S+)$} $output -> rz]} {
        error "ngspice gave no rz: [string range $output 0 200]"
    }
    return $rz
}

test opamp-11.8 {the hand nulling resistance is within 25 % of ngspice at tt, ss_hot and ff_cold} {
    set errors {}
    foreach {corner process temp vdd} {tt tt 27 1.8 ss_hot ss 85 1.62 ff_cold ff -40 1.98} {
        set simulated [opamp_test::ngspice_null $process $temp $vdd $opamp_sizes]
        set hand [dict get $opamp_predicted opamp_null_ohm_$corner]
        lappend errors [expr {abs($hand / $simulated - 1) <= 0.25}]
    }
    set errors
} {1 1 1}

# PREDICTION
test opamp-9.1 {every figure is predicted at every corner} {
    set figures [dict keys [size::opamp_predict $opamp_spec $opamp_kit $opamp_sizes tt]]
    set missing {}
    foreach corner [dict keys [dict get $opamp_kit corner]] {
        foreach name $figures {
            if {![dict exists $opamp_predicted opamp_${name}_$corner]} {
                lappend missing opamp_${name}_$corner
            }
        }
    }
    list [expr {[dict size $opamp_predicted] == 3 * [llength $figures]}] $missing
} {1 {}}

test opamp-9.2 {the predicted loop figures follow from the predicted gm and capacitances} {
    set result {}
    foreach corner {ss_hot ff_cold} {
        set figure [size::opamp_predict $opamp_spec $opamp_kit $opamp_sizes $corner]
        set cc [expr {[dict get $figure cc_ff] * 1e-15}]
        set c2 [expr {[dict get $figure c2_ff] * 1e-15}]
        set wc [expr {[dict get $figure beta] * [dict get $figure gm_input] / $cc}]
        set tail [expr {[dict get $figure tail_ua] * 1e-6}]
        set second [expr {[dict get $figure second_ua] * 1e-6}]
        lappend result [opamp_test::near [dict get $figure crossover_mhz] [expr {$wc / (2.0 * acos(-1.0)) / 1e6}]] \
            [opamp_test::near [dict get $figure slew_v_us] [expr {min($tail / (2.0 * $cc), $second / ($c2 + $cc)) / 1e6}]] \
            [opamp_test::near $tail [size::tail_current $opamp_sizes]]
    }
    set result
} {1 1 1 1 1 1}

test opamp-9.3 {the predicted DC gain is the folded cascode's times the second stage's} {
    set f [size::opamp_predict $opamp_spec $opamp_kit $opamp_sizes ss_hot]
    foreach key {input ncas pcas driver sink top load} {
        set ro($key) [expr {1.0 / [dict get $f gds_$key]}]
    }
    set down [expr {[dict get $f gm_ncas] * $ro(ncas) * ($ro(sink) * $ro(input) / ($ro(sink) + $ro(input)))}]
    set up [expr {[dict get $f gm_pcas] * $ro(pcas) * $ro(top)}]
    set first [expr {[dict get $f gm_input] * $down * $up / ($down + $up)}]
    set second [expr {[dict get $f gm_driver] * $ro(driver) * $ro(load) / ($ro(driver) + $ro(load))}]
    opamp_test::near [dict get $f dc_gain_db] [expr {20.0 * log10($first * $second)}] 1e-9
} 1

test opamp-9.4 {the predicted noise is the corner's kT with its own noise factor} {
    set result {}
    foreach corner {ss_hot ff_cold} {
        set f [size::opamp_predict $opamp_spec $opamp_kit $opamp_sizes $corner]
        set factor [expr {1.0 + ([dict get $f gm_sink] + [dict get $f gm_top]) / [dict get $f gm_input]}]
        set kelvin [expr {[dict get $opamp_kit corner $corner temp] + 273.15}]
        set cs [size::sampling_cap $opamp_spec]
        set cp $size::summing_cap
        set variance [expr {2.0 * 1.380649e-23 * $kelvin * $size::noise_gamma * $factor * [dict get $f beta]
            * (($cs + $cp) / $cs) ** 2 / ([dict get $f cc_ff] * 1e-15 * 64)}]
        lappend result [opamp_test::near [dict get $f noise_factor] $factor] \
            [opamp_test::near [dict get $f noise_uv] [expr {1e6 * sqrt($variance)}]]
    }
    set result
} {1 1 1 1}

# LIMITS
test opamp-10.1 {op-amp limits: gain 10 dB over the spec, 60 deg, 45 deg in the hold phase, a third of 0.1 %, sqrt(0.5) of the noise budget} {
    set bounds {}
    foreach row [size::opamp_limits $opamp_spec $opamp_kit $opamp_predicted] {
        lassign $row name key value relation bound
        lappend bounds [list $key $relation [format %.6g $bound]]
    }
    set bounds
} {{opamp_dc_gain_db_tt >= 70} {opamp_phase_margin_deg_tt >= 60} {opamp_hold_margin_deg_tt >= 45} {opamp_dc_gain_db_ss_hot >= 70} {opamp_phase_margin_deg_ss_hot >= 60} {opamp_hold_margin_deg_ss_hot >= 45} {opamp_dc_gain_db_ff_cold >= 70} {opamp_phase_margin_deg_ff_cold >= 60} {opamp_hold_margin_deg_ff_cold >= 45} {opamp_settle_error_pct_ss_hot <= 0.0333333} {opamp_noise_uv_ss_hot <= 17.6777}}

test opamp-10.2 {every op-amp limit row flips just past its bound} {
    set wrong {}
    set rows [size::opamp_limits $opamp_spec $opamp_kit $opamp_predicted]
    foreach row $rows {
        lassign $row name key value relation bound
        set inside [expr {$relation in {<= <} ? $bound * (1 - 1e-6) : $bound * (1 + 1e-6)}]
        set outside [expr {$relation in {<= <} ? $bound * (1 + 1e-6) : $bound * (1 - 1e-6)}]
        set good [opamp_test::limit_value [size::opamp_limits $opamp_spec $opamp_kit [dict replace $opamp_predicted $key $inside]] $name]
        set poor [opamp_test::limit_value [size::opamp_limits $opamp_spec $opamp_kit [dict replace $opamp_predicted $key $outside]] $name]
        if {$good != 1 || $poor != 0} {
            lappend wrong $name
        }
    }
    list [llength $rows] $wrong
} {11 {}}

test opamp-10.3 {the gain bound follows the spec's gain_min} {
    set spec [dict replace $opamp_spec gain_min 50]
    lindex [lsearch -inline -index 0 [size::opamp_limits $spec $opamp_kit $opamp_predicted] "op-amp DC gain at tt"] 4
} 60

test opamp-10.4 {the sized op-amp meets every limit} {
    set missed {}
    foreach row [size::opamp_limits $opamp_spec $opamp_kit $opamp_predicted] {
        if {![lindex $row end]} {
            lappend missed [lindex $row 0]
        }
    }
    set missed
} {}

# MISSING OR GARBLED INPUT
test opamp-11.1 {a spec without settle_error fails} {
    list [catch {size::opamp_design [dict remove $opamp_spec settle_error] $opamp_kit} message] \
        [string match *settle_error* $message] \
        [catch {size::check_spec [dict remove $opamp_spec settle_error] spec/sky130.tcl} message] $message
} {1 1 1 {spec/sky130.tcl has no settle_error}}

test opamp-11.2 {a spec without gain_min fails} {
    list [catch {size::opamp_limits [dict remove $opamp_spec gain_min] $opamp_kit $opamp_predicted} message] \
        [string match *gain_min* $message] \
        [catch {size::check_spec [dict remove $opamp_spec gain_min] spec/sky130.tcl} message] $message
} {1 1 1 {spec/sky130.tcl has no gain_min}}

test opamp-11.3 {a kit without saturation tables fails the design naming the table} -body {
    size::opamp_design $opamp_spec [dict remove $opamp_kit saturation]
} -returnCodes error -match glob -result {kit has no * saturation table at ss_hot, l *}

test opamp-11.4 {a kit without saturation tables at ff_cold fails vcmx} -body {
    set kit $opamp_kit
    dict unset kit saturation ff_cold
    size::vcmx $kit $opamp_sizes
} -returnCodes error -match glob -result {kit has no * saturation table at ff_cold, l *}

test opamp-11.5 {a kit without MIM data at the sizing corner fails the design} -body {
    set kit $opamp_kit
    dict unset kit mim ss_hot
    size::opamp_design $opamp_spec $kit
} -returnCodes error -result {kit has no MIM data at ss_hot}

test opamp-11.6 {a kit without MIM data at ff_cold fails the prediction} -body {
    set kit $opamp_kit
    dict unset kit mim ff_cold
    size::opamp_predict_all $opamp_spec $kit $opamp_sizes
} -returnCodes error -result {kit has no MIM data at ff_cold}

test opamp-11.7 {a kit without MIM data at tt fails the design with the kit's message} -body {
    set kit $opamp_kit
    dict unset kit mim tt
    size::opamp_design $opamp_spec $kit
} -returnCodes error -result {kit has no MIM data at tt}

test opamp-11.1 {a mirror's gds is read between the 0.25 V and VDD/2 columns at its own drain voltage} {
    # gds/Id 0.2 at 0.25 V and 0.05 at 0.9 V; at 0.575 V it is halfway, 0.125
    set kit [opamp_test::table_kit tt nmos 2.0 {{0.5 1e-7 10 0.2 1e-7 10 0.05} {0.8 1e-5 5 0.2 1e-5 5 0.05}}]
    dict set kit corner tt vdd 1.8
    list [opamp_test::near [size::gds_at $kit tt nmirror 1e-6 0.575] 0.125] \
        [opamp_test::near [size::gds_at $kit tt nmirror 1e-6 0.25] 0.2] \
        [opamp_test::near [size::gds_at $kit tt nmirror 1e-6 0.9] 0.05]
} {1 1 1}

test opamp-11.2 {a density outside the tables fails rather than reading a column's end} -body {
    set kit [opamp_test::table_kit tt nmos 2.0 {{0.5 1e-7 10 0.2 1e-7 10 0.05} {0.8 1e-5 5 0.2 1e-5 5 0.05}}]
    dict set kit corner tt vdd 1.8
    size::gds_at $kit tt nmirror 1e-3 0.5
} -returnCodes error -result {current density 1e-3 A/um is outside the characterised table}

cleanupTests
