namespace eval size {
    variable startup_band 0.01      ;# settled within 1 % of the final value
}

# PRESET TIMING
# Instant at which the preset falls, counted from the first rise of p1
# after en. ready passes the first latch while p1 is high, the second at
# the next rise of p2 and the third at the rise of p1 after that, where
# the preset falls. Returns the instant and the clock cycle it begins.
proc size::preset_fall {ready period high} {
    if {$ready < 0} {
        error "ready at $ready s comes before the first clock"
    }
    set cycle [expr {int(floor($ready / $period))}]
    set first [expr {$ready - $cycle * $period <= $high ? $ready : ($cycle + 1) * $period}]
    set cycle [expr {int(floor($first / $period + 1e-12))}]
    set second [expr {$cycle * $period + $period / 2.0}]
    if {$second < $first} {
        set second [expr {$second + $period}]
    }
    set third [expr {ceil($second / $period - 1e-12) * $period}]
    return [list $third [expr {int(round($third / $period)) + 1}]]
}

# Residual error of a bias line that settles exponentially from the
# instant it starts, at a later instant.
proc size::line_residual {start tau at} {
    if {$tau <= 0} {
        error "the line's time constant is $tau, not positive"
    }
    return [expr {$at <= $start ? 1.0 : exp(-($at - $start) / $tau)}]
}

# Cycles of the CMFB's refresh until an error, as a fraction of the band,
# falls inside it, each refresh keeping the given part of it.
proc size::refresh_after {error contraction} {
    if {$contraction < 0 || $contraction >= 1} {
        error "a refresh that keeps $contraction of the error does not converge"
    }
    set cycles 0
    while {$error > 1.0} {
        set error [expr {$error * $contraction}]
        incr cycles
        if {$cycles > 1000} {
            error "the refresh does not settle in 1000 cycles"
        }
    }
    return $cycles
}

# Channel charge of the refresh switch that closes onto nbias, over the
# refresh capacitor. Half of it lands there as the switch opens, and the
# switch onto ctl adds about as much, so the refresh settles this far from
# what the preset stored.
proc size::refresh_injection {kit corner sizes vnode} {
    set switch [dict get $sizes ref_switch]
    set device [data $kit $corner nmos $switch]
    set vth [threshold [dict get $device vth] [dict get $device gamma] [dict get $device phi] $vnode]
    set drive [expr {max(0.0, [dict get $kit corner $corner vdd] - $vnode - $vth)}]
    set charge [expr {[dict get $device cox] * [dict get $switch w] * [dict get $switch l] * $drive}]
    lassign [mim_data $kit $corner] ca dw
    return [expr {$charge / [mim_cap [dict get $sizes refresh w] $ca $dw]}]
}

# START-UP
# With en rising just before a rise of p1: the bias lines start, ready
# rises, the preset falls and stores vcm - nbias on the sense capacitors,
# and the refresh removes what nbias still lacked then and what its switches
# inject. nbias settles through its diode, gm_sink scaled down to ibias,
# against the gates on the line.
proc size::startup_predict {spec kit sizes predicted} {
    variable ibias
    variable startup_band
    set period [expr {1.0 / [dict get $spec fclk]}]
    set high [expr {$period / 2.0 - [dict get $spec nonoverlap] - [dict get $spec edge]}]
    set out {}
    foreach corner [dict keys [dict get $kit corner]] {
        set start [expr {1e-9 * [dict get $predicted opamp_bias_start_ns_$corner]}]
        lassign [preset_fall $start $period $high] fall cycle
        set gate 0.0
        foreach key {bias_diode vbp_sink vbpc_sink top_sink sink sink} {
            set size [dict get $sizes $key]
            set gate [expr {$gate + [gate_cap [data $kit $corner nmos $size] $size]}]
        }
        set diode [expr {[dict get $predicted opamp_gm_sink_$corner] * $ibias / [tail_current $sizes]}]
        set tau [expr {$gate / $diode}]
        set vcm [expr {[dict get $kit corner $corner vdd] / 2.0}]
        set nbias [dict get $predicted opamp_vgs_sink_$corner]
        set injection [refresh_injection $kit $corner $sizes $nbias]
        set residual [expr {[line_residual $start $tau $fall] * $nbias + $injection}]
        set refresh [refresh_after [expr {$residual / ($startup_band * $vcm)}] \
            [dict get $predicted opamp_refresh_contraction_$corner]]
        dict set out startup_injection_${corner}_mv [expr {1e3 * $injection}]
        dict set out startup_nbias_tau_${corner}_ns [expr {1e9 * $tau}]
        dict set out startup_preset_fall_${corner}_ns [expr {1e9 * $fall}]
        dict set out startup_preset_${corner}_cycle $cycle
        dict set out startup_cm_residual_${corner}_mv [expr {1e3 * $residual}]
        dict set out startup_cm_${corner}_cycles [expr {$cycle + $refresh}]
    }
    return $out
}

# The bootstrap capacitor's cycles are held to the spec in the switch's
# own limits.
proc size::startup_limits {spec kit predicted} {
    set rows {}
    foreach corner [dict keys [dict get $kit corner]] {
        set value [dict get $predicted startup_cm_${corner}_cycles]
        lappend rows [list "output common mode start-up at $corner" startup_cm_${corner}_cycles $value <= \
            [dict get $spec startup_cycles] cycles [expr {$value <= [dict get $spec startup_cycles]}]]
    }
    return $rows
}

proc size::startup_report {kit predicted} {
    set corners [dict keys [dict get $kit corner]]
    set lines [list "" "START-UP" \
        "Cycles after en rises with the supply up, counted from the first rise of p1. The preset falls" \
        "at the third latch, and the refresh removes what nbias lacked when it fell and what its" \
        "switches inject (the clock wiring's coupling is not counted)." \
        "" [format "%-38s %s  unit" figure [join [lmap corner $corners {format %10s $corner}] " "]]]
    foreach {label key unit} {
        "Cb within 1 % from 0 V"            startup_boot_%s_cycles      cycles
        "bias start, slowest line"          opamp_bias_start_ns_%s      ns
        "nbias time constant"               startup_nbias_tau_%s_ns     ns
        "preset falls"                      startup_preset_fall_%s_ns   ns
        "preset falls in cycle"             startup_preset_%s_cycle     {}
        "refresh switches' injection"       startup_injection_%s_mv     mV
        "CMFB error left at the fall"       startup_cm_residual_%s_mv   mV
        "CMFB error kept per refresh"       opamp_refresh_contraction_%s {}
        "output common mode within 1 %"     startup_cm_%s_cycles        cycles
    } {
        set values {}
        foreach corner $corners {
            lappend values [format %10.4g [dict get $predicted [format $key $corner]]]
        }
        lappend lines [format "%-38s %s  %s" $label [join $values " "] $unit]
    }
    return $lines
}
