package require tcltest 2
namespace import ::tcltest::*

set loop_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $loop_root checks loop.tcl]
source [file join $loop_root size netlist.tcl]

namespace eval loop_test {}

# The CMFB device and a device that shares its gate but not its channel.
proc loop_test::netlist {} {
    return ".subckt opamp inp inn outp outn vdd vss\nX0 vbt ctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2\nX1 vss ctl vbt vss sky130_fd_pr__nfet_01v8 w=2 l=2\nX2 refresh_p p1 ctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX3 ctl outp sky130_fd_pr__cap_mim_m3_1 l=6 w=6\n.ends\n"
}

proc loop_test::output {{skip {}}} {
    set lines {}
    foreach name {dm_integrate cm_integrate dm_hold cm_hold} margin {66.5 56.1 62.2 49.3} {
        foreach {figure value} [list margin_deg $margin crossover_mhz 11.0 low_phase_deg -85.0 low_gain_db 81.5] {
            if {"${name}_$figure" ne $skip} {
                lappend lines "${name}_$figure = $value"
            }
        }
    }
    return [join $lines \n]
}

proc loop_test::sizes {} {
    return [::dicts::load [file join $::loop_root tests cases sizes_sky130.tcl] sizes]
}

# OPENING THE LOOP
test loop-1.1 {every finger of the CMFB device takes the new gate, in either orientation, and nothing else} -body {
    set opened [::loop::open_loop [loop_test::netlist] opamp]
    lrange [split $opened \n] 0 3
} -result {{.subckt opamp inp inn outp outn vdd vss ctl cmfb_gate} {X0 vbt cmfb_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2} {X1 vss cmfb_gate vbt vss sky130_fd_pr__nfet_01v8 w=2 l=2} {X2 refresh_p p1 ctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15}}

test loop-1.2 {a netlist without the CMFB device fails} -body {
    ::loop::open_loop ".subckt opamp a b\nX0 vbt nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2\n.ends\n" opamp
} -returnCodes error -result {no sky130_fd_pr__nfet_01v8 with gate ctl between vbt and vss in opamp}

test loop-1.3 {a cell that already has ctl among its ports fails} -body {
    ::loop::open_loop ".subckt opamp a ctl\nX0 vbt ctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2\n.ends\n" opamp
} -returnCodes error -result {garbled netlist: opamp has ctl or cmfb_gate among its ports already}

test loop-1.4 {a netlist without the cell fails} -body {
    ::loop::open_loop [loop_test::netlist] stage
} -returnCodes error -result {the netlist has no subcircuit stage}

# FIGURES
test loop-2.1 {each loop's figures are read, and each margin is printed for the row} -body {
    set figures [::loop::figures [loop_test::output]]
    list [dict get $figures cm_hold margin_deg] [regexp -all -line {^margin_deg = } [::loop::report $figures]]
} -result {49.3 4}

test loop-2.2 {a missing figure fails} -body {
    ::loop::figures [loop_test::output cm_hold_margin_deg]
} -returnCodes error -result {ngspice printed 0 values of cm_hold_margin_deg, not one}

test loop-2.3 {a figure printed twice fails} -body {
    ::loop::figures "[loop_test::output]\ndm_hold_margin_deg = 60.0"
} -returnCodes error -result {ngspice printed 2 values of dm_hold_margin_deg, not one}

test loop-2.4 {an empty figure, as ngspice prints a failed measure, fails} -body {
    ::loop::figures [string map {"dm_hold_margin_deg = 62.2" "dm_hold_margin_deg = "} [loop_test::output]]
} -returnCodes error -result {ngspice printed 0 values of dm_hold_margin_deg, not one}

test loop-2.5 {a loop just under 20 dB at the lowest frequency fails, one just over passes} -body {
    set low [string map {"cm_hold_low_gain_db = 81.5" "cm_hold_low_gain_db = 19.99"} [loop_test::output]]
    set high [string map {"cm_hold_low_gain_db = 81.5" "cm_hold_low_gain_db = 20.01"} [loop_test::output]]
    list [catch {::loop::figures $low} message] $message [catch {::loop::figures $high}]
} -result {1 {the cm_hold loop has 20.0 dB at the lowest frequency, under 20 dB} 0}

test loop-2.6 {a figure that is no number fails} -body {
    ::loop::figures [string map {"dm_integrate_crossover_mhz = 11.0" "dm_integrate_crossover_mhz = nan"} [loop_test::output]]
} -returnCodes error -result {ngspice printed dm_integrate_crossover_mhz = nan, not a number}

test loop-3.1 {the command fails without signoff's environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {::loop::main [list [file join $loop_root benches loop.sp]]} message]
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_HEADER is not set; signoff runs this command}}

# THE DECK
test loop-4.1 {the deck fills every token, runs both phases and reads four loops} -body {
    set spec [::dicts::load [file join $loop_root spec sky130.tcl] spec]
    set deck [::netlist::loop_bench $spec [loop_test::sizes] {cs_tt_ff 3661 ci_tt_ff 4262}]
    list [regexp {@[A-Z_]+@} $deck] [regexp -all -line {^alterparam phase = \d$} $deck] \
        [regexp -all -line {^ac dec } $deck] [regexp -line {^Xdut .* ctl cmfb_gate opamp$} $deck]
} -result {0 2 4 1}

test loop-4.2 {the hold phase takes the hold's summing-node capacitance, and a phase over 0 gives a negative margin} -body {
    set spec [::dicts::load [file join $loop_root spec sky130.tcl] spec]
    set deck [::netlist::loop_bench $spec [loop_test::sizes] {cs_tt_ff 3661 ci_tt_ff 4262}]
    list [regexp -line {^Cpp sump 0 \{phase == 1 \? 1.7000e-13 : 3.0000e-13\}$} $deck] \
        [regexp -line {^  let dm_hold_margin = dm_hold_phase - 180$} $deck]
} -result {1 1}

test loop-4.3 {the common-mode restore stands for two periods over the summing node's capacitance} -body {
    # 2 x 390.625 ns over (3.661 + 4.262 + 0.3) pF = 95.0 kohm
    set spec [::dicts::load [file join $loop_root spec sky130.tcl] spec]
    set deck [::netlist::loop_bench $spec [loop_test::sizes] {cs_tt_ff 3661 ci_tt_ff 4262}]
    regexp -line {^Brestorep sump 0 I = .* / (\S+)$} $deck -> resistance
    format %.1f [expr {$resistance / 1e3}]
} -result 95.0

test loop-4.4 {a sizes file without the hold's summing-node capacitance fails} -body {
    set spec [::dicts::load [file join $loop_root spec sky130.tcl] spec]
    ::netlist::loop_bench $spec [dict remove [loop_test::sizes] hold_summing_cap] {cs_tt_ff 3661 ci_tt_ff 4262}
} -returnCodes error -result {garbled sizes: no hold_summing_cap}

cleanupTests
