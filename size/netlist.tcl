source [file join [file dirname [file normalize [info script]]] dicts.tcl]

namespace eval ::netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # KIT DEVICE NAMES
    variable prefix {sky130 sky130_fd_pr__}

    # OPENLOOP TIMING
    variable hold    3   ;# periods at each set-point
    variable average 1   ;# last periods of each set-point that are averaged

    # CELL TOPOLOGY
    # Each device is {name kind size-key drain gate source body}; each
    # capacitor is {name size-key top bottom}, top plate first as the MIM
    # extraction reports it.
    variable cells {}
    dict set cells boot_switch ports {vin vout clk en vdd vss}
    dict set cells boot_switch devices {
        {nand_a    nmos nand_n    ckb         clk      nand_mid    vss}
        {nand_b    nmos nand_n    nand_mid    en       vss         vss}
        {nand_c    pmos nand_p    ckb         clk      vdd         vdd}
        {nand_d    pmos nand_p    ckb         en       vdd         vdd}
        {inv_n     nmos inv_n     ck          ckb      vss         vss}
        {inv_p     pmos inv_p     ck          ckb      vdd         vdd}
        {charge    pmos charge    boot_top    gate     vdd         boot_top}
        {bottom    nmos bottom    boot_bottom ckb      vss         vss}
        {connect   pmos connect   gate        gate_ctl boot_top    boot_top}
        {gate_up   pmos gate_up   gate_ctl    gate     boot_top    boot_top}
        {gate_down nmos gate_down gate_ctl    ck       boot_bottom vss}
        {gate_hold nmos gate_hold gate_ctl    gate     boot_bottom vss}
        {cascode   nmos cascode   gate        vdd      dis_mid     vss}
        {discharge nmos discharge dis_mid     ckb      vss         vss}
        {follow    nmos follow    vin         gate     boot_bottom boot_bottom}
        {main      nmos main      vin         gate     vout        boot_bottom}
    }
    dict set cells boot_switch caps {
        {boot_cap   cap_boot boot_top    boot_bottom}
        {hold_cap   cap_hold boot_bottom vss}
    }

    # The op-amp's two halves differ only in their nets, so each device of
    # a half is listed once, with @ standing for the half's letter (p or n).
    dict set cells opamp ports {inp inn outp outn vcm p1 p1b p2 p2b preset presetb en ibias vdd vss}
    dict set cells opamp devices {
        {off_n       nmos off_n       off    en      vss    vss}
        {off_p       pmos off_p       off    en      vdd    vdd}
        {on_n        nmos on_n        on     off     vss    vss}
        {on_p        pmos on_p        on     off     vdd    vdd}
        {bias_in     pmos bias_in     nbias  off     ibias  vdd}
        {bias_diode  nmos bias_diode  nbias  nbias   vss    vss}
        {bias_off    nmos bias_off    nbias  off     vss    vss}
        {vbp_sink    nmos vbp_sink    vbp    nbias   vss    vss}
        {vbp_diode   pmos vbp_diode   vbp    vbp     vdd    vdd}
        {vbp_off     pmos vbp_off     vbp    on      vdd    vdd}
        {vbnc_source pmos vbnc_source vbnc   vbp     vdd    vdd}
        {vbnc_diode  nmos vbnc_diode  vbnc   vbnc    vss    vss}
        {vbnc_off    nmos vbnc_off    vbnc   off     vss    vss}
        {vbpc_sink   nmos vbpc_sink   vbpc   nbias   vss    vss}
        {vbpc_diode  pmos vbpc_diode  vbpc   vbpc    vdd    vdd}
        {vbpc_off    pmos vbpc_off    vbpc   on      vdd    vdd}
        {top_diode   pmos top_diode   vbt    vbt     vdd    vdd}
        {top_sink    nmos top_sink    vbt    nbias   vss    vss}
        {cmfb        nmos cmfb        vbt    ctl     vss    vss}
        {top_off     pmos top_off     vbt    on      vdd    vdd}
        {ctl_off     nmos ctl_off     ctl    off     vss    vss}
        {ctl_preset  nmos ctl_preset  ctl    preset  nbias  vss}
        {tail        pmos tail        tail   vbp     vdd    vdd}
        {input_@     pmos input       fold_@ in@     tail   tail}
        {sink_@      nmos sink        fold_@ nbias   vss    vss}
        {ncas_@      nmos ncas        o1@    vbnc    fold_@ vss}
        {top_@       pmos top         top_@  vbt     vdd    vdd}
        {pcas_@      pmos pcas        o1@    vbpc    top_@  vdd}
        {driver_@    nmos driver      out@   o1@     vss    vss}
        {load_@      pmos load        out@   vbp     supply_@ vdd}
        {cut_@       pmos cut         supply_@ preset vdd    vdd}
        {null_@      nmos null        o1@    vdd     comp_@ vss}
        {clamp_@     nmos clamp       o1@    preset  vss    vss}
        {hold_n_@    nmos hold_n      out@   preset  vcm    vss}
        {hold_p_@    pmos hold_p      out@   presetb vcm    vdd}
        {out_n_@     nmos out_n       out@   p1      sample_@ vss}
        {out_p_@     pmos out_p       out@   p1b     sample_@ vdd}
        {vcm_n_@     nmos vcm_n       vcm    p2      sample_@ vss}
        {vcm_p_@     pmos vcm_p       vcm    p2b     sample_@ vdd}
        {ctl_sw_@    nmos ctl_switch  ctl    p1      refresh_@ vss}
        {ref_sw_@    nmos ref_switch  nbias  p2      refresh_@ vss}
    }
    dict set cells opamp caps {
        {comp_cap_@    comp    comp_@    out@}
        {sense_cap_@   sense   ctl       out@}
        {refresh_cap_@ refresh refresh_@ sample_@}
    }

    # The capacitor array's units come from the pattern in the sizes, one
    # instance each, so that each unit draws its own mismatch. The dummies
    # have both plates on vss and are left out.
    dict set cells cap_array ports {sump sumn csp csn outp outn vss}
    variable unit_nets {P {cs_p sump csp} N {cs_n sumn csn} p {ci_p sump outp} n {ci_n sumn outn}}

    # CAPS BENCH
    variable caps_frequency 1e6   ;# Hz

    # DEADSTART BENCH
    variable deadstart_cycles 30     ;# clock periods of each run once vdd is up
    variable supply_ramp      1e-6   ;# s, vdd from 0 V to its value
    # Each branch that the size report gives a current for, with the key of
    # that current in the predictions and the device that carries it.
    variable branches {
        tail     tail_ua   tail
        second_p second_ua driver_p
        second_n second_ua driver_n
    }
}

proc ::netlist::number {value what {source sizes}} {
    if {![string is double -strict $value] || $value <= 0} {
        error "garbled $source: $what is '$value', not a positive number"
    }
    return $value
}

proc ::netlist::model {kit kind} {
    variable prefix
    if {![dict exists $prefix $kit]} {
        error "unknown kit '$kit'"
    }
    set names {nmos nfet_01v8 pmos pfet_01v8 cap cap_mim_m3_1}
    return [dict get $prefix $kit][dict get $names $kind]
}

proc ::netlist::size_of {sizes cell key fields} {
    if {![dict exists $sizes $cell $key]} {
        error "garbled sizes: no entry $cell $key"
    }
    set entry [dict get $sizes $cell $key]
    set values {}
    foreach field $fields {
        if {[catch {dict get $entry $field} value]} {
            error "garbled sizes: $cell $key has no $field"
        }
        lappend values [number $value "$cell $key $field"]
    }
    return $values
}

# SUBCIRCUIT
# A multi-finger device is written as nf parallel copies (m) of one
# finger, which is what the layout extracts to.
proc ::netlist::device_line {kit sizes cell device} {
    lassign $device name kind key drain gate source body
    lassign [size_of $sizes $cell $key {w l nf}] width length fingers
    if {$fingers != int($fingers)} {
        error "garbled sizes: $cell $key nf is not a whole number"
    }
    set fingers [expr {int($fingers)}]
    set finger [format %.3f [expr {double($width) / $fingers}]]
    set line "X$name $drain $gate $source $body [model $kit $kind] l=[format %.3f $length] w=$finger"
    if {$fingers > 1} {
        append line " m=$fingers"
    }
    return $line
}

proc ::netlist::cap_line {kit sizes cell cap} {
    lassign $cap name key top bottom
    lassign [size_of $sizes $cell $key {w l}] width length
    return "X$name $top $bottom [model $kit cap] w=[format %.3f $width] l=[format %.3f $length]"
}

# Every entry of a cell's list, with each entry that holds @ written once
# for each half.
proc ::netlist::entries {cell list} {
    variable cells
    set result {}
    foreach entry [dict get $cells $cell $list] {
        if {[string first @ $entry] < 0} {
            lappend result $entry
            continue
        }
        foreach half {p n} {
            lappend result [string map [list @ $half] $entry]
        }
    }
    return $result
}

# Capacitor array units, bottom row first, left to right.
proc ::netlist::array_units {kit sizes} {
    variable unit_nets
    lassign [size_of $sizes cap_array unit {w l}] width length
    if {![dict exists $sizes cap_array pattern]} {
        error "garbled sizes: no entry cap_array pattern"
    }
    set pattern [dict get $sizes cap_array pattern]
    if {[llength $pattern] < 3} {
        error "garbled sizes: the cap_array pattern has fewer than three rows"
    }
    set count {}
    set lines {}
    foreach row $pattern {
        if {![regexp {^[PNpnd]+$} $row]
                || [string length $row] != [string length [lindex $pattern 0]]} {
            error "garbled sizes: cap_array pattern row '$row'"
        }
        foreach letter [split $row ""] {
            if {$letter eq "d"} {
                continue
            }
            lassign [dict get $unit_nets $letter] group top bottom
            dict incr count $group
            lappend lines "X${group}_[dict get $count $group] $top $bottom [model $kit cap] w=[format %.3f $width] l=[format %.3f $length]"
        }
    }
    foreach group {cs_p cs_n ci_p ci_n} {
        if {![dict exists $count $group]} {
            error "garbled sizes: the cap_array pattern has no $group unit"
        }
    }
    return $lines
}

proc ::netlist::subckt {sizes cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "unknown cell '$cell'"
    }
    if {![dict exists $sizes kit]} {
        error "garbled sizes: no kit"
    }
    set kit [dict get $sizes kit]
    set lines [list ".subckt $cell [dict get $cells $cell ports]"]
    if {$cell eq "cap_array"} {
        lappend lines {*}[array_units $kit $sizes] ".ends $cell"
        return [join $lines \n]\n
    }
    foreach device [entries $cell devices] {
        lappend lines [device_line $kit $sizes $cell $device]
    }
    foreach cap [entries $cell caps] {
        lappend lines [cap_line $kit $sizes $cell $cap]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# STRESS PROBES
# Every gate-source and gate-drain pair of a cell, as the node names seen
# from a bench: ports map through the instance's connections, inner nets
# become xNAME.net.
proc ::netlist::stress_pairs {cell instance connections} {
    variable cells
    set ports [dict get $cells $cell ports]
    if {[llength $connections] != [llength $ports]} {
        error "$instance connects [llength $connections] nets to $cell, which has [llength $ports] ports"
    }
    set map {}
    foreach port $ports net $connections {
        dict set map $port $net
    }
    set pairs {}
    foreach device [entries $cell devices] {
        lassign $device name kind key drain gate source
        set nodes {}
        foreach net [list $gate $source $drain] {
            if {[dict exists $map $net]} {
                lappend nodes [dict get $map $net]
            } else {
                lappend nodes [string tolower $instance].$net
            }
        }
        lassign $nodes gate_node source_node drain_node
        lappend pairs [list $instance.$name gs $gate_node $source_node]
        lappend pairs [list $instance.$name gd $gate_node $drain_node]
    }
    return $pairs
}

proc ::netlist::stress_control {pairs} {
    set lines {"let stress_v = 0"}
    foreach pair $pairs {
        lassign $pair label kind plus minus
        lappend lines "let probe = vecmax(abs(v($plus) - v($minus)))" \
            "if probe > stress_v" \
            "  let stress_v = probe" \
            "end"
    }
    return [join $lines \n]
}

# Largest and smallest of ron_0 .. ron_N-1, and their spread in percent.
proc ::netlist::extremes_control {levels} {
    set lines {"let ron_max = ron_0" "let ron_min = ron_0"}
    for {set level 1} {$level < $levels} {incr level} {
        lappend lines \
            "if ron_$level > ron_max" "  let ron_max = ron_$level" "end" \
            "if ron_$level < ron_min" "  let ron_min = ron_$level" "end"
    }
    lappend lines "let spread = 100 * (ron_max - ron_min) / ron_min"
    return [join $lines \n]
}

# Largest forward bias of charge's source junction, vdd over boot_top, over
# every switch of the bench.
proc ::netlist::forward_control {levels} {
    set lines {"let forward_v = 0"}
    for {set level 0} {$level < $levels} {incr level} {
        lappend lines "let probe = vecmax(v(vdd) - v(x$level.boot_top))" \
            "if probe > forward_v" "  let forward_v = probe" "end"
    }
    return [join $lines \n]
}

# Period, edge and high time of each clock phase.
proc ::netlist::phase_timing {spec} {
    require $spec {fclk nonoverlap edge} spec
    set period [expr {1.0 / [dict get $spec fclk]}]
    set edge [dict get $spec edge]
    return [list $period $edge [expr {$period / 2 - [dict get $spec nonoverlap] - $edge}]]
}

# RON BENCH
proc ::netlist::template {name} {
    variable root
    return [::dicts::text [file join $root benches $name]]
}

# Each key must be in the dict and a positive number.
proc ::netlist::require {values keys what} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "garbled $what: no $key"
        }
        number [dict get $values $key] $key $what
    }
}

proc ::netlist::ron_bench {spec} {
    lassign [phase_timing $spec] period edge width
    set start 10e-9
    set cycles 8
    set last [expr {$start + ($cycles - 1) * $period}]
    set levels 7

    set instances {}
    set pairs {}
    set control {}
    for {set level 0} {$level < $levels} {incr level} {
        set fraction [format %.6f [expr {double($level) / ($levels - 1)}]]
        lappend instances \
            "Vin$level vin$level 0 {$fraction*vdd + dv/2}" \
            "Vout$level vout$level 0 {$fraction*vdd - dv/2}" \
            "X$level vin$level vout$level clk en vdd vss boot_switch"
        lappend pairs {*}[stress_pairs boot_switch X$level \
            [list vin$level vout$level clk en vdd vss]]
        lappend control \
            "meas tran current_$level avg i(Vout$level) from=\$&window_from to=\$&window_to" \
            "let ron_$level = dv_v / abs(current_$level)" \
            "echo \"ron_$level = \$&ron_$level\""
    }

    set on_from [expr {$last + $edge}]
    set map [list \
        @PERIOD@ [format %.6e $period] \
        @WIDTH@ [format %.6e $width] \
        @EDGE@ [format %.6e $edge] \
        @START@ [format %.6e $start] \
        @STOP@ [format %.6e [expr {$start + $cycles * $period}]] \
        @WINDOW_FROM@ [format %.6e [expr {$on_from + 0.4 * $width}]] \
        @WINDOW_TO@ [format %.6e [expr {$on_from + 0.95 * $width}]] \
        @OFF_FROM@ [format %.6e [expr {$on_from + $width + $edge}]] \
        @EDGE_FROM@ [format %.6e [expr {$on_from + $width}]] \
        @EDGE_TO@ [format %.6e [expr {$on_from + $width + $edge + 3e-9}]] \
        @OFF_TO@ [format %.6e [expr {$start + $cycles * $period - 2e-9}]] \
        @OFF_TO_LESS@ [format %.6e [expr {$start + $cycles * $period - 22e-9}]] \
        @TOP@ [expr {$levels - 1}] \
        @RON_EXTREMES@ [extremes_control $levels] \
        @FORWARD@ [forward_control $levels] \
        @INSTANCES@ [join $instances \n] \
        @RON@ [join $control \n] \
        @STRESS@ [stress_control $pairs]]
    return [string map $map [template ron.sp]]
}

# OPENLOOP BENCH
# One period under preset after en, then three set-points of the output,
# each held long enough for the servo to settle; figures are read over the
# last two periods of each.
proc ::netlist::openloop_bench {spec sizes} {
    variable hold
    variable average
    require $sizes {vcmx ibias load_cap} sizes
    lassign [phase_timing $spec] period edge width
    set start 5e-9
    set release [expr {$start + $period}]
    set turn [expr {$release + $hold * $period}]
    set null [expr {$turn + $hold * $period}]
    set stop [expr {$null + $hold * $period}]

    set pairs [stress_pairs opamp Xdut {inp inn outp outn vcm p1 p1b p2 p2b preset presetb en ibias vdd vss}]
    set map [list \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @LOAD@ [format %.4e [dict get $sizes load_cap]] \
        @SERVO@ 0.5 \
        @SETPOINT@ 0.2 \
        @PERIOD@ [format %.6e $period] \
        @WIDTH@ [format %.6e $width] \
        @EDGE@ [format %.6e $edge] \
        @START@ [format %.6e $start] \
        @SECOND@ [format %.6e [expr {$start + $period / 2}]] \
        @RELEASE@ [format %.6e $release] \
        @RELEASED@ [format %.6e [expr {$release + $edge}]] \
        @TURN@ [format %.6e $turn] \
        @NULL@ [format %.6e $null] \
        @TURNED@ [format %.6e [expr {$turn + 50e-9}]] \
        @RISEN@ [format %.6e [expr {$release + $edge + 50e-9}]] \
        @NULLED@ [format %.6e [expr {$null + 50e-9}]] \
        @NULL_FROM@ [format %.6e [expr {$null - $average * $period}]] \
        @NULL_TO@ [format %.6e $null] \
        @STOP@ [format %.6e $stop] \
        @MAXSTEP@ 2n \
        @HIGH_FROM@ [format %.6e [expr {$turn - $average * $period}]] \
        @HIGH_TO@ [format %.6e $turn] \
        @LOW_FROM@ [format %.6e [expr {$stop - $average * $period}]] \
        @LOW_TO@ [format %.6e $stop] \
        @STRESS@ [stress_control $pairs]]
    return [string map $map [template openloop.sp]]
}

# CAPS BENCH
proc ::netlist::caps_bench {sizes} {
    variable caps_frequency
    require $sizes vcmx sizes
    return [string map [list @FREQ@ [format %.6g $caps_frequency] @VCMX@ [dict get $sizes vcmx]] \
        [template caps.sp]]
}

# DEADSTART BENCH
# The size report's branch currents are mirror ratios of ibias, the same at
# every corner, so one set serves the deck at all of them.
proc ::netlist::hand_current {predicted key} {
    if {![dict exists $predicted opamp_${key}_tt]} {
        error "garbled predictions: no opamp_${key}_tt"
    }
    set value [number [dict get $predicted opamp_${key}_tt] opamp_${key}_tt predictions]
    dict for {name other} $predicted {
        if {[regexp "^opamp_${key}_(\\w+)\$" $name -> corner]
                && abs([number $other $name predictions] / $value - 1) > 1e-6} {
            error "the predicted $key is $other at $corner and $value at tt, and the deadstart bench takes one value"
        }
    }
    return $value
}

# A branch's current is read by checks/branches.tcl, which finds the
# devices of the given model, gate and channel nets in the netlist that
# the run simulates, because an extracted netlist renames them.
proc ::netlist::branch_token {kit device} {
    foreach entry [entries opamp devices] {
        lassign $entry name kind key drain gate source
        if {$name eq $device} {
            return "@current([model $kit $kind] $gate $drain $source)@"
        }
    }
    error "the op-amp has no device $device"
}

# Largest error in percent of NAME_ua against each hand figure, as error_pct.
proc ::netlist::error_control {names} {
    set lines {"let error_pct = 0"}
    foreach {branch value} $names {
        lappend lines "let probe = 100 * abs(${branch}_ua / [format %.6g $value] - 1)" \
            "if probe > error_pct" "  let error_pct = probe" "end"
    }
    return [join $lines \n]
}

# The end of the last clock period whose mean supply current was under 90 %
# of the final mean, supply_mean, or 0 where none was. A period's mean is
# taken because the current dips below that at every clock edge.
proc ::netlist::biased_control {run period periods} {
    set lines {"let biased = 0" "let index = 0"}
    lappend lines "while index < $periods" \
        "  let period_from = index * [format %.6e $period]" \
        "  let period_to = period_from + [format %.6e $period]" \
        "  meas tran period_mean avg supply from=\$&period_from to=\$&period_to" \
        "  if period_mean < 0.9 * supply_mean" "    let biased = 1e6 * period_to" "  end" \
        "  let index = index + 1" "end" "echo \"${run}_biased_us = \$&biased\""
    return [join $lines \n]
}

# Branch currents averaged over the last period of a run, each printed
# under the run's prefix, and their largest error against the hand figures.
proc ::netlist::branch_control {kit run from to hand pairs} {
    variable branches
    set lines {}
    set names {}
    foreach {branch key device} $branches {
        lappend lines "let $branch = [branch_token $kit $device]"
        lappend names $branch [dict get $hand $key]
    }
    lappend lines "let supply = -i(Vdd)"
    lappend names supply [dict get $hand supply_ua]
    if {$run eq "zero"} {
        lappend lines "let ctl_op = v(xdut.ctl)\[0\]" {echo "op_ctl_v = $&ctl_op"} \
            "let output_cm_op = (v(outp)\[0\] + v(outn)\[0\]) / 2" {echo "op_output_cm_v = $&output_cm_op"}
    }
    foreach {branch value} $names {
        if {$run eq "zero"} {
            lappend lines "let ${branch}_op = 1e6 * ${branch}\[0\]" \
                "echo \"op_${branch}_ua = \$&${branch}_op\""
        }
        lappend lines "meas tran ${branch}_mean avg $branch from=[format %.6e $from] to=[format %.6e $to]" \
            "let ${branch}_ua = 1e6 * ${branch}_mean" \
            "echo \"${run}_${branch}_ua = \$&${branch}_ua\""
    }
    set period [expr {$to - $from}]
    lappend lines [biased_control $run $period [expr {int(floor($to / $period + 1e-9))}]]
    lappend lines [error_control $names] {echo "branch_error_pct = $&error_pct"} \
        [stress_control $pairs] "let stress = stress_v / vdd_v" {echo "stress = $&stress"}
    return [join $lines \n]
}

proc ::netlist::deadstart_bench {spec sizes predicted} {
    variable deadstart_cycles
    variable supply_ramp
    require $spec cload spec
    require $sizes {vcmx ibias summing_cap} sizes
    require $predicted {cs_tt_ff ci_tt_ff} predictions
    set kit [dict get $sizes kit]
    set hand {}
    foreach key {tail_ua second_ua supply_ua} {
        dict set hand $key [hand_current $predicted $key]
    }

    lassign [phase_timing $spec] period edge width
    set start 5e-9
    set stop [expr {$start + $deadstart_cycles * $period}]
    set ramp_stop [expr {$supply_ramp + $deadstart_cycles * $period}]
    set pairs [stress_pairs opamp Xdut {sumn sump outp outn vcm p1 p1b p2 p2b preset presetb en ibias vdd vss}]

    set map [list \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @RAMP@ [format %.6e $supply_ramp] \
        @CS@ [format %.4e [expr {1e-15 * [dict get $predicted cs_tt_ff]}]] \
        @CI@ [format %.4e [expr {1e-15 * [dict get $predicted ci_tt_ff]}]] \
        @CP@ [format %.4e [dict get $sizes summing_cap]] \
        @LOAD@ [format %.4e [dict get $spec cload]] \
        @PERIOD@ [format %.6e $period] \
        @WIDTH@ [format %.6e $width] \
        @EDGE@ [format %.6e $edge] \
        @START@ [format %.6e $start] \
        @SECOND@ [format %.6e [expr {$start + $period / 2}]] \
        @STEP@ 1n \
        @MAXSTEP@ 2n \
        @STOP@ [format %.6e $stop] \
        @RAMP_STOP@ [format %.6e $ramp_stop] \
        @ZERO@ [branch_control $kit zero [expr {$stop - $period}] $stop $hand $pairs] \
        @RAMPED@ [branch_control $kit ramp [expr {$ramp_stop - $period}] $ramp_stop $hand $pairs]]
    return [string map $map [template deadstart.sp]]
}

# COMMAND
proc ::netlist::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc ::netlist::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        error "usage: tclsh size/netlist.tcl KIT OUTDIR"
    }
    lassign $arguments kit outdir
    set spec_path [file join $root spec $kit.tcl]
    if {![file exists $spec_path]} {
        error "unknown kit '$kit': no $spec_path"
    }
    set spec [::dicts::load $spec_path spec]
    set sizes [::dicts::load [file join $outdir sizes.tcl] sizes]
    if {[dict get $sizes kit] ne $kit} {
        error "sizes in $outdir are for [dict get $sizes kit], not $kit"
    }
    set predicted [::dicts::load [file join $outdir predicted.tcl] predicted]

    # Build every text before writing any, so bad input leaves nothing behind.
    set outputs {}
    dict set outputs netlist/boot_switch.spice \
        "* boot_switch, written by size/netlist.tcl\n[subckt $sizes boot_switch]"
    dict set outputs netlist/opamp.spice \
        "* opamp, written by size/netlist.tcl\n[subckt $sizes opamp]"
    dict set outputs netlist/cap_array.spice \
        "* cap_array, written by size/netlist.tcl\n[subckt $sizes cap_array]"
    dict set outputs benches/ron.sp [ron_bench $spec]
    dict set outputs benches/openloop.sp [openloop_bench $spec $sizes]
    dict set outputs benches/caps.sp [caps_bench $sizes]
    dict set outputs benches/deadstart.sp [deadstart_bench $spec $sizes $predicted]
    dict for {name text} $outputs {
        write_file [file join $outdir $name] $text
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::netlist::main $::argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
