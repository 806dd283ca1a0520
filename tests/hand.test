package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks hand.tcl]

# A size report and runs that agree on every row.
proc agreeing {} {
    set predicted {
        opamp_dc_gain_db_tt 80.0 ron_tt_vin0_ohm 90.0 ron_tt_vinvdd_ohm 95.0
        vgs_boot_tt_vin0_v 1.7 vgs_boot_tt_vinvdd_v 1.6 cb_charge_tau_tt_ns 2.8
        opamp_step_v_tt 0.4637 opamp_jump_v_tt 0.2187 opamp_slew_v_us_tt 11.72
        opamp_loop_tau_ns_tt 11.85 opamp_second_pole_mhz_tt 31.57 opamp_cutoff_swing_v_tt 0.2189
        opamp_lead_ns_tt 2.655
        opamp_refresh_contraction_tt 0.8 opamp_supply_ua_tt 170.0 boot_refill_tt_ua 0.25
    }
    set response [::hand::response $predicted]
    dict set predicted opamp_handover_ns_tt [expr {1e9 * [dict get $response slewed]}]
    set settle [list first_handover_ns [dict get $predicted opamp_handover_ns_tt] \
        one_pct_ns [settled_at $response 0.01] idd_ua 171.0]
    dict for {group devices} $::hand::groups {
        dict set predicted opamp_gm_${group}_tt 1e-4
        foreach device $devices {
            dict set settle gm_$device 1e-4
        }
    }
    set standby {}
    foreach path [dict keys [size::standby_paths]] {
        dict set predicted standby_${path}_tt_na 0.4
        dict set standby standby_${path}_na 0.4
    }
    set clocked {ron_vin0_ohm 90.0 ron_vinvdd_ohm 95.0 vgs_vin0_v 1.7 vgs_vinvdd_v 1.6 charge_tau_ns 2.8 contraction 0.8}
    set gain {dc_gain 10000.0 dc_gain_half 10010.0}
    set figures {}
    foreach run {settle clocked standby gain} {
        dict for {name value} [set $run] {
            dict set figures $run $name [list $value]
        }
    }
    return [list $predicted $figures]
}

# The instant in ns, from the rise of p2, at which a step response's error
# falls for the last time to the given level, after its overshoot's peak.
proc settled_at {response level} {
    set low [dict get $response peak]
    set high [expr {$low + 1e-6}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[size::step_error $response $middle] > $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {1e9 * $low}]
}

proc judged {predicted figures} {
    return [::hand::errors [::hand::rows $predicted $figures 4]]
}

proc row {rows name} {
    return [lsearch -inline -index 0 $rows $name]
}

# READING FIGURES
test read-exact-lines {only lines of a bare name and number are figures} -body {
    ::hand::read_figures "vgs_low = 1.7\nvgs_low              =  1.700000e+00 from=  2.8e-06 to=  2.9e-06\nnoise\n"
} -result {vgs_low 1.7}

test read-garbled-value {a figure that is not a number is an error} -body {
    ::hand::read_figures "ron_vin0_ohm = fast\n"
} -returnCodes error -result {figure ron_vin0_ohm is 'fast', not a number}

test read-nan {a figure that ngspice printed as nan is an error, not a number} -body {
    ::hand::read_figures "contraction = nan\n"
} -returnCodes error -result {figure contraction is 'nan', not a number}

test read-infinite {an infinite figure is an error} -body {
    ::hand::read_figures "hand_gain = -inf\n"
} -returnCodes error -result {figure hand_gain is '-inf', not a number}

test read-twice {a name printed with two values keeps both} -body {
    ::hand::read_figures "ratio = 0.85\nratio = 0.86\nratio = 0.85\n"
} -result {ratio {0.85 0.86}}

# ERROR
test error-sense {the error is taken against ngspice: 75 against 100 is 25 %} -body {
    list [::hand::error_pct 75 100] [::hand::error_pct 125 100]
} -result {25.0 25.0}

test error-zero-measured {a measured zero is an error, not an infinite agreement} -body {
    ::hand::error_pct 1.0 0
} -returnCodes error -result {measured figure is zero}

# ROWS
test rows-agree {a size report that agrees with every run has no error} -body {
    lassign [agreeing] predicted figures
    format %.6f [::hand::worst [judged $predicted $figures]]
} -result 0.000000

test rows-gain-linear {the gain is compared as a ratio: 80 dB against 5000 is 100 %} -body {
    lassign [agreeing] predicted figures
    dict set figures gain dc_gain 5000.0
    format %.1f [lindex [row [judged $predicted $figures] dc_gain] 6]
} -result 100.0

test rows-gm-mean {a group's ngspice gm is the mean of its devices} -body {
    lassign [agreeing] predicted figures
    dict set figures settle gm_input_p 0.8e-4
    dict set figures settle gm_input_n 1.2e-4
    lindex [row [judged $predicted $figures] gm_input] 6
} -result 0.0

test rows-active {the hand active current is the op-amp's and each bootstrapped switch's refill} -body {
    lassign [agreeing] predicted figures
    lindex [row [judged $predicted $figures] active_current] 3
} -result 171.0

test rows-settling {ln(step/error) by hand is the sizer's step response at ngspice's 1 % instant} -body {
    lassign [agreeing] predicted figures
    dict set figures settle one_pct_ns 150.0
    set hand [lindex [row [judged $predicted $figures] settling_ln] 3]
    set response [size::step_response 0.4637 0.2187 11.72e6 [expr {1e9 / 11.85}] \
        [expr {2 * acos(-1) * 31.57e6}] 0.2189 2.655e-9]
    list [expr {abs($hand + log([size::step_error $response 150e-9])) < 1e-9}] \
        [lindex [row [judged $predicted $figures] settling_ln] 4]
} -result [list 1 [expr {-log(0.01)}]]

test rows-settling-lead {the rebuilt response takes the size report's lead} -body {
    lassign [agreeing] predicted figures
    set before [lindex [row [judged $predicted $figures] settling_ln] 3]
    dict set predicted opamp_lead_ns_tt 6.0
    set after [lindex [row [judged $predicted $figures] settling_ln] 3]
    expr {$after < $before}
} -result 1

test rows-settling-past {ln(step/error) just past 25 % over ngspice's fails, and just under passes} -body {
    lassign [agreeing] predicted figures
    set response [::hand::response $predicted]
    set results {}
    foreach share {1.25001 0.74999 1.24999 0.75001} {
        dict set figures settle one_pct_ns [settled_at $response [expr {0.01 ** $share}]]
        lappend results [::hand::over [judged $predicted $figures] 25.0]
    }
    set results
} -result {settling_ln settling_ln {} {}}

test rows-slew-first {the hand slew time is the report's handover against ngspice's first fall to it} -body {
    lassign [agreeing] predicted figures
    set results {}
    foreach share {1.25001 0.74999 1.24999 0.75001} {
        dict set figures settle first_handover_ns [expr {[dict get $predicted opamp_handover_ns_tt] / $share}]
        lappend results [::hand::over [judged $predicted $figures] 25.0]
    }
    set results
} -result {slew_time slew_time {} {}}

test rows-gain-past {a hand gain just over 25 % off ngspice's fails on either side, and just under passes} -body {
    lassign [agreeing] predicted figures
    set results {}
    foreach measured {13334.0 7999.9 13333.0 8000.1} {
        dict set figures gain dc_gain $measured
        lappend results [::hand::over [judged $predicted $figures] 25.0]
    }
    set results
} -result {dc_gain dc_gain {} {}}

test rows-gain-missing {a gain run that printed no gain fails} -body {
    lassign [agreeing] predicted figures
    dict unset figures gain dc_gain
    judged $predicted $figures
} -returnCodes error -result {the gain run printed no dc_gain}

test rows-response-missing {a size report without a figure of the step response fails} -body {
    lassign [agreeing] predicted figures
    judged [dict remove $predicted opamp_lead_ns_tt] $figures
} -returnCodes error -result {no hand figure opamp_lead_ns_tt}

test rows-response-garbled {a figure of the step response that is not a number fails} -body {
    lassign [agreeing] predicted figures
    dict set predicted opamp_jump_v_tt 0.2.1
    judged $predicted $figures
} -returnCodes error -result {hand figure opamp_jump_v_tt is '0.2.1', not a number}

test response-shared {the rebuilt response is the sizer's, at the size report's handover} -body {
    lassign [agreeing] predicted figures
    set response [::hand::response $predicted]
    list [dict get $response slewing] \
        [expr {abs(1e9 * [dict get $response slewed] - [dict get $predicted opamp_handover_ns_tt]) < 1e-9}]
} -result {1 1}

test rows-missing-figure {a row whose ngspice figure is missing fails} -body {
    lassign [agreeing] predicted figures
    dict unset figures clocked contraction
    judged $predicted $figures
} -returnCodes error -result {the clocked run printed no contraction}

test rows-missing-run {a run without figures fails} -body {
    lassign [agreeing] predicted figures
    judged $predicted [dict remove $figures standby]
} -returnCodes error -result {no figures of the standby run}

test rows-conflicting-figure {a figure printed twice with different values fails} -body {
    lassign [agreeing] predicted figures
    dict set figures clocked ron_vin0_ohm {90.0 91.0}
    judged $predicted $figures
} -returnCodes error -result {the clocked run printed ron_vin0_ohm twice, as 90.0 and 91.0}

test rows-zero-figure {a judged ngspice figure of zero fails} -body {
    lassign [agreeing] predicted figures
    dict set figures clocked charge_tau_ns 0.0
    judged $predicted $figures
} -returnCodes error -result {measured figure is zero}

test rows-missing-hand {a hand figure missing from the size report fails} -body {
    lassign [agreeing] predicted figures
    judged [dict remove $predicted boot_refill_tt_ua] $figures
} -returnCodes error -result {no hand figure boot_refill_tt_ua}

test rows-garbled-hand {a hand figure that is not a number fails} -body {
    lassign [agreeing] predicted figures
    dict set predicted cb_charge_tau_tt_ns Inf
    judged $predicted $figures
} -returnCodes error -result {hand figure cb_charge_tau_tt_ns is 'Inf', not a number}

test rows-floor {a standby path under the floor in both is printed and not judged} -body {
    lassign [agreeing] predicted figures
    dict set predicted standby_boot_nand_tt_na 0.004
    dict set figures standby standby_boot_nand_na 0.0006
    lrange [row [judged $predicted $figures] standby_boot_nand] 5 6
} -result {0 {}}

test rows-floor-one-side {a standby path over the floor on one side is judged} -body {
    lassign [agreeing] predicted figures
    dict set predicted standby_preset_nor_tt_na 0.4
    dict set figures standby standby_preset_nor_na 0.002
    format %.0f [lindex [row [judged $predicted $figures] standby_preset_nor] 6]
} -result 19900

# JUDGING
test over-just-past {an error just past 25 % fails} -body {
    ::hand::over [list {a A {} 1 1 1 25.001}] 25.0
} -result a

test over-just-under {an error just under 25 % passes} -body {
    ::hand::over [list {a A {} 1 1 1 24.999}] 25.0
} -result {}

test over-ratio {hand 125.001 against ngspice 100 fails, and 124.999 passes} -body {
    lassign [agreeing] predicted figures
    set results {}
    foreach value {125.001 124.999} {
        dict set predicted ron_tt_vin0_ohm [expr {0.9 * $value}]
        lappend results [::hand::over [judged $predicted $figures] 25.0]
    }
    set results
} -result {ron_vin0 {}}

test worst-first {the worst error wins when it comes first} -body {
    ::hand::worst [list {a A {} 1 1 1 40.0} {b B {} 1 1 1 10.0} {c C {} 1 1 0 {}}]
} -result 40.0

test worst-last {the worst error wins when it comes last} -body {
    ::hand::worst [list {c C {} 1 1 0 {}} {b B {} 1 1 1 10.0} {a A {} 1 1 1 40.0}]
} -result 40.0

test worst-none {rows with nothing judged are an error, never a zero} -body {
    ::hand::worst [list {c C {} 1 1 0 {}}]
} -returnCodes error -result {no row is judged}

test report-lines {the report prints an error line for each judged row and the largest} -body {
    lassign [agreeing] predicted figures
    dict set predicted opamp_handover_ns_tt 70.0
    dict set figures settle first_handover_ns 56.0
    set report [::hand::report [judged $predicted $figures] 25.0]
    list [regexp -line {^slew_time_pct = 25$} $report] [regexp -line {^max_error_pct = 25$} $report] \
        [regexp -line {^every judged row agrees within 25 %$} $report]
} -result {1 1 1}

# DECKS
test device-nets {a device's nets in the extracted stage are its ports' nets or x<instance>_<net>} -body {
    list [::hand::device_nets sky130 s1p.main] [::hand::device_nets sky130 amp.input_p]
} -result {{sky130_fd_pr__nfet_01v8 xs1p_gate vinp botp} {sky130_fd_pr__pfet_01v8 sumn xamp_fold_p xamp_tail}}

test probe-parameter {a probe reads the parameter asked of every finger} -body {
    set devices {{X4 {botp xs1p_gate vinp xs1p_boot_bottom} sky130_fd_pr__nfet_01v8} {X9 {vinp xs1p_gate botp xs1p_boot_bottom} sky130_fd_pr__nfet_01v8}}
    lassign [::hand::probe sky130 $devices s1p.main gds] expression vectors
    list $expression [join $vectors]
} -result {{(abs(@m.xdut.x4.msky130_fd_pr__nfet_01v8[gds]) + abs(@m.xdut.x9.msky130_fd_pr__nfet_01v8[gds]))} {@m.xdut.x4.msky130_fd_pr__nfet_01v8[gds] @m.xdut.x9.msky130_fd_pr__nfet_01v8[gds]}}

test extend-before-endc {lines go in ahead of the deck's .endc} -body {
    ::hand::extend "* t\n.control\ntran 1n 2n\n.endc\n.end\n" {{echo "x = 1"}}
} -result "* t\n.control\ntran 1n 2n\necho \"x = 1\"\n.endc\n.end\n"

test deck-time-missing {a deck without the measure that times a window is an error} -body {
    ::hand::deck_time "meas tran other avg i(Vdd) from=1e-6 to=2e-6\n" supply from
} -returnCodes error -result {garbled deck: no from= in its supply measure}

test step-lines-first-and-last {the slewing ends at the first fall to the handover, the settling row at the last fall to 1 %} -body {
    set lines [::hand::step_lines "meas tran handover_at when remaining=0.19 fall=last from=3.7e-06 to=3.9e-06\n" 0.19]
    list [lsearch -inline $lines {meas tran first_handover *}] [lsearch -inline $lines {meas tran settling_at *}]
} -result {{meas tran first_handover when remaining=0.19 fall=1 from=3.7e-06 to=3.9e-06} {meas tran settling_at when remaining=0.01 fall=last from=3.7e-06 to=3.9e-06}}

test step-lines-garbled {a settle deck without its handover measure fails} -body {
    ::hand::step_lines "meas tran two_pct_at when remaining=0.02 fall=last from=3.7e-06 to=3.9e-06\n" 0.19
} -returnCodes error -result {garbled deck: no from= in its handover_at measure}

test port-net {a port of an instance is found on the stage's net} -body {
    list [::hand::port_net amp inp] [::hand::port_net amp inn] [::hand::port_net s1p vout] [::hand::port_net s1n vin]
} -result {sumn sump botp vinn}

test port-net-unknown {an unknown instance or port fails} -body {
    list [catch {::hand::port_net s9p vin} one] $one [catch {::hand::port_net s1p gate} two] $two
} -result {1 {the stage has no instance s9p} 1 {boot_switch has no port gate}}

proc gain_deck {} {
    set spec [::dicts::load [file join $::root spec sky130.tcl] spec]
    set sizes [::dicts::load [file join $::root tests cases sizes_sky130.tcl] sizes]
    return [::hand::gain_deck $spec $sizes]
}

test gain-deck-servo {the op-amp's inp rises with the drive, which falls as the output passes its target} -body {
    set deck [gain_deck]
    list [regexp -line {^Bsumn xdut\.sumn 0 V = vcmx \+ v\(drive\) / 2$} $deck] \
        [regexp -line {^Bsump xdut\.sump 0 V = vcmx - v\(drive\) / 2$} $deck] \
        [regexp -line {^Bdrive drive 0 V = \S+ \* \(v\(target\) - v\(voutp\) \+ v\(voutn\)\)$} $deck]
} -result {1 1 1}

test gain-deck-setpoints {the sweep takes five set-points, the inner pair half as far apart as the outer} -body {
    regexp -line {^dc vtarget (\S+) (\S+) (\S+)$} [gain_deck] -> from to step
    list [expr {$from == -$::hand::gain_setpoint && $to == $::hand::gain_setpoint}] [expr {int(round(($to - $from) / $step)) + 1}]
} -result {1 5}

test gain-deck-inner-nets {the servo and the latch reach the extracted stage's inner nets} -body {
    set deck [gain_deck]
    list [regexp -line {^Bctl xdut\.xamp_ctl 0 V = max\(0, min\(v\(vdd\), v\(xdut\.xamp_nbias\) \+ } $deck] \
        [regexp -line {^Vlatch xdut\.xgates_s3 0 \{vdd\}$} $deck] \
        [regexp -line {^Vp2 p2 0 \{vdd\}$} $deck] [regexp -line {^Vp1 p1 0 0$} $deck]
} -result {1 1 1 1}

proc clocked_deck {} {
    set spec [::dicts::load [file join $::root spec sky130.tcl] spec]
    set sizes [::dicts::load [file join $::root tests cases sizes_sky130.tcl] sizes]
    return [::hand::clocked_deck $spec $sizes]
}

# Times of a pwl source's corners.
proc corners {line} {
    regexp {pwl\(([^)]*)\)} $line -> points
    set times {}
    foreach {time value} $points {
        lappend times $time
    }
    return $times
}

test clocked-probes {each probe draws its current from the input's side, out of botp at VDD and into botn at 0} -body {
    set deck [clocked_deck]
    list [regexp -line {^Iprobep xdut\.botp 0 pwl\(} $deck] [regexp -line {^Iproben 0 xdut\.botn pwl\(} $deck] \
        [regexp -line {^let drop = v\(vinp\) - v\(xdut\.botp\)$} $deck] \
        [regexp -line {^let drop = v\(xdut\.botn\) - v\(vinn\)$} $deck] \
        [regexp -line "^let ron_vin0_ohm = drop_vin0 / $::hand::probe_current\$" $deck]
} -result {1 1 1 1 1}

test clocked-probe-window {the probe is flat over the Ron window and off before p1 falls} -body {
    set deck [clocked_deck]
    set spec [::dicts::load [file join $::root spec sky130.tcl] spec]
    lassign [::netlist::phase_timing $spec] period edge width
    lassign [corners [lindex [regexp -inline -line {^Iprobep .*$} $deck] 0]] zero start flat end off
    regexp -line {^meas tran drop_vin0 avg drop from=(\S+) to=(\S+)$} $deck -> from to
    set sample [expr {[::hand::period $deck] * ($::hand::refresh_cycle + $::hand::refresh_reads) + 5e-9}]
    set p1_fall [expr {$sample + $edge + $width}]
    list [expr {$flat < $from}] [expr {$end > $to}] [expr {$off < $p1_fall}] [expr {$start > $sample}]
} -result {1 1 1 1}

# COMMAND
proc run_command {arguments {environment {}}} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    array set ::env $environment
    set status [catch {exec [info nameofexecutable] [file join $::root checks hand.tcl] {*}$arguments 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $status $output]
}

test command-usage {the command without its three files fails} -body {
    lassign [run_command {}] status output
    list $status [string match {*usage*} $output]
} -result {1 1}

test command-outside-signoff {the command run outside signoff fails} -body {
    lassign [run_command [list [file join $root tests cases predicted_opamp.tcl] \
        [file join $root tests cases sizes_sky130.tcl] [file join $root spec sky130.tcl]]] status output
    list $status [string match {*SIGNOFF_NETLIST is not set*} $output]
} -result {1 1}

test command-garbled-predicted {a garbled size report fails} -body {
    set path [file join [temporaryDirectory] hand_[pid]_predicted.tcl]
    set channel [open $path w]
    puts $channel "dict set predicted ron_tt_vin0_ohm \[expr"
    close $channel
    lassign [run_command [list $path [file join $root tests cases sizes_sky130.tcl] [file join $root spec sky130.tcl]]] status output
    file delete $path
    list $status [string match {*garbled*} $output]
} -result {1 1}

test run-failed-simulation {a simulation that ngspice reports an error in fails} -body {
    set folder [file join [temporaryDirectory] hand_[pid]_run]
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [file join $root tests cases level1_models.spice]
    set ::env(SIGNOFF_NETLIST) [file join $root tests cases branches_cell.spice]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {::hand::run broken "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 2n\nlet x = no_such_vector\necho \"x = \$&x\"\n.endc\n.end\n"} message]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    file delete -force $folder
    list $status [string match {ngspice reported:*} $message]
} -result {1 1}

cleanupTests
