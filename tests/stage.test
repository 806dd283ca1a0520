package require tcltest 2
namespace import ::tcltest::*

set stage_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $stage_root size size.tcl]
source [file join $stage_root size netlist.tcl]
source [file join $stage_root size characterise.tcl]

set stage_spec [::dicts::load [file join $stage_root spec sky130.tcl] spec]
set stage_kit [::dicts::load [file join $stage_root size kits sky130.tcl] kit]

namespace eval stage_test {}

proc stage_test::near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

proc stage_test::sizes {} {
    return [::dicts::load [file join $::stage_root tests cases sizes_sky130.tcl] sizes]
}

proc stage_test::predicted {} {
    return [::dicts::load [file join $::stage_root tests cases predicted_opamp.tcl] predicted]
}

# PLAIN SWITCH RON
test stage-1.1 {an NMOS switch's Ron is the triode equation with the body effect at its node} -body {
    set device [size::device $stage_kit ss_hot nmos 2.75]
    set vth [size::threshold [dict get $device vth] [dict get $device gamma] [dict get $device phi] 0.31]
    set hand [expr {1.0 / ([dict get $device kp] * (11.0 / 0.15) * (1.62 - 0.31 - $vth))}]
    stage_test::near [size::plain_ron $stage_kit ss_hot nmos 11.0 0.15 0.31] $hand 1e-12
} -result 1

test stage-1.2 {a PMOS switch at its node has the node as its Vgs and vdd less the node as its Vsb} -body {
    set device [size::device $stage_kit tt pmos 3.0]
    set vth [size::threshold [dict get $device vth] [dict get $device gamma] [dict get $device phi] 0.6]
    set hand [expr {1.0 / ([dict get $device kp] * (6.0 / 0.15) * (1.2 - $vth))}]
    stage_test::near [size::plain_ron $stage_kit tt pmos 6.0 0.15 1.2] $hand 1e-12
} -result 1

test stage-1.3 {a transmission gate with one device off is the other device} -body {
    set nmos [size::plain_ron $stage_kit tt nmos 4.0 0.15 1.5]
    list [expr {[size::plain_ron $stage_kit tt pmos 4.0 0.15 1.5] > 0}] \
        [size::plain_ron $stage_kit tt nmos 4.0 0.15 1.75] \
        [stage_test::near [size::gate_ron $stage_kit tt 4.0 0.15 0.05] [size::plain_ron $stage_kit tt nmos 4.0 0.15 0.05]]
} -result {1 Inf 1}

test stage-1.4 {both devices off leave an open gate} -body {
    size::gate_ron $stage_kit ss_cold 20.0 0.15 0.81
} -result Inf

test stage-1.5 {the slow cold crossing is read from the kit's crossings} -body {
    dict get [size::corner_setup $stage_kit ss_cold] temp
} -result -40

test stage-1.6 {a kit without the crossing fails with a clear message} -body {
    size::plain_ron [dict remove $stage_kit crossing] ss_cold nmos 4.0 0.15 0.31
} -returnCodes error -result {kit has no corner or crossing ss_cold}

test stage-1.7 {a corner that the kit does not hold fails} -body {
    size::corner_setup $stage_kit nokit
} -returnCodes error -result {kit has no corner or crossing nokit}

# PLAIN SWITCH WIDTH
test stage-2.1 {the width found meets the limit and half a micron less does not} -body {
    set size [size::plain_width $stage_kit {ss_hot ss_cold} 0.15 0.31 160.0]
    set width [dict get $size w]
    set worst [expr {max([size::plain_ron $stage_kit ss_hot nmos $width 0.15 0.31], [size::plain_ron $stage_kit ss_cold nmos $width 0.15 0.31])}]
    set less [expr {max([size::plain_ron $stage_kit ss_hot nmos [expr {$width - 0.5}] 0.15 0.31], [size::plain_ron $stage_kit ss_cold nmos [expr {$width - 0.5}] 0.15 0.31])}]
    list $width [expr {$worst <= 160.0}] [expr {$less > 160.0}]
} -result {11.0 1 1}

test stage-2.2 {a limit just under the Ron of a width takes the next width} -body {
    set ron [size::plain_ron $stage_kit ss_hot nmos 11.0 0.15 0.31]
    dict get [size::plain_width $stage_kit ss_hot 0.15 0.31 [expr {$ron * (1 - 1e-6)}]] w
} -result 11.5

test stage-2.3 {the worst of the corners sets the width, in either order} -body {
    list [dict get [size::plain_width $stage_kit {ss_hot ss_cold} 0.15 0.31 160.0] w] \
        [dict get [size::plain_width $stage_kit {ss_cold ss_hot} 0.15 0.31 160.0] w] \
        [dict get [size::plain_width $stage_kit ss_cold 0.15 0.31 160.0] w]
} -result {11.0 11.0 8.01}

test stage-2.4 {a limit no width reaches fails} -body {
    size::plain_width $stage_kit ss_hot 0.15 0.31 1.0
} -returnCodes error -result {no NMOS up to 200 um meets 1.0 ohm at 0.31 V}

test stage-2.5 {a plain-switch Ron just past its limit is reported as missed} -body {
    set switches [dict create limit 160.0]
    set predicted [dict create plain_ron_ss_hot_ohm 160.001 plain_ron_ss_cold_ohm 159.999]
    lmap row [size::stage_limits $switches $predicted] {lindex $row end}
} -result {0 1}

# S3 DECISION
test stage-3.1 {S3 is bootstrapped just over a fifth of tau and not just under} -body {
    set tau 13.5e-9
    list [size::s3_bootstrapped [expr {0.2 * $tau * (1 + 1e-9)}] $tau] \
        [size::s3_bootstrapped [expr {0.2 * $tau * (1 - 1e-9)}] $tau]
} -result {1 0}

test stage-3.2 {an open transmission gate bootstraps S3} -body {
    size::s3_bootstrapped Inf 13.5e-9
} -result 1

test stage-3.3 {a time constant that is not positive fails} -body {
    size::s3_bootstrapped 1e-9 0
} -returnCodes error -result {the settling time constant is 0, not positive}

test stage-3.4 {the sizing bootstraps S3 on SKY130} -body {
    set switches [size::stage_switches $stage_spec $stage_kit 0.31 4.0e-12 13.5e-9]
    list [dict get $switches bootstrapped] [dict get $switches plain main w] [dict get $switches limit]
} -result {1 11.0 160.0}

# SETTLING BUDGET
test stage-4.1 {the largest term is found in either order} -body {
    list [size::largest_term {slewing 100e-9 switches 1e-9 linear 60e-9}] \
        [size::largest_term {linear 60e-9 switches 1e-9 slewing 100e-9}] \
        [size::largest_term {switches 1e-9 linear 160e-9 slewing 30e-9}] \
        [size::largest_term {slewing 30e-9 linear 160e-9 switches 1e-9}]
} -result {slewing slewing linear linear}

test stage-4.2 {a garbled term fails} -body {
    size::largest_term {slewing 100e-9 switches abc}
} -returnCodes error -result {term switches is 'abc', not a number}

test stage-4.3 {no terms fail} -body {
    size::largest_term {}
} -returnCodes error -result {no terms to compare}

test stage-4.4 {the budget's terms add up to the window} -body {
    set budget [size::settling_budget 195e-9 130e-9 1.2e-9 13.5e-9]
    list [stage_test::near [expr {[dict get $budget slewing] + [dict get $budget switches] + [dict get $budget linear]}] 195e-9] \
        [format %.4f [dict get $budget time_constants]]
} -result {1 4.7259}

test stage-4.5 {slewing and switches that fill the window fail} -body {
    size::settling_budget 195e-9 190e-9 5.001e-9 13.5e-9
} -returnCodes error -result {slewing and the switches take 195.001 ns of a 195.0 ns window}

test stage-4.6 {the switches' delay moves the whole response later} -body {
    set early [size::step_response 0.5 0.0 10e6 70e6 190e6 0.2 0.0]
    set late [size::step_response 0.5 0.0 10e6 70e6 190e6 0.2 2e-9]
    lassign [size::settle $early 195e-9] slew_a error_a
    lassign [size::settle $late 195e-9] slew_b error_b
    list [stage_test::near [expr {$slew_b - $slew_a}] 2e-9 1e-6] [expr {$error_b > $error_a}] \
        [stage_test::near [size::step_error $late 150e-9] [size::step_error $early 148e-9] 1e-9]
} -result {1 1 1}

# NETLIST OF THE NEW CELLS
test stage-5.1 {a missing plain-switch entry fails with a clear message} -body {
    set sizes [stage_test::sizes]
    dict unset sizes plain_switch main
    ::netlist::subckt $sizes plain_switch
} -returnCodes error -result {garbled sizes: no entry plain_switch main}

test stage-5.2 {a missing keeper entry fails with a clear message} -body {
    set sizes [stage_test::sizes]
    dict unset sizes keeper keep
    ::netlist::subckt $sizes keeper
} -returnCodes error -result {garbled sizes: no entry keeper keep}

test stage-5.3 {a missing logic entry fails with a clear message} -body {
    set sizes [stage_test::sizes]
    dict unset sizes logic pass_p
    ::netlist::subckt $sizes logic
} -returnCodes error -result {garbled sizes: no entry logic pass_p}

test stage-5.4 {a garbled plain-switch width fails with a clear message} -body {
    set sizes [stage_test::sizes]
    dict set sizes plain_switch preset {w x l 0.15 nf 1}
    ::netlist::subckt $sizes plain_switch
} -returnCodes error -result {garbled sizes: plain_switch preset w is 'x', not a positive number}

test stage-5.5 {a garbled logic length fails with a clear message} -body {
    set sizes [stage_test::sizes]
    dict set sizes logic nor_p {w 2.0 l -1 nf 1}
    ::netlist::subckt $sizes logic
} -returnCodes error -result {garbled sizes: logic nor_p l is '-1', not a positive number}

test stage-5.6 {the stage's file holds every cell it uses before the stage} -body {
    set text [::netlist::cell_file [stage_test::sizes] sc_integrator]
    lmap line [lsearch -all -inline -regexp [split $text \n] {^\.subckt}] {lindex $line 1}
} -result {boot_switch keeper plain_switch cap_array opamp logic sc_integrator}

test stage-5.7 {the stage instantiates its cells with their ports in order} -body {
    set text [::netlist::subckt [stage_test::sizes] sc_integrator]
    list [regexp -inline -line {^Xs3p .*$} $text] [regexp -inline -line {^Xamp .*$} $text] \
        [llength [regexp -all -inline -line {^X} $text]]
} -result {{{Xs3p vcm botp p2d run vdd vss boot_switch}} {{Xamp sumn sump voutp voutn vcm p1cm p1cmb p2g p2b preset presetb en ibias ready vdd vss opamp}} 13}

test stage-5.8 {an instance with the wrong net count fails} -body {
    set saved [dict get $::netlist::cells sc_integrator instances]
    dict set ::netlist::cells sc_integrator instances [list {s2p plain_switch {topp vcmx p1 vss}}]
    set code [catch {::netlist::subckt [stage_test::sizes] sc_integrator} message]
    dict set ::netlist::cells sc_integrator instances $saved
    list $code $message
} -result {1 {sc_integrator: s2p connects 4 nets to plain_switch, which has 5 ports}}

test stage-5.9 {stress pairs reach the devices of nested instances by their hierarchical nets} -body {
    set pairs [::netlist::stage_pairs]
    list [lsearch -inline -index 0 $pairs Xdut.Xs1p.main] [lsearch -inline -index 0 $pairs Xdut.Xgates.pass3_p] \
        [llength [lsearch -all -index 0 $pairs Xdut.Xarray.*]]
} -result {{Xdut.Xs1p.main gs xdut.xs1p.gate xdut.botp} {Xdut.Xgates.pass3_p gs xdut.xgates.p1b xdut.xgates.q2} 0}

test stage-5.10 {the preset is the NOR of enb and the last latch, whose chain starts at ready} -body {
    set devices [dict get $::netlist::cells logic devices]
    list [join [lsearch -inline -index 0 $devices nor_a]] [join [lsearch -inline -index 0 $devices nor_b]] \
        [join [lsearch -inline -index 0 $devices pass1_n]]
} -result {{nor_a nmos nor_n start enb vss vss} {nor_b nmos nor_n start q3 vss vss} {pass1_n nmos pass_n s1 p1g ok vss}}

test stage-5.11 {run is the NOR of enb and the preset, and hold its inverse} -body {
    set devices [dict get $::netlist::cells logic devices]
    lmap name {run_a run_b hold_n} {join [lsearch -inline -index 0 $devices $name]}
} -result {{run_a nmos run_n run enb vss vss} {run_b nmos run_n run preset vss vss} {hold_n nmos inv_n hold run vss vss}}

test stage-5.12 {the bootstrapped switches take run and the keepers hold} -body {
    set text [::netlist::subckt [stage_test::sizes] sc_integrator]
    list [llength [regexp -all -inline -line {^Xs[13][pn] \S+ \S+ \S+ run vdd vss boot_switch$} $text]] \
        [regexp -all -inline -line {^Xkeep.*$} $text]
} -result {4 {{Xkeepp botp vcm hold vss keeper} {Xkeepn botn vcm hold vss keeper}}}

test stage-5.13 {the CMFB's p1 is the AND of p1 and the last latch, so it stays low through the preset} -body {
    set devices [dict get $::netlist::cells logic devices]
    lmap name {cm_a cm_b cm_n} {join [lsearch -inline -index 0 $devices $name]}
} -result {{cm_a nmos nand_n p1cmb p1 cm_m vss} {cm_b nmos nand_n cm_m q3 vss vss} {cm_n nmos inv_n p1cm p1cmb vss vss}}

# STAGE BENCHES
test stage-6.1 {the settle bench fills every token and reads the fall of p2 at the end of its high time} -body {
    set deck [::netlist::settle_bench $stage_spec [stage_test::sizes] [stage_test::predicted]]
    lassign [::netlist::phase_timing $stage_spec] period edge width
    set rise [expr {5e-9 + 9 * $period + $period / 2}]
    regexp -line {^meas tran at_fall find output at=(\S+)$} $deck -> fall
    list [regexp {@[A-Z_]+@} $deck] [stage_test::near $fall [expr {$rise + $edge + $width}] 1e-6] \
        [regexp -line {^Xdut vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias sc_integrator$} $deck]
} -result {0 1 1}

test stage-6.2 {the settle bench holds p2 from within its high time, never across an edge} -body {
    set deck [::netlist::settle_bench $stage_spec [stage_test::sizes] [stage_test::predicted]]
    lassign [::netlist::phase_timing $stage_spec] period edge width
    set rise [expr {5e-9 + 9 * $period + $period / 2}]
    regexp -line {^Bp2 p2 0 V = v\(vdd\) \* max\(v\(phase2\), u\(time - (\S+)\)\)$} $deck -> hold
    list [expr {$hold > $rise + $edge}] [expr {$hold < $rise + $edge + $width}]
} -result {1 1}

test stage-6.3 {the settle bench's input is full scale for exactly one sample} -body {
    set deck [::netlist::settle_bench $stage_spec [stage_test::sizes] [stage_test::predicted]]
    lassign [::netlist::phase_timing $stage_spec] period edge width
    regexp -line {^Vwindow window 0 pwl\(0 0 (\S+) 0 \S+ 1 (\S+) 1 \S+ 0\)$} $deck -> on off
    set sample [expr {5e-9 + 9 * $period}]
    list [expr {$on < $sample && $on > $sample - $period / 2}] [expr {$off > $sample + $width && $off < $sample + $period}] \
        [regexp -line {^Bvinp vinp 0 V = v\(vdd\) \* \(0.5 \+ 0.3 \* v\(window\)\)$} $deck]
} -result {1 1 1}

test stage-6.4 {a settle bench without the handover prediction fails} -body {
    ::netlist::settle_bench $stage_spec [stage_test::sizes] [dict remove [stage_test::predicted] opamp_handover_fraction_tt]
} -returnCodes error -result {garbled predictions: no opamp_handover_fraction_tt}

test stage-6.5 {a garbled swing fails} -body {
    ::netlist::settle_bench [dict replace $stage_spec swing {0.8 0.2}] [stage_test::sizes] [stage_test::predicted]
} -returnCodes error -result {garbled spec: swing 0.8 0.2 does not rise}

test stage-6.7 {the hold is read over the last 60 ns of p1 in periods 6 to 10, after the preset's guard} -body {
    set deck [::netlist::settle_bench $stage_spec [stage_test::sizes] [stage_test::predicted]]
    lassign [::netlist::phase_timing $stage_spec] period edge width
    set windows [regexp -all -inline -line {^meas tran probe pp output from=(\S+) to=(\S+)$} $deck]
    set ends {}
    foreach {line from to} $windows {
        lappend ends [format %.3f [expr {($to - 5e-9 - $edge - $width) / $period}]]
        set length [expr {round(($to - $from) * 1e9)}]
    }
    regexp -line {^meas tran preset_fall when v\(xdut.preset\)=\$&half_v fall=1 to=(\S+)$} $deck -> guard
    list $ends $length [stage_test::near $guard [lindex $windows 1] 1e-6] \
        [llength [regexp -all -inline -line {^meas tran probe pp common_mode } $deck]]
} -result {{5.000 6.000 7.000 8.000 9.000} 60 1 5}

test stage-6.8 {a hold read after the step's sample fails} -body {
    set saved $::netlist::hold_cycles
    set ::netlist::hold_cycles {6 11}
    set code [catch {::netlist::settle_bench $stage_spec [stage_test::sizes] [stage_test::predicted]} message]
    set ::netlist::hold_cycles $saved
    list $code $message
} -result {1 {the hold is read after the step's sample}}

test stage-6.9 {the -FS bench with the next input steps down in period 28 and brings +FS 20 ns into its p2} -body {
    set deck [::netlist::settle_bench $stage_spec [stage_test::sizes] [stage_test::predicted] {cycle 28 sign -1 after 1}]
    lassign [::netlist::phase_timing $stage_spec] period edge width
    regexp -line {^Vwindow window 0 pwl\(0 0 (\S+) 0 \S+ (\S+) (\S+) (\S+) \S+ (\S+)\)$} $deck -> on sign off held after
    set rise [expr {5e-9 + 27 * $period + $period / 2}]
    regexp -line {^meas tran at_fall find output at=(\S+)$} $deck -> fall
    list [regexp {@[A-Z_]+@} $deck] $sign $held $after [stage_test::near $on [expr {$rise - $period + 20e-9}] 1e-6] \
        [stage_test::near $off [expr {$rise + 20e-9}] 1e-6] [stage_test::near $fall [expr {$rise + $edge + $width}] 1e-6]
} -result {0 -1 -1 1 1 1 1}

test stage-6.10 {a -FS step in the CI bench's period changes only the input window and the comment that names its sign} -body {
    set ci [::netlist::settle_bench $stage_spec [stage_test::sizes] [stage_test::predicted]]
    set late [::netlist::settle_bench $stage_spec [stage_test::sizes] [stage_test::predicted] {cycle 10 sign -1}]
    set changed {}
    foreach a [split $ci \n] b [split $late \n] {
        if {$a ne $b} {
            lappend changed [lindex [split $a] 0]
        }
    }
    set changed
} -result {* Vwindow}

test stage-6.11 {a settle bench with a bad sign, input after, period or option fails} -body {
    set results {}
    foreach options {{sign 0} {after 2} {after -1} {cycle 12.5} {cycle x} {sgn -1}} {
        lappend results [catch {::netlist::settle_bench $stage_spec [stage_test::sizes] \
            [stage_test::predicted] $options} message] $message
    }
    set results
} -result {1 {the settle bench's step sign is 0, not 1 or -1} 1 {the settle bench's input after the step is 2, not 0 or 1} 1 {the settle bench's input after the step is -1, not 0 or 1} 1 {the settle bench's step period is 12.5, not a whole number} 1 {the settle bench's step period is x, not a whole number} 1 {the settle bench takes cycle, sign and after, not cycle, sign, after, sgn}}

test stage-6.6 {the ratio bench reads the output in p1 before and after each integration} -body {
    set deck [::netlist::ratio_bench $stage_spec [stage_test::sizes]]
    lassign [::netlist::phase_timing $stage_spec] period edge width
    set slow [expr {8 * $period}]
    regexp -line {^meas tran second avg output from=(\S+) to=(\S+)$} $deck -> from to
    set p1 [expr {5e-9 + 7 * $slow}]
    list [regexp {@[A-Z_]+@} $deck] [expr {$from > $p1 && $to < $p1 + $slow / 2}] \
        [regexp -line {^Vphase1 phase1 0 pulse\(0 1 5.000000e-09 \S+ \S+ \S+ 3.125000e-06\)$} $deck]
} -result {0 1 1}

test stage-6.7 {a ratio bench without vcmx fails} -body {
    ::netlist::ratio_bench $stage_spec [dict remove [stage_test::sizes] vcmx]
} -returnCodes error -result {garbled sizes: no vcmx}

test stage-6.8 {the standby bench drops en after the active periods and feeds ibias from the stage's vdd} -body {
    set deck [::netlist::standby_bench $stage_spec [stage_test::sizes]]
    list [regexp {@[A-Z_]+@} $deck] [regexp -line {^Xmirror ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2$} $deck] \
        [regexp -line {^Xdiode mirror mirror reference reference } $deck]
} -result {0 1 1}

test stage-6.9 {a standby bench without ibias fails} -body {
    ::netlist::standby_bench $stage_spec [dict remove [stage_test::sizes] ibias]
} -returnCodes error -result {garbled sizes: no ibias}

# BURST BENCH
test stage-9.1 {the burst bench fills every token, raises en 5 ns into p1 and drives every pin through its resistor} -body {
    set deck [::netlist::burst_bench $stage_spec [stage_test::sizes]]
    regexp -line {^Ven en_drive 0 pwl\(0 0 (\S+) 0 } $deck -> en
    set resistors {}
    foreach pin {p1 p1d p2 p2d en vinp vinn vcm vcmx} {
        regexp -line "^R\\S+ ${pin}_drive $pin (\\S+)$" $deck -> ohm
        lappend resistors $ohm
    }
    list [regexp {@[A-Z_]+@} $deck] [stage_test::near $en 10e-9 1e-6] $resistors \
        [regexp -line {^Xdut vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias sc_integrator$} $deck]
} -result {0 1 {300 300 300 300 300 100 100 50 50} 1}

test stage-9.2 {the burst alternates -FS and +FS from period 16, each sign set 20 ns into the p2 before its sample} -body {
    set deck [::netlist::burst_bench $stage_spec [stage_test::sizes]]
    lassign [::netlist::phase_timing $stage_spec] period edge width
    regexp -line {^Vsign sign 0 pwl\(([^)]*)\)$} $deck -> points
    set signs {}
    set offsets {}
    foreach {time value} [lrange $points 2 end] {
        if {[llength $signs] == 0 || $value != [lindex $signs end]} {
            lappend signs [expr {int($value)}]
            lappend offsets [format %.1f [expr {1e9 * fmod($time - 5e-9 - $period / 2, $period)}]]
        }
    }
    set first [lindex $points 4]
    list $signs [lsort -unique $offsets] [expr {round(($first - 5e-9 - $period / 2 - 20e-9) / $period)}]
} -result {{0 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 0} {20.0 21.0} 14}

test stage-9.3 {the burst is read at the nominal fall of 13 p2, the first before the burst's first sample} -body {
    set deck [::netlist::burst_bench $stage_spec [stage_test::sizes]]
    lassign [::netlist::phase_timing $stage_spec] period edge width
    set periods {}
    foreach {line fall} [regexp -all -inline -line {^meas tran sample_out_\d+ find output at=(\S+)$} $deck] {
        lappend periods [format %.4f [expr {($fall - 5e-9 - $period / 2 - $edge - $width) / $period + 1}]]
    }
    regexp -line {^meas tran preset_fall when v\(xdut.preset\)=\$&half_v fall=1 to=(\S+)$} $deck -> guard
    list [llength $periods] [lindex $periods 0] [lindex $periods end] \
        [format %.3f [expr {($guard - 5e-9) / $period + 1}]]
} -result {13 15.0000 27.0000 8.000}

test stage-9.4 {an en outside p1 or a burst that leaves the preset no periods fails} -body {
    set results {}
    foreach {name value} {burst_en_delay 0.2e-9 burst_settle 15} {
        set saved [set ::netlist::$name]
        set ::netlist::$name $value
        lappend results [catch {::netlist::burst_bench $stage_spec [stage_test::sizes]} message] $message
        set ::netlist::$name $saved
    }
    set results
} -result {1 {the burst bench's en does not rise inside p1} 1 {the burst bench leaves no periods for the preset}}

test stage-9.5 {a burst bench without a1, or with a garbled one, fails} -body {
    list [catch {::netlist::burst_bench [dict remove $stage_spec a1] [stage_test::sizes]} message] $message \
        [catch {::netlist::burst_bench [dict replace $stage_spec a1 high] [stage_test::sizes]} message] $message
} -result {1 {garbled spec: no a1} 1 {garbled spec: a1 is 'high', not a positive number}}

# The burst deck's reading, run in ngspice on outputs that a stub drives:
# the ideal integrator at each fall, plus the errors given as
# {sample volts}, and the common mode moved at one fall.
proc stage_test::burst_reading {errors {common_shift 0} {preset_falls 1}} {
    set deck [::netlist::burst_bench $::stage_spec [stage_test::sizes]]
    set falls {}
    foreach {line fall} [regexp -all -inline -line {^meas tran sample_out_\d+ find output at=(\S+)$} $deck] {
        lappend falls $fall
    }
    if {![regexp {\nlet half_v.*?echo "cm_pct = \$&cm_pct"} $deck control]} {
        error "the burst deck has no reading"
    }
    set vdd 1.8
    set step [expr {0.8587 * 0.6 * $vdd}]
    set output 0.0
    set points_p {0 0.9}
    set points_n {0 0.9}
    set index 0
    foreach fall $falls {
        if {$index > 0} {
            set output [expr {$output + ($index % 2 == 1 ? -$step : $step)}]
        }
        set value $output
        if {[dict exists $errors $index]} {
            set value [expr {$value + [dict get $errors $index]}]
        }
        set common [expr {$vdd / 2 + ($index == 6 ? $common_shift : 0)}]
        foreach edge {-20e-9 20e-9} {
            lappend points_p [format %.9e [expr {$fall + $edge}]] [expr {$common + $value / 2}]
            lappend points_n [format %.9e [expr {$fall + $edge}]] [expr {$common - $value / 2}]
        }
        incr index
    }
    set preset_at [expr {$preset_falls ? 1e-6 : 20e-6}]
    set lines [list "* burst reading" ".param vdd = 1.8" ".csparam vdd_v = {vdd}" \
        ".subckt stub voutp voutn" \
        "Vpreset preset 0 pwl(0 1.8 $preset_at 1.8 [expr {$preset_at + 1e-9}] 0)" \
        "Vp voutp 0 pwl($points_p)" "Vn voutn 0 pwl($points_n)" ".ends" \
        "Xdut voutp voutn stub" ".control" \
        "tran 1n [format %.6e [expr {[lindex $falls end] + 30e-9}]]" $control ".endc" ".end"]
    set folder [file join [::tcltest::temporaryDirectory] stage_burst_[pid]]
    file mkdir $folder
    set path [file join $folder burst.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b $path 2>@1} output
    file delete -force $folder
    set figures {}
    foreach name {sample_error_pct drift_pct cm_pct} {
        if {[regexp -line "^$name = (\\S+)$" $output -> value] && [string is double -strict $value]} {
            lappend figures [format %.3f $value]
        } else {
            lappend figures none
        }
    }
    return $figures
}

test stage-9.6 {an ideal integrator reads no error, drift or common-mode shift} -body {
    stage_test::burst_reading {}
} -result {0.000 0.000 0.000}

test stage-9.7 {the largest sample error is taken in either order, over a full-scale step} -body {
    set step [expr {0.8587 * 0.6 * 1.8}]
    list [stage_test::burst_reading [list 3 [expr {0.001 * $step}] 8 [expr {0.003 * $step}]]] \
        [stage_test::burst_reading [list 3 [expr {0.003 * $step}] 8 [expr {0.001 * $step}]]]
} -result {{0.300 0.300 0.000} {0.300 0.300 0.000}}

test stage-9.8 {a drift that grows by a small error each sample reads its sum as drift} -body {
    set step [expr {0.8587 * 0.6 * 1.8}]
    set errors {}
    for {set index 1} {$index <= 12} {incr index} {
        lappend errors $index [expr {-0.0005 * $index * $step}]
    }
    stage_test::burst_reading $errors
} -result {0.050 0.600 0.000}

test stage-9.9 {a common mode 90 mV off at one fall reads 5 % of VDD} -body {
    stage_test::burst_reading {} 0.09
} -result {0.000 0.000 5.000}

test stage-9.10 {a preset that has not fallen by the guard voids the sample error} -body {
    lindex [stage_test::burst_reading {} 0 0] 0
} -result none

# STARTUP BENCH
test stage-10.1 {the fourth run samples full scale in period 10, drops en 100 ns into the next p2 and raises it 50 ns into the p2 after} -body {
    set deck [::netlist::startup_bench $stage_spec [stage_test::sizes] [stage_test::predicted]]
    lassign [::netlist::phase_timing $stage_spec] period edge width
    regexp -line {^alter @venable\[pwl\] = \[ 0 0 \S+ 0 \S+ 1 (\S+) 1 \S+ 0 (\S+) 0 \S+ 1 \]$} $deck -> fall rise
    regexp -line {^alter @vwindow\[pwl\] = \[ 0 0 (\S+) 0 \S+ 1 (\S+) 1 \S+ 0 \]$} $deck -> on off
    regexp -line {^\.param run4_to = (\S+)$} $deck -> stop
    set in_period [list]
    foreach time [list $on $off $fall $rise] {
        set offset [expr {$time - 5e-9}]
        lappend in_period [expr {int(floor($offset / $period)) + 1}] \
            [format %.1f [expr {1e9 * (fmod($offset, $period) - $period / 2)}]]
    }
    list $in_period [format %.2f [expr {($stop - $rise) / $period}]] [regexp {@[A-Z_0-9]+@} $deck]
} -result {{9 20.0 10 20.0 11 100.0 12 50.0} 5.00 0}

test stage-10.3 {the stress windows of each transient meet, so the fourth run's sample is judged} -body {
    set deck [::netlist::startup_bench $stage_spec [stage_test::sizes] [stage_test::predicted]]
    set windows {}
    foreach {-> from to} [regexp -all -inline -line {^meas tran probe max probe_v from=(\S+) to=(\S+)$} $deck] {
        if {[lindex $windows end] ne [list $from $to]} {
            lappend windows [list $from $to]
        }
    }
    regexp -line {^alter @vwindow\[pwl\] = \[ 0 0 (\S+) } $deck -> sample
    lassign $windows run1 run2 run3 run4
    list [llength $windows] [expr {[lindex $run1 0] == 0 && [lindex $run1 1] == [lindex $run2 0]}] \
        [expr {[lindex $run3 0] == 0 && [lindex $run3 1] == [lindex $run4 0]}] \
        [expr {[lindex $run4 0] < $sample}]
} -result {4 1 1 1}

test stage-10.2 {a fourth run whose sample falls inside the third run, or whose en leaves p2, fails} -body {
    set results {}
    foreach {name value} {restart_sample 9 restart_on 0.2e-9} {
        set saved [set ::netlist::$name]
        set ::netlist::$name $value
        lappend results [catch {::netlist::startup_bench $stage_spec [stage_test::sizes] [stage_test::predicted]} message] $message
        set ::netlist::$name $saved
    }
    set results
} -result {1 {the fourth run's sample comes before the third run ends} 1 {the fourth run's en does not fall and rise inside p2}}

# KIT CROSSING
test stage-7.1 {the crossing is slow and cold at the low supply, with capacitors high} -body {
    characterise::crossings $stage_spec
} -result {ss_cold {process ss temp -40 vdd 1.62 caps high}}

# HAND RON AGAINST NGSPICE
# One operating point of the kit's own models at each case: a 10 um device
# (or gate) with 1 mV across it at the node's level.
proc stage_test::ngspice_ron {process temp vdd node devices} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* plain switch ron" ".lib $lib $process" ".temp $temp" \
        "Vdd vdd 0 $vdd" "Va a 0 $node" "Vb b 0 [expr {$node - 1e-3}]"]
    if {"nmos" in $devices} {
        lappend lines "Xn a vdd b 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15"
    }
    if {"pmos" in $devices} {
        lappend lines "Xp a 0 b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15"
    }
    lappend lines ".control" "op" "let ron = 1e-3 / abs(i(Vb))" {echo "ron = $&ron"} ".endc" ".end"
    set folder [file join [::tcltest::temporaryDirectory] stage_ron_[pid]]
    file mkdir $folder
    set path [file join $folder ron.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b $path 2>@1} output
    file delete -force $folder
    if {![regexp -line {^ron = (\S+)$} $output -> ron]} {
        error "ngspice gave no ron: [string range $output 0 200]"
    }
    return $ron
}

test stage-8.1 {the hand Ron of S2 and S4 at vcmx is within 25 % of ngspice at ss_hot and ss_cold} -body {
    set errors {}
    foreach {corner temp} {ss_hot 85 ss_cold -40} {
        set simulated [stage_test::ngspice_ron ss $temp 1.62 0.31 nmos]
        set hand [size::plain_ron $stage_kit $corner nmos 10.0 0.15 0.31]
        lappend errors [expr {abs($hand / $simulated - 1) <= 0.25}]
    }
    set errors
} -result {1 1}

test stage-8.2 {the hand Ron of a transmission gate at vcm is within 25 % of ngspice at tt and ss_hot} -body {
    set errors {}
    foreach {corner process temp vdd} {tt tt 27 1.8 ss_hot ss 85 1.62} {
        set simulated [stage_test::ngspice_ron $process $temp $vdd [expr {$vdd / 2}] {nmos pmos}]
        set hand [size::gate_ron $stage_kit $corner 10.0 0.15 [expr {$vdd / 2}]]
        lappend errors [format %.2f [expr {$hand / $simulated}]]
    }
    lmap ratio $errors {expr {abs($ratio - 1) <= 0.25}}
} -result {1 1}

cleanupTests
