package require tcltest 2
namespace import ::tcltest::*

set startup_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $startup_root checks startup.tcl]
source [file join $startup_root size size.tcl]

namespace eval startup_test {}

proc startup_test::case {name} {
    return [::dicts::text [file join $::startup_root tests cases $name]]
}

proc startup_test::deck {} {
    return "* title\nVdd vdd 0 1.8\nXdut vdd 0 in out stage\n.control\ntran 1n 1u uic\nlet a = v(xdut.xsw.boot_top) - v(xdut.xsw.gate)\nlet j = @junction(xdut.xsw vdd boot_top)@\n.endc\n.end\n"
}

# Waveforms of four switches and the output common mode, each settling to
# 1.0 at its own cycle, on a clock of period 10 s starting at 0.
proc startup_test::waves {boot_cycles cm_cycle} {
    set names {time supply preset_v common ci_p ci_n}
    foreach switch {s1p s1n s3p s3n} {
        lappend names cb_$switch hold_$switch forward_$switch junction_$switch
    }
    set waves {}
    foreach name $names {
        dict set waves $name {}
    }
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {0.5 * $step}]
        set cycle [expr {int(floor($time / 10.0)) + 1}]
        dict lappend waves time $time
        dict lappend waves supply 1.0
        dict lappend waves preset_v [expr {$time < 25 ? 1.0 : 0.0}]
        dict lappend waves common [expr {$cycle < $cm_cycle ? 0.5 : 1.0}]
        dict lappend waves ci_p 0.0
        dict lappend waves ci_n 0.0
        foreach switch {s1p s1n s3p s3n} settle $boot_cycles {
            dict lappend waves cb_$switch [expr {$cycle < $settle ? 0.9 : 1.0}]
            dict lappend waves hold_$switch 0.0
            dict lappend waves forward_$switch [expr {$time == 3.0 ? 0.7 : 0.1}]
            dict lappend waves junction_$switch 1e-9
        }
    }
    return $waves
}

proc startup_test::timing {} {
    return {sample_period 10.0 sample_cycles 20 boot_p1d_first 5.0 boot_p2d_first 9.0
        cm_p2_fall_first 8.0 run1_from 0 run1_to 240 run2_from 260 run2_to 500 run3_from 0 run3_to 40
        run4_from 0 run4_on 5.0 run4_to 40}
}

# SETTLING
test startup-1.1 {a sample just inside 1 % of the last one counts as settled} -body {
    ::startup::settled_cycle {0.0 0.5 0.9 0.9901 1.0 1.0} 0.01
} -result 4

test startup-1.2 {a sample just past 1 % of the last one does not} -body {
    ::startup::settled_cycle {0.0 0.5 0.9 0.9899 1.0 1.0} 0.01
} -result 5

test startup-1.5 {a plain nan in the waveforms is no number} -body {
    list [::branches::finite nan] [::branches::finite -inf] [::branches::finite 1e-3]
} -result {0 0 1}

test startup-1.3 {a late excursion restarts the count, since the value must stay} -body {
    ::startup::settled_cycle {1.0 1.0 1.0 0.98 1.0 1.0} 0.01
} -result 5

test startup-1.4 {no samples is an error, not cycle 0} -body {
    ::startup::settled_cycle {} 0.01
} -returnCodes error -result {no samples}

# RUN FIGURES
test startup-2.1 {boot_cycles is the slowest switch's, with the slow one first} -body {
    dict get [::startup::run_figures [startup_test::waves {5 2 3 1} 4] [startup_test::timing] 1] boot_cycles
} -result 5

test startup-2.2 {boot_cycles is the slowest switch's, with the slow one last} -body {
    dict get [::startup::run_figures [startup_test::waves {1 3 2 5} 4] [startup_test::timing] 1] boot_cycles
} -result 5

test startup-2.3 {cm_cycles counts the output common mode's samples from the run's start} -body {
    dict get [::startup::run_figures [startup_test::waves {1 1 1 1} 4] [startup_test::timing] 1] cm_cycles
} -result 4

test startup-2.4 {the second run counts its cycles from its own start} -body {
    dict get [::startup::run_figures [startup_test::waves {1 1 1 1} 30] [startup_test::timing] 2] cm_cycles
} -result 4

test startup-2.5 {the junction's peak forward bias, its charge and the preset's fall} -body {
    set figures [::startup::run_figures [startup_test::waves {1 1 1 1} 2] [startup_test::timing] 1]
    list [dict get $figures junction_forward_v] [format %.4g [dict get $figures junction_charge_fc]] \
        [dict get $figures preset_fall_ns]
} -result {0.7 2.4e+08 25000000000.0}

test startup-2.6 {a run shorter than its cycles fails} -body {
    set timing [startup_test::timing]
    dict set timing run2_to 300
    ::startup::run_figures [startup_test::waves {1 1 1 1} 2] $timing 2
} -returnCodes error -result {run 2 ends before its cycle 20}

test startup-2.8 {the run from power-down gives the junction's peak and the preset's fall, no cycles} -body {
    set figures [::startup::down_figures [startup_test::waves {1 1 1 1} 2] [startup_test::timing] 3]
    list [lsort [dict keys $figures]] [dict get $figures junction_forward_v] \
        [format %.4g [dict get $figures preset_fall_ns]]
} -result {{junction_charge_fc junction_forward_v preset_fall_ns} 0.7 2.5e+10}

test startup-2.9 {a preset that falls just under a period and a half before run 3 ends fails} -body {
    set timing [startup_test::timing]
    dict set timing run3_to 39.9
    ::startup::down_figures [startup_test::waves {1 1 1 1} 2] $timing 3
} -returnCodes error -result {the preset does not fall a period and a half before run 3 ends}

test startup-2.10 {a preset that never falls in run 3 fails} -body {
    set waves [startup_test::waves {1 1 1 1} 2]
    dict set waves preset_v [lrepeat [llength [dict get $waves time]] 1.0]
    ::startup::down_figures $waves [startup_test::timing] 3
} -returnCodes error -result {the preset does not fall a period and a half before run 3 ends}

test startup-2.11 {the restart gives the preset's fall from en rising and the junction's peak from en falling} -body {
    set figures [::startup::down_figures [startup_test::waves {1 1 1 1} 2] [startup_test::timing] 4]
    list [dict get $figures junction_forward_v] [format %.4g [dict get $figures preset_fall_ns]]
} -result {0.7 2e+10}

test startup-2.12 {a restart whose preset falls exactly a period and a half before its end passes, and just later fails} -body {
    set timing [startup_test::timing]
    dict set timing run4_to 40.0
    set passed [dict exists [::startup::down_figures [startup_test::waves {1 1 1 1} 2] $timing 4] preset_fall_ns]
    dict set timing run4_to 39.9
    list $passed [catch {::startup::down_figures [startup_test::waves {1 1 1 1} 2] $timing 4} message] $message
} -result {1 1 {the preset does not fall a period and a half before run 4 ends}}

test startup-2.13 {a preset that fell before the restart's en rose is not its fall} -body {
    set timing [startup_test::timing]
    dict set timing run4_on 27.0
    dict set timing run4_to 60.0
    catch {::startup::down_figures [startup_test::waves {1 1 1 1} 2] $timing 4} message
    set message
} -result {the preset does not fall a period and a half before run 4 ends}

test startup-2.7 {a waveform missing from the file fails} -body {
    set waves [startup_test::waves {1 1 1 1} 2]
    dict unset waves cb_s3n
    ::startup::run_figures $waves [startup_test::timing] 1
} -returnCodes error -result {the waveforms hold no cb_s3n}

# SAMPLE INSTANTS
test startup-3.1 {samples fall on the edges after the run's start, less the guard} -body {
    ::startup::instants 5.0 10.0 12.0 3 1.0
} -result {14.0 24.0 34.0}

test startup-3.2 {an edge exactly at the run's start is not its first} -body {
    ::startup::instants 5.0 10.0 15.0 2 0.0
} -result {25.0 35.0}

test startup-3.3 {interpolation between two points} -body {
    ::startup::sample {0.0 1.0 2.0} {0.0 1.0 3.0} {0.5 1.5}
} -result {0.5 2.0}

test startup-3.4 {a sample outside the waveform fails} -body {
    ::startup::sample {0.0 1.0 2.0} {0.0 1.0 3.0} {2.5}
} -returnCodes error -result {sample at 2.5 s lies outside the run}

# FILES
test startup-4.1 {wrdata's file is read by its header} -body {
    set path [file join [temporaryDirectory] startup_waves.txt]
    set channel [open $path w]
    puts $channel " time  cb_s1p \n 0.0 1.0\n 1.0 2.0\n"
    close $channel
    set waves [::startup::read_waves $path]
    file delete $path
    dict get $waves cb_s1p
} -result {1.0 2.0}

test startup-4.2 {a garbled number in the waveforms fails} -body {
    set path [file join [temporaryDirectory] startup_waves.txt]
    set channel [open $path w]
    puts $channel " time  cb_s1p \n 0.0 1.0\n 1.0 nan(x)\n"
    close $channel
    catch {::startup::read_waves $path} message
    file delete $path
    set message
} -match glob -result {*line 3: cb_s1p is 'nan(x)', not a number}

test startup-4.3 {a short line in the waveforms fails} -body {
    set path [file join [temporaryDirectory] startup_waves.txt]
    set channel [open $path w]
    puts $channel " time  cb_s1p \n 0.0 1.0\n 1.0\n"
    close $channel
    catch {::startup::read_waves $path} message
    file delete $path
    set message
} -match glob -result {*line 3 has 1 values, not 2}

test startup-4.4 {a missing waveform file fails} -body {
    ::startup::read_waves [file join [temporaryDirectory] no_such_waves.txt]
} -returnCodes error -match glob -result {*}

test startup-4.5 {the schedule is read from the deck's .param lines} -body {
    set deck ".param sample_period = 10\n.param sample_cycles = 40\n.param boot_p1d_first = 1\n.param boot_p2d_first = 2\n.param cm_p2_fall_first = 3\n.param run1_from = 0\n.param run1_to = 5\n.param run2_from = 6\n.param run2_to = 9\n.param run3_from = 1\n.param run3_to = 4\n.param run4_from = 5\n.param run4_on = 6\n.param run4_to = 8\n"
    list [dict get [::startup::schedule $deck] run2_from] [dict get [::startup::schedule $deck] run3_to] \
        [dict get [::startup::schedule $deck] run4_on]
} -result {6 4 6}

test startup-4.8 {a schedule without the run from power-down fails} -body {
    set deck ".param sample_period = 10\n.param sample_cycles = 40\n.param boot_p1d_first = 1\n.param boot_p2d_first = 2\n.param cm_p2_fall_first = 3\n.param run1_from = 0\n.param run1_to = 5\n.param run2_from = 6\n.param run2_to = 9\n"
    ::startup::schedule $deck
} -returnCodes error -result {garbled deck: no .param run3_from}

test startup-4.9 {a schedule without the restart's en rising fails} -body {
    set deck ".param sample_period = 10\n.param sample_cycles = 40\n.param boot_p1d_first = 1\n.param boot_p2d_first = 2\n.param cm_p2_fall_first = 3\n.param run1_from = 0\n.param run1_to = 5\n.param run2_from = 6\n.param run2_to = 9\n.param run3_from = 1\n.param run3_to = 4\n.param run4_from = 5\n.param run4_to = 8\n"
    ::startup::schedule $deck
} -returnCodes error -result {garbled deck: no .param run4_on}

test startup-4.6 {a schedule missing a value fails} -body {
    ::startup::schedule ".param sample_period = 10\n"
} -returnCodes error -result {garbled deck: no .param sample_cycles}

test startup-4.7 {a stress figure that is no number fails} -body {
    ::startup::echoed "stress = 1.02\nstress = nan\n" stress
} -returnCodes error -result {ngspice printed stress = nan, not a number}

# NETS OF THE DEVICE UNDER TEST
test startup-5.1 {nets keep their path through the schematic's hierarchy} -body {
    set cells [::branches::subcircuits [startup_test::case startup_hierarchy.spice]]
    ::startup::map_nodes "let a = v(xdut.xsw.boot_top)" $cells xdut stage
} -result {let a = v(xdut.xsw.boot_top)}

test startup-5.2 {nets of a flat cell join the rest of the path with underscores} -body {
    set cells [::branches::subcircuits [startup_test::case startup_flat.spice]]
    ::startup::map_nodes "let a = v(xdut.xsw.boot_top) - v(xdut.out)" $cells xdut stage
} -result {let a = v(xdut.xsw_boot_top) - v(xdut.out)}

test startup-5.3 {the charge device's source junction in the schematic} -body {
    set cells [::branches::subcircuits [startup_test::case startup_hierarchy.spice]]
    ::startup::junction $cells xdut stage xdut.xsw vdd boot_top
} -result {{@m.xdut.xsw.xcharge.msky130_fd_pr__pfet_01v8[ibs]}}

test startup-5.4 {the flat charge device with drain and source swapped reads its drain junction} -body {
    set cells [::branches::subcircuits [startup_test::case startup_flat.spice]]
    ::startup::junction $cells xdut stage xdut.xsw vdd boot_top
} -result {{@m.xdut.x0.msky130_fd_pr__pfet_01v8[ibd]}}

test startup-5.5 {a junction that no device has fails} -body {
    set cells [::branches::subcircuits [startup_test::case startup_flat.spice]]
    ::startup::junction $cells xdut stage xdut.xsw vss boot_top
} -returnCodes error -result {no PMOS with its body on xsw_boot_top and a terminal on vss below xdut.xsw}

test startup-5.6 {the filled deck saves the junction current before the transient} -body {
    set filled [::startup::fill [startup_test::deck] [startup_test::case startup_flat.spice]]
    lsearch -all -inline -regexp [split $filled \n] {^save|^let}
} -result {{save all @m.xdut.x0.msky130_fd_pr__pfet_01v8[ibd]} {let a = v(xdut.xsw_boot_top) - v(xdut.xsw_gate)} {let j = (@m.xdut.x0.msky130_fd_pr__pfet_01v8[ibd])}}

test startup-5.7 {a deck without a junction to read fails} -body {
    ::startup::fill "* title\nXdut vdd 0 in out stage\ntran 1n 1u\n" [startup_test::case startup_flat.spice]
} -returnCodes error -result {garbled deck: no @junction(...)@ to read}

test startup-6.1 {the command fails without signoff's environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {::startup::main [list [file join $startup_root benches startup.sp]]} message]
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_NETLIST is not set; signoff runs this command}}

# SIZING: PRESET AND REFRESH
test startup-7.1 {ready inside a p1 passes the first latch at once, and the preset falls two rises of p1 later} -body {
    size::preset_fall 12.0 100.0 40.0
} -result {100.0 2}

test startup-7.2 {ready just after p1 falls waits for the next p1} -body {
    size::preset_fall 41.0 100.0 40.0
} -result {200.0 3}

test startup-7.3 {ready just before p1 falls still passes in that p1} -body {
    size::preset_fall 139.0 100.0 40.0
} -result {200.0 3}

test startup-7.4 {ready before the first clock is refused} -body {
    size::preset_fall -1.0 100.0 40.0
} -returnCodes error -result {ready at -1.0 s comes before the first clock}

test startup-7.5 {a bias line's residual falls by e each time constant after its start} -body {
    list [size::line_residual 10.0 5.0 10.0] [format %.6f [size::line_residual 10.0 5.0 20.0]]
} -result {1.0 0.135335}

test startup-7.6 {the refresh counts cycles until the error is inside the band} -body {
    list [size::refresh_after 0.99 0.8] [size::refresh_after 1.01 0.8] [size::refresh_after 1.3 0.8]
} -result {0 1 2}

test startup-7.7 {a refresh that keeps all of the error never settles} -body {
    size::refresh_after 2.0 1.0
} -returnCodes error -result {a refresh that keeps 1.0 of the error does not converge}

test startup-7.8 {a slow nbias leaves an error that the refresh removes cycle by cycle} -body {
    # Six NMOS gates of 1 um x 1 um at 2 fF/um^2 (12 fF) against a diode of
    # gm_sink 1 uS at the tail's 4 ibias, 0.25 uS: tau 48 ns. The bias starts
    # at 0 and the preset falls at 200 ns, leaving exp(-200/48) of 0.5 V,
    # 7.75 mV, against 1 % of vcm, 9 mV: no refresh. With gm_sink 0.5 uS,
    # tau 96 ns leaves 62.3 mV, which 0.8 a cycle takes 9 cycles to bring
    # under 9 mV.
    # The refresh switch's threshold is over VDD, so it injects nothing.
    set kit {widths {1} corner {tt {vdd 1.8}} nmos {tt {w1 {cox 2e-15 cov 0 vth 2.0 gamma 0 phi 0.8}}}
        mim {tt {ca 2e-15 dw 0}}}
    set sizes {ref_switch {w 1.0 l 0.15 nf 1} refresh {w 10.0 l 10.0}}
    foreach key {bias_diode vbp_sink vbpc_sink top_sink sink} {
        dict set sizes $key {w 1.0 l 1.0 nf 1}
    }
    dict set sizes tail {w 4.0 l 1.0 nf 1}
    dict set sizes vbp_diode {w 1.0 l 1.0 nf 1}
    set spec {fclk 5e6 nonoverlap 4e-9 edge 0.5e-9}
    set predicted {opamp_bias_start_ns_tt 0.0 opamp_gm_sink_tt 1e-6 opamp_vgs_sink_tt 0.5
        opamp_refresh_contraction_tt 0.8}
    set fast [size::startup_predict $spec $kit $sizes $predicted]
    dict set predicted opamp_gm_sink_tt 0.5e-6
    set slow [size::startup_predict $spec $kit $sizes $predicted]
    list [format %.1f [dict get $fast startup_nbias_tau_tt_ns]] [dict get $fast startup_preset_tt_cycle] \
        [format %.2f [dict get $fast startup_cm_residual_tt_mv]] [dict get $fast startup_cm_tt_cycles] \
        [format %.1f [dict get $slow startup_cm_residual_tt_mv]] [dict get $slow startup_cm_tt_cycles]
} -result {48.0 2 7.75 2 62.3 11}

test startup-7.10 {the refresh switch's channel charge over the refresh capacitor} -body {
    # 1 x 0.15 um at 10 fF/um^2 with 1.8 - 0.7 - 0.5 = 0.6 V of drive is
    # 0.9 fC, over 10 x 10 um at 2 fF/um^2, 200 fF: 4.5 mV
    set kit {widths {1} corner {tt {vdd 1.8}} nmos {tt {w1 {cox 10e-15 vth 0.5 gamma 0 phi 0.8}}}
        mim {tt {ca 2e-15 dw 0}}}
    set sizes {ref_switch {w 1.0 l 0.15 nf 1} refresh {w 10.0 l 10.0}}
    format %.3f [expr {1e3 * [size::refresh_injection $kit tt $sizes 0.7]}]
} -result 4.500

test startup-7.11 {a refresh switch that cannot turn on injects nothing} -body {
    set kit {widths {1} corner {tt {vdd 1.0}} nmos {tt {w1 {cox 10e-15 vth 0.5 gamma 0 phi 0.8}}}
        mim {tt {ca 2e-15 dw 0}}}
    set sizes {ref_switch {w 1.0 l 0.15 nf 1} refresh {w 10.0 l 10.0}}
    size::refresh_injection $kit tt $sizes 0.7
} -result 0.0

test startup-7.9 {a common mode that misses the spec's cycles is reported missed} -body {
    set kit {corner {tt {} ss_hot {}}}
    set rows [size::startup_limits {startup_cycles 8} $kit {startup_cm_tt_cycles 8 startup_cm_ss_hot_cycles 9}]
    lmap row $rows {lindex $row end}
} -result {1 0}

cleanupTests
