package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks hand.tcl]

set predicted {
    ron_tt_vin0_ohm 100.0 ron_tt_vinvdd_ohm 110.0
    vgs_boot_tt_vin0_v 1.70 vgs_boot_tt_vinvdd_v 1.60 cb_charge_tau_tt_ns 2.0
}
set log "ron_0 = 100\nron_6 = 110\nvgs_low = 1.70\nvgs_high = 1.60\ncharge_tau_ns = 2.0\n"
dict set predicted cs_tt_ff 3000.0
dict set predicted ci_tt_ff 4000.0
dict set predicted ratio_tt 0.75
set caps_log "ratio_p = 0.75\nratio_n = 0.75\ncs_p_ff = 3000\nci_p_ff = 4000\ncs_n_ff = 3000\nci_n_ff = 4000\n"
set tolerances {hand_tolerance 25.0 ratio_tolerance 0.5}

proc figures {{log ""} {caps_log ""}} {
    if {$log eq ""} {
        set log $::log
    }
    if {$caps_log eq ""} {
        set caps_log $::caps_log
    }
    return [dict create ron [::hand::read_figures $log] caps [::hand::read_figures $caps_log]]
}

proc compare_worst {figures} {
    set rows [::hand::compare $::hand::pairs $::predicted $figures $::tolerances]
    return [::hand::worst $rows 25.0]
}

proc write_temporary {name text} {
    set path [file join [temporaryDirectory] hand_[pid]_$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc run_hand {predicted_text log_text tolerance {caps_text ""} {ratio_tolerance 0.005}} {
    if {$caps_text eq ""} {
        set caps_text $::caps_log
    }
    set predicted_path [write_temporary predicted.tcl $predicted_text]
    set log_path [write_temporary run.log $log_text]
    set caps_path [write_temporary caps.log $caps_text]
    set spec_path [write_temporary spec.tcl \
        "dict set spec hand_tolerance $tolerance\ndict set spec ratio_tolerance $ratio_tolerance\n"]
    set status [catch {exec [info nameofexecutable] [file join $::root checks hand.tcl] \
        $predicted_path $spec_path ron=$log_path caps=$caps_path 2>@1} output]
    file delete $predicted_path $log_path $caps_path $spec_path
    return [list $status $output]
}

proc predicted_text {predicted} {
    set lines {}
    dict for {name value} $predicted {
        lappend lines "dict set predicted $name $value"
    }
    return [join $lines \n]
}

# READING FIGURES
test read-exact-lines {only lines of a bare name and number are figures} -body {
    ::hand::read_figures "vgs_low = 1.7\nvgs_low              =  1.700000e+00 from=  2.8e-06 to=  2.9e-06\nnoise\n"
} -result {vgs_low 1.7}

test read-garbled-value {a figure that is not a number is an error} -body {
    ::hand::read_figures "ron_0 = fast\n"
} -returnCodes error -result {figure ron_0 is 'fast', not a number}

test read-twice {a name printed with two values keeps both} -body {
    ::hand::read_figures "ratio = 0.85\nratio = 0.86\nratio = 0.85\n"
} -result {ratio {0.85 0.86}}

test compare-conflicting {a compared figure printed twice with different values is an error} -body {
    compare_worst [figures "$log\nron_0 = 91\n"]
} -returnCodes error -result {the ron bench printed ron_0 twice, as 100 and 91}

test compare-twice-unread {a name printed twice that no comparison reads is no error} -body {
    compare_worst [figures $log "$caps_log\nratio = 0.75\nratio = 0.76\n"]
} -result 0.0

# COMPARING
test compare-agrees {equal figures have no error} -body {
    compare_worst [figures]
} -result 0.0

test compare-error-sense {the error is taken against the measured figure} -body {
    format %.2f [compare_worst [figures [string map {"ron_0 = 100" "ron_0 = 80"} $log]]]
} -result 25.00

test compare-worst-first {the worst error wins when it comes first} -body {
    set figures [figures]
    dict set figures ron ron_0 {50.0}
    dict set figures ron charge_tau_ns 2.2
    format %.1f [compare_worst $figures]
} -result 100.0

test compare-worst-last {the worst error wins when it comes last} -body {
    set figures [figures]
    dict set figures ron ron_0 101.0
    dict set figures ron charge_tau_ns 1.0
    format %.1f [compare_worst $figures]
} -result 100.0

test compare-worst-own-limit {the worst error is taken over the rows of one limit only} -body {
    set figures [figures]
    dict set figures caps ratio_p 0.5
    dict set figures ron ron_0 90.0
    format %.2f [compare_worst $figures]
} -result 11.11

test compare-missing-measured {a figure the bench did not print is an error} -body {
    set figures [figures]
    dict unset figures ron vgs_high
    compare_worst $figures
} -returnCodes error -result {the ron bench printed no vgs_high}

test compare-missing-bench {a bench without figures is an error} -body {
    compare_worst [dict remove [figures] caps]
} -returnCodes error -result {no figures of the caps bench}

test compare-missing-hand {a hand figure that is not predicted is an error} -body {
    ::hand::compare $::hand::pairs [dict remove $predicted cb_charge_tau_tt_ns] [figures] $tolerances
} -returnCodes error -result {no hand figure cb_charge_tau_tt_ns}

test compare-zero-measured {a measured zero is an error, not an infinite agreement} -body {
    set figures [figures]
    dict set figures ron charge_tau_ns 0
    compare_worst $figures
} -returnCodes error -result {measured figure is zero}

test compare-ratio-limit {a ratio is judged by the ratio window, not the hand tolerance} -body {
    set rows [::hand::compare $::hand::pairs $predicted \
        [figures $log [string map {"ratio_n = 0.75" "ratio_n = 0.7462"} $caps_log]] $tolerances]
    ::hand::agrees $rows
} -result 0

test compare-ratio-swapped {Cs and Ci swapped in the caps bench fail by far} -body {
    set rows [::hand::compare $::hand::pairs $predicted \
        [figures $log [string map {"ratio_p = 0.75" "ratio_p = 1.3333"} $caps_log]] $tolerances]
    list [::hand::agrees $rows] [format %.1f [lindex [lsearch -inline -index 0 $rows "Cs/Ci, p half"] 3]]
} -result {0 43.7}

# COMMAND
test command-inside {an error of exactly the tolerance passes} -body {
    lindex [run_hand [predicted_text $predicted] [string map {"ron_0 = 100" "ron_0 = 80"} $log] 0.25] 0
} -result 0

test command-just-past {an error just past the tolerance fails} -body {
    lindex [run_hand [predicted_text $predicted] [string map {"ron_0 = 100" "ron_0 = 79.99"} $log] 0.25] 0
} -result 1

test command-ratio-just-past {a ratio just past its window fails} -body {
    lindex [run_hand [predicted_text $predicted] $log 0.25 \
        [string map {"ratio_p = 0.75" "ratio_p = 0.7538"} $caps_log]] 0
} -result 1

test command-ratio-inside {a ratio just inside its window passes} -body {
    lindex [run_hand [predicted_text $predicted] $log 0.25 \
        [string map {"ratio_p = 0.75" "ratio_p = 0.7537"} $caps_log]] 0
} -result 0

test command-missing-log {a missing bench log fails} -body {
    set predicted_path [write_temporary predicted.tcl [predicted_text $predicted]]
    set caps_path [write_temporary caps.log $caps_log]
    set status [catch {exec [info nameofexecutable] [file join $::root checks hand.tcl] \
        $predicted_path [file join $::root spec sky130.tcl] \
        ron=[file join [temporaryDirectory] no_such.log] caps=$caps_path 2>@1} output]
    file delete $predicted_path $caps_path
    list $status [string match {*cannot read*} $output]
} -result {1 1}

test command-missing-bench {a bench left off the command line fails} -body {
    set predicted_path [write_temporary predicted.tcl [predicted_text $predicted]]
    set log_path [write_temporary run.log $log]
    set status [catch {exec [info nameofexecutable] [file join $::root checks hand.tcl] \
        $predicted_path [file join $::root spec sky130.tcl] ron=$log_path 2>@1} output]
    file delete $predicted_path $log_path
    list $status [string match {*no figures of the caps bench*} $output]
} -result {1 1}

test command-spec-tolerance {the tolerances come from the spec} -body {
    set predicted_path [write_temporary predicted.tcl [predicted_text $predicted]]
    set log_path [write_temporary run.log $log]
    set caps_path [write_temporary caps.log $caps_log]
    catch {exec [info nameofexecutable] [file join $::root checks hand.tcl] \
        $predicted_path [file join $::root spec sky130.tcl] ron=$log_path caps=$caps_path 2>@1} output
    file delete $predicted_path $log_path $caps_path
    list [string match {*every figure agrees within its limit*} $output] \
        [regexp {Cs/Ci, p half +0\.75 +0\.75 +0\.000% +0\.5%} $output]
} -result {1 1}

test command-garbled-predicted {a garbled prediction file fails} -body {
    lassign [run_hand "dict set predicted ron_tt_vin0_ohm \[expr" $log 0.25] status output
    list $status [string match {*garbled*} $output]
} -result {1 1}

test command-bad-tolerance {a spec tolerance that is not a number fails} -body {
    lindex [run_hand [predicted_text $predicted] $log wide] 0
} -result 1

cleanupTests
