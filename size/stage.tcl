namespace eval size {
    # ENABLE AND PRESET LOGIC
    # A latch's storage node is kicked by its pass gate's clock edges, and
    # with 1 um pass devices and a 1/2 um inverter the extracted stage took
    # it 0.23 V below vss, 1.13 VDD against the PMOS pass gate. Narrow pass
    # devices and a wider reading inverter hold the kick to about 0.06 V.
    # The run NOR is sized like the preset buffers, because it drives the
    # enables of the four bootstrapped switches across the stage.
    variable logic_fixed {
        nand_n   {w 2.0 l 0.15 nf 1}
        nand_p   {w 2.0 l 0.15 nf 1}
        inv_n    {w 1.0 l 0.15 nf 1}
        inv_p    {w 2.0 l 0.15 nf 1}
        drive_n  {w 4.0 l 0.15 nf 2}
        drive_p  {w 8.0 l 0.15 nf 2}
        pass_n   {w 0.42 l 0.15 nf 1}
        pass_p   {w 0.42 l 0.15 nf 1}
        read_n   {w 2.0 l 0.15 nf 1}
        read_p   {w 4.0 l 0.15 nf 1}
        clear    {w 1.0 l 0.15 nf 1}
        nor_n    {w 1.0 l 0.15 nf 1}
        nor_p    {w 2.0 l 0.15 nf 1}
        buffer_n {w 2.0 l 0.15 nf 1}
        buffer_p {w 4.0 l 0.15 nf 1}
        run_n    {w 2.0 l 0.15 nf 1}
        run_p    {w 4.0 l 0.15 nf 1}
    }
}

# SETTLING BUDGET
# The window at the fall of p2 splits into slewing, the switches' delay and
# the linear settling that is left, counted in loop time constants.
proc size::settling_budget {window slewing delay tau} {
    if {$tau <= 0} {
        error "the loop time constant is $tau, not positive"
    }
    set linear [expr {$window - $slewing - $delay}]
    if {$linear <= 0} {
        error "slewing and the switches take [expr {1e9 * ($slewing + $delay)}] ns of a [expr {1e9 * $window}] ns window"
    }
    return [dict create slewing $slewing switches $delay linear $linear time_constants [expr {$linear / $tau}]]
}

# Name of the largest term of a dict of terms.
proc size::largest_term {terms} {
    if {[dict size $terms] == 0} {
        error "no terms to compare"
    }
    set best {}
    dict for {name value} $terms {
        if {![string is double -strict $value]} {
            error "term $name is '$value', not a number"
        }
        if {$best eq "" || $value > [dict get $terms $best]} {
            set best $name
        }
    }
    return $best
}

# THE STAGE'S SWITCHES
# Plain switches sized against the op-amp's vcmx, and S3 decided against
# the loop's time constant at the sizing corner, with Cs at its high corner
# at both plain-switch corners.
proc size::stage_switches {spec kit vcmx cs tau} {
    variable plain_corners
    variable gate_width
    variable margin
    set limit [expr {[dict get $spec ron_max] / $margin}]
    set plain [plain_switch $kit $vcmx $limit]
    set main [dict get $plain main]
    set products {}
    foreach corner $plain_corners {
        set vdd [dict get [corner_setup $kit $corner] vdd]
        set gate [gate_ron $kit $corner $gate_width 0.15 [expr {$vdd / 2.0}]]
        set s4 [plain_ron $kit $corner nmos [dict get $main w] [dict get $main l] $vcmx]
        dict set products $corner [expr {($gate + $s4) * $cs}]
    }
    set worst [greatest [dict values $products]]
    return [dict create plain $plain products $products bootstrapped [s3_bootstrapped $worst $tau] limit $limit]
}

# Delay of the charge path, (R_S3 + R_S4) Cs, at one locked corner, with S3
# bootstrapped at vin = vcm.
proc size::switch_delay {kit corner boot plain vcmx cs} {
    set vdd [dict get $kit corner $corner vdd]
    set main [dict get $plain main]
    set s3 [boot_ron_at $kit $corner $boot [expr {$vdd / 2.0}]]
    set s4 [plain_ron $kit $corner nmos [dict get $main w] [dict get $main l] $vcmx]
    return [list [expr {($s3 + $s4) * $cs}] $s3 $s4]
}

# PREDICTION
# Each switch's Ron, the charge path's delay at each locked corner, the
# transmission-gate products behind the S3 decision, and the active current:
# the op-amp's supply and the charge that the four bootstrapped switches
# draw from vdd each cycle to refill their boosted nodes.
proc size::stage_predict {spec kit boot switches vcmx caps} {
    variable plain_corners
    set plain [dict get $switches plain]
    set main [dict get $plain main]
    set out {}
    foreach corner [dict keys [dict get $kit corner]] {
        set cs [expr {1e-15 * [dict get $caps cs_${corner}_ff]}]
        lassign [switch_delay $kit $corner $boot $plain $vcmx $cs] delay s3 s4
        dict set out s3_ron_${corner}_ohm $s3
        dict set out s4_ron_${corner}_ohm $s4
        dict set out switch_delay_${corner}_ns [expr {1e9 * $delay}]
        set nodes [nodes $kit $corner $boot]
        set refill [expr {([dict get $nodes ct] + [dict get $nodes cg] + [dict get $nodes cbody])
            * [dict get $kit corner $corner vdd] * [dict get $spec fclk]}]
        dict set out boot_refill_${corner}_ua [expr {1e6 * $refill}]
    }
    foreach corner $plain_corners {
        dict set out plain_ron_${corner}_ohm [plain_ron $kit $corner nmos [dict get $main w] [dict get $main l] $vcmx]
        dict set out gate_product_${corner}_ns [expr {1e9 * [dict get $switches products $corner]}]
    }
    dict set out s3_bootstrapped [dict get $switches bootstrapped]
    return $out
}

proc size::stage_limits {switches predicted} {
    variable plain_corners
    set rows {}
    foreach corner $plain_corners {
        set value [dict get $predicted plain_ron_${corner}_ohm]
        set bound [dict get $switches limit]
        lappend rows [list "S2 and S4 Ron at $corner" plain_ron_${corner}_ohm $value <= $bound ohm \
            [expr {$value <= $bound}]]
    }
    return $rows
}

# REPORT
proc size::stage_report {kit spec switches predicted} {
    variable sizing_corner
    variable gate_width
    variable switch_share
    variable plain_corners
    set corners [dict keys [dict get $kit corner]]
    set plain [dict get $switches plain main]
    set lines [list "" "STAGE SWITCHES" \
        "S2 and S4: NMOS [dict get $plain w] um (nf [dict get $plain nf]), L [dict get $plain l] um, at vcmx." \
        "S3 at vcm: bootstrapped like S1, because a $gate_width um transmission gate leaves (R_S3 + R_S4) Cs" \
        "over $switch_share of the loop time constant. A keeper holds the Cs bottom plate at vcm while en is low." \
        "" [format "%-38s %s  unit" figure [join [lmap corner $corners {format %10s $corner}] " "]]]
    foreach {label key unit} {
        "S3, bootstrapped at vcm"     s3_ron           ohm
        "S2 and S4 at vcmx"           s4_ron           ohm
        "(R_S3 + R_S4) Cs"            switch_delay     ns
        "loop time constant 1/wc"     opamp_loop_tau   ns
        "slew time"                   opamp_slew       ns
        "error at the fall of p2"     opamp_settle_error %
        "boosted-node refill, each S1 or S3" boot_refill ua
    } {
        set values {}
        foreach corner $corners {
            set name [expr {$unit eq "%" ? "${key}_pct_$corner" : "${key}_${corner}_$unit"}]
            if {[string match opamp_* $key]} {
                set name [expr {$unit eq "%" ? "${key}_pct_$corner" : "${key}_${unit}_$corner"}]
            }
            lappend values [format %10.4g [dict get $predicted $name]]
        }
        lappend lines [format "%-38s %s  %s" $label [join $values " "] $unit]
    }

    lappend lines "" "Transmission gate for S3, $gate_width um each device, with S4"
    foreach corner $plain_corners {
        lappend lines [format "%-38s %10.4g ns against %.4g ns (%s of 1/wc at %s)" \
            "(R_gate + R_S4) Cs at $corner" [dict get $predicted gate_product_${corner}_ns] \
            [expr {$switch_share * [dict get $predicted opamp_loop_tau_ns_$sizing_corner]}] $switch_share $sizing_corner]
    }

    set s $sizing_corner
    set budget [settling_budget [dict get $spec settle_time] \
        [expr {1e-9 * [dict get $predicted opamp_slew_ns_$s]}] \
        [expr {1e-9 * [dict get $predicted switch_delay_${s}_ns]}] \
        [expr {1e-9 * [dict get $predicted opamp_loop_tau_ns_$s]}]]
    lappend lines "" "Settling budget at $s, [format %.1f [expr {1e9 * [dict get $spec settle_time]}]] ns from the rise of p2 to its fall" \
        [format "%-38s %10.2f ns" "slewing" [expr {1e9 * [dict get $budget slewing]}]] \
        [format "%-38s %10.2f ns" "switches, (R_S3 + R_S4) Cs" [expr {1e9 * [dict get $budget switches]}]] \
        [format "%-38s %10.2f ns, %.2f loop time constants" "linear settling" \
            [expr {1e9 * [dict get $budget linear]}] [dict get $budget time_constants]] \
        "largest term: [largest_term [dict remove $budget time_constants]]"
    return $lines
}
