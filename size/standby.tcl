source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval size {
    variable electron_charge 1.602176634e-19   ;# C

    # STANDBY PATHS
    # With en low every bias line, clock gate and latch of the stage rests at
    # a rail, so current from vdd or ibias reaches vss only through devices
    # that are off. Each path names its stacks, and each stack its devices in
    # series from the source rail (vss for NMOS, vdd or the ibias pin for
    # PMOS) as INSTANCE.DEVICE of the stage, each with its gate off (at the
    # source rail) or on (at the far rail). A device that is on between two
    # stacks is taken as a wire. The clocks run in power-down, and a clocked
    # gate is taken low.
    variable boot_instances {s1p s1n s3p s3n}
    variable boot_paths {
        boot_inverter  {inv_p off}
        boot_connect   {connect off}
        boot_gate_down {gate_down off}
        boot_gate_hold {gate_hold off}
        boot_nand      {nand_b off nand_a off}
    }
    variable stage_paths {
        clock_nand      {{gates.nand1_b off gates.nand1_a off} {gates.nand2_b off gates.nand2_a off}}
        clock_driver    {{gates.inv1_p off} {gates.inv2_p off}}
        enable_inverter {{gates.enb_n off}}
        ready_inverter  {{gates.readyb_n off} {gates.ok_p off}}
        latch_read      {{gates.invr1_n off} {gates.invr2_n off} {gates.invr3_n off}}
        latch_output    {{gates.invq1_p off} {gates.invq2_p off} {gates.invq3_p off}}
        preset_nor      {{gates.nor_c off gates.nor_d on}}
        preset_buffer   {{gates.bufb_n off} {gates.buf_p off}}
        run_nor         {{gates.run_c off gates.run_d on}}
        hold_inverter   {{gates.hold_n off}}
        cmfb_clock      {{gates.cm_b off gates.cm_a off} {gates.cm_p off}}
        amp_enable      {{amp.off_n off} {amp.on_p off}}
        amp_bias_pin    {{amp.bias_in off}}
        amp_long        {{amp.vbp_sink off} {amp.vbpc_sink off} {amp.top_sink off} {amp.cmfb off}
                         {amp.vbnc_source off} {amp.null_source off} {amp.ready_up off} {amp.tail off} {amp.top_p off}
                         {amp.top_n off} {amp.load_p off} {amp.load_n off}}
    }
}

# Every standby path as {name stacks}, the boot switches' paths summed
# over the four switches.
proc size::standby_paths {} {
    variable boot_instances
    variable boot_paths
    variable stage_paths
    set paths {}
    dict for {name devices} $boot_paths {
        set stacks {}
        foreach instance $boot_instances {
            set stack {}
            foreach {device gate} $devices {
                lappend stack $instance.$device $gate
            }
            lappend stacks $stack
        }
        dict set paths $name $stacks
    }
    return [dict merge $paths $stage_paths]
}

# A stage device as {cell kind size drain gate source body}, from the
# netlist's own cell lists.
proc size::stage_device {reference} {
    if {![regexp {^(\w+)\.(\w+)$} $reference -> instance name]} {
        error "standby device '$reference' is not INSTANCE.DEVICE"
    }
    set cell ""
    foreach entry [dict get $::netlist::cells sc_integrator instances] {
        if {[lindex $entry 0] eq $instance} {
            set cell [lindex $entry 1]
        }
    }
    if {$cell eq ""} {
        error "the stage has no instance $instance"
    }
    foreach entry [::netlist::entries $cell devices] {
        lassign $entry device kind key drain gate source body
        if {$device eq $name} {
            return [list $cell $kind $key $drain $gate $source $body]
        }
    }
    error "$cell has no device $name"
}

# WEAK INVERSION
# Per-width current at Vgs = 0 and |Vds| = VDD, and the slope of its
# logarithm against |Vds| (barrier lowering), as {density dibl}.
# Minimum-length devices take the kit's off-current table at the nearest
# characterised finger width. Longer ones take the kit's saturation table
# at their length, extrapolated from its lowest row to Vgs = 0 with that
# row's gm/Id. They stand alone in every path, at |Vds| = VDD, where
# barrier lowering does not enter, so they are given none.
proc size::off_density {kit corner kind size} {
    set length [dict get $size l]
    if {abs($length - [dict get $kit lmin]) < 1e-9} {
        set leak [leak_data $kit $corner $kind [expr {[dict get $size w] / [dict get $size nf]}]]
        return [list [dict get $leak ioff] [dict get $leak dibl]]
    }
    lassign [lindex [table $kit $corner $kind $length mid] 0] vgs density gm_id
    return [list [expr {$density * exp(-$vgs * $gm_id)}] 0.0]
}

# The kit's off-current figures at the characterised finger width nearest
# to the given one.
proc size::leak_data {kit corner kind finger} {
    if {![dict exists $kit leak_widths] || [llength [dict get $kit leak_widths]] == 0} {
        error "kit has no off-current table"
    }
    set best {}
    foreach width [dict get $kit leak_widths] {
        set distance [expr {abs($width - $finger)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $width]
        }
    }
    set key w[lindex $best 1]
    foreach name {ioff dibl} {
        if {![dict exists $kit leak $corner $kind $key $name]} {
            error "kit has no off current of $kind at $corner $key"
        }
    }
    return [dict get $kit leak $corner $kind $key]
}

# Slope factor of weak inversion, n = 1/(gm/Id Vt), from the lowest row of
# the kit's table at the shortest length it holds.
proc size::slope_factor {kit corner kind vt} {
    set lengths [lsort -real [dict keys [dict get $kit saturation $corner $kind]]]
    set gm_id [lindex [lindex [table $kit $corner $kind [lindex $lengths 0] low] 0] 2]
    return [expr {1.0 / ($gm_id * $vt)}]
}

# STACK
# Devices in series from the source rail, each a dict of width (um),
# density (A/um at Vgs = 0 and |Vds| = vdd), dibl (1/V), slope, gamma, phi
# and gate (0 when off, vdd when on), voltages measured from the source
# rail. Each device conducts
# W j exp((Vg - Vs - dVth)/(n Vt)) exp(dibl (Vds - vdd)) (1 - exp(-Vds/Vt)),
# normalised so that one device alone at |Vds| = vdd draws W j, with dVth
# the body effect of its source over the rail. For a trial current the
# nodes are found from the rail up; the current is then bisected, on a
# log scale, until the last drain reaches vdd.
proc size::stack_top {devices current vdd vt} {
    set source 0.0
    foreach device $devices {
        dict with device {
            set shift [expr {$gamma * (sqrt($phi + $source) - sqrt($phi))}]
            set full [expr {$width * $density * exp(($gate - $source - $shift) / ($slope * $vt))
                / (1.0 - exp(-$vdd / $vt))}]
        }
        set drop [drain_drop [expr {$current / $full}] [dict get $device dibl] [expr {$vdd - $source}] $vdd $vt]
        if {$drop == Inf} {
            return Inf
        }
        set source [expr {$source + $drop}]
    }
    return $source
}

# |Vds| at which exp(dibl (Vds - vdd)) (1 - exp(-Vds/Vt)) reaches the
# given share, Inf if that takes more than the headroom. Newton's method
# on the logarithm, which is concave in Vds, starts under the root, at the
# drop without barrier lowering, and climbs to it without overshoot. The
# trial currents of a stack reach thirty decades under a device's own, so
# 1 - exp(-x) takes its series for small x.
proc size::drain_drop {share dibl headroom vdd vt} {
    if {$dibl == 0} {
        if {$share >= 1.0} {
            return Inf
        }
        return [expr {-$vt * log(1.0 - $share)}]
    }
    if {$headroom <= 0
            || exp($dibl * ($headroom - $vdd)) * (1.0 - exp(-$headroom / $vt)) < $share} {
        return Inf
    }
    if {$share >= 1.0} {
        return $headroom
    }
    set x [expr {$share < 1e-6 ? $share : -log(1.0 - $share)}]
    for {set step 0} {$step < 100} {incr step} {
        if {$x < 1e-6} {
            set rest [expr {log($x) - $x / 2.0}]
            set slope [expr {$dibl * $vt + 1.0 / $x - 0.5}]
        } else {
            set rest [expr {log(1.0 - exp(-$x))}]
            set slope [expr {$dibl * $vt + 1.0 / (exp($x) - 1.0)}]
        }
        set move [expr {-($dibl * ($x * $vt - $vdd) + $rest - log($share)) / $slope}]
        set x [expr {$x + $move}]
        if {abs($move) < 1e-12 * $x} {
            break
        }
    }
    return [expr {$x * $vt}]
}

proc size::stack_current {devices vdd vt} {
    if {[llength $devices] == 0} {
        error "a stack needs at least one device"
    }
    set high [expr {[dict get [lindex $devices 0] width] * [dict get [lindex $devices 0] density]
        * exp([dict get [lindex $devices 0] gate] / ([dict get [lindex $devices 0] slope] * $vt))
        / (1.0 - exp(-$vdd / $vt))}]
    set low [expr {$high * 1e-30}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[stack_top $devices $middle $vdd $vt] > $vdd} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# PREDICTION
# Current of every path at every locked corner, in nA, and their sum.
proc size::standby_predict {kit sizes} {
    variable boltzmann
    variable electron_charge
    set out {}
    foreach corner [dict keys [dict get $kit corner]] {
        set setup [dict get $kit corner $corner]
        set vdd [dict get $setup vdd]
        set vt [expr {$boltzmann * ([dict get $setup temp] + 273.15) / $electron_charge}]
        set total 0.0
        dict for {name stacks} [standby_paths] {
            set current 0.0
            foreach stack $stacks {
                set devices {}
                foreach {reference gate} $stack {
                    lassign [stage_device $reference] cell kind key
                    if {![dict exists $sizes $cell $key]} {
                        error "no sizes of $cell $key for the standby path $name"
                    }
                    set size [dict get $sizes $cell $key]
                    set device [data $kit $corner $kind $size]
                    lassign [off_density $kit $corner $kind $size] density dibl
                    lappend devices [dict create \
                        width [dict get $size w] \
                        density $density \
                        dibl $dibl \
                        slope [slope_factor $kit $corner $kind $vt] \
                        gamma [dict get $device gamma] \
                        phi [dict get $device phi] \
                        gate [expr {$gate eq "on" ? $vdd : 0.0}]]
                }
                set current [expr {$current + [stack_current $devices $vdd $vt]}]
            }
            dict set out standby_${name}_${corner}_na [expr {1e9 * $current}]
            set total [expr {$total + $current}]
        }
        dict set out standby_${corner}_na [expr {1e9 * $total}]
    }
    return $out
}
