package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks branches.tcl]

proc case_text {name} {
    return [::dicts::text [file join $::root tests cases $name]]
}

proc scratch {} {
    set folder [file join [temporaryDirectory] branches_[pid]_[clock clicks]]
    file mkdir $folder
    return $folder
}

# Runs the command as signoff would, with the level-1 models as the header.
proc run_branches {deck netlist} {
    set folder [scratch]
    foreach {name text} [list deck.in $deck cells.spice $netlist] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) [file join $::root tests cases level1_models.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $::root checks branches.tcl] \
        [file join $folder deck.in] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    file delete -force $folder
    return [list $status $output]
}

proc echoed {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

# READING THE NETLIST
test subcircuits-continued {a continuation line joins its device line} -body {
    set cells [::branches::subcircuits [case_text branches_cell.spice]]
    lindex [dict get $cells cell] 1
} -result {X1 {vss g a vss} sky130_fd_pr__nfet_01v8}

test subcircuits-no-ends {a subcircuit without .ends is an error} -body {
    ::branches::subcircuits ".subckt cell a b\nX0 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n"
} -returnCodes error -result {garbled netlist: .subckt cell has no .ends}

test subcircuits-none {a netlist without a subcircuit is an error} -body {
    ::branches::subcircuits "* nothing here\n"
} -returnCodes error -result {the netlist holds no subcircuit}

test instance-no-model {a device line without nets and model is an error} -body {
    ::branches::instance_line "X7 w=1 l=1"
} -returnCodes error -result {garbled netlist: no nets and model in 'X7 w=1 l=1'}

# FINDING A BRANCH
proc cell_devices {} {
    return [dict get [::branches::subcircuits [case_text branches_cell.spice]] cell]
}

test current-both-orientations {both fingers count, whichever way round drain and source lie} -body {
    join [lindex [::branches::current [cell_devices] Xdut sky130_fd_pr__nfet_01v8 g {a vss}] 1]
} -result {@m.xdut.x0.msky130_fd_pr__nfet_01v8[id] @m.xdut.x1.msky130_fd_pr__nfet_01v8[id]}

test current-channel-order {the channel nets may be given in either order} -body {
    join [lindex [::branches::current [cell_devices] Xdut sky130_fd_pr__nfet_01v8 g {vss a}] 1]
} -result {@m.xdut.x0.msky130_fd_pr__nfet_01v8[id] @m.xdut.x1.msky130_fd_pr__nfet_01v8[id]}

test current-sum {the expression sums the magnitudes of the fingers} -body {
    lindex [::branches::current [cell_devices] Xdut sky130_fd_pr__nfet_01v8 g {a vss}] 0
} -result {(abs(@m.xdut.x0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]))}

test current-none {a branch with no device in the netlist is an error} -body {
    ::branches::current [cell_devices] Xdut sky130_fd_pr__nfet_01v8 b {a vss}
} -returnCodes error -result {no sky130_fd_pr__nfet_01v8 with gate b between a and vss in the netlist}

test current-unknown-model {a model with no known probe is an error} -body {
    ::branches::current [cell_devices] Xdut nokit_nmos g {a vss}
} -returnCodes error -result {no current probe is known for model nokit_nmos}

# FILLING THE DECK
test fill-saves-before-each-run {the currents are saved ahead of every transient} -body {
    set deck "* two runs\nXdut a b g vss cell\n.control\ntran 1n 2n\nlet i = @current(sky130_fd_pr__nfet_01v8 g a vss)@\nreset\ntran 1n 2n uic\n.endc\n"
    set lines [split [::branches::fill $deck [case_text branches_cell.spice]] \n]
    list [lsearch -all -regexp $lines {^save all @m\.xdut\.x0\.}] [lsearch -all -regexp $lines {^tran }]
} -result {{3 7} {4 8}}

test fill-garbled-token {a token without four words is an error} -body {
    ::branches::fill "* t\nXdut a b g vss cell\n.control\ntran 1n 2n\nlet i = @current(sky130_fd_pr__nfet_01v8 g a)@\n.endc\n" \
        [case_text branches_cell.spice]
} -returnCodes error -result {garbled deck: @current(sky130_fd_pr__nfet_01v8 g a)@ needs a model, a gate and two channel nets}

test fill-no-token {a deck with nothing to read is an error} -body {
    ::branches::fill "* t\nXdut a b g vss cell\n.control\ntran 1n 2n\n.endc\n" [case_text branches_cell.spice]
} -returnCodes error -result {garbled deck: no @current(...)@ to read}

test fill-two-instances {a deck with two instances of the cell is an error} -body {
    ::branches::fill "* t\nX1 a b g vss cell\nX2 a b g vss cell\n.control\ntran 1n 2n\n.endc\n" \
        [case_text branches_cell.spice]
} -returnCodes error -result {the deck must instantiate exactly one cell of the netlist, and it instantiates 2}

test fill-no-run {a deck without a transient is an error} -body {
    ::branches::fill "* t\nXdut a b g vss cell\n.control\nlet i = @current(sky130_fd_pr__nfet_01v8 g a vss)@\n.endc\n" \
        [case_text branches_cell.spice]
} -returnCodes error -result {garbled deck: no tran line}

# RUN FAILURES
test failed-status {a non-zero exit fails} -body {
    ::branches::failed 1 "x = 1"
} -result {ngspice exited with status 1}

test failed-error-line {an error in the log fails} -body {
    ::branches::failed 0 "x = 1\nError: no such vector branch_mean\n"
} -result {ngspice reported: Error: no such vector branch_mean}

test failed-measure {a failed measurement fails} -body {
    ::branches::failed 0 "meas tran branch_mean failed!\n"
} -result {ngspice reported: meas tran branch_mean failed!}

test failed-clean {a clean log passes} -body {
    ::branches::failed 0 "branch_ua = 50\n"
} -result {}

test main-no-environment {run outside signoff, the command fails with a clear message} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set status [catch {::branches::main [list [file join $::root tests cases branches_deck.sp]]} message]
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_HEADER is not set; signoff runs this command}}

# AGAINST A SECOND MEASUREMENT AND A HAND FIGURE
# Each finger is a level-1 device in saturation, kp/2 (W/L) (Vgs - Vt)^2 =
# 50u * 2 * 0.25 = 25 uA, and the series source carries both fingers.
test run-against-sense {the summed branch equals the series source's current and the hand figure} -body {
    lassign [run_branches [case_text branches_deck.sp] [case_text branches_cell.spice]] status output
    if {$status} {
        error $output
    }
    list [format %.3f [echoed $output branch_ua]] [format %.3f [echoed $output sense_ua]]
} -result {50.000 50.000}

test run-missing-device {a netlist without the branch fails the run} -body {
    set netlist [string map {{X0 a g vss} {X0 a vss vss} {X1 vss g a} {X1 vss vss a}} [case_text branches_cell.spice]]
    lassign [run_branches [case_text branches_deck.sp] $netlist] status output
    list $status [string match "*no sky130_fd_pr__nfet_01v8 with gate g between a and vss*" $output]
} -result {1 1}

cleanupTests
