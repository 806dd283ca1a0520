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
    dict set cells opamp ports {inp inn outp outn vcm p1 p1b p2 p2b preset presetb en ibias ready vdd vss}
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
        {vbnc_cap    pmos vbnc_cap    vdd    vbnc    vdd    vdd}
        {vbpc_sink   nmos vbpc_sink   vbpc   nbias   vss    vss}
        {vbpc_diode  pmos vbpc_diode  vbpc   vbpc    vdd    vdd}
        {vbpc_off    pmos vbpc_off    vbpc   on      vdd    vdd}
        {top_diode   pmos top_diode   vbt    vbt     vdd    vdd}
        {top_sink    nmos top_sink    vbt    nbias   vss    vss}
        {cmfb        nmos cmfb        vbt    ctl     vss    vss}
        {ready_up    pmos ready_up    ready  vbp     vdd    vdd}
        {ready_down  nmos ready_down  ready  nbias   vss    vss}
        {ready_off   nmos ready_off   ready  off     vss    vss}
        {ready_cap   pmos ready_cap   vdd    ready   vdd    vdd}
        {null_source pmos null_source vbnull vbp     vdd    vdd}
        {null_diode  nmos null_diode  vbnull vbnull  null_mid vss}
        {null_level  nmos null_level  null_mid null_mid vss vss}
        {null_off    nmos null_off    vbnull off     vss    vss}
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
        {null_@      nmos null        o1@    vbnull  comp_@ vss}
        {clamp_@     nmos clamp       o1@    preset  vss    vss}
        {o1_off_@    nmos o1_off      o1@    off     vss    vss}
        {hold_n_@    nmos hold_n      out@   preset  vcm    vss}
        {hold_p_@    pmos hold_p      out@   presetb vcm    vdd}
        {out_n_@     nmos out_n       out@   p1      sample_@ vss}
        {out_p_@     pmos out_p       out@   p1b     sample_@ vdd}
        {vcm_n_@     nmos vcm_n       vcm    p2      sample_@ vss}
        {vcm_p_@     pmos vcm_p       vcm    p2b     sample_@ vdd}
        {ctl_sw_@    nmos ctl_switch  ctl    p1      refresh_@ vss}
        {ctl_swp_@   pmos ctl_switch_p ctl   p1b     refresh_@ vdd}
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
    dict set cells cap_array ports {sump sumn topp topn csp csn outp outn vss}
    variable unit_nets {P {cs_p topp csp} N {cs_n topn csn} p {ci_p sump outp} n {ci_n sumn outn}}

    # S2 and S4: an NMOS on its phase, and a second one that the preset
    # closes.
    dict set cells plain_switch ports {a b clk preset vss}
    dict set cells plain_switch devices {
        {main   nmos main   a clk    b vss}
        {preset nmos preset a preset b vss}
    }

    # Holds the Cs bottom plate at vcm while en is low, when S3 is off.
    dict set cells keeper ports {a b hold vss}
    dict set cells keeper devices {
        {keep nmos keep a hold b vss}
    }

    # Clock gating and the preset. The op-amp's ready rises once vbp has come
    # down far enough for a replica PMOS to beat a replica NMOS at nbias,
    # that is once the bias has started. Three latches, on p1, p2 and p1,
    # carry it along; each stores on s, with r its inverse and q its
    # buffered copy, and is cleared while en is low. The preset is high from
    # en rising until latch 3 takes ready, at the second rise of p1 after
    # the bias has started, so the stage is held while the bias starts
    # however slowly the supply comes up. run enables the bootstrapped
    # switches only once the preset has fallen, because a switch that turns
    # off before its Cb is full drops boot_top under vdd and forward-biases
    # the charge device's source junction. hold, its inverse, drives the
    # keepers. The CMFB's p1 switches take p1cm = AND(p1, q3), so they stay
    # open until the preset falls: in power-down the outputs drift to vss
    # while the CMFB's sample nodes keep vcm, and a p1 that joined the two as
    # en rose would kick the refresh nodes under vss.
    dict set cells logic ports {en ready p1 p2 p1g p1cm p1cmb p2g p2b preset presetb run hold vdd vss}
    set logic {
        {nand1_a nmos nand_n p1b  p1  nand1_m vss}
        {nand1_b nmos nand_n nand1_m en vss   vss}
        {nand1_c pmos nand_p p1b  p1  vdd     vdd}
        {nand1_d pmos nand_p p1b  en  vdd     vdd}
        {inv1_n  nmos drive_n p1g p1b vss     vss}
        {inv1_p  pmos drive_p p1g p1b vdd     vdd}
        {nand2_a nmos nand_n p2b  p2  nand2_m vss}
        {nand2_b nmos nand_n nand2_m en vss   vss}
        {nand2_c pmos nand_p p2b  p2  vdd     vdd}
        {nand2_d pmos nand_p p2b  en  vdd     vdd}
        {inv2_n  nmos drive_n p2g p2b vss     vss}
        {inv2_p  pmos drive_p p2g p2b vdd     vdd}
        {enb_n   nmos inv_n  enb  en  vss     vss}
        {enb_p   pmos inv_p  enb  en  vdd     vdd}
        {readyb_n nmos inv_n readyb ready vss vss}
        {readyb_p pmos inv_p readyb ready vdd vdd}
        {ok_n    nmos inv_n  ok   readyb vss  vss}
        {ok_p    pmos inv_p  ok   readyb vdd  vdd}
    }
    set input ok
    for {set stage 1} {$stage <= 3} {incr stage} {
        lassign [expr {$stage % 2 ? {p1g p1b} : {p2g p2b}}] clock clockb
        lappend logic \
            [list pass${stage}_n  nmos pass_n s$stage $clock  $input  vss] \
            [list pass${stage}_p  pmos pass_p s$stage $clockb $input  vdd] \
            [list clear${stage}   nmos clear  s$stage enb     vss     vss] \
            [list invr${stage}_n  nmos read_n r$stage s$stage vss     vss] \
            [list invr${stage}_p  pmos read_p r$stage s$stage vdd     vdd] \
            [list invq${stage}_n  nmos inv_n  q$stage r$stage vss     vss] \
            [list invq${stage}_p  pmos inv_p  q$stage r$stage vdd     vdd]
        set input q$stage
    }
    lappend logic \
        {nor_a   nmos nor_n    start enb vss  vss} \
        {nor_b   nmos nor_n    start q3 vss   vss} \
        {nor_c   pmos nor_p    nor_m enb vdd  vdd} \
        {nor_d   pmos nor_p    start q3 nor_m vdd} \
        {bufb_n  nmos buffer_n presetb start vss vss} \
        {bufb_p  pmos buffer_p presetb start vdd vdd} \
        {buf_n   nmos buffer_n preset presetb vss vss} \
        {buf_p   pmos buffer_p preset presetb vdd vdd} \
        {run_a   nmos run_n    run   enb    vss   vss} \
        {run_b   nmos run_n    run   preset vss   vss} \
        {run_c   pmos run_p    run_m enb    vdd   vdd} \
        {run_d   pmos run_p    run   preset run_m vdd} \
        {hold_n  nmos inv_n    hold  run    vss   vss} \
        {hold_p  pmos inv_p    hold  run    vdd   vdd} \
        {cm_a    nmos nand_n   p1cmb p1     cm_m  vss} \
        {cm_b    nmos nand_n   cm_m  q3     vss   vss} \
        {cm_c    pmos nand_p   p1cmb p1     vdd   vdd} \
        {cm_d    pmos nand_p   p1cmb q3     vdd   vdd} \
        {cm_n    nmos inv_n    p1cm  p1cmb  vss   vss} \
        {cm_p    pmos inv_p    p1cm  p1cmb  vdd   vdd}
    dict set cells logic devices $logic
    unset logic input stage clock clockb

    # THE STAGE
    # Each instance is {name cell connections}. S3 is bootstrapped like S1
    # (the size report's decision), with a keeper that holds the Cs bottom
    # plate at vcm through power-down and the preset. S1 and S3 are enabled
    # by run, after the preset. S2 and S4 take the gated clocks, so a
    # clock that runs in power-down does not charge their gates, and the
    # op-amp's CMFB takes p1cm in place of p1. The op-amp's inp takes the n
    # half's summing node, because Ci of the p half runs from outp to sump.
    dict set cells sc_integrator ports {vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias}
    dict set cells sc_integrator instances {
        {s1p   boot_switch  {vinp botp p1d run vdd vss}}
        {s1n   boot_switch  {vinn botn p1d run vdd vss}}
        {s3p   boot_switch  {vcm botp p2d run vdd vss}}
        {s3n   boot_switch  {vcm botn p2d run vdd vss}}
        {keepp keeper       {botp vcm hold vss}}
        {keepn keeper       {botn vcm hold vss}}
        {s2p   plain_switch {topp vcmx p1g preset vss}}
        {s2n   plain_switch {topn vcmx p1g preset vss}}
        {s4p   plain_switch {topp sump p2g preset vss}}
        {s4n   plain_switch {topn sumn p2g preset vss}}
        {array cap_array    {sump sumn topp topn botp botn voutp voutn vss}}
        {amp   opamp        {sumn sump voutp voutn vcm p1cm p1cmb p2g p2b preset presetb en ibias ready vdd vss}}
        {gates logic        {en ready p1 p2 p1g p1cm p1cmb p2g p2b preset presetb run hold vdd vss}}
    }

    # CAPS BENCH
    variable caps_frequency 1e6   ;# Hz

    # STAGE BENCHES
    variable settle_cycle    10     ;# the period whose sample is the step
    variable settle_hold     5e-6   ;# s, p2 held for the settled value
    # The -FS benches of the crossings take their step 24 periods after the
    # preset, when the common mode has settled at the slow, cold crossings.
    variable settle_late_cycle 28
    variable hold_cycles     {6 7 8 9 10}   ;# periods whose p1 ends are read for the hold
    variable hold_window     60e-9  ;# s, read at the end of each of those p1
    variable ratio_slowdown  8      ;# clock period over the stage's
    variable ratio_cycle     8      ;# the period whose sample is judged
    variable standby_active  8      ;# periods with en high
    variable standby_cycles  30
    variable standby_average 10     ;# last periods averaged
    # Each run is judged over 20 periods, not the 40 first planned, so that
    # CI ends within its hour on two cores; the rows ask for 8.
    variable startup_cycles  20     ;# periods judged in each run
    variable burst_cycles    3      ;# periods from the burst's first sample to en falling
    variable off_cycles      4      ;# periods with en low
    variable startup_offset  5e-3   ;# V, op-amp input offset of the second run
    variable down_cycles     8      ;# periods of the third run, from power-down
    variable down_delay      5e-9   ;# s, from the rise of p1 to en rising in the third run
    variable restart_sample  10     ;# period of the fourth run's full-scale sample, after the third
    variable restart_off     100e-9 ;# s, into the next p2, en falling
    variable restart_on      50e-9  ;# s, into the p2 a period later, en rising
    variable restart_cycles  5      ;# periods judged after en rises
    variable boot_switches   {s1p s1n s3p s3n}
    variable burst_first     16     ;# the period of the burst's first sample
    variable burst_samples   12
    variable burst_settle    8      ;# least periods from the preset's fall to the burst
    variable burst_en_delay  5e-9   ;# s, from the rise of p1 to en rising

    # LOOP BENCH
    variable loop_servo    0.5       ;# differential input per volt of output error
    variable loop_cm_servo 10.0      ;# control volts per volt of common-mode error
    variable loop_sweep    {40 1e3 2e9}   ;# points a decade, from, to (Hz)
    # Each p2 shares the summing nodes' charge with Cs from vcmx, which
    # keeps (Ci + Cp)/(Ci + Cp + Cs) of their common-mode error, about 0.6,
    # so the error falls by e in about two periods.
    variable loop_restore_cycles 2.0
    # Each loop as {name phase differential common-mode}, the sources' AC
    # magnitudes, and the loop gain's network and amplifier sides.
    variable loops {
        dm_integrate 2 0.5 0 {v(sumn) - v(sump)} {v(inp) - v(inn)}
        cm_integrate 2 0   1 {v(ctl)}            {v(cmfb_gate)}
        dm_hold      1 0.5 0 {v(sumn) - v(sump)} {v(inp) - v(inn)}
        cm_hold      1 0   1 {v(ctl)}            {v(cmfb_gate)}
    }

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
    if {[dict exists $cells $cell instances]} {
        foreach instance [dict get $cells $cell instances] {
            lassign $instance name child connections
            set ports [dict get $cells $child ports]
            if {[llength $connections] != [llength $ports]} {
                error "$cell: $name connects [llength $connections] nets to $child, which has [llength $ports] ports"
            }
            lappend lines "X$name $connections $child"
        }
        lappend lines ".ends $cell"
        return [join $lines \n]\n
    }
    foreach device [entries $cell devices] {
        lappend lines [device_line $kit $sizes $cell $device]
    }
    if {[dict exists $cells $cell caps]} {
        foreach cap [entries $cell caps] {
            lappend lines [cap_line $kit $sizes $cell $cap]
        }
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# Every cell under a cell, each once, the ones it uses before it.
proc ::netlist::hierarchy {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "unknown cell '$cell'"
    }
    set order {}
    if {[dict exists $cells $cell instances]} {
        foreach instance [dict get $cells $cell instances] {
            foreach child [hierarchy [lindex $instance 1]] {
                if {$child ni $order} {
                    lappend order $child
                }
            }
        }
    }
    lappend order $cell
    return $order
}

# A cell's netlist file: its own subcircuit after those of every cell it uses.
proc ::netlist::cell_file {sizes cell} {
    set text "* $cell, written by size/netlist.tcl\n"
    foreach child [hierarchy $cell] {
        append text [subckt $sizes $child]
    }
    return $text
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
    if {[dict exists $cells $cell instances]} {
        foreach child [dict get $cells $cell instances] {
            lassign $child name child_cell child_nets
            set nodes {}
            foreach net $child_nets {
                if {[dict exists $map $net]} {
                    lappend nodes [dict get $map $net]
                } else {
                    lappend nodes [string tolower $instance].$net
                }
            }
            lappend pairs {*}[stress_pairs $child_cell $instance.X$name $nodes]
        }
        return $pairs
    }
    if {![dict exists $cells $cell devices]} {
        return {}
    }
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

    set pairs [stress_pairs opamp Xdut {inp inn outp outn vcm p1 p1b p2 p2b preset presetb en ibias ready vdd vss}]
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
    set pairs [stress_pairs opamp Xdut {sumn sump outp outn vcm p1 p1b p2 p2b preset presetb en ibias ready vdd vss}]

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

# LOOP BENCH
# Each loop's gain, its crossover and the margin of its phase there, taken
# between -180 and 180 deg. A phase over 0 at the crossover leaves no
# margin and gives a negative one. At the slow cold corners the common-mode
# path through Ci and the input pair's tail gives the open common-mode loop
# a slow pole in the right half plane, which turns its phase at the low
# end of the sweep, so only the crossover is read.
proc ::netlist::loop_control {} {
    variable loops
    variable loop_sweep
    lassign $loop_sweep points from to
    set lines {}
    set phase ""
    foreach {name loop_phase differential common network amplifier} $loops {
        if {$loop_phase ne $phase} {
            lappend lines "" "* [expr {$loop_phase == 1 ? {HOLD PHASE} : {INTEGRATION PHASE}}]" \
                "alterparam phase = $loop_phase" "reset"
            set phase $loop_phase
        }
        lappend lines "alter @vinjn\[acmag\] = $differential" "alter @vinjp\[acmag\] = $differential" \
            "alter @vinjc\[acmag\] = $common" \
            "ac dec $points $from $to" \
            "let loop = -($network) / ($amplifier)" \
            "let loop_gain = abs(loop)" \
            "let loop_phase = ph(loop) * 180 / pi" \
            "meas ac ${name}_crossover when loop_gain=1 fall=1" \
            "meas ac ${name}_phase find loop_phase at=\$&${name}_crossover" \
            "let ${name}_margin = 180 + ${name}_phase" \
            "if ${name}_phase > 0" \
            "  let ${name}_margin = ${name}_phase - 180" \
            "end" \
            "let ${name}_mhz = ${name}_crossover / 1e6" \
            "let ${name}_low_phase = loop_phase\[0\]" \
            "let ${name}_low_db = db(loop_gain\[0\])" \
            "echo \"${name}_margin_deg = \$&${name}_margin\"" \
            "echo \"${name}_crossover_mhz = \$&${name}_mhz\"" \
            "echo \"${name}_low_phase_deg = \$&${name}_low_phase\"" \
            "echo \"${name}_low_gain_db = \$&${name}_low_db\""
    }
    return [join $lines \n]
}

proc ::netlist::loop_bench {spec sizes predicted} {
    variable loop_servo
    variable loop_cm_servo
    variable loop_restore_cycles
    require $spec cload spec
    require $sizes {vcmx ibias summing_cap hold_summing_cap output_wiring} sizes
    require $predicted {cs_tt_ff ci_tt_ff} predictions
    lassign [phase_timing $spec] period
    set total [expr {1e-15 * ([dict get $predicted cs_tt_ff] + [dict get $predicted ci_tt_ff])
        + [dict get $sizes summing_cap]}]
    set map [list \
        @RESTORE_CYCLES@ [format %.3g $loop_restore_cycles] \
        @RESTORE@ [format %.4e [expr {$loop_restore_cycles * $period / $total}]] \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @CS@ [format %.4e [expr {1e-15 * [dict get $predicted cs_tt_ff]}]] \
        @CI@ [format %.4e [expr {1e-15 * [dict get $predicted ci_tt_ff]}]] \
        @CP@ [format %.4e [dict get $sizes summing_cap]] \
        @CP_HOLD@ [format %.4e [dict get $sizes hold_summing_cap]] \
        @LOAD@ [format %.4e [expr {[dict get $spec cload] + [dict get $sizes output_wiring]}]] \
        @SERVO@ $loop_servo \
        @CM_SERVO@ $loop_cm_servo \
        @RUNS@ [loop_control]]
    return [string map $map [template loop.sp]]
}

# STAGE BENCHES
# The stage's ports, in the order of its subcircuit, as every bench wires them.
proc ::netlist::stage_pairs {} {
    return [stress_pairs sc_integrator Xdut {vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias}]
}

# Lower and upper input level, as fractions of VDD.
proc ::netlist::swing {spec} {
    if {![dict exists $spec swing] || [llength [dict get $spec swing]] != 2} {
        error "garbled spec: swing is not a pair of levels"
    }
    lassign [dict get $spec swing] low high
    foreach level [list $low $high] {
        if {![string is double -strict $level] || $level < 0 || $level > 1} {
            error "garbled spec: swing level '$level' is not a fraction of VDD"
        }
    }
    if {$high <= $low} {
        error "garbled spec: swing [dict get $spec swing] does not rise"
    }
    return [list $low $high]
}

# Clock sources' timing for a period, with p1 rising at start: the period,
# the edge, the high time, and p1d, p2 and p2d's first rise.
proc ::netlist::stage_clocks {spec period start} {
    require $spec {nonoverlap delay edge} spec
    set edge [dict get $spec edge]
    set width [expr {$period / 2 - [dict get $spec nonoverlap] - $edge}]
    set delay [dict get $spec delay]
    return [list \
        @PERIOD@ [format %.6e $period] \
        @EDGE@ [format %.6e $edge] \
        @WIDTH@ [format %.6e $width] \
        @START@ [format %.6e $start] \
        @START_D@ [format %.6e [expr {$start + $delay}]] \
        @SECOND@ [format %.6e [expr {$start + $period / 2}]] \
        @SECOND_D@ [format %.6e [expr {$start + $period / 2 + $delay}]]]
}

# SETTLE BENCH
# Peak-to-peak differential and common-mode output over the last part of
# each p1 in the list, the largest of each. The first window must begin
# after the preset's fall, or the preset_fall measure fails and voids the
# run.
proc ::netlist::hold_control {spec period start cycles window} {
    lassign [phase_timing $spec] - edge width
    set ends {}
    foreach cycle $cycles {
        lappend ends [expr {$start + ($cycle - 1) * $period + $edge + $width}]
    }
    set first [expr {[lindex $ends 0] - $window}]
    set lines [list "meas tran preset_fall when v(xdut.preset)=\$&half_v fall=1 to=[format %.6e $first]" \
        "let preset_fall_ns = 1e9 * preset_fall" \
        "echo \"preset_fall_ns = \$&preset_fall_ns\"" \
        "let hold_v = 0" "let hold_cm_v = 0"]
    foreach end $ends {
        set from [format %.6e [expr {$end - $window}]]
        set to [format %.6e $end]
        lappend lines "meas tran probe pp output from=$from to=$to" \
            "if probe > hold_v" "  let hold_v = probe" "end" \
            "meas tran probe pp common_mode from=$from to=$to" \
            "if probe > hold_cm_v" "  let hold_cm_v = probe" "end"
    }
    return [join $lines \n]
}

# OPTIONS may set the step's period (cycle), its sign (sign, 1 or -1) and
# the input that arrives 20 ns into the step's p2 (after, in full-scale
# units): 0 returns the input to vcm, as the bench in CI does, and 1 brings
# the next sample's +FS input.
proc ::netlist::settle_bench {spec sizes predicted {options {}}} {
    variable settle_cycle
    variable settle_hold
    variable hold_cycles
    variable hold_window
    require $spec cload spec
    require $sizes {vcmx ibias} sizes
    require $predicted opamp_handover_fraction_tt predictions
    lassign [phase_timing $spec] period edge width
    set options [dict merge [dict create cycle $settle_cycle sign 1 after 0] $options]
    if {[dict size $options] != 3} {
        error "the settle bench takes cycle, sign and after, not [join [dict keys $options] {, }]"
    }
    dict with options {}
    if {![string is integer -strict $cycle]} {
        error "the settle bench's step period is $cycle, not a whole number"
    }
    if {$sign ni {1 -1}} {
        error "the settle bench's step sign is $sign, not 1 or -1"
    }
    if {$after ni {0 1}} {
        error "the settle bench's input after the step is $after, not 0 or 1"
    }
    set start 5e-9
    set sample [expr {$start + ($cycle - 1) * $period}]
    set rise [expr {$sample + $period / 2}]
    set fall [expr {$rise + $edge + $width}]
    set stop [expr {$fall + $settle_hold}]
    lassign [swing $spec] low high
    if {[lindex $hold_cycles end] > $cycle} {
        error "the hold is read after the step's sample"
    }
    set map [concat [stage_clocks $spec $period $start] [list \
        @STEP_CYCLE@ $cycle \
        @HOLD_CYCLES@ "[lindex $hold_cycles 0] to [lindex $hold_cycles end]" \
        @HOLD_WINDOW@ [format %.3g [expr {$hold_window * 1e9}]] \
        @HOLD_READ@ [hold_control $spec $period $start $hold_cycles $hold_window] \
        @HOLD@ [format %.3g $settle_hold] \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @LOAD@ [format %.4e [dict get $spec cload]] \
        @EN@ 1e-9 \
        @EN_HIGH@ 2e-9 \
        @HALF_SWING@ [format %.6g [expr {($high - $low) / 2.0}]] \
        @SIGN@ $sign \
        @AFTER@ $after \
        @STEP_ON@ [format %.6e [expr {$rise - $period + 20e-9}]] \
        @STEP_ON_END@ [format %.6e [expr {$rise - $period + 21e-9}]] \
        @STEP_OFF@ [format %.6e [expr {$rise + 20e-9}]] \
        @STEP_OFF_END@ [format %.6e [expr {$rise + 21e-9}]] \
        @SECOND_STEP@ [format %.6e $rise] \
        @HOLD_FROM@ [format %.6e [expr {$rise + $edge + $width / 2}]] \
        @FALL@ [format %.6e $fall] \
        @BEFORE_FROM@ [format %.6e [expr {$sample + 50e-9}]] \
        @BEFORE_TO@ [format %.6e [expr {$sample + $width}]] \
        @SETTLED_FROM@ [format %.6e [expr {$stop - 100e-9}]] \
        @CYCLE_FROM@ [format %.6e [expr {$sample - $period}]] \
        @CYCLE_TO@ [format %.6e $sample] \
        @HANDOVER@ [format %.6g [dict get $predicted opamp_handover_fraction_tt]] \
        @STEP@ 0.1n \
        @MAXSTEP@ 1e-09 \
        @STOP@ [format %.6e $stop] \
        @STRESS@ [stress_control [stage_pairs]]]]
    return [string map $map [template settle.sp]]
}

# BURST BENCH
# The output at the nominal fall of p2 of the period before the burst and of
# each of its samples, the largest error of a sample's change against
# a1 times its input, of the output against the ideal integrator, and of
# the common mode against vcm.
proc ::netlist::samples_control {falls signs} {
    set lines {}
    set index 0
    foreach fall $falls {
        lappend lines "meas tran sample_out_$index find output at=[format %.6e $fall]" \
            "meas tran sample_cm_$index find common_mode at=[format %.6e $fall]" \
            "let probe = abs(sample_cm_$index - half_v)" \
            "if probe > common_v" "  let common_v = probe" "end"
        incr index
    }
    set total 0
    set index 1
    foreach sign $signs {
        set total [expr {$total + $sign}]
        set previous [expr {$index - 1}]
        lappend lines "let probe = abs(sample_out_$index - sample_out_$previous - ($sign) * step_v)" \
            "if probe > error_v" "  let error_v = probe" "end" \
            "let probe = abs(sample_out_$index - sample_out_0 - ($total) * step_v)" \
            "if probe > drift_v" "  let drift_v = probe" "end"
        incr index
    }
    return [join $lines \n]
}

# The burst alternates -FS and +FS, each sample's input set 20 ns into the
# p2 before it, and returns to vcm after the last.
proc ::netlist::burst_bench {spec sizes} {
    variable burst_first
    variable burst_samples
    variable burst_settle
    variable burst_en_delay
    require $spec {cload a1} spec
    require $sizes {vcmx ibias} sizes
    lassign [phase_timing $spec] period edge width
    lassign [swing $spec] low high
    if {$burst_en_delay < $edge || $burst_en_delay > $width} {
        error "the burst bench's en does not rise inside p1"
    }
    if {$burst_settle >= $burst_first - 1} {
        error "the burst bench leaves no periods for the preset"
    }
    set start 5e-9
    set en [expr {$start + $burst_en_delay}]
    set first [expr {$start + ($burst_first - 1) * $period}]
    set points {0 0}
    set signs {}
    set falls [list [expr {$first - $period / 2 + $edge + $width}]]
    for {set index 0} {$index < $burst_samples} {incr index} {
        set sign [expr {$index % 2 == 0 ? -1 : 1}]
        set change [expr {$first + ($index - 1) * $period + $period / 2 + 20e-9}]
        set previous [lindex $points end]
        lappend points [format %.6e $change] $previous [format %.6e [expr {$change + 1e-9}]] $sign
        lappend signs $sign
        lappend falls [expr {$first + $index * $period + $period / 2 + $edge + $width}]
    }
    set change [expr {$first + ($burst_samples - 1) * $period + $period / 2 + 20e-9}]
    lappend points [format %.6e $change] [lindex $points end] [format %.6e [expr {$change + 1e-9}]] 0
    set stop [expr {[lindex $falls end] + 10e-9}]
    set map [concat [stage_clocks $spec $period $start] [list \
        @EN_DELAY_NS@ [format %.3g [expr {$burst_en_delay * 1e9}]] \
        @FIRST@ $burst_first \
        @SAMPLES@ $burst_samples \
        @SETTLE_PERIODS@ $burst_settle \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @PMOS@ [model [dict get $sizes kit] pmos] \
        @LOAD@ [format %.4e [dict get $spec cload]] \
        @EN@ [format %.6e $en] \
        @EN_HIGH@ [format %.6e [expr {$en + $edge}]] \
        @SIGNS@ [join $points] \
        @HALF_SWING@ [format %.6g [expr {($high - $low) / 2.0}]] \
        @A1@ [dict get $spec a1] \
        @PRESET_BY@ [format %.6e [expr {$first - $burst_settle * $period}]] \
        @SAMPLES_READ@ [samples_control $falls $signs] \
        @FIRST_FROM@ [format %.6e $first] \
        @STEP@ 0.1n \
        @MAXSTEP@ 1n \
        @STOP@ [format %.6e $stop] \
        @STRESS@ [stress_control [stage_pairs]]]]
    return [string map $map [template burst.sp]]
}

# RATIO BENCH
# Clocked ratio_slowdown times slower, so that every integration settles
# far past the figure's resolution. The zero-input integration before the
# sample takes out the switches' charge injection.
proc ::netlist::ratio_bench {spec sizes} {
    variable ratio_slowdown
    variable ratio_cycle
    require $spec cload spec
    require $sizes {vcmx ibias} sizes
    lassign [phase_timing $spec] fast edge width
    set period [expr {$fast * $ratio_slowdown}]
    set width [expr {$period / 2 - [dict get $spec nonoverlap] - $edge}]
    set start 5e-9
    set sample [expr {$start + ($ratio_cycle - 1) * $period}]
    set reference [expr {$sample - $period}]
    set next [expr {$sample + $period}]
    lassign [swing $spec] low high
    set map [concat [stage_clocks $spec $period $start] [list \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @LOAD@ [format %.4e [dict get $spec cload]] \
        @SLOWDOWN@ $ratio_slowdown \
        @HALF_SWING@ [format %.6g [expr {($high - $low) / 2.0}]] \
        @STEP_ON@ [format %.6e [expr {$sample - $period / 2 + 20e-9}]] \
        @STEP_ON_END@ [format %.6e [expr {$sample - $period / 2 + 21e-9}]] \
        @STEP_OFF@ [format %.6e [expr {$sample + $period / 2 + 20e-9}]] \
        @STEP_OFF_END@ [format %.6e [expr {$sample + $period / 2 + 21e-9}]] \
        @FIRST_FROM@ [format %.6e [expr {$reference + 0.5 * $width}]] \
        @FIRST_TO@ [format %.6e [expr {$reference + $width}]] \
        @SECOND_FROM@ [format %.6e [expr {$sample + 0.5 * $width}]] \
        @SECOND_TO@ [format %.6e [expr {$sample + $width}]] \
        @THIRD_FROM@ [format %.6e [expr {$next + 0.5 * $width}]] \
        @THIRD_TO@ [format %.6e [expr {$next + $width}]] \
        @STEP@ 0.5n \
        @MAXSTEP@ 5n \
        @STOP@ [format %.6e [expr {$next + $width + 10e-9}]] \
        @STRESS@ [stress_control [stage_pairs]]]]
    return [string map $map [template ratio.sp]]
}

# STANDBY BENCH
proc ::netlist::standby_bench {spec sizes} {
    variable standby_active
    variable standby_cycles
    variable standby_average
    require $spec {cload} spec
    require $sizes {vcmx ibias} sizes
    lassign [phase_timing $spec] period edge width
    set start 5e-9
    set off [expr {$start + $standby_active * $period + $period / 4}]
    set stop [expr {$start + $standby_cycles * $period}]
    set map [concat [stage_clocks $spec $period $start] [list \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @LOAD@ [format %.4e [dict get $spec cload]] \
        @OFF@ [format %.6e $off] \
        @OFF_END@ [format %.6e [expr {$off + 1e-9}]] \
        @ACTIVE_FROM@ [format %.6e [expr {$off - $period}]] \
        @ACTIVE_TO@ [format %.6e $off] \
        @AVERAGE_FROM@ [format %.6e [expr {$stop - $standby_average * $period}]] \
        @PMOS@ [model [dict get $sizes kit] pmos] \
        @STEP@ 0.5n \
        @MAXSTEP@ 5n \
        @STOP@ [format %.6e $stop]]]
    return [string map $map [template standby.sp]]
}

# COMMAND
# Largest |Vgs| or |Vgd| over one window of the transient.
proc ::netlist::stress_window_control {pairs from to} {
    set lines {"let stress_v = 0"}
    foreach pair $pairs {
        lassign $pair label kind plus minus
        lappend lines "let probe_v = abs(v($plus) - v($minus))" \
            "meas tran probe max probe_v from=$from to=$to" \
            "if probe > stress_v" \
            "  let stress_v = probe" \
            "end"
    }
    return [join $lines \n]
}

# STARTUP BENCH
# The first run is judged from the start of the supply ramp, the second
# from the rise of en after the burst. The burst is one full-scale sample
# and one of the remainder that leaves the outputs 0.6 VDD apart, at the
# ends of their swing. A longer full-scale input drives them into the rails,
# outside the swing. en falls in the middle of the p2 that follows. The
# third run is a transient of its own from the operating point with en low,
# and en rises inside the first p1. The fourth run follows in the same
# transient: one full-scale sample, then en low for a period, from inside
# one p2 to inside the next. The stress windows of each transient meet, so
# every instant of it is judged, the fourth run's sample included.
proc ::netlist::startup_bench {spec sizes predicted} {
    variable startup_cycles
    variable burst_cycles
    variable off_cycles
    variable startup_offset
    variable down_cycles
    variable down_delay
    variable restart_sample
    variable restart_off
    variable restart_on
    variable restart_cycles
    variable supply_ramp
    variable boot_switches
    require $spec {cload delay a1} spec
    require $sizes {vcmx ibias} sizes
    set gm {}
    foreach corner {tt ss_hot ff_cold} {
        require $predicted opamp_gm_input_$corner predictions
        lappend gm [dict get $predicted opamp_gm_input_$corner]
    }
    lassign [phase_timing $spec] period edge width
    lassign [swing $spec] low high
    set start 5e-9
    set second [expr {$start + $period / 2}]
    set run1_to [expr {$start + $startup_cycles * $period}]
    set burst_on [expr {$second + $startup_cycles * $period + 20e-9}]
    set en_off [expr {$second + ($startup_cycles + $burst_cycles) * $period + $width / 2}]
    set en_on [expr {$start + ($startup_cycles + $burst_cycles + $off_cycles + 1) * $period - 4e-9}]
    set stop [expr {$en_on + ($startup_cycles + 0.1) * $period}]
    set down_on [expr {$start + $down_delay}]
    set down_stop [expr {$down_on + $down_cycles * $period}]
    if {$down_delay < $edge || $down_delay > $width} {
        error "the third run's en does not rise inside p1"
    }
    if {$restart_sample < $down_cycles + 2} {
        error "the fourth run's sample comes before the third run ends"
    }
    foreach delay [list $restart_off $restart_on] {
        if {$delay < $edge || $delay > $width} {
            error "the fourth run's en does not fall and rise inside p2"
        }
    }
    set restart_in [expr {$start + ($restart_sample - 2) * $period + $period / 2 + 20e-9}]
    set restart_out [expr {$restart_in + $period}]
    set restart_fall [expr {$start + $restart_sample * $period + $period / 2 + $restart_off}]
    set restart_rise [expr {$start + ($restart_sample + 1) * $period + $period / 2 + $restart_on}]
    set restart_stop [expr {$restart_rise + $restart_cycles * $period}]

    set waveforms {"let supply = v(vdd)" "let en_v = v(en)" "let preset_v = v(xdut.preset)" "let ready_v = v(xdut.ready)"
        "let run_v = v(xdut.run)"}
    set vectors {supply en_v preset_v ready_v run_v common ci_p ci_n}
    foreach switch $boot_switches {
        set top xdut.x$switch.boot_top
        set bottom xdut.x$switch.boot_bottom
        lappend waveforms "let cb_$switch = v($top) - v($bottom)" \
            "let hold_$switch = v($bottom)" \
            "let forward_$switch = v(vdd) - v($top)" \
            "let junction_$switch = @junction(xdut.x$switch vdd boot_top)@"
        lappend vectors cb_$switch hold_$switch forward_$switch junction_$switch
    }
    lappend waveforms "let common = (v(voutp) + v(voutn)) / 2" \
        "let ci_p = v(voutp) - v(xdut.sump)" \
        "let ci_n = v(voutn) - v(xdut.sumn)"
    set pairs [stage_pairs]

    set map [concat [stage_clocks $spec $period $start] [list \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @LOAD@ [format %.4e [dict get $spec cload]] \
        @RAMP@ [format %.6e $supply_ramp] \
        @CYCLES@ $startup_cycles \
        @OFF_PERIODS@ $off_cycles \
        @OFFSET_MV@ [format %.3g [expr {1e3 * $startup_offset}]] \
        @OFFSET_CURRENT@ [format %.4e [expr {[::tcl::mathfunc::max {*}$gm] * $startup_offset / 2}]] \
        @HALF_SWING@ [format %.6g [expr {($high - $low) / 2.0}]] \
        @REMAINDER@ [format %.6g [expr {1.0 / [dict get $spec a1] - 1.0}]] \
        @REMAINDER_ON@ [format %.6e [expr {$burst_on + $period}]] \
        @REMAINDER_ON_END@ [format %.6e [expr {$burst_on + $period + 1e-9}]] \
        @ZERO_ON@ [format %.6e [expr {$burst_on + 2 * $period}]] \
        @ZERO_ON_END@ [format %.6e [expr {$burst_on + 2 * $period + 1e-9}]] \
        @P2_FALL@ [format %.6e [expr {$second + $edge + $width}]] \
        @BURST_ON@ [format %.6e $burst_on] \
        @BURST_ON_END@ [format %.6e [expr {$burst_on + 1e-9}]] \
        @EN_OFF@ [format %.6e $en_off] \
        @EN_OFF_END@ [format %.6e [expr {$en_off + $edge}]] \
        @EN_ON@ [format %.6e $en_on] \
        @EN_ON_END@ [format %.6e [expr {$en_on + $edge}]] \
        @RUN1_TO@ [format %.6e $run1_to] \
        @DOWN_CYCLES@ $down_cycles \
        @DOWN_ON@ [format %.6e $down_on] \
        @DOWN_ON_END@ [format %.6e [expr {$down_on + $edge}]] \
        @DOWN_STOP@ [format %.6e $down_stop] \
        @RESTART_IN@ [format %.6e $restart_in] \
        @RESTART_IN_END@ [format %.6e [expr {$restart_in + 1e-9}]] \
        @RESTART_OUT@ [format %.6e $restart_out] \
        @RESTART_OUT_END@ [format %.6e [expr {$restart_out + 1e-9}]] \
        @RESTART_OFF@ [format %.6e $restart_fall] \
        @RESTART_OFF_END@ [format %.6e [expr {$restart_fall + $edge}]] \
        @RESTART_ON@ [format %.6e $restart_rise] \
        @RESTART_ON_END@ [format %.6e [expr {$restart_rise + $edge}]] \
        @RESTART_STOP@ [format %.6e $restart_stop] \
        @RESTART_CYCLES@ $restart_cycles \
        @STEP@ 0.1n \
        @MAXSTEP@ 2n \
        @STOP@ [format %.6e $stop] \
        @WAVEFORMS@ [join $waveforms \n] \
        @VECTORS@ [join $vectors] \
        @STRESS_RUN1@ [stress_window_control $pairs 0 [format %.6e $run1_to]] \
        @STRESS_RUN2@ [stress_window_control $pairs [format %.6e $run1_to] [format %.6e $stop]] \
        @STRESS_RUN3@ [stress_window_control $pairs 0 [format %.6e $down_stop]] \
        @STRESS_RUN4@ [stress_window_control $pairs [format %.6e $down_stop] [format %.6e $restart_stop]]]]
    return [string map $map [template startup.sp]]
}

proc ::netlist::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc ::netlist::main {arguments} {
    variable root
    variable settle_late_cycle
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
    foreach cell {boot_switch opamp cap_array sc_integrator} {
        dict set outputs netlist/$cell.spice [cell_file $sizes $cell]
    }
    dict set outputs benches/ron.sp [ron_bench $spec]
    dict set outputs benches/openloop.sp [openloop_bench $spec $sizes]
    dict set outputs benches/caps.sp [caps_bench $sizes]
    dict set outputs benches/deadstart.sp [deadstart_bench $spec $sizes $predicted]
    dict set outputs benches/loop.sp [loop_bench $spec $sizes $predicted]
    dict set outputs benches/settle.sp [settle_bench $spec $sizes $predicted]
    dict set outputs benches/settle_neg.sp \
        [settle_bench $spec $sizes $predicted [list cycle $settle_late_cycle sign -1]]
    dict set outputs benches/settle_neg_next.sp \
        [settle_bench $spec $sizes $predicted [list cycle $settle_late_cycle sign -1 after 1]]
    dict set outputs benches/burst.sp [burst_bench $spec $sizes]
    dict set outputs benches/ratio.sp [ratio_bench $spec $sizes]
    dict set outputs benches/standby.sp [standby_bench $spec $sizes]
    dict set outputs benches/startup.sp [startup_bench $spec $sizes $predicted]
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
