source [file join [file dirname [file dirname [file normalize [info script]]]] size dicts.tcl]

namespace eval ::hand {
    # Measured figure of the ron bench at tt, and the hand figure it is held to.
    variable pairs {
        ron_0         ron_tt_vin0_ohm       "Ron at vin = 0"           ohm
        ron_6         ron_tt_vinvdd_ohm     "Ron at vin = VDD"         ohm
        vgs_low       vgs_boot_tt_vin0_v    "Vgs_boot at vin = 0"      V
        vgs_high      vgs_boot_tt_vinvdd_v  "Vgs_boot at vin = VDD"    V
        charge_tau_ns cb_charge_tau_tt_ns   "Cb charge time constant"  ns
    }
}

# Figures printed by a bench as lines "name = number". A name printed twice
# with different values, or with a value that is not a number, is an error.
proc ::hand::read_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            error "figure $name is printed twice, as [dict get $figures $name] and $value"
        }
        dict set figures $name $value
    }
    return $figures
}

proc ::hand::error_pct {hand measured} {
    if {$measured == 0} {
        error "measured figure is zero"
    }
    return [expr {100.0 * abs($hand - $measured) / abs($measured)}]
}

# One row a pair: {label hand measured error_pct unit}, and the worst error.
proc ::hand::compare {predicted figures} {
    variable pairs
    set rows {}
    set worst 0.0
    foreach {measured_name hand_name label unit} $pairs {
        if {![dict exists $figures $measured_name]} {
            error "the bench printed no $measured_name"
        }
        if {![dict exists $predicted $hand_name]} {
            error "no hand figure $hand_name"
        }
        set hand [dict get $predicted $hand_name]
        if {![string is double -strict $hand]} {
            error "hand figure $hand_name is '$hand', not a number"
        }
        set measured [dict get $figures $measured_name]
        set error [error_pct $hand $measured]
        lappend rows [list $label $hand $measured $error $unit]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [list $rows $worst]
}

proc ::hand::report {rows worst tolerance_pct} {
    set lines [list [format "%-26s %10s %10s %8s  %s" figure hand ngspice error unit]]
    foreach row $rows {
        lassign $row label hand measured error unit
        lappend lines [format "%-26s %10.4g %10.4g %7.1f%%  %s" $label $hand $measured $error $unit]
    }
    lappend lines [format "max_error_pct = %.2f" $worst]
    lappend lines [expr {$worst <= $tolerance_pct ? "every figure agrees within $tolerance_pct %" \
        : "a figure differs by more than $tolerance_pct %"}]
    return [join $lines \n]
}


proc ::hand::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh checks/hand.tcl PREDICTED.tcl BENCH_LOG SPEC.tcl"
    }
    lassign $arguments predicted_path log_path spec_path
    set spec [::dicts::load $spec_path spec]
    if {![dict exists $spec hand_tolerance]} {
        error "$spec_path has no hand_tolerance"
    }
    set tolerance [dict get $spec hand_tolerance]
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "hand_tolerance '$tolerance' is not a positive number"
    }
    set tolerance [expr {100.0 * $tolerance}]
    set predicted [::dicts::load $predicted_path predicted]

    lassign [compare $predicted [read_figures [::dicts::text $log_path]]] rows worst
    puts [report $rows $worst [format %g $tolerance]]
    return [expr {$worst <= $tolerance}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::hand::main $::argv} agreed]} {
        puts stderr "hand: $agreed"
        exit 1
    }
    exit [expr {!$agreed}]
}
