package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks hand.tcl]

set predicted {
    ron_tt_vin0_ohm 100.0 ron_tt_vinvdd_ohm 110.0
    vgs_boot_tt_vin0_v 1.70 vgs_boot_tt_vinvdd_v 1.60 cb_charge_tau_tt_ns 2.0
}
set log "ron_0 = 100\nron_6 = 110\nvgs_low = 1.70\nvgs_high = 1.60\ncharge_tau_ns = 2.0\n"

proc write_temporary {name text} {
    set path [file join [temporaryDirectory] hand_[pid]_$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc run_hand {predicted_text log_text tolerance} {
    set predicted_path [write_temporary predicted.tcl $predicted_text]
    set log_path [write_temporary run.log $log_text]
    set spec_path [write_temporary spec.tcl "dict set spec hand_tolerance $tolerance\n"]
    set status [catch {exec [info nameofexecutable] [file join $::root checks hand.tcl] \
        $predicted_path $log_path $spec_path 2>@1} output]
    file delete $predicted_path $log_path $spec_path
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

test read-conflicting {a figure printed twice with different values is an error} -body {
    ::hand::read_figures "ron_0 = 90\nron_0 = 91\n"
} -returnCodes error -match glob -result {*printed twice*}

# COMPARING
test compare-agrees {equal figures have no error} -body {
    lindex [::hand::compare $predicted [::hand::read_figures $log]] 1
} -result 0.0

test compare-error-sense {the error is taken against the measured figure} -body {
    set figures [::hand::read_figures $log]
    dict set figures ron_0 80.0
    format %.2f [lindex [::hand::compare $predicted $figures] 1]
} -result 25.00

test compare-worst-first {the worst error wins when it comes first} -body {
    set figures [::hand::read_figures $log]
    dict set figures ron_0 50.0
    dict set figures charge_tau_ns 2.2
    format %.1f [lindex [::hand::compare $predicted $figures] 1]
} -result 100.0

test compare-worst-last {the worst error wins when it comes last} -body {
    set figures [::hand::read_figures $log]
    dict set figures ron_0 101.0
    dict set figures charge_tau_ns 1.0
    format %.1f [lindex [::hand::compare $predicted $figures] 1]
} -result 100.0

test compare-missing-measured {a figure the bench did not print is an error} -body {
    set figures [::hand::read_figures $log]
    dict unset figures vgs_high
    ::hand::compare $predicted $figures
} -returnCodes error -result {the bench printed no vgs_high}

test compare-missing-hand {a hand figure that is not predicted is an error} -body {
    ::hand::compare [dict remove $predicted cb_charge_tau_tt_ns] [::hand::read_figures $log]
} -returnCodes error -result {no hand figure cb_charge_tau_tt_ns}

test compare-zero-measured {a measured zero is an error, not an infinite agreement} -body {
    set figures [::hand::read_figures $log]
    dict set figures charge_tau_ns 0
    ::hand::compare $predicted $figures
} -returnCodes error -result {measured figure is zero}

# COMMAND
test command-inside {an error of exactly the tolerance passes} -body {
    lindex [run_hand [predicted_text $predicted] [string map {"ron_0 = 100" "ron_0 = 80"} $log] 0.25] 0
} -result 0

test command-just-past {an error just past the tolerance fails} -body {
    lindex [run_hand [predicted_text $predicted] [string map {"ron_0 = 100" "ron_0 = 79.99"} $log] 0.25] 0
} -result 1

test command-missing-log {a missing bench log fails} -body {
    set predicted_path [write_temporary predicted.tcl [predicted_text $predicted]]
    set status [catch {exec [info nameofexecutable] [file join $::root checks hand.tcl] \
        $predicted_path [file join [temporaryDirectory] no_such.log] [file join $::root spec sky130.tcl] 2>@1} output]
    file delete $predicted_path
    list $status [string match {*cannot read*} $output]
} -result {1 1}

test command-spec-tolerance {the tolerance comes from the spec's hand_tolerance} -body {
    set predicted_path [write_temporary predicted.tcl [predicted_text $predicted]]
    set log_path [write_temporary run.log $log]
    catch {exec [info nameofexecutable] [file join $::root checks hand.tcl] \
        $predicted_path $log_path [file join $::root spec sky130.tcl] 2>@1} output
    file delete $predicted_path $log_path
    string match {*every figure agrees within 25 %*} $output
} -result 1

test command-garbled-predicted {a garbled prediction file fails} -body {
    lassign [run_hand "dict set predicted ron_tt_vin0_ohm \[expr" $log 0.25] status output
    list $status [string match {*garbled*} $output]
} -result {1 1}

test command-bad-tolerance {a spec tolerance that is not a number fails} -body {
    lindex [run_hand [predicted_text $predicted] $log wide] 0
} -result 1

cleanupTests
