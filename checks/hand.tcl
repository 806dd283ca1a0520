source [file join [file dirname [file dirname [file normalize [info script]]]] size dicts.tcl]

namespace eval ::hand {
    # Each measured figure of a bench at tt, the hand figure it is held to,
    # and the spec's tolerance that judges the pair. Cs/Ci must agree within
    # its own window, or the layout's parasitics are not what the ratio
    # budget allows for.
    variable pairs {
        ron  ron_0         ron_tt_vin0_ohm       "Ron at vin = 0"           ohm hand_tolerance
        ron  ron_6         ron_tt_vinvdd_ohm     "Ron at vin = VDD"         ohm hand_tolerance
        ron  vgs_low       vgs_boot_tt_vin0_v    "Vgs_boot at vin = 0"      V   hand_tolerance
        ron  vgs_high      vgs_boot_tt_vinvdd_v  "Vgs_boot at vin = VDD"    V   hand_tolerance
        ron  charge_tau_ns cb_charge_tau_tt_ns   "Cb charge time constant"  ns  hand_tolerance
        caps cs_p_ff       cs_tt_ff              "Cs, p half"               fF  hand_tolerance
        caps ci_p_ff       ci_tt_ff              "Ci, p half"               fF  hand_tolerance
        caps cs_n_ff       cs_tt_ff              "Cs, n half"               fF  hand_tolerance
        caps ci_n_ff       ci_tt_ff              "Ci, n half"               fF  hand_tolerance
        caps ratio_p       ratio_tt              "Cs/Ci, p half"            {}  ratio_tolerance
        caps ratio_n       ratio_tt              "Cs/Ci, n half"            {}  ratio_tolerance
    }
}

# Figures printed by a bench as lines "name = number", each name with the
# distinct values printed under it. A value that is not a number is an
# error. A name printed with two values is an error only where a
# comparison reads it, because a bench may print one name for each half.
proc ::hand::read_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        if {![dict exists $figures $name]} {
            dict set figures $name [list $value]
        } elseif {$value ni [dict get $figures $name]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc ::hand::error_pct {hand measured} {
    if {$measured == 0} {
        error "measured figure is zero"
    }
    return [expr {100.0 * abs($hand - $measured) / abs($measured)}]
}

# One row a pair, {label hand measured error_pct limit_pct unit}, from the
# figures of each bench ({bench figures ...}) and the spec's tolerances.
proc ::hand::compare {pairs predicted figures tolerances} {
    set rows {}
    foreach {bench measured_name hand_name label unit tolerance} $pairs {
        if {![dict exists $figures $bench]} {
            error "no figures of the $bench bench"
        }
        if {![dict exists $figures $bench $measured_name]} {
            error "the $bench bench printed no $measured_name"
        }
        if {![dict exists $predicted $hand_name]} {
            error "no hand figure $hand_name"
        }
        if {![dict exists $tolerances $tolerance]} {
            error "no tolerance $tolerance"
        }
        set hand [dict get $predicted $hand_name]
        if {![string is double -strict $hand]} {
            error "hand figure $hand_name is '$hand', not a number"
        }
        set values [dict get $figures $bench $measured_name]
        if {[llength $values] > 1} {
            error "the $bench bench printed $measured_name twice, as [join $values { and }]"
        }
        set measured [lindex $values 0]
        set error [error_pct $hand $measured]
        lappend rows [list $label $hand $measured $error [dict get $tolerances $tolerance] $unit]
    }
    return $rows
}

# Largest error among the rows judged by the given limit.
proc ::hand::worst {rows limit} {
    set worst 0.0
    foreach row $rows {
        lassign $row label hand measured error row_limit
        if {$row_limit == $limit && $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

proc ::hand::agrees {rows} {
    foreach row $rows {
        lassign $row label hand measured error limit
        if {$error > $limit} {
            return 0
        }
    }
    return 1
}

proc ::hand::report {rows worst} {
    set lines [list [format "%-26s %10s %10s %9s %7s  %s" figure hand ngspice error limit unit]]
    foreach row $rows {
        lassign $row label hand measured error limit unit
        lappend lines [format "%-26s %10.6g %10.6g %8.3f%% %6g%%  %s" $label $hand $measured $error $limit $unit]
    }
    lappend lines [format "max_error_pct = %.2f" $worst]
    lappend lines [expr {[agrees $rows] ? "every figure agrees within its limit" \
        : "a figure differs by more than its limit"}]
    return [join $lines \n]
}

# Tolerances in percent, from the spec's fractions.
proc ::hand::tolerances {spec path} {
    set result {}
    foreach key {hand_tolerance ratio_tolerance} {
        if {![dict exists $spec $key]} {
            error "$path has no $key"
        }
        set value [dict get $spec $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$key '$value' is not a positive number"
        }
        dict set result $key [expr {100.0 * $value}]
    }
    return $result
}

proc ::hand::main {arguments} {
    variable pairs
    if {[llength $arguments] < 3} {
        error "usage: tclsh checks/hand.tcl PREDICTED.tcl SPEC.tcl BENCH=LOG ..."
    }
    set arguments [lassign $arguments predicted_path spec_path]
    set spec [::dicts::load $spec_path spec]
    set tolerances [tolerances $spec $spec_path]
    set predicted [::dicts::load $predicted_path predicted]
    set figures {}
    foreach argument $arguments {
        if {![regexp {^(\w+)=(.+)$} $argument -> bench log_path]} {
            error "'$argument' is not BENCH=LOG"
        }
        dict set figures $bench [read_figures [::dicts::text $log_path]]
    }

    set rows [compare $pairs $predicted $figures $tolerances]
    puts [report $rows [worst $rows [dict get $tolerances hand_tolerance]]]
    return [agrees $rows]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::hand::main $::argv} agreed]} {
        puts stderr "hand: $agreed"
        exit 1
    }
    exit [expr {!$agreed}]
}
