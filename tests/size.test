package require tcltest 2
namespace import ::tcltest::*

set size_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $size_root size size.tcl]

set size_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] prasc_size_test_[pid]]
file delete -force $size_scratch
file mkdir $size_scratch

set size_spec [::dicts::load [file join $size_root spec sky130.tcl] spec]
set size_kit [::dicts::load [file join $size_root size kits sky130.tcl] kit]

set size_sizes [size::boot_switch $size_spec $size_kit]
set size_predicted [size::predict_all $size_spec $size_kit $size_sizes]

namespace eval size_test {}

proc size_test::near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# Run size.tcl as its own process; returns the exit status and everything it
# printed, without the note exec adds on a failed exit.
proc size_test::run_size {script args} {
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc size_test::files_in {directory} {
    set names [concat [glob -nocomplain -tails -directory $directory *] \
        [glob -nocomplain -tails -types hidden -directory $directory *]]
    lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]
}

# A copy of the project's sizing inputs, to damage without touching the real ones.
proc size_test::fake_root {name} {
    global size_root size_scratch
    set fake [file join $size_scratch $name]
    file mkdir [file join $fake size kits] [file join $fake spec]
    foreach path [glob -directory [file join $size_root size] *.tcl] {
        file copy -force $path [file join $fake size [file tail $path]]
    }
    file copy -force [file join $size_root size kits sky130.tcl] [file join $fake size kits sky130.tcl]
    file copy -force [file join $size_root spec sky130.tcl] [file join $fake spec sky130.tcl]
    return $fake
}

proc size_test::edit_spec {fake pattern replacement} {
    set path [file join $fake spec sky130.tcl]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regsub -line $pattern $text $replacement text]} {
        error "pattern $pattern not found"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ON-RESISTANCE AND THRESHOLD
test size-1.1 {Ron from the triode equation} {
    size_test::near [size::ron 1e-4 0.5 3.0 0.15 1.5] [expr {1.0 / (1e-4 * 20.0 * 1.0)}]
} 1

test size-1.2 {Ron is infinite at the threshold and finite just above it} {
    list [size::ron 1e-4 0.5 3.0 0.15 0.5] [expr {[size::ron 1e-4 0.5 3.0 0.15 0.5001] < Inf}]
} {Inf 1}

test size-1.3 {threshold rises with source-bulk voltage from its zero-bias value} {
    list [size_test::near [size::threshold 0.5 0.4 0.8 0.0] 0.5] \
        [size_test::near [size::threshold 0.5 0.4 0.8 1.0] [expr {0.5 + 0.4 * (sqrt(1.8) - sqrt(0.8))}]]
} {1 1}

# BOOTSTRAPPED GATE
test size-2.1 {Vgs_boot is VDD without parasitics, at any input} {
    list [size_test::near [size::vgs_boot 1e-12 0 0 0 1.8 0.0] 1.8] [size_test::near [size::vgs_boot 1e-12 0 0 0 1.8 1.8] 1.8]
} {1 1}

test size-2.2 {Vgs_boot from the charge-sharing equation} {
    size_test::near [size::vgs_boot 10.0 1.0 2.0 0 1.8 0.9] [expr {(11.0 * 1.8 - 3.0 * 0.9) / 13.0}]
} 1

test size-2.3 {boost holds just above Cb = 9 Ct + 19 Cg and fails just below} {
    list [size::boost_ok [expr {28.0 * (1 + 1e-6)}] 1.0 1.0 0 1.8] \
        [size::boost_ok [expr {28.0 * (1 - 1e-6)}] 1.0 1.0 0 1.8]
} {1 0}

test size-2.4 {spread holds just above its own value and fails just below} {
    set levels [size::input_levels 1.62 6]
    set value [size::spread [size::ron_levels 1.2e-4 0.49 1.0 1.0 700e-15 12e-15 25e-15 0 1.62 $levels]]
    list [size::spread_ok 1.2e-4 0.49 700e-15 12e-15 25e-15 0 1.62 $levels [expr {$value * 1.0001}]] \
        [size::spread_ok 1.2e-4 0.49 700e-15 12e-15 25e-15 0 1.62 $levels [expr {$value * 0.9999}]]
} {1 0}

test size-2.5 {seven input levels from 0 to VDD} {
    size::input_levels 1.8 6
} {0.0 0.3 0.6 0.9 1.2 1.5 1.8}

test size-2.6 {Ron over the levels rises with the input} {
    set rons [size::ron_levels 1.2e-4 0.49 9.0 0.15 700e-15 12e-15 25e-15 0 1.62 [size::input_levels 1.62 6]]
    list [llength $rons] [expr {[lsort -real $rons] eq $rons}]
} {7 1}

# WORST, LEAST AND SPREAD
test size-3.1 {greatest with the worst first and last} {
    list [size::greatest {150 90 120}] [size::greatest {90 120 150}]
} {150 150}

test size-3.2 {least with the smallest first and last} {
    list [size::least {90 150 120}] [size::least {150 120 90}]
} {90 90}

test size-3.3 {spread is the same in either order} {
    list [size_test::near [size::spread {100 110 105}] 0.1] [size_test::near [size::spread {110 105 100}] 0.1]
} {1 1}

# MAIN SWITCH WIDTH
test size-4.1 {main fingers: a limit of exactly a third of one finger's Ron gives three} {
    set levels [size::input_levels 1.62 6]
    set one [size::greatest [size::ron_levels 1.2e-4 0.49 3.0 0.15 700e-15 12e-15 25e-15 0 1.62 $levels]]
    list [size::main_fingers 1.2e-4 0.49 3.0 0.15 700e-15 12e-15 25e-15 0 1.62 $levels [expr {$one / 3.0 * 1.0001}]] \
        [size::main_fingers 1.2e-4 0.49 3.0 0.15 700e-15 12e-15 25e-15 0 1.62 $levels [expr {$one / 3.0 * 0.9999}]]
} {3 4}

test size-4.2 {main fingers do not depend on the order of the levels} {
    set levels [size::input_levels 1.62 6]
    list [size::main_fingers 1.2e-4 0.49 3.0 0.15 700e-15 12e-15 25e-15 0 1.62 $levels 160] \
        [size::main_fingers 1.2e-4 0.49 3.0 0.15 700e-15 12e-15 25e-15 0 1.62 [lreverse $levels] 160]
} {3 3}

test size-4.3 {main fingers fail when the gate never clears the threshold} -body {
    size::main_fingers 1.2e-4 2.0 3.0 0.15 700e-15 12e-15 25e-15 0 1.62 {0 1.62} 160
} -returnCodes error -match glob -result {*never clears*}

test size-4.4 {fingers of at most the finger width, on the grid} {
    list [size::fingers 9.0 3.0 0.005 0.42 0.15] [size::fingers 9.001 3.0 0.005 0.42 0.15] \
        [size::fingers 0.1 3.0 0.005 0.42 0.15]
} {{w 9.0 l 0.15 nf 3} {w 9.02 l 0.15 nf 4} {w 0.42 l 0.15 nf 1}}

test size-4.5 {lengths print on the grid} {
    list [size::um 9] [size::um 18.055] [size::um 0.42]
} {9.0 18.055 0.42}

# MIM CAPACITORS
test size-5.1 {MIM capacitance grows each side by the edge term} {
    size_test::near [size::mim_cap 10.0 2e-15 0.15] [expr {2e-15 * 10.15 * 10.15}]
} 1

test size-4.9 {the gate-to-body part lowers Vgs_boot evenly and adds no slope} {
    set plain [list [size::vgs_boot 10.0 1.0 2.0 0 1.8 0.0] [size::vgs_boot 10.0 1.0 2.0 0 1.8 1.8]]
    set body [list [size::vgs_boot 10.0 1.0 2.0 3.0 1.8 0.0] [size::vgs_boot 10.0 1.0 2.0 3.0 1.8 1.8]]
    list [size_test::near [expr {[lindex $plain 0] - [lindex $plain 1]}] [expr {3.0 * 1.8 / 13.0}]] \
        [size_test::near [expr {[lindex $body 0] - [lindex $body 1]}] [expr {3.0 * 1.8 / 16.0}]] \
        [size_test::near [lindex $body 0] [expr {11.0 * 1.8 / 16.0}]]
} {1 1 1}

test size-5.2 {MIM side: exact fit, just past it, and the least side} {
    set cap [size::mim_cap 10.0 2e-15 0.15]
    list [size::mim_side $cap 2e-15 0.15 0.005 2.0] \
        [size::mim_side [expr {$cap * 1.0001}] 2e-15 0.15 0.005 2.0] \
        [size::mim_side 1e-15 2e-15 0.15 0.005 2.0]
} {10.0 10.005 2.0}

test size-5.3 {boot_cap side is the smallest that passes while spread binds} {
    set levels [size::input_levels 1.62 6]
    set arguments [list 1.2e-4 0.49 12e-15 25e-15 0 1.62 $levels 0.075 2.23e-15 0.245]
    set side [size::boot_cap_side {*}$arguments 0.005 2.0]
    list [size::boot_cap_passes $side {*}$arguments] [size::boot_cap_passes [expr {$side - 0.005}] {*}$arguments] \
        [size::boost_ok [size::mim_cap [expr {$side - 0.005}] 2.23e-15 0.245] 12e-15 25e-15 0 1.62]
} {1 0 1}

test size-5.4 {boot_cap side is the smallest that passes while the boost binds} {
    set levels [size::input_levels 1.62 6]
    set arguments [list 1.2e-4 0.49 12e-15 25e-15 0 1.62 $levels 10.0 2.23e-15 0.245]
    set side [size::boot_cap_side {*}$arguments 0.005 2.0]
    list [size::boost_ok [size::mim_cap $side 2.23e-15 0.245] 12e-15 25e-15 0 1.62] \
        [size::boost_ok [size::mim_cap [expr {$side - 0.005}] 2.23e-15 0.245] 12e-15 25e-15 0 1.62]
} {1 0}

test size-5.5 {boot_cap side stops at the least MIM side} {
    size::boot_cap_side 1.2e-4 0.49 0 0 0 1.62 {0 1.62} 0.075 2.23e-15 0.245 0.005 2.0
} 2.0

# TURN-OFF ORDER
test size-5.10 {a wider discharge path makes bottom wider too} {
    set saved $size::fixed
    dict set size::fixed discharge {w 2.0 l 0.15 nf 1}
    set sizes [size::boot_switch $size_spec $size_kit]
    set size::fixed $saved
    list [expr {[dict get $sizes bottom w] > [dict get $size_sizes bottom w]}] \
        [size::turn_off_ok [lindex [size::rule_worst turn_off $size_kit $sizes worst] 0]]
} {1 1}

test size-5.11 {turn-off time constants from series resistances and node capacitances} {
    set resist {cascode 1000.0 discharge 500.0 bottom 200.0 gate_hold 2000.0}
    set nodes {cg 5e-15 cbody 20e-15 ct 35e-15 cbottom 300e-15 cctl 15e-15}
    list [size_test::near [size::gate_discharge_tau $resist $nodes] [expr {1500.0 * 60e-15}]] \
        [size_test::near [size::bottom_discharge_tau $resist $nodes] [expr {200.0 * 300e-15}]] \
        [size_test::near [size::track_tau $resist $nodes] [expr {2000.0 * 15e-15}]] \
        [size_test::near [size::turn_off_ratio $resist $nodes] [expr {60e-12 / 90e-12}]] \
        [size_test::near [size::track_ratio $resist $nodes] [expr {30e-12 / 60e-12}]]
} {1 1 1 1 1}

test size-5.12 {both turn-off rules flip just past their limits} {
    list [size::turn_off_ok 0.999999] [size::turn_off_ok 1.0] [size::turn_off_ok 1.000001] \
        [size::track_ok 0.499999] [size::track_ok 0.5] [size::track_ok 0.500001]
} {1 1 0 1 1 0}

test size-5.13 {the routing estimate is all that the wiring bounds remove} {
    set full [size::nodes $size_kit tt $size_sizes [size::wiring estimate]]
    set bare [size::nodes $size_kit tt $size_sizes [size::wiring none]]
    set wire $size::wire
    list [size_test::near [expr {[dict get $full ct] - [dict get $bare ct]}] [expr {[dict get $wire top] + [dict get $wire gate]}] 1e-6] \
        [size_test::near [expr {[dict get $full cbody] - [dict get $bare cbody]}] [dict get $wire gate_body] 1e-6] \
        [size_test::near [expr {[dict get $full cbottom] - [dict get $bare cbottom]}] [dict get $wire bottom] 1e-6] \
        [size_test::near [expr {[dict get $full cctl] - [dict get $bare cctl]}] [dict get $wire ctl] 1e-6] \
        [expr {[dict get $full cg] == [dict get $bare cg] && [dict get $full cb] == [dict get $bare cb]}] \
        [expr {[size::nodes $size_kit tt $size_sizes] eq $full}]
} {1 1 1 1 1 1}

test size-5.14 {bottom and gate_hold are the least widths on the grid that keep their rules} {
    set result {}
    foreach {name rule} {bottom turn_off gate_hold track} {
        set size [dict get $size_sizes $name]
        set narrower [dict replace $size_sizes $name [dict replace $size w \
            [expr {[dict get $size w] - 0.005 * [dict get $size nf]}]]]
        lappend result [size::${rule}_ok [lindex [size::rule_worst $rule $size_kit $size_sizes worst] 0]] \
            [size::${rule}_ok [lindex [size::rule_worst $rule $size_kit $narrower worst] 0]]
    }
    set result
} {1 0 1 0}

test size-5.15 {a bottom that holds only with the routing estimate misses the turn-off rule} {
    set sizes [dict replace $size_sizes bottom {w 4.0 l 0.15 nf 2}]
    set predicted [size::predict_all $size_spec $size_kit $sizes]
    set row [lsearch -inline -index 0 [size::boot_limits $size_spec $size_kit $predicted] "turn-off, bottom over gate tau"]
    list [size::turn_off_ok [dict get $predicted turn_off_wiring_estimate_ratio]] \
        [size::turn_off_ok [dict get $predicted turn_off_wiring_none_ratio]] [lindex $row end]
} {1 0 0}

test size-5.16 {a gate_hold that holds only without routing misses the tracking rule} {
    set sizes [dict replace $size_sizes gate_hold {w 0.5 l 0.15 nf 1}]
    set predicted [size::predict_all $size_spec $size_kit $sizes]
    set row [lsearch -inline -index 0 [size::boot_limits $size_spec $size_kit $predicted] "turn-off, gate_ctl over bottom tau"]
    list [size::track_ok [dict get $predicted track_wiring_none_ratio]] \
        [size::track_ok [dict get $predicted track_wiring_estimate_ratio]] [lindex $row end]
} {1 0 0}

test size-5.17 {each rule's worst mix is at least as bad as either end of the wiring} {
    set wrong {}
    foreach rule {turn_off track dip stress} {
        set worst [dict get $size_predicted [size::rule_key $rule worst]]
        foreach bound {none estimate} {
            if {[dict get $size_predicted [size::rule_key $rule $bound]] > $worst} {
                lappend wrong "$rule $bound"
            }
        }
    }
    set wrong
} {}

test size-5.18 {the turn-off rule binds without routing, tracking and the dip with it} {
    list [expr {[dict get $size_predicted turn_off_wiring_none_ratio] > [dict get $size_predicted turn_off_wiring_estimate_ratio]}] \
        [expr {[dict get $size_predicted track_wiring_estimate_ratio] > [dict get $size_predicted track_wiring_none_ratio]}] \
        [expr {[dict get $size_predicted dip_wiring_estimate_x_vdd] > [dict get $size_predicted dip_wiring_none_x_vdd]}] \
        [expr {[dict get $size_predicted stress_wiring_none_x_vdd] > [dict get $size_predicted stress_wiring_estimate_x_vdd]}]
} {1 1 1 1}

test size-5.19 {the worst crossing is the same whatever the order of the corners} {
    set reversed $size_kit
    set corners [dict get $size_kit corner]
    dict set reversed corner [dict create {*}[concat {*}[lreverse [lmap {name value} $corners {list $name $value}]]]]
    set wrong {}
    if {[lindex [dict keys $corners] 0] eq [lindex [dict keys [dict get $reversed corner]] 0]} {
        lappend wrong "the corners were not reversed"
    }
    foreach bound {none estimate worst} {
        set forward [size::stress_rules $size_kit $size_sizes $bound]
        set backward [size::stress_rules $reversed $size_sizes $bound]
        foreach rule {turn_off track dip stress} {
            if {[dict get $forward $rule] ne [dict get $backward $rule]} {
                lappend wrong "$rule at $bound"
            }
        }
    }
    set wrong
} {}

test size-5.20 {the worst crossing pairs fast devices with high capacitors for the turn-off rule} {
    lrange [size::rule_worst turn_off $size_kit $size_sizes worst] 1 2
} {ff_cold ss_hot}

test size-5.21 {a crossing with capacitors the kit lacks fails} -body {
    size::crossed $size_kit tt nokit_corner
} -returnCodes error -result {kit has no capacitor data at nokit_corner}

test size-5.22 {an unknown stress rule or wiring bound fails} {
    list [catch {size::rule_key settle none} one] $one [catch {size::wiring worst settle} two] $two \
        [catch {size::wiring most} three] $three
} {1 {no stress rule 'settle'} 1 {no stress rule 'settle'} 1 {no wiring bound 'most'}}

test size-5.23 {a wiring scale without every node fails} -body {
    size::nodes $size_kit tt $size_sizes {top 1 gate 1 gate_body 1 bottom 1}
} -returnCodes error -result {wiring has no scale for ctl}

# BOTTOM-PLATE DIP
test size-5.6 {the dip is half of VDD on the gate side shared onto the bottom plate} {
    size_test::near [size::bottom_dip 20e-15 200e-15 1.8] 0.09
} 1

test size-5.7 {the dip limit flips just past 5 % of VDD} {
    set cbottom [expr {20e-15 * 1.8 / 2.0 / (0.05 * 1.8)}]
    list [size::dip_ok 20e-15 [expr {$cbottom * 1.0001}] 1.8] [size::dip_ok 20e-15 [expr {$cbottom * 0.9999}] 1.8]
} {1 0}

test size-5.8 {hold_cap is the least side that holds the dip} {
    set side [size::hold_side 20e-15 50e-15 1.8 2e-15 0.15 0.005 2.0]
    list [size::dip_ok 20e-15 [expr {50e-15 + [size::mim_cap $side 2e-15 0.15]}] 1.8] \
        [size::dip_ok 20e-15 [expr {50e-15 + [size::mim_cap [expr {$side - 0.005}] 2e-15 0.15]}] 1.8]
} {1 0}

test size-5.9 {hold_cap stays at the least MIM side when the plate needs no help} {
    size::hold_side 1e-15 500e-15 1.8 2e-15 0.15 0.005 2.0
} 2.0

# CHARGE LOOP
test size-6.1 {charge window is half a period less the nonoverlap} {
    size_test::near [size::charge_window 2.56e6 4e-9] [expr {0.5 / 2.56e6 - 4e-9}]
} 1

test size-6.2 {loop time constant adds both plates} {
    size_test::near [size::loop_tau 1000 1e-12 10e-15 500 30e-15] [expr {1000 * 1.01e-12 + 500 * 1.03e-12}]
} 1

test size-6.3 {five time constants must stay below the window} {
    list [size::charge_ok [expr {0.19999 * 190e-9}] 190e-9] [size::charge_ok [expr {0.2 * 190e-9}] 190e-9] \
        [size::charge_ok [expr {0.20001 * 190e-9}] 190e-9]
} {1 0 0}

test size-6.4 {width for a time constant budget} {
    list [size_test::near [size::width_for 3000 1e-12 1e-9] 3.0] \
        [catch {size::width_for 3000 1e-12 0} message] $message
} {1 1 {no time left for the device in the charge window}}

# START-UP
test size-7.1 {alpha from the window over the time constant} {
    size_test::near [size::alpha 2e-9 1e-9] [expr {1 - exp(-2.0)}]
} 1

test size-7.2 {start-up takes eight cycles just above the eight-cycle alpha and nine just below} {
    set edge [expr {1.0 - 0.01 ** (1.0 / 8)}]
    list [size::startup_cycles [expr {$edge * 1.0001}] 0.01] [size::startup_cycles [expr {$edge * 0.9999}] 0.01]
} {8 9}

test size-7.3 {start-up at the extremes} {
    list [size::startup_cycles 1.0 0.01] [size::startup_cycles 0.0 0.01] [size::startup_cycles 1e-6 0.01 100]
} {1 Inf Inf}

# BODY-SWITCH TIMING
test size-8.1 {well RC over plate RC} {
    list [size::rc_ratio 500 40e-15 500 40e-15] [size_test::near [size::rc_ratio 600 40e-15 400 40e-15] 1.5]
} {1.0 1}

test size-8.2 {series time constant adds the resistances} {
    list [size_test::near [size::series_tau {1000 500} 1e-12] 1.5e-9] [size_test::near [size::series_tau 1000 1e-12] 1e-9]
} {1 1}

# NODE MODELS
test size-9.1 {an even finger count keeps the inner terminal off the outer edge} {
    set device {cja 1.0 cjp 0.1 cjg 0.01}
    list [size_test::near [size::junction_cap $device {w 6.0 l 0.15 nf 2} zero] [expr {1.0 * 3.0 * 0.29 + 0.1 * 0.58 + 0.06}]] \
        [size_test::near [size::junction_cap $device {w 3.0 l 0.15 nf 1} zero] [expr {1.0 * 3.0 * 0.29 + 0.1 * (0.58 + 3.0) + 0.03}]]
} {1 1}

test size-9.2 {reverse-biased junction data is picked by the bias} {
    set device {cja 1.0 cjp 0 cjg 0 cja_vdd 0.5 cjp_vdd 0 cjg_vdd 0}
    size_test::near [size::junction_cap $device {w 1.0 l 0.15 nf 1} vdd] [expr {0.5 * 0.29}]
} 1

test size-9.3 {gate capacitance is the area term and two overlaps} {
    size_test::near [size::gate_cap {cox 7e-15 cov 0.3e-15} {w 2.0 l 0.15 nf 1}] [expr {7e-15 * 0.3 + 1.2e-15}]
} 1

test size-9.4 {device data comes from the nearest characterised width} {
    list [expr {[size::device $size_kit tt nmos 2.9] eq [dict get $size_kit nmos tt w3]}] \
        [expr {[size::device $size_kit tt nmos 0.6] eq [dict get $size_kit nmos tt w0.5]}]
} {1 1}

test size-9.6 {charge is a PMOS with the full supply on its gate} {
    set sizes [dict create charge {w 1.0 l 0.15 nf 1} bottom {w 2.0 l 0.15 nf 1} cascode {w 1.0 l 0.15 nf 1} \
        discharge {w 1.0 l 0.15 nf 1} gate_hold {w 0.5 l 0.15 nf 1}]
    set data [dict get $size_kit pmos ss_hot w1]
    size_test::near [dict get [size::resistances $size_kit ss_hot $sizes] charge] \
        [size::ron [dict get $data kp] [dict get $data vth] 1.0 0.15 1.62]
} 1

test size-9.7 {hold_cap loads the bottom plate, a wider charge the boosted node, a wider main the gate} {
    set base [dict merge $size::fixed {main {w 9.0 l 0.15 nf 3} follow {w 1.8 l 0.15 nf 1} charge {w 1.0 l 0.15 nf 1}
        bottom {w 2.0 l 0.15 nf 1} gate_hold {w 0.5 l 0.15 nf 1} cap_boot {w 18.0 l 18.0} cap_hold {w 7.0 l 7.0}}]
    set nodes [size::nodes $size_kit tt $base]
    set wide [size::nodes $size_kit tt [dict replace $base charge {w 3.0 l 0.15 nf 1}]]
    set wider [size::nodes $size_kit tt [dict replace $base main {w 12.0 l 0.15 nf 4}]]
    list [size_test::near [dict get $nodes chold] [size::mim_cap 7.0 2e-15 [dict get $size_kit mim tt dw]] 1e-3] \
        [expr {[dict get $nodes cbottom] > [dict get $nodes chold]}] \
        [expr {[dict get $wide ct] > [dict get $nodes ct]}] [expr {[dict get $wider cg] > [dict get $nodes cg] && [dict get $wider cbody] > [dict get $nodes cbody]}]
} {1 1 1 1}

test size-9.5 {level names carry the input in mV} {
    list [size::level_name ss_hot 1.62 1 6] [size::level_name tt 1.8 6 6]
} {ron_ss_hot_vin270mv_ohm ron_tt_vin1800mv_ohm}

# SIZED DESIGN

test size-10.1 {every size key is present and drawable} {
    set bad {}
    foreach key {nand_n nand_p inv_n inv_p charge bottom connect gate_up gate_down gate_hold cascode discharge follow main} {
        set size [dict get $size_sizes $key]
        set finger [expr {[dict get $size w] / [dict get $size nf]}]
        if {$finger < 0.42 - 1e-9 || abs($finger / 0.005 - round($finger / 0.005)) > 1e-6
                || [dict get $size l] < 0.15 || abs([dict get $size l] / 0.005 - round([dict get $size l] / 0.005)) > 1e-6} {
            lappend bad $key
        }
    }
    foreach key {cap_boot cap_hold} {
        set size [dict get $size_sizes $key]
        if {[dict get $size w] < 2.0 || [dict get $size w] != [dict get $size l]} {
            lappend bad $key
        }
    }
    set bad
} {}

test size-10.2 {main is the fewest fingers that meet the Ron target} {
    set main [dict get $size_sizes main]
    set fewer [dict replace $size_sizes main [list w [expr {[dict get $main w] - 3.0}] l 0.15 nf [expr {[dict get $main nf] - 1}]]]
    set target [expr {[dict get $size_spec ron_max] / 1.25}]
    set short [size::boot_predict $size_spec $size_kit $fewer ss_hot]
    list [expr {[dict get $size_predicted ron_ss_hot_max_ohm] <= $target}] [expr {[dict get $short ron_ss_hot_max_ohm] <= $target}]
} {1 0}

test size-10.3 {follow is about a fifth of main} {
    expr {abs([dict get $size_sizes follow w] / [dict get $size_sizes main w] - 0.2) < 0.01}
} 1

test size-10.4 {the sized design meets every limit} {
    set missed {}
    foreach row [size::boot_limits $size_spec $size_kit $size_predicted] {
        if {![lindex $row end]} {
            lappend missed [lindex $row 0]
        }
    }
    set missed
} {}

test size-10.5 {a quarter boot_cap pushes the worst Ron over ron_max} {
    expr {[dict get $size_predicted fault_quarter_ron_ss_hot_max_ohm] > [dict get $size_spec ron_max]}
} 1

test size-10.5.1 {the printed quarter-Cb Ron is the worst level at a quarter of the sized Cb} {
    set corner ss_hot
    set kit_corner [dict get $size_kit corner $corner]
    set nodes [size::nodes $size_kit $corner $size_sizes]
    set main [dict get $size_sizes main]
    set device [size::data $size_kit $corner nmos $main]
    set vdd [dict get $kit_corner vdd]
    set quarter [size::ron_levels [dict get $device kp] [dict get $device vth] [dict get $main w] [dict get $main l] \
        [expr {[dict get $nodes cb] / 4.0}] [dict get $nodes ct] [dict get $nodes cg] [dict get $nodes cbody] $vdd \
        [size::input_levels $vdd 6]]
    list [size_test::near [dict get $size_predicted fault_quarter_ron_ss_hot_max_ohm] [size::greatest $quarter] 1e-6] \
        [expr {[dict get $size_predicted fault_quarter_ron_ss_hot_max_ohm] > [dict get $size_predicted ron_ss_hot_max_ohm]}]
} {1 1}

test size-10.6 {the well follows the bottom plate with the same RC} {
    dict get $size_predicted well_plate_rc_ss_hot_ratio
} 1.0

test size-10.7 {the typical figures for the ngspice comparison are all predicted} {
    set missing {}
    foreach name {ron_tt_vin0_ohm ron_tt_vinvdd_ohm vgs_boot_tt_vin0_v vgs_boot_tt_vinvdd_v cb_charge_tau_tt_ns} {
        if {![dict exists $size_predicted $name] || ![string is double -strict [dict get $size_predicted $name]]} {
            lappend missing $name
        }
    }
    set missing
} {}

# Each limit row, just inside and just outside its bound.
test size-11.1 {every limit row flips just past its bound} {
    set wrong {}
    set rows [size::boot_limits $size_spec $size_kit $size_predicted]
    foreach row $rows {
        lassign $row name key value relation bound
        set inside [expr {$relation in {<= <} ? $bound * (1 - 1e-6) : $bound * (1 + 1e-6)}]
        set outside [expr {$relation in {<= <} ? $bound * (1 + 1e-6) : $bound * (1 - 1e-6)}]
        set good [lsearch -inline -index 0 [size::boot_limits $size_spec $size_kit [dict replace $size_predicted $key $inside]] $name]
        set poor [lsearch -inline -index 0 [size::boot_limits $size_spec $size_kit [dict replace $size_predicted $key $outside]] $name]
        if {[lindex $good end] != 1 || [lindex $poor end] != 0} {
            lappend wrong $name
        }
    }
    list [llength $rows] $wrong
} {11 {}}

test size-11.2 {the charge limit is strict: five time constants equal to the window miss} {
    set window [dict get $size_predicted charge_window_ns]
    set row [lsearch -inline -index 0 [size::boot_limits $size_spec $size_kit \
        [dict replace $size_predicted cb_charge_time_ss_hot_ns $window]] "Cb charge time, 5 tau"]
    lindex $row end
} 0

# COMMAND LINE
test size-12.1 {a good run writes the three files} {
    set out [file join $size_scratch good]
    lassign [size_test::run_size [file join $size_root size size.tcl] sky130 $out] status output
    set reader [interp create]
    $reader eval [list source [file join $out sizes.tcl]]
    $reader eval [list source [file join $out predicted.tcl]]
    set main [$reader eval {dict get $sizes boot_switch main}]
    set ron [$reader eval {dict get $predicted ron_tt_vin0_ohm}]
    interp delete $reader
    list $status [size_test::files_in $out] [dict get $main l] [expr {$ron > 0}]
} {0 {predicted.tcl size_report.txt sizes.tcl} 0.15 1}

test size-12.2 {the generated files name their generator on the first line} {
    set lines {}
    foreach name {sizes.tcl predicted.tcl} {
        set handle [open [file join $size_scratch good $name]]
        lappend lines [gets $handle]
        close $handle
    }
    set lines
} {{# generated by size/size.tcl} {# generated by size/size.tcl}}

test size-12.3 {kit nokit fails with one line and writes nothing} {
    set out [file join $size_scratch nokit]
    file mkdir $out
    lassign [size_test::run_size [file join $size_root size size.tcl] nokit $out] status output
    list $status [llength [split [string trim $output] \n]] [string match "size: unknown kit 'nokit'*" $output] [size_test::files_in $out]
} {1 1 1 {}}

test size-12.4 {a missing spec file fails and writes nothing} {
    set fake [size_test::fake_root missing]
    file delete [file join $fake spec sky130.tcl]
    set out [file join $fake out]
    lassign [size_test::run_size [file join $fake size size.tcl] sky130 $out] status output
    list $status [llength [split [string trim $output] \n]] [string match "*missing spec file*" $output] [file exists $out]
} {1 1 1 0}

test size-12.5 {a spec without ron_max fails and writes nothing} {
    set fake [size_test::fake_root no_key]
    size_test::edit_spec $fake {^dict set spec ron_max .*$} {}
    set out [file join $fake out]
    lassign [size_test::run_size [file join $fake size size.tcl] sky130 $out] status output
    list $status [string match "*has no ron_max*" $output] [file exists $out]
} {1 1 0}

test size-12.6 {a non-numeric spec value fails and writes nothing} {
    set fake [size_test::fake_root not_number]
    size_test::edit_spec $fake {^dict set spec fclk .*$} {dict set spec fclk fast}
    set out [file join $fake out]
    lassign [size_test::run_size [file join $fake size size.tcl] sky130 $out] status output
    list $status [string match "*fclk is 'fast', not a number*" $output] [file exists $out]
} {1 1 0}

test size-12.7 {vdd just above its range fails and writes nothing} {
    set fake [size_test::fake_root high_vdd]
    size_test::edit_spec $fake {^dict set spec vdd  .*$} {dict set spec vdd 1.9801}
    set out [file join $fake out]
    lassign [size_test::run_size [file join $fake size size.tcl] sky130 $out] status output
    list $status [string match "*outside vdd_range*" $output] [file exists $out]
} {1 1 0}

test size-12.8 {vdd just below its range fails and writes nothing} {
    set fake [size_test::fake_root low_vdd]
    size_test::edit_spec $fake {^dict set spec vdd  .*$} {dict set spec vdd 1.6199}
    set out [file join $fake out]
    lassign [size_test::run_size [file join $fake size size.tcl] sky130 $out] status output
    list $status [string match "*outside vdd_range*" $output] [file exists $out]
} {1 1 0}

test size-12.9 {a spec that is not valid Tcl fails and writes nothing} {
    set fake [size_test::fake_root broken]
    size_test::edit_spec $fake {^dict set spec osr .*$} "dict set spec osr \{64"
    set out [file join $fake out]
    lassign [size_test::run_size [file join $fake size size.tcl] sky130 $out] status output
    list $status [string match "*garbled*" $output] [file exists $out]
} {1 1 0}

test size-12.10 {a missing kit characterisation fails and writes nothing} {
    set fake [size_test::fake_root no_kit]
    file delete [file join $fake size kits sky130.tcl]
    set out [file join $fake out]
    lassign [size_test::run_size [file join $fake size size.tcl] sky130 $out] status output
    list $status [string match "*not characterised*" $output] [file exists $out]
} {1 1 0}

test size-12.11 {a wrong argument count fails} {
    lindex [size_test::run_size [file join $size_root size size.tcl] sky130] 0
} 1

file delete -force $size_scratch
cleanupTests
