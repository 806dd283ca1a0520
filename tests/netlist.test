package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root size netlist.tcl]

proc sizes_case {} {
    return [::dicts::load [file join $::root tests cases sizes_sky130.tcl] sizes]
}

proc scratch {} {
    set folder [file join [temporaryDirectory] netlist_[pid]_[clock clicks]]
    file mkdir $folder
    return $folder
}

proc run_command {arguments} {
    set status [catch {exec [info nameofexecutable] [file join $::root size netlist.tcl] {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc run_ngspice {deck} {
    set folder [scratch]
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b $path 2>@1} output
    file delete -force $folder
    return $output
}

proc echoed {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {
        error "no $name in ngspice output"
    }
    return $value
}

# SUBCIRCUIT
test subckt-ports {the subcircuit carries the cell's ports in order} -body {
    lindex [split [::netlist::subckt [sizes_case] boot_switch] \n] 0
} -result {.subckt boot_switch vin vout clk en vdd vss}

test subckt-every-device {every device and capacitor is written once with a kit model} -body {
    set text [::netlist::subckt [sizes_case] boot_switch]
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^X\S+ .* sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1) } $line]} {
            incr count
        }
    }
    set expected [expr {[llength [dict get $::netlist::cells boot_switch devices]] \
        + [llength [dict get $::netlist::cells boot_switch caps]]}]
    expr {$count == $expected}
} -result 1

test subckt-fingers {a multi-finger device is m copies of one finger} -body {
    set sizes [sizes_case]
    dict set sizes boot_switch main {w 9.0 l 0.15 nf 3}
    regexp -inline -line {^Xmain .*$} [::netlist::subckt $sizes boot_switch]
} -result {{Xmain vin gate vout boot_bottom sky130_fd_pr__nfet_01v8 l=0.150 w=3.000 m=3}}

test subckt-single-finger {one finger carries no multiplier} -body {
    regexp -inline -line {^Xfollow .*$} [::netlist::subckt [sizes_case] boot_switch]
} -result {{Xfollow vin gate boot_bottom boot_bottom sky130_fd_pr__nfet_01v8 l=0.150 w=2.000}}

test subckt-mim-top-first {the MIM top plate is written first} -body {
    regexp -inline -line {^Xboot_cap \S+ \S+} [::netlist::subckt [sizes_case] boot_switch]
} -result {{Xboot_cap boot_top boot_bottom}}

test subckt-isolated-well {only main and follow have their body on boot_bottom} -body {
    set found {}
    foreach line [split [::netlist::subckt [sizes_case] boot_switch] \n] {
        if {[regexp {^X(\S+) \S+ \S+ \S+ boot_bottom sky130_fd_pr__nfet} $line -> name]} {
            lappend found $name
        }
    }
    lsort $found
} -result {follow main}

# GARBLED SIZES
test sizes-missing-entry {a missing size entry is an error} -body {
    set sizes [sizes_case]
    dict unset sizes boot_switch follow
    ::netlist::subckt $sizes boot_switch
} -returnCodes error -match glob -result {*no entry boot_switch follow*}

test sizes-not-a-number {a width that is not a number is an error} -body {
    set sizes [sizes_case]
    dict set sizes boot_switch main {w wide l 0.15 nf 4}
    ::netlist::subckt $sizes boot_switch
} -returnCodes error -match glob -result {*main w is 'wide'*}

test sizes-zero-width {a width of zero is an error} -body {
    set sizes [sizes_case]
    dict set sizes boot_switch main {w 0 l 0.15 nf 4}
    ::netlist::subckt $sizes boot_switch
} -returnCodes error -match glob -result {*not a positive number*}

test sizes-fractional-fingers {a finger count that is not whole is an error} -body {
    set sizes [sizes_case]
    dict set sizes boot_switch main {w 8 l 0.15 nf 2.5}
    ::netlist::subckt $sizes boot_switch
} -returnCodes error -match glob -result {*nf is not a whole number*}

test sizes-unknown-kit {a kit that is not on the machine is an error} -body {
    set sizes [sizes_case]
    dict set sizes kit nokit
    ::netlist::subckt $sizes boot_switch
} -returnCodes error -result {unknown kit 'nokit'}

test sizes-unknown-cell {an unknown cell is an error} -body {
    ::netlist::subckt [sizes_case] opamp_nothing
} -returnCodes error -result {unknown cell 'opamp_nothing'}

# STRESS PROBES
test stress-pairs-count {two pairs a device, from every instance} -body {
    llength [::netlist::stress_pairs boot_switch X3 {vin3 vout3 clk en vdd vss}]
} -result [expr {2 * [llength [dict get $::netlist::cells boot_switch devices]]}]

test stress-pairs-mapping {ports map to bench nets, inner nets to the instance} -body {
    set pairs [::netlist::stress_pairs boot_switch X3 {vin3 vout3 clk en vdd vss}]
    lsearch -inline -all -index 0 $pairs X3.main
} -result {{X3.main gs x3.gate vout3} {X3.main gd x3.gate vin3}}

test stress-pairs-wrong-count {an instance with too few nets is an error} -body {
    ::netlist::stress_pairs boot_switch X1 {vin vout clk}
} -returnCodes error -match glob -result {*connects 3 nets*}

# The stress block must keep the greatest of all probes whichever comes first.
foreach {name order} {first {{a z} {b z}} last {{b z} {a z}}} {
    test stress-greatest-$name "the greatest voltage wins when it comes $name" -body {
        set pairs {}
        foreach pair $order {
            lappend pairs [list probe gs {*}$pair]
        }
        set deck "* stress order\nVa a 0 pwl(0 0 1n 2.5 2n 0)\nVb b 0 pwl(0 0 1n 1.5 2n 0)\nVz z 0 0\nR1 a 0 1k\nR2 b 0 1k\n"
        append deck ".control\ntran 0.1n 2n\n[::netlist::stress_control $pairs]\necho \"stress_v = \$&stress_v\"\n.endc\n.end\n"
        format %.3f [echoed [run_ngspice $deck] stress_v]
    } -result 2.500
}

# RON EXTREMES
foreach {name values} {rising {60 70 90} falling {90 70 60} middle {70 90 60}} {
    test extremes-$name "largest, smallest and spread of $values" -body {
        set deck "* extremes\nR1 a 0 1\nV1 a 0 1\n.control\nop\n"
        foreach value $values level {0 1 2} {
            append deck "let ron_$level = $value\n"
        }
        append deck "[::netlist::extremes_control 3]\necho \"ron_max = \$&ron_max\"\necho \"ron_min = \$&ron_min\"\necho \"spread = \$&spread\"\n.endc\n.end\n"
        set output [run_ngspice $deck]
        list [echoed $output ron_max] [echoed $output ron_min] [format %.1f [echoed $output spread]]
    } -result {90 60 50.0}
}

# RON BENCH
proc spec_case {} {
    return [::dicts::load [file join $::root spec sky130.tcl] spec]
}

test ron-bench-levels {the bench holds seven switches from 0 to VDD} -body {
    set deck [::netlist::ron_bench [spec_case]]
    list [regexp -all -line {^X\d+ vin\d+ vout\d+ clk en vdd vss boot_switch$} $deck] \
        [regexp -line {^Vin6 vin6 0 \{1.000000\*vdd} $deck] \
        [regexp -line {^Vin0 vin0 0 \{0.000000\*vdd} $deck]
} -result {7 1 1}

test ron-bench-window {the measuring window lies inside the last on phase} -body {
    set spec [spec_case]
    set deck [::netlist::ron_bench $spec]
    regexp {pulse\(0 \{vdd\} (\S+) (\S+) \S+ (\S+) (\S+)\)} $deck -> start edge width period
    regexp -line {^let window_from = (\S+)} $deck -> from
    regexp -line {^let window_to = (\S+)} $deck -> to
    regexp {tran \S+ (\S+)} $deck -> stop
    set cycles [expr {round(($stop - $start) / $period)}]
    set rise [expr {$start + ($cycles - 1) * $period}]
    list [expr {$from > $rise + $edge}] [expr {$to < $rise + $edge + $width}] [expr {$to > $from}]
} -result {1 1 1}

test ron-bench-off-edge {the turn-off charge window spans the last falling edge of clk} -body {
    set spec [spec_case]
    set deck [::netlist::ron_bench $spec]
    regexp {pulse\(0 \{vdd\} (\S+) (\S+) \S+ (\S+) (\S+)\)} $deck -> start edge width period
    regexp {tran \S+ (\S+)} $deck -> stop
    regexp -line {^meas tran off_vin integ i\(Vin6\) from=(\S+) to=(\S+)$} $deck -> from to
    regexp -line {^meas tran off_vout integ i\(Vout6\) from=(\S+) to=(\S+)$} $deck -> vout_from vout_to
    set cycles [expr {round(($stop - $start) / $period)}]
    set fall [expr {$start + ($cycles - 1) * $period + $edge + $width}]
    list [expr {abs($from - $fall) < 1e-12}] [expr {$to > $fall + $edge && $to < $stop}] \
        [expr {$vout_from == $from && $vout_to == $to}]
} -result {1 1 1}

test ron-bench-no-fclk {a spec without fclk is an error} -body {
    set spec [spec_case]
    dict unset spec fclk
    ::netlist::ron_bench $spec
} -returnCodes error -result {garbled spec: no fclk}

test ron-bench-garbled-edge {a spec whose edge is not a number is an error} -body {
    set spec [spec_case]
    dict set spec edge fast
    ::netlist::ron_bench $spec
} -returnCodes error -match glob -result {*edge is 'fast'*}

# OP-AMP SUBCIRCUIT
test opamp-halves {each device of a half is written once for p and once for n} -body {
    set text [::netlist::subckt [sizes_case] opamp]
    list [regexp -inline -line {^Xinput_p .*$} $text] [regexp -inline -line {^Xinput_n .*$} $text] \
        [string first @ $text]
} -result {{{Xinput_p fold_p inp tail tail sky130_fd_pr__pfet_01v8 l=1.000 w=3.960 m=8}} {{Xinput_n fold_n inn tail tail sky130_fd_pr__pfet_01v8 l=1.000 w=3.960 m=8}} -1}

test opamp-shared-once {a shared device is written once} -body {
    llength [regexp -all -inline -line {^Xtail } [::netlist::subckt [sizes_case] opamp]]
} -result 1

# OPENLOOP BENCH
proc openloop_deck {} {
    return [::netlist::openloop_bench [spec_case] [sizes_case]]
}

test openloop-inputs-at-vcmx {both inputs sit at vcmx, apart by the servo's drive} -body {
    set deck [openloop_deck]
    regexp -line {^\.param vcmx = (\S+)$} $deck -> vcmx
    list [expr {$vcmx == [dict get [sizes_case] vcmx]}] \
        [regexp -line {^Binp 0 inp I = \(vcmx \+ v\(drive\)/2\)/source_resistance$} $deck] \
        [regexp -line {^Binn 0 inn I = \(vcmx - v\(drive\)/2\)/source_resistance$} $deck] \
        [regexp -line {^Rinp inp 0 \{source_resistance\}$} $deck] \
        [regexp -line {^Rinn inn 0 \{source_resistance\}$} $deck] \
        [regexp -line {^Xdut inp inn outp outn } $deck]
} -result {1 1 1 1 1 1}

test openloop-servo-sense {the drive grows as the output falls short of the target} -body {
    regexp -inline -line {^Bdrive .*$} [openloop_deck]
} -result {{Bdrive drive 0 V = servo*(v(target) - v(outp) + v(outn))}}

test openloop-windows {each average ends with its set-point and spans whole periods} -body {
    set deck [openloop_deck]
    regexp {Vp1 p1 0 pulse\(0 \{vdd\} \S+ \S+ \S+ \S+ (\S+)\)} $deck -> period
    regexp -line {^Vtarget target 0 pwl\(0 0 \S+ 0 \S+ \{setpoint\} (\S+) \{setpoint\} \S+ 0 (\S+) 0 \S+ \{-setpoint\}\)$} $deck -> turn null
    regexp {tran \S+ (\S+)} $deck -> stop
    set result {}
    foreach {name end} [list high $turn null $null low $stop] {
        regexp -line "^meas tran input_$name avg input from=(\\S+) to=(\\S+)\$" $deck -> from to
        set periods [expr {($to - $from) / $period}]
        lappend result [expr {abs($to - $end) < 1e-12}] [expr {abs($periods - round($periods)) < 1e-4 && round($periods) >= 1}]
    }
    set result
} -result {1 1 1 1 1 1}

test openloop-no-vcmx {sizes without vcmx are an error} -body {
    set sizes [sizes_case]
    dict unset sizes vcmx
    ::netlist::openloop_bench [spec_case] $sizes
} -returnCodes error -result {garbled sizes: no vcmx}

test openloop-garbled-load {a load that is not a number is an error} -body {
    set sizes [sizes_case]
    dict set sizes load_cap 2p
    ::netlist::openloop_bench [spec_case] $sizes
} -returnCodes error -result {garbled sizes: load_cap is '2p', not a positive number}

# DEADSTART BENCH
proc predicted_case {} {
    return [::dicts::load [file join $::root tests cases predicted_opamp.tcl] predicted]
}

proc deadstart_deck {} {
    return [::netlist::deadstart_bench [spec_case] [sizes_case] [predicted_case]]
}

test deadstart-network {Ci of the p half closes the loop from outp onto the op-amp's inn} -body {
    set deck [deadstart_deck]
    list [regexp -line {^Cip sump outp } $deck] [regexp -line {^Cin sumn outn } $deck] \
        [regexp -line {^Xdut sumn sump outp outn vcm p1 p1b p2 p2b preset presetb en ibias ready vdd vss opamp$} $deck]
} -result {1 1 1}

test deadstart-no-preset {preset stays low and en follows vdd in both runs} -body {
    set deck [deadstart_deck]
    list [regexp -line {^Vpreset preset 0 0$} $deck] [regexp -line {^Vpresetb presetb vdd 0$} $deck] \
        [regexp -line {^Ven en vdd 0$} $deck]
} -result {1 1 1}

test deadstart-runs {the first run solves its operating point, the second ramps vdd from every node at 0 V} -body {
    set deck [deadstart_deck]
    set lines [split $deck \n]
    set runs [lsearch -all -inline -regexp $lines {^tran }]
    list [llength $runs] [regexp { uic$} [lindex $runs 0]] [regexp { uic$} [lindex $runs 1]] \
        [expr {[lsearch $lines {alterparam ramp = 1}] < [lsearch $lines reset]}] \
        [regexp -line {^Vdd vdd 0 pwl\(0 \{vdd\*\(1-ramp\)\} 1.000000e-06 \{vdd\}\)$} $deck]
} -result {2 0 1 1 1}

test deadstart-windows {each run's figures are averaged over its last clock period} -body {
    set deck [deadstart_deck]
    regexp {Vphase1 phase1 0 pulse\(0 1 \S+ \S+ \S+ \S+ (\S+)\)} $deck -> period
    set stops [regexp -all -inline -line {^tran \S+ (\S+)} $deck]
    set result {}
    foreach {line stop} $stops run {zero ramp} {
        regexp -line "^meas tran tail_mean avg tail from=(\\S+) to=(\\S+)\$" \
            [string range $deck [string first "tran 1n $stop" $deck] end] -> from to
        lappend result [expr {abs($to - $stop) < 1e-12}] [expr {abs(($to - $from) / $period - 1) < 1e-4}]
    }
    set result
} -result {1 1 1 1}

test deadstart-branches {each branch is read from the device that carries it} -body {
    regexp -all -inline -line {^let (?:tail|second_p|second_n) = .*$} [deadstart_deck]
} -result {{let tail = @current(sky130_fd_pr__pfet_01v8 vbp tail vdd)@} {let second_p = @current(sky130_fd_pr__nfet_01v8 o1p outp vss)@} {let second_n = @current(sky130_fd_pr__nfet_01v8 o1n outn vss)@} {let tail = @current(sky130_fd_pr__pfet_01v8 vbp tail vdd)@} {let second_p = @current(sky130_fd_pr__nfet_01v8 o1p outp vss)@} {let second_n = @current(sky130_fd_pr__nfet_01v8 o1n outn vss)@}}

test deadstart-hand {the errors are taken against the size report's currents} -body {
    regexp -all -inline -line {^let probe = 100 \* abs\(\S+ / \S+ - 1\)$} [deadstart_deck]
} -result {{let probe = 100 * abs(tail_ua / 11.2294 - 1)} {let probe = 100 * abs(second_p_ua / 41.7582 - 1)} {let probe = 100 * abs(second_n_ua / 41.7582 - 1)} {let probe = 100 * abs(supply_ua / 133.31 - 1)} {let probe = 100 * abs(tail_ua / 11.2294 - 1)} {let probe = 100 * abs(second_p_ua / 41.7582 - 1)} {let probe = 100 * abs(second_n_ua / 41.7582 - 1)} {let probe = 100 * abs(supply_ua / 133.31 - 1)}}

# The largest error is picked whichever branch carries it, and a current
# above its hand figure counts as much as one below it.
foreach {name values expected} {
    tail-low     {9 41.7582 41.7582 133.31}  19.853
    supply-high  {11.2294 41.7582 41.7582 160} 20.021
    second-low   {11.2294 41.7582 20 133.31}  52.105
    all-exact    {11.2294 41.7582 41.7582 133.31} 0.000
} {
    test deadstart-error-$name "largest branch error with currents $values" -body {
        set names {tail 11.2294 second_p 41.7582 second_n 41.7582 supply 133.31}
        set deck "* errors\nR1 a 0 1\nV1 a 0 1\n.control\nop\n"
        foreach {branch hand} $names value $values {
            append deck "let ${branch}_ua = $value\n"
        }
        append deck "[::netlist::error_control $names]\necho \"error_pct = \$&error_pct\"\n.endc\n.end\n"
        format %.3f [echoed [run_ngspice $deck] error_pct]
    } -result $expected
}

# A supply current at 50 % of its final value until the rise, then at it.
# With the rise at 2.5 us the third period's mean is 75 %. With the rise at
# 1.25 us the second period's mean is 87.5 %, just under 90 %, and at 1.15 us
# it is 92.5 %, just over, so the answer moves from 2 us to 1 us.
foreach {name rise expected} {late 2.5u 3 under 1.25u 2 over 1.15u 1} {
    test deadstart-biased-$name "the supply counts as biased after the last period under 90 % (rise at $rise)" -body {
        set deck "* biased\nV1 a 0 pwl(0 0.5 $rise 0.5 [expr {[string trimright $rise u] + 0.001}]u 1)\nR1 a 0 1\n.control\ntran 1n 6u\n"
        append deck "let supply = v(a)\nmeas tran supply_mean avg supply from=5u to=6u\n"
        append deck "[::netlist::biased_control zero 1e-6 6]\n.endc\n.end\n"
        format %.3f [echoed [run_ngspice $deck] zero_biased_us]
    } -result [format %.3f $expected]
}

test deadstart-biased-never {a supply at its final value from the start is biased at 0} -body {
    set deck "* biased\nV1 a 0 1\nR1 a 0 1\n.control\ntran 1n 6u\nlet supply = v(a)\nmeas tran supply_mean avg supply from=5u to=6u\n"
    append deck "[::netlist::biased_control ramp 1e-6 6]\n.endc\n.end\n"
    format %.3f [echoed [run_ngspice $deck] ramp_biased_us]
} -result 0.000

test deadstart-operating-point {only the first run prints its operating point, ctl and the outputs' common mode among it} -body {
    set deck [deadstart_deck]
    set ramp [string first "alterparam ramp = 1" $deck]
    list [regexp -all -line {^echo "op_\S+ = } [string range $deck 0 $ramp]] \
        [regexp -all -line {^echo "op_\S+ = } [string range $deck $ramp end]] \
        [regexp -line {^let ctl_op = v\(xdut.ctl\)\[0\]$} $deck]
} -result {6 0 1}

test deadstart-hand-corner-apart {a hand current 2e-6 apart at another corner is refused} -body {
    set predicted [predicted_case]
    dict set predicted opamp_tail_ua_ss_hot [expr {11.2294 * (1 + 2e-6)}]
    ::netlist::deadstart_bench [spec_case] [sizes_case] $predicted
} -returnCodes error -match glob -result {the predicted tail_ua is * at ss_hot and 11.2294 at tt, and the deadstart bench takes one value}

test deadstart-hand-corner-close {a hand current 0.5e-6 apart at another corner is taken} -body {
    set predicted [predicted_case]
    dict set predicted opamp_tail_ua_ss_hot [expr {11.2294 * (1 + 0.5e-6)}]
    regexp -line {abs\(tail_ua / 11.2294 - 1\)} [::netlist::deadstart_bench [spec_case] [sizes_case] $predicted]
} -result 1

test deadstart-no-hand {predictions without a branch current are an error} -body {
    set predicted [predicted_case]
    dict unset predicted opamp_second_ua_tt
    ::netlist::deadstart_bench [spec_case] [sizes_case] $predicted
} -returnCodes error -result {garbled predictions: no opamp_second_ua_tt}

test deadstart-garbled-hand {a branch current that is not a number is an error} -body {
    set predicted [predicted_case]
    dict set predicted opamp_supply_ua_tt lots
    ::netlist::deadstart_bench [spec_case] [sizes_case] $predicted
} -returnCodes error -result {garbled predictions: opamp_supply_ua_tt is 'lots', not a positive number}

test deadstart-no-summing-cap {sizes without the summing-node capacitance are an error} -body {
    set sizes [sizes_case]
    dict unset sizes summing_cap
    ::netlist::deadstart_bench [spec_case] $sizes [predicted_case]
} -returnCodes error -result {garbled sizes: no summing_cap}

test deadstart-unknown-device {a branch on a device the op-amp lacks is an error} -body {
    ::netlist::branch_token sky130 driver_q
} -returnCodes error -result {the op-amp has no device driver_q}

# CAPACITOR ARRAY
proc array_units {sizes} {
    set counts {}
    foreach line [split [::netlist::subckt $sizes cap_array] \n] {
        if {[regexp {^X(cs|ci)_([pn])_\d+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=4.940 l=4.940$} $line -> kind half top bottom]} {
            dict lappend counts ${kind}_$half [list $top $bottom]
        }
    }
    set result {}
    foreach group {cs_p cs_n ci_p ci_n} {
        lappend result $group [llength [dict get $counts $group]] [lsort -unique [dict get $counts $group]]
    }
    return $result
}

test array-ports {the array's subcircuit carries its ports in order} -body {
    lindex [split [::netlist::subckt [sizes_case] cap_array] \n] 0
} -result {.subckt cap_array sump sumn topp topn csp csn outp outn vss}

test array-units {one instance per unit of the pattern, Cs on its own top-plate net, Ci on the summing node} -body {
    array_units [sizes_case]
} -result {cs_p 67 {{topp csp}} cs_n 67 {{topn csn}} ci_p 78 {{sump outp}} ci_n 78 {{sumn outn}}}

test array-unit-less {a Ci unit taken out of the pattern is taken out of the netlist} -body {
    set sizes [sizes_case]
    set pattern [dict get $sizes cap_array pattern]
    set row [lindex $pattern 1]
    set at [string first p $row]
    lset pattern 1 [string replace $row $at $at d]
    dict set sizes cap_array pattern $pattern
    lrange [array_units $sizes] 6 7
} -result {ci_p 77}

test array-no-pattern {sizes without a pattern are an error} -body {
    set sizes [sizes_case]
    dict unset sizes cap_array pattern
    ::netlist::subckt $sizes cap_array
} -returnCodes error -result {garbled sizes: no entry cap_array pattern}

test array-garbled-row {a pattern row with another letter is an error} -body {
    set sizes [sizes_case]
    set pattern [dict get $sizes cap_array pattern]
    lset pattern 2 [string replace [lindex $pattern 2] 3 3 x]
    dict set sizes cap_array pattern $pattern
    ::netlist::subckt $sizes cap_array
} -returnCodes error -match glob -result {garbled sizes: cap_array pattern row *}

test array-group-missing {a pattern without one group is an error} -body {
    set sizes [sizes_case]
    dict set sizes cap_array pattern [string map {n d} [dict get $sizes cap_array pattern]]
    ::netlist::subckt $sizes cap_array
} -returnCodes error -result {garbled sizes: the cap_array pattern has no ci_n unit}

test array-no-unit {sizes without the unit's width are an error} -body {
    set sizes [sizes_case]
    dict set sizes cap_array unit {l 4.94}
    ::netlist::subckt $sizes cap_array
} -returnCodes error -result {garbled sizes: cap_array unit has no w}

# CAPS BENCH
# The deck run on a stand-in array of plain capacitors with known values,
# with capacitance to ground on every plate and coupling across the halves:
# each half's Cs/Ci comes out, in the order p then n, and neither the
# ground parasitics nor the other half enter.
test caps-stand-in {the caps bench reads Cs/Ci of each half, p first, Cs into its top plate and the summing node} -body {
    set deck [::netlist::caps_bench [sizes_case]]
    set stand_in {
.subckt cap_array sump sumn topp topn csp csn outp outn vss
Csp topp csp 3p
Cxp sump csp 0.3p
Ctp topp vss 2p
Cip sump outp 4p
Csn topn csn 2p
Cin sumn outn 5p
Cx1 topp csn 0.5p
Cx2 sumn outp 0.5p
Cg1 sump vss 7p
Cg2 csp vss 9p
Cg3 outn vss 9p
.ends cap_array
}
    set deck [string map [list "Xdut sump" "$stand_in\nXdut sump"] $deck]
    set deck [string map {"{vdd/2}" 0.9} $deck]
    set output [run_ngspice $deck]
    set ratios [regexp -all -inline -line {^ratio = (\S+)$} $output]
    list [format %.4f [lindex $ratios 1]] [format %.4f [lindex $ratios 3]] \
        [format %.1f [echoed $output cs_p_ff]] [format %.1f [echoed $output ci_n_ff]]
} -result {0.8250 0.4000 3300.0 5000.0}

test caps-no-vcmx {sizes without vcmx are an error} -body {
    set sizes [sizes_case]
    dict unset sizes vcmx
    ::netlist::caps_bench $sizes
} -returnCodes error -result {garbled sizes: no vcmx}

# COMMAND
test command-writes {the command writes the netlist and the bench} -body {
    set folder [scratch]
    file copy [file join $::root tests cases sizes_sky130.tcl] [file join $folder sizes.tcl]
    file copy [file join $::root tests cases predicted_opamp.tcl] [file join $folder predicted.tcl]
    lassign [run_command [list sky130 $folder]] status output
    set result [list $status [file exists $folder/netlist/boot_switch.spice] [file exists $folder/benches/ron.sp] \
        [file exists $folder/netlist/opamp.spice] [file exists $folder/benches/openloop.sp] \
        [file exists $folder/benches/deadstart.sp]]
    file delete -force $folder
    set result
} -result {0 1 1 1 1 1}

test command-missing-predictions {missing predictions fail and write nothing} -body {
    set folder [scratch]
    file copy [file join $::root tests cases sizes_sky130.tcl] [file join $folder sizes.tcl]
    lassign [run_command [list sky130 $folder]] status output
    set result [list $status [string match {*cannot read*predicted.tcl*} $output] \
        [lsort [glob -nocomplain -tails -directory $folder *]]]
    file delete -force $folder
    set result
} -result {1 1 sizes.tcl}

test command-nokit {the kit nokit fails and writes nothing} -body {
    set folder [scratch]
    file copy [file join $::root tests cases sizes_sky130.tcl] [file join $folder sizes.tcl]
    lassign [run_command [list nokit $folder]] status output
    set result [list $status [string match *nokit* $output] [lsort [glob -nocomplain -tails -directory $folder *]]]
    file delete -force $folder
    set result
} -result {1 1 sizes.tcl}

test command-missing-sizes {missing sizes fail and write nothing} -body {
    set folder [scratch]
    lassign [run_command [list sky130 $folder]] status output
    set result [list $status [string match {*cannot read*sizes.tcl*} $output] [glob -nocomplain -directory $folder *]]
    file delete -force $folder
    set result
} -result {1 1 {}}

test command-garbled-sizes {garbled sizes fail and write nothing} -body {
    set folder [scratch]
    set channel [open $folder/sizes.tcl w]
    puts $channel "dict set sizes kit sky130\nset broken \[expr 1 +"
    close $channel
    lassign [run_command [list sky130 $folder]] status output
    set result [list $status [string match *garbled* $output] [lsort [glob -nocomplain -tails -directory $folder *]]]
    file delete -force $folder
    set result
} -result {1 1 sizes.tcl}

test command-usage {a wrong argument count is an error} -body {
    lindex [run_command {sky130}] 0
} -result 1

cleanupTests
