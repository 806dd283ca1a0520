namespace eval size {
    # ROUTING ESTIMATES
    # Routing on each node, from the extracted boot_switch layout: the gate's
    # coupling to gate_ctl and boot_bottom moves with the body, the rest of
    # the gate and boot_top routing faces fixed nets. All of gate_ctl's
    # routing is counted against a fixed net.
    variable wire {top 15e-15 gate 12e-15 gate_body 10e-15 bottom 30e-15 ctl 14e-15}   ;# F

    # The schematic has none of that routing and another layout may have any
    # part of it, so each stress rule is judged with every node at whichever
    # end of its estimate is worse for that rule.
    variable worst_wiring {
        turn_off {top 0 gate 0 gate_body 0 bottom 1 ctl 0}
        track    {top 0 gate 0 gate_body 0 bottom 0 ctl 1}
        dip      {top 0 gate 0 gate_body 1 bottom 0 ctl 0}
        stress   {top 1 gate 1 gate_body 0 bottom 0 ctl 0}
    }

    # DESIGN TARGETS
    variable levels        6      ;# input steps from 0 to VDD
    variable margin        1.25   ;# on ron_max
    variable boost_min     0.9    ;# Vgs_boot at vin = VDD, over VDD
    variable dip_max       0.05   ;# bottom-plate dip on the turn-on edge, over VDD
    variable loop_share    0.1    ;# Cb charge time constant over the charge window
    variable settle_band   0.01
    variable finger        3.0    ;# um, widest finger
    variable follow_ratio  0.2    ;# follow over main
    variable floors {charge 1.0 bottom 2.0 gate_hold 0.5}   ;# um, least width of the sized small devices
    # On the turn-off edge the bottom plate must fall no later than the gate
    # empties, or connect opens with boot_top near vin + VDD over an empty
    # gate. The schematic crossed 1.1 VDD near a ratio of 1.7, so 1.0 keeps
    # a margin on the rate.
    variable turn_off_ratio_max 1.0   ;# bottom-plate over gate discharge time constant
    # gate_ctl must follow the falling bottom plate through gate_hold, or
    # connect opens early with the same result. Schematic runs crossed
    # 1.1 VDD between ratios of 1.0 and 1.4.
    variable track_ratio_max 0.5      ;# gate_ctl over bottom-plate time constant

    # FIXED DEVICES
    variable fixed {
        nand_n    {w 1.0 l 0.15 nf 1}
        nand_p    {w 1.0 l 0.15 nf 1}
        inv_n     {w 1.0 l 0.15 nf 1}
        inv_p     {w 2.0 l 0.15 nf 1}
        gate_up   {w 0.5 l 0.15 nf 1}
        gate_down {w 0.5 l 0.15 nf 1}
        cascode   {w 1.0 l 0.15 nf 1}
        discharge {w 1.0 l 0.15 nf 1}
        connect   {w 2.0 l 0.15 nf 1}
    }
}

# EQUATIONS
proc size::vgs_boot {cb ct cg cbody vdd vin} {
    return [expr {(($cb + $ct) * $vdd - ($ct + $cg) * $vin) / ($cb + $ct + $cg + $cbody)}]
}

proc size::input_levels {vdd count} {
    set levels {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend levels [expr {$k * $vdd / $count}]
    }
    return $levels
}

proc size::ron_levels {kp vth width length cb ct cg cbody vdd levels} {
    set result {}
    foreach vin $levels {
        lappend result [ron $kp $vth $width $length [vgs_boot $cb $ct $cg $cbody $vdd $vin]]
    }
    return $result
}

# Fewest fingers of the given width whose worst Ron over the levels meets the limit.
proc size::main_fingers {kp vth finger length cb ct cg cbody vdd levels limit} {
    set unit [greatest [ron_levels $kp $vth $finger $length $cb $ct $cg $cbody $vdd $levels]]
    if {$unit == Inf} {
        error "the bootstrapped gate never clears the main threshold"
    }
    return [expr {max(1, int(ceil($unit / $limit - 1e-9)))}]
}

proc size::boost_ok {cb ct cg cbody vdd} {
    variable boost_min
    return [expr {[vgs_boot $cb $ct $cg $cbody $vdd $vdd] >= $boost_min * $vdd}]
}

proc size::spread_ok {kp vth cb ct cg cbody vdd levels limit} {
    return [expr {[spread [ron_levels $kp $vth 1.0 1.0 $cb $ct $cg $cbody $vdd $levels]] <= $limit}]
}

proc size::boot_cap_passes {side kp vth ct cg cbody vdd levels limit ca dw} {
    set cb [mim_cap $side $ca $dw]
    return [expr {[boost_ok $cb $ct $cg $cbody $vdd] && [spread_ok $kp $vth $cb $ct $cg $cbody $vdd $levels $limit]}]
}

# Smallest square boot_cap side on the grid for which both the boost and the
# spread condition hold. Both improve as Cb grows, so a bisection over grid
# steps finds the edge.
proc size::boot_cap_side {kp vth ct cg cbody vdd levels limit ca dw grid minimum} {
    set arguments [list $kp $vth $ct $cg $cbody $vdd $levels $limit $ca $dw]
    set low [expr {int(round($minimum / $grid))}]
    if {[boot_cap_passes [expr {$low * $grid}] {*}$arguments]} {
        return [um [expr {$low * $grid}]]
    }
    set high [expr {$low * 2}]
    while {![boot_cap_passes [expr {$high * $grid}] {*}$arguments]} {
        set high [expr {$high * 2}]
        if {$high * $grid > 1000} {
            error "no boot_cap below 1 mm meets the boost and spread targets"
        }
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[boot_cap_passes [expr {$middle * $grid}] {*}$arguments]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [um [expr {$high * $grid}]]
}

# On the turn-on edge the bottom plate floats until follow conducts, while
# connect fills the gate from Cb. About half of VDD on the gate side is drawn
# before follow takes over, and the bottom-plate node absorbs it.
proc size::bottom_dip {cgate cbottom vdd} {
    return [expr {$cgate * $vdd / 2.0 / $cbottom}]
}

proc size::dip_ok {cgate cbottom vdd} {
    variable dip_max
    return [expr {[bottom_dip $cgate $cbottom $vdd] <= $dip_max * $vdd}]
}

# Least hold_cap side that keeps the dip within its limit, given the rest of
# the bottom-plate node.
proc size::hold_side {cgate cother vdd ca dw grid minimum} {
    set side $minimum
    while {![dip_ok $cgate [expr {$cother + [mim_cap $side $ca $dw]}] $vdd]} {
        set side [expr {$side + $grid}]
        if {$side > 1000} {
            error "no hold_cap below 1 mm holds the bottom-plate dip"
        }
    }
    return [um $side]
}

# TURN-OFF ORDER
# While connect is on, the gate pulls boot_top down with it, so the gate side
# is the gate, its body and the boosted node together.
proc size::gate_discharge_tau {resist nodes} {
    return [series_tau [list [dict get $resist cascode] [dict get $resist discharge]] \
        [expr {[dict get $nodes cg] + [dict get $nodes cbody] + [dict get $nodes ct]}]]
}

proc size::bottom_discharge_tau {resist nodes} {
    return [series_tau [list [dict get $resist bottom]] [dict get $nodes cbottom]]
}

# gate_hold, with the boosted gate on its gate, pulls gate_ctl down after
# the falling bottom plate and so keeps connect on.
proc size::track_tau {resist nodes} {
    return [series_tau [list [dict get $resist gate_hold]] [dict get $nodes cctl]]
}

proc size::turn_off_ratio {resist nodes} {
    return [expr {[bottom_discharge_tau $resist $nodes] / [gate_discharge_tau $resist $nodes]}]
}

proc size::track_ratio {resist nodes} {
    return [expr {[track_tau $resist $nodes] / [bottom_discharge_tau $resist $nodes]}]
}

proc size::turn_off_ok {ratio} {
    variable turn_off_ratio_max
    return [expr {$ratio <= $turn_off_ratio_max}]
}

proc size::track_ok {ratio} {
    variable track_ratio_max
    return [expr {$ratio <= $track_ratio_max}]
}

# STRESS RULES
# Scale of each node's routing estimate: none, all of it, or for one rule
# the end of each node's estimate that is worse for that rule.
proc size::wiring {bound {rule ""}} {
    variable wire
    variable worst_wiring
    switch -- $bound {
        none {
            return [dict map {key value} $wire {expr {0.0}}]
        }
        estimate {
            return [dict map {key value} $wire {expr {1.0}}]
        }
        worst {
            if {![dict exists $worst_wiring $rule]} {
                error "no stress rule '$rule'"
            }
            return [dict get $worst_wiring $rule]
        }
    }
    error "no wiring bound '$bound'"
}

# A rule's figure at one corner of a kit that may be crossed.
proc size::rule_figure {rule kit corner sizes wiring} {
    set vdd [dict get $kit corner $corner vdd]
    set nodes [nodes $kit $corner $sizes $wiring]
    set resist [resistances $kit $corner $sizes]
    switch -- $rule {
        turn_off {
            return [turn_off_ratio $resist $nodes]
        }
        track {
            return [track_ratio $resist $nodes]
        }
        dip {
            set cgate [expr {[dict get $nodes cg] + [dict get $nodes cbody]}]
            return [expr {[bottom_dip $cgate [dict get $nodes cbottom] $vdd] / $vdd}]
        }
        stress {
            return [expr {[vgs_boot [dict get $nodes cb] [dict get $nodes ct] [dict get $nodes cg] \
                [dict get $nodes cbody] $vdd 0.0] / $vdd}]
        }
    }
    error "no stress rule '$rule'"
}

# A rule's worst crossing at one wiring bound: {value corner capacitors}.
proc size::rule_worst {rule kit sizes bound} {
    set wiring [wiring $bound $rule]
    set worst {}
    foreach {corner capacitors} [crossings $kit] {
        set value [rule_figure $rule [crossed $kit $corner $capacitors] $corner $sizes $wiring]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $corner $capacitors]
        }
    }
    return $worst
}

proc size::stress_rules {kit sizes bound} {
    set result {}
    foreach rule {turn_off track dip stress} {
        dict set result $rule [rule_worst $rule $kit $sizes $bound]
    }
    return $result
}

# Name of a stress rule's figure at one wiring bound.
proc size::rule_key {rule bound} {
    set units {turn_off ratio track ratio dip x_vdd stress x_vdd}
    if {![dict exists $units $rule]} {
        error "no stress rule '$rule'"
    }
    return ${rule}_wiring_${bound}_[dict get $units $rule]
}

# BOOTSTRAP CHARGE
proc size::charge_window {fclk nonoverlap} {
    return [expr {0.5 / $fclk - $nonoverlap}]
}

# Cb charges through charge at the top plate and bottom at the bottom plate, in
# series. The sum of open-circuit time constants stands for the loop.
proc size::loop_tau {r_charge cb ct r_bottom c_bottom} {
    return [expr {$r_charge * ($cb + $ct) + $r_bottom * ($cb + $c_bottom)}]
}

proc size::charge_ok {tau window} {
    return [expr {5.0 * $tau < $window}]
}

proc size::alpha {window tau} {
    return [expr {1.0 - exp(-$window / $tau)}]
}

# Time constant of a node discharged through devices in series.
proc size::series_tau {resistances capacitance} {
    return [expr {[tcl::mathop::+ 0.0 {*}$resistances] * $capacitance}]
}

proc size::rc_ratio {r_well c_well r_plate c_plate} {
    return [expr {($r_well * $c_well) / ($r_plate * $c_plate)}]
}

# Width that brings a device's share of a time constant down to the budget,
# from its resistance-width product and the capacitance it charges.
proc size::width_for {unit cap budget} {
    if {$budget <= 0} {
        error "no time left for the device in the charge window"
    }
    return [expr {$unit * $cap / $budget}]
}

# NODE CAPACITANCES
# Every node capacitance the equations use, at one corner, with the routing
# estimate scaled by wiring. A capacitance between boot_top and gate holds no
# net charge once connect joins them, so only capacitance to nodes that stay
# put, or to vss, is counted.
proc size::nodes {kit corner sizes {wiring ""}} {
    variable wire
    variable plate_overhang
    variable plate_cap
    if {$wiring eq ""} {
        set wiring [wiring estimate]
    }
    foreach key [dict keys $wire] {
        if {![dict exists $wiring $key]} {
            error "wiring has no scale for $key"
        }
        set routing($key) [expr {[dict get $wiring $key] * [dict get $wire $key]}]
    }

    foreach name {main follow charge bottom connect gate_up gate_hold gate_down cascode} {
        set $name [dict get $sizes $name]
        set kind [expr {$name in {charge connect gate_up} ? "pmos" : "nmos"}]
        set ${name}_data [data $kit $corner $kind [dict get $sizes $name]]
    }
    set mim [dict get $kit mim $corner]

    # boosted node: n-well of charge, connect and gate_up, the vdd source of charge in that well, top plate routing
    set ct [expr {[well_cap [dict get $kit nwell $corner] [list $charge $connect $gate_up] vdd]
        + [junction_cap $charge_data $charge zero] + $routing(top)}]

    # The gate side splits by what its far plate does. Overlaps onto vin and
    # vout sit at the input in both phases; the channel and body of main and
    # follow, and gate_hold's source, are at vss while off and at the input
    # while on, because the body is the bottom plate. Charge conservation
    # puts only the first kind, with ct, into the slope of Vgs_boot.
    set cg [expr {2.0 * [overlap_cap $main_data $main] + [overlap_cap $follow_data $follow]}]
    set cbody [expr {[gate_cap $main_data $main] - 2.0 * [overlap_cap $main_data $main]
        + [gate_cap $follow_data $follow] - [overlap_cap $follow_data $follow]
        + [gate_cap $gate_hold_data $gate_hold] + $routing(gate_body)}]

    # gate wiring, the cascode drain and charge's gate face fixed nodes
    set ct [expr {$ct + $routing(gate) + [gate_cap $charge_data $charge]
        + [junction_cap $cascode_data $cascode vdd] + [overlap_cap $cascode_data $cascode]}]

    # bottom plate, which is also the isolated p-well of main and follow
    set side [dict get $sizes cap_boot w]
    set plate [expr {($side + 2.0 * $plate_overhang) ** 2 * $plate_cap}]
    set chold [mim_cap [dict get $sizes cap_hold w] [dict get $mim ca] [dict get $mim dw]]
    set cbottom [expr {[well_cap [dict get $kit pwell $corner] [list $main $follow] zero]
        + 2.0 * [junction_cap $main_data $main zero] + [junction_cap $follow_data $follow zero]
        + [junction_cap $bottom_data $bottom zero] + [junction_cap $gate_down_data $gate_down zero]
        + [junction_cap $gate_hold_data $gate_hold zero] + $plate + $chold + $routing(bottom)}]

    # gate_ctl: the gate of connect and three drains
    set cctl [expr {[gate_cap $connect_data $connect] + [junction_cap $gate_up_data $gate_up zero]
        + [junction_cap $gate_down_data $gate_down zero] + [junction_cap $gate_hold_data $gate_hold zero]
        + $routing(ctl)}]

    set cb [mim_cap $side [dict get $mim ca] [dict get $mim dw]]
    return [list ct $ct cg $cg cbody $cbody cbottom $cbottom cb $cb chold $chold cctl $cctl]
}

# DEVICE RESISTANCES
proc size::resistances {kit corner sizes} {
    set vdd [dict get $kit corner $corner vdd]
    set result {}

    # charge ends its stroke with the gate at vss and its well, boot_top, at VDD like its source
    set size [dict get $sizes charge]
    set device [data $kit $corner pmos $size]
    dict set result charge [ron [dict get $device kp] [dict get $device vth] [dict get $size w] [dict get $size l] $vdd]

    # full gate drive with the source on vss, or for gate_hold on the bottom plate
    foreach name {bottom cascode discharge gate_hold} {
        set size [dict get $sizes $name]
        set device [data $kit $corner nmos $size]
        dict set result $name [ron [dict get $device kp] [dict get $device vth] [dict get $size w] [dict get $size l] $vdd]
    }
    return $result
}

# BOOTSTRAPPED SWITCH
# Least width on the grid, not under the floor, at which one device meets
# its turn-off rule at the worst crossing and wiring.
proc size::least_width {kit sizes name rule floor finger grid finger_min length} {
    while {![${rule}_ok [lindex [rule_worst $rule $kit $sizes worst] 0]]} {
        set width [expr {[dict get $sizes $name w] + $grid * [dict get $sizes $name nf]}]
        if {$width > 100.0} {
            error "no $name below 100 um meets the $rule rule"
        }
        dict set sizes $name [fingers $width $finger $grid $finger_min $length]
    }
    while 1 {
        set width [expr {[dict get $sizes $name w] - $grid * [dict get $sizes $name nf]}]
        set narrower [dict replace $sizes $name [fingers $width $finger $grid $finger_min $length]]
        if {$width < $floor - 1e-9 || ![${rule}_ok [lindex [rule_worst $rule $kit $narrower worst] 0]]} {
            return $sizes
        }
        set sizes $narrower
    }
}

proc size::boot_switch {spec kit} {
    variable fixed
    variable finger
    variable levels
    variable margin
    variable loop_share
    variable follow_ratio
    variable sizing_corner
    variable floors

    set corner $sizing_corner
    set vdd [dict get $kit corner $corner vdd]
    set grid [dict get $kit grid]
    set finger_min [dict get $kit finger_min]
    set mim_min [dict get $kit mim_min]
    set length [dict get $kit lmin]
    set steps [input_levels $vdd $levels]
    set limit [expr {[dict get $spec ron_max] / $margin}]
    set spread_limit [expr {[dict get $spec ron_spread] / 2.0}]
    set tau_target [expr {$loop_share * [charge_window [dict get $spec fclk] [dict get $spec nonoverlap]]}]
    set main_device [device $kit $corner nmos $finger]
    set kp [dict get $main_device kp]
    set vth [dict get $main_device vth]
    set mim [dict get $kit mim $corner]
    set probe [list w $finger l $length nf 1]

    # first guess
    set sizes $fixed
    dict set sizes main [fingers 12.0 $finger $grid $finger_min $length]
    dict set sizes follow [fingers 2.0 $finger $grid $finger_min $length]
    foreach name {charge bottom gate_hold} {
        dict set sizes $name [fingers [dict get $floors $name] $finger $grid $finger_min $length]
    }
    dict set sizes cap_boot {w 20.0 l 20.0}
    dict set sizes cap_hold {w 7.0 l 7.0}

    for {set pass 1} {$pass <= 40} {incr pass} {
        set previous $sizes
        set nodes [nodes $kit $corner $sizes]
        set ct [dict get $nodes ct]
        set cg [dict get $nodes cg]
        set cbody [dict get $nodes cbody]

        # boot_cap first, then main for the worst level
        set side [boot_cap_side $kp $vth $ct $cg $cbody $vdd $steps $spread_limit \
            [dict get $mim ca] [dict get $mim dw] $grid $mim_min]
        dict set sizes cap_boot [list w $side l $side]
        set cb [mim_cap $side [dict get $mim ca] [dict get $mim dw]]
        set count [main_fingers $kp $vth $finger $length $cb $ct $cg $cbody $vdd $steps $limit]
        dict set sizes main [list w [um [expr {$count * $finger}]] l [um $length] nf $count]
        dict set sizes follow [fingers [expr {$follow_ratio * $count * $finger}] $finger $grid $finger_min $length]

        # bottom takes at most half of the loop budget, and no less than its floor
        set nodes [nodes $kit $corner $sizes]
        set unit [dict replace $sizes charge $probe bottom $probe]
        set unit_resist [resistances $kit $corner $unit]
        set bottom_width [width_for [expr {[dict get $unit_resist bottom] * $finger}] \
            [expr {$cb + [dict get $nodes cbottom]}] [expr {$tau_target / 2.0}]]

        # bottom also keeps the bottom plate ahead of the gate on the
        # turn-off edge, and gate_hold keeps gate_ctl after the bottom plate,
        # each the least width on the grid that meets its rule at the worst
        # crossing and wiring. Each width moves the other rule a little,
        # hence the rounds.
        set least(bottom) [expr {max([dict get $floors bottom], $bottom_width)}]
        set least(gate_hold) [dict get $floors gate_hold]
        if {[dict get $sizes bottom w] < $least(bottom)} {
            dict set sizes bottom [fingers $least(bottom) $finger $grid $finger_min $length]
        }
        for {set round 1} {$round <= 10} {incr round} {
            set before $sizes
            foreach {name rule} {bottom turn_off gate_hold track} {
                set sizes [least_width $kit $sizes $name $rule $least($name) $finger $grid $finger_min $length]
            }
            if {$sizes eq $before} {
                break
            }
        }

        # charge takes what bottom leaves of the loop budget
        set nodes [nodes $kit $corner $sizes]
        set resist [resistances $kit $corner $sizes]
        set budget [expr {$tau_target - [dict get $resist bottom] * ($cb + [dict get $nodes cbottom])}]
        set charge_width [width_for [expr {[dict get $unit_resist charge] * $finger}] \
            [expr {$cb + [dict get $nodes ct]}] $budget]
        dict set sizes charge [fingers [expr {max([dict get $floors charge], $charge_width)}] \
            $finger $grid $finger_min $length]

        # hold_cap last, at the crossing and wiring that need the most,
        # since the MIM is smallest where the capacitors are low
        set hold $mim_min
        set wiring [wiring worst dip]
        foreach {other capacitors} [crossings $kit] {
            set nodes [nodes [crossed $kit $other $capacitors] $other $sizes $wiring]
            set other_mim [dict get $kit mim $capacitors]
            set cgate [expr {[dict get $nodes cg] + [dict get $nodes cbody]}]
            set cother [expr {[dict get $nodes cbottom] - [dict get $nodes chold]}]
            set hold [expr {max($hold, [hold_side $cgate $cother [dict get $kit corner $other vdd] \
                [dict get $other_mim ca] [dict get $other_mim dw] $grid $mim_min])}]
        }
        dict set sizes cap_hold [list w $hold l $hold]

        if {$sizes eq $previous} {
            return $sizes
        }
    }
    error "the boot_switch sizing did not settle in 40 passes"
}

# Ron at level k of the input, named by its voltage in mV.
proc size::level_name {corner vdd k levels} {
    return ron_${corner}_vin[expr {int(round(1000.0 * $k * $vdd / $levels))}]mv_ohm
}

# Every hand figure of one corner.
proc size::boot_predict {spec kit sizes corner} {
    variable levels
    variable settle_band
    set vdd [dict get $kit corner $corner vdd]
    set nodes [nodes $kit $corner $sizes]
    set resist [resistances $kit $corner $sizes]
    dict with nodes {}
    set main [dict get $sizes main]
    set device [data $kit $corner nmos $main]
    set kp [dict get $device kp]
    set vth [dict get $device vth]
    set width [dict get $main w]
    set length [dict get $main l]
    set steps [input_levels $vdd $levels]
    set window [charge_window [dict get $spec fclk] [dict get $spec nonoverlap]]

    set rons [ron_levels $kp $vth $width $length $cb $ct $cg $cbody $vdd $steps]
    set quarter [ron_levels $kp $vth $width $length [expr {$cb / 4.0}] $ct $cg $cbody $vdd $steps]
    set tau [loop_tau [dict get $resist charge] $cb $ct [dict get $resist bottom] $cbottom]
    set boost_low [vgs_boot $cb $ct $cg $cbody $vdd 0.0]

    # The well of main and follow is the bottom-plate net, so both time
    # constants come from the same node and the same device.
    set well_rc [series_tau [dict get $resist bottom] $cbottom]
    set plate_rc [series_tau [dict get $resist bottom] $cbottom]

    set result [dict create \
        vdd_${corner}_v                   $vdd \
        boot_cap_${corner}_ff             [expr {$cb * 1e15}] \
        boost_node_${corner}_ff           [expr {$ct * 1e15}] \
        gate_input_node_${corner}_ff      [expr {$cg * 1e15}] \
        gate_body_node_${corner}_ff       [expr {$cbody * 1e15}] \
        bottom_node_${corner}_ff          [expr {$cbottom * 1e15}] \
        bottom_dip_${corner}_v            [bottom_dip [expr {$cg + $cbody}] $cbottom $vdd] \
        hold_cap_${corner}_ff             [expr {$chold * 1e15}] \
        vgs_boot_${corner}_vin0_v         $boost_low \
        vgs_boot_${corner}_vinvdd_v       [vgs_boot $cb $ct $cg $cbody $vdd $vdd] \
        ron_${corner}_vin0_ohm            [lindex $rons 0] \
        ron_${corner}_vinvdd_ohm          [lindex $rons end] \
        ron_${corner}_max_ohm             [greatest $rons] \
        ron_${corner}_min_ohm             [least $rons] \
        ron_${corner}_spread_pct          [expr {100.0 * [spread $rons]}] \
        charge_ron_${corner}_ohm          [dict get $resist charge] \
        bottom_ron_${corner}_ohm          [dict get $resist bottom] \
        cb_charge_tau_${corner}_ns        [expr {$tau * 1e9}] \
        cb_charge_time_${corner}_ns       [expr {5.0 * $tau * 1e9}] \
        startup_boot_${corner}_cycles     [startup_cycles [alpha $window $tau] $settle_band] \
        well_rc_${corner}_ns              [expr {$well_rc * 1e9}] \
        plate_rc_${corner}_ns             [expr {$plate_rc * 1e9}] \
        well_plate_rc_${corner}_ratio     [rc_ratio [dict get $resist bottom] $cbottom [dict get $resist bottom] $cbottom] \
        gate_discharge_tau_${corner}_ns   [expr {[gate_discharge_tau $resist $nodes] * 1e9}] \
        bottom_discharge_tau_${corner}_ns [expr {[bottom_discharge_tau $resist $nodes] * 1e9}] \
        track_tau_${corner}_ns            [expr {[track_tau $resist $nodes] * 1e9}] \
        turn_off_ratio_${corner}          [turn_off_ratio $resist $nodes] \
        track_ratio_${corner}             [track_ratio $resist $nodes] \
        fault_quarter_ron_${corner}_max_ohm [greatest $quarter] \
        stress_${corner}_x_vdd            [expr {$boost_low / $vdd}]]
    for {set k 0} {$k <= $levels} {incr k} {
        dict set result [level_name $corner $vdd $k $levels] [lindex $rons $k]
    }
    return $result
}

proc size::predict_all {spec kit sizes} {
    set predicted {}
    foreach corner [dict keys [dict get $kit corner]] {
        set predicted [dict merge $predicted [boot_predict $spec $kit $sizes $corner]]
    }
    dict set predicted charge_window_ns [expr {[charge_window [dict get $spec fclk] [dict get $spec nonoverlap]] * 1e9}]

    # the stress rules at both ends of the wiring and at their worst mix
    foreach bound {none estimate worst} {
        dict for {rule worst} [stress_rules $kit $sizes $bound] {
            dict set predicted [rule_key $rule $bound] [lindex $worst 0]
        }
    }
    return $predicted
}

# Limits on the sized design. Each row holds its name, the predicted figure it
# reads, the value, the relation, the bound, the unit and whether it is met.
proc size::boot_limits {spec kit predicted} {
    variable turn_off_ratio_max
    variable track_ratio_max
    variable margin
    variable dip_max
    variable boost_min
    variable loop_share
    variable sizing_corner
    set c $sizing_corner
    set vdd [dict get $kit corner $c vdd]
    set window_ns [expr {[charge_window [dict get $spec fclk] [dict get $spec nonoverlap]] * 1e9}]
    set rows [list \
        [list "worst Ron over the levels" ron_${c}_max_ohm <= [expr {[dict get $spec ron_max] / $margin}] ohm] \
        [list "Ron spread over the levels" ron_${c}_spread_pct <= [expr {50.0 * [dict get $spec ron_spread]}] %] \
        [list "Vgs_boot at vin = VDD" vgs_boot_${c}_vinvdd_v >= [expr {$boost_min * $vdd}] V] \
        [list "Cb charge time, 5 tau" cb_charge_time_${c}_ns < $window_ns ns] \
        [list "Cb charge time constant" cb_charge_tau_${c}_ns <= [expr {$loop_share * $window_ns}] ns] \
        [list "Cb start-up" startup_boot_${c}_cycles <= [dict get $spec startup_cycles] cycles] \
        [list "well RC over bottom-plate RC" well_plate_rc_${c}_ratio <= 1.5 ratio]]
    lappend rows \
        [list "turn-off, bottom over gate tau" [rule_key turn_off worst] <= $turn_off_ratio_max ratio] \
        [list "turn-off, gate_ctl over bottom tau" [rule_key track worst] <= $track_ratio_max ratio] \
        [list "bottom-plate dip at turn-on" [rule_key dip worst] <= $dip_max {x VDD}] \
        [list "largest |Vgs| over VDD" [rule_key stress worst] <= [dict get $spec stress_max] {x VDD}]
    set result {}
    foreach row $rows {
        lassign $row name key relation bound unit
        set value [dict get $predicted $key]
        lappend result [list $name $key $value $relation $bound $unit [expr "\$value $relation \$bound"]]
    }
    return $result
}

# REPORT
proc size::switch_report {kit sizes predicted} {
    variable sizing_corner
    variable typical_corner
    variable levels
    set s $sizing_corner
    set t $typical_corner
    set lines {}
    lappend lines "SIZES" [format "%-10s %9s %6s %4s" device "w (um)" "l (um)" nf]
    foreach key {main follow charge bottom connect gate_up gate_down gate_hold cascode discharge nand_n nand_p inv_n inv_p} {
        set size [dict get $sizes $key]
        lappend lines [format "%-10s %9s %6s %4s" $key [dict get $size w] [dict get $size l] [dict get $size nf]]
    }
    foreach key {cap_boot cap_hold} {
        set size [dict get $sizes $key]
        lappend lines [format "%-10s %9s x %s um MIM" $key [dict get $size w] [dict get $size l]]
    }

    set rows {
        {boot_cap_%_ff                "boot_cap (Cb)"                 fF}
        {boost_node_%_ff              "boosted node parasitic (Ct)"   fF}
        {gate_input_node_%_ff         "gate to vin and vout (Cg)"     fF}
        {gate_body_node_%_ff          "gate to body (Cbody)"          fF}
        {bottom_node_%_ff             "bottom-plate node"             fF}
        {hold_cap_%_ff                "hold_cap"                      fF}
        {bottom_dip_%_v               "bottom-plate dip at turn-on"   V}
        {vgs_boot_%_vin0_v            "Vgs_boot at vin = 0"           V}
        {vgs_boot_%_vinvdd_v          "Vgs_boot at vin = VDD"         V}
        {ron_%_vin0_ohm               "Ron at vin = 0"                ohm}
        {ron_%_vinvdd_ohm             "Ron at vin = VDD"              ohm}
        {ron_%_max_ohm                "Ron worst over the levels"     ohm}
        {ron_%_spread_pct             "Ron spread"                    %}
        {charge_ron_%_ohm             "charge Ron"                    ohm}
        {bottom_ron_%_ohm             "bottom Ron"                    ohm}
        {cb_charge_tau_%_ns           "Cb charge time constant"       ns}
        {cb_charge_time_%_ns          "Cb charge time (5 tau)"        ns}
        {startup_boot_%_cycles        "Cb start-up"                   cycles}
        {well_plate_rc_%_ratio        "well RC over bottom-plate RC"  ratio}
        {gate_discharge_tau_%_ns      "gate discharge time constant"  ns}
        {bottom_discharge_tau_%_ns    "bottom-plate discharge time constant" ns}
        {track_tau_%_ns               "gate_ctl tracking time constant" ns}
        {turn_off_ratio_%             "turn-off, bottom over gate tau" ratio}
        {track_ratio_%                "turn-off, gate_ctl over bottom tau" ratio}
        {fault_quarter_ron_%_max_ohm  "Ron worst with Cb at a quarter" ohm}
        {stress_%_x_vdd               "largest |Vgs| over VDD"        {x VDD}}
    }
    lappend lines "" "PREDICTED" [format "%-38s %10s %10s  %s" figure $s $t unit]
    foreach row $rows {
        lassign $row pattern label unit
        set values {}
        foreach corner [list $s $t] {
            lappend values [number [dict get $predicted [string map [list % $corner] $pattern]]]
        }
        lappend lines [format "%-38s %10s %10s  %s" $label {*}$values $unit]
    }

    lappend lines "" "Ron over the input levels" [format "%-10s %10s %10s" "vin" $s $t]
    for {set k 0} {$k <= $levels} {incr k} {
        set values {}
        foreach corner [list $s $t] {
            set vdd [dict get $kit corner $corner vdd]
            lappend values [format %.2f [dict get $predicted [level_name $corner $vdd $k $levels]]]
        }
        lappend lines [format "%-10s %10s %10s  ohm" "$k/$levels VDD" {*}$values]
    }

    set worst {}
    foreach bound {none estimate worst} {
        dict set worst $bound [stress_rules $kit $sizes $bound]
    }
    lappend lines "" "STRESS RULES" \
        "Worst pair of one corner's devices with one corner's capacitors, with the routing estimate" \
        "on no node, on every node, and on each node at the end that is worse for the rule." \
        [format "%-34s %-34s %-34s %s" rule "wiring none" "wiring estimate" "worst mix"]
    foreach {rule label} {
        turn_off "turn-off, bottom over gate tau"
        track    "turn-off, gate_ctl over bottom tau"
        dip      "bottom-plate dip over VDD"
        stress   "largest |Vgs| over VDD"
    } {
        set cells {}
        foreach bound {none estimate worst} {
            lassign [dict get $worst $bound $rule] value corner capacitors
            lappend cells "[format %.4g $value] ($corner, caps $capacitors)"
        }
        lappend lines [format "%-34s %-34s %-34s %s" $label {*}$cells]
    }

    return $lines
}

# PLAIN SWITCHES
# S2 and S4 work at vcmx and are NMOS. S3 works at vcm, where a
# transmission gate is weakest; it is bootstrapped like S1 when even a wide
# gate leaves too large a share of the settling time constant in
# (R_S3 + R_S4) Cs. Both are judged at the sizing corner and at the slow
# cold crossing.
namespace eval size {
    variable plain_corners {ss_hot ss_cold}
    variable gate_width    20.0   ;# um, the widest transmission gate tried for S3
    variable switch_share  0.2    ;# of the settling time constant, for (R_S3 + R_S4) Cs
    variable plain_fixed {
        preset {w 1.0 l 0.15 nf 1}
    }
    variable keeper_fixed {
        keep {w 1.0 l 0.15 nf 1}
    }
}

# Setup of a locked corner or a characterised crossing.
proc size::corner_setup {kit corner} {
    foreach part {corner crossing} {
        if {[dict exists $kit $part $corner]} {
            return [dict get $kit $part $corner]
        }
    }
    error "kit has no corner or crossing $corner"
}

# A switch device's on-resistance with its gate at vgate (NMOS) or at vss
# (PMOS) and both ends at vnode, the body on its rail.
proc size::plain_ron {kit corner kind width length vnode} {
    set vdd [dict get [corner_setup $kit $corner] vdd]
    set fingers [expr {max(1, int(ceil($width / 3.0 - 1e-9)))}]
    set device [device $kit $corner $kind [expr {$width / $fingers}]]
    if {$kind eq "nmos"} {
        set vgs [expr {$vdd - $vnode}]
        set vsb $vnode
    } else {
        set vgs $vnode
        set vsb [expr {$vdd - $vnode}]
    }
    set vth [threshold [dict get $device vth] [dict get $device gamma] [dict get $device phi] $vsb]
    return [ron [dict get $device kp] $vth $width $length $vgs]
}

proc size::gate_ron {kit corner width length vnode} {
    set nmos [plain_ron $kit $corner nmos $width $length $vnode]
    set pmos [plain_ron $kit $corner pmos $width $length $vnode]
    if {$nmos == Inf && $pmos == Inf} {
        return Inf
    }
    if {$nmos == Inf} {
        return $pmos
    }
    if {$pmos == Inf} {
        return $nmos
    }
    return [parallel $nmos $pmos]
}

# Least NMOS width, on 0.5 um steps in fingers of at most 3 um, whose Ron at
# vnode meets the limit at every corner given.
proc size::plain_width {kit corners length vnode limit} {
    for {set half 2} {$half <= 400} {incr half} {
        set width [expr {$half / 2.0}]
        set worst 0.0
        foreach corner $corners {
            set worst [expr {max($worst, [plain_ron $kit $corner nmos $width $length $vnode])}]
        }
        if {$worst <= $limit} {
            return [fingers $width 3.0 0.005 0.42 $length]
        }
    }
    error "no NMOS up to 200 um meets $limit ohm at $vnode V"
}

# S3 is bootstrapped when the product exceeds the share of tau.
proc size::s3_bootstrapped {product tau} {
    variable switch_share
    if {$tau <= 0} {
        error "the settling time constant is $tau, not positive"
    }
    return [expr {$product > $switch_share * $tau}]
}

# The bootstrapped switch's Ron at one input level.
proc size::boot_ron_at {kit corner sizes vin} {
    set nodes [nodes $kit $corner $sizes]
    dict with nodes {}
    set main [dict get $sizes main]
    set device [data $kit $corner nmos $main]
    set vdd [dict get $kit corner $corner vdd]
    return [ron [dict get $device kp] [dict get $device vth] [dict get $main w] [dict get $main l] \
        [vgs_boot $cb $ct $cg $cbody $vdd $vin]]
}

proc size::plain_switch {kit vcmx limit} {
    variable plain_corners
    variable plain_fixed
    set sizes $plain_fixed
    dict set sizes main [plain_width $kit $plain_corners 0.15 $vcmx $limit]
    return $sizes
}
