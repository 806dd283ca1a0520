source [file join [file dirname [file normalize [info script]]] branches.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] size opamp.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] size standby.tcl]

namespace eval ::hand {
    # OP-AMP GROUPS
    # Each group's hand gm is that of one device; ngspice's is the mean over
    # the group's devices, each summed over its fingers.
    variable groups {
        input  {input_p input_n}
        ncas   {ncas_p ncas_n}
        pcas   {pcas_p pcas_n}
        driver {driver_p driver_n}
        sink   {sink_p sink_n}
        top    {top_p top_n}
        load   {load_p load_n}
        tail   {tail}
    }

    # SETTLING
    # ln(step/error) is compared where the settle deck's error last falls
    # to 1 % of the step, which lies furthest from the slewing and from the
    # overshoot's peak and is still 9 mV of differential output. The hand
    # error there comes from the sizer's own step response, rebuilt from
    # the size report.
    variable settling_level 0.01

    # DC GAIN
    # Operating points of the stage with the clocks static in p2, swept over
    # five set-points of the differential output. The outer pair gives the
    # gain and the inner pair shows that it holds.
    variable gain_setpoint 0.1    ;# V, differential output, outer pair
    variable servo         0.5    ;# differential input per volt of output error
    variable cm_servo      10.0   ;# control volts per volt of common-mode error

    # RON
    # Ron is the drop across each S1 over a current drawn through it late in
    # its on phase, about 10 mV as in the ron bench.
    variable probe_current 100e-6 ;# A

    # CMFB REFRESH
    # vcm, and the inputs with it, move by refresh_step at the start of
    # refresh_cycle, so the refresh capacitors carry a new target while the
    # sense capacitors hold the old one. The output common mode is read at
    # the end of each p2 after it, and each cycle's change against the one
    # before gives the contraction, whatever the level it settles to.
    variable refresh_step  0.05   ;# V
    variable refresh_cycle 8
    variable refresh_reads 8      ;# p2 ends read, from refresh_cycle on
    variable edge_margin   1e-9   ;# s, reads before an edge

    # STANDBY
    # Paths under this in both the hand model and ngspice, a hundred times
    # ngspice's abstol, are printed and not judged: no row reads currents of
    # that size, and the hand model takes clocked gates low.
    variable standby_floor 0.01   ;# nA

    # Maximum step of the clocked run, a fixed fraction of the clock period.
    variable steps_per_period 400
}

# READING FIGURES
# Lines "name = number" of an ngspice log, each name with the distinct
# values printed under it. A value that is not a finite number is an error.
proc ::hand::read_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![::branches::finite $value]} {
            error "figure $name is '$value', not a number"
        }
        if {![dict exists $figures $name]} {
            dict set figures $name [list $value]
        } elseif {$value ni [dict get $figures $name]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# One figure of a run, which must be printed once.
proc ::hand::figure {figures run name} {
    if {![dict exists $figures $run]} {
        error "no figures of the $run run"
    }
    if {![dict exists $figures $run $name]} {
        error "the $run run printed no $name"
    }
    set values [dict get $figures $run $name]
    if {[llength $values] > 1} {
        error "the $run run printed $name twice, as [join $values { and }]"
    }
    return [lindex $values 0]
}

proc ::hand::predicted {predicted name} {
    if {![dict exists $predicted $name]} {
        error "no hand figure $name"
    }
    set value [dict get $predicted $name]
    if {![::branches::finite $value]} {
        error "hand figure $name is '$value', not a number"
    }
    return $value
}

# COMPARING
# The error is taken against ngspice: a hand 75 against ngspice 100 is 25 %.
proc ::hand::error_pct {hand measured} {
    if {$measured == 0} {
        error "measured figure is zero"
    }
    return [expr {100.0 * abs($hand - $measured) / abs($measured)}]
}

# The size report's step response at tt, rebuilt by the sizer's own
# step_response.
proc ::hand::response {predicted} {
    foreach name {step_v jump_v slew_v_us loop_tau_ns second_pole_mhz cutoff_swing_v lead_ns} {
        set $name [predicted $predicted opamp_${name}_tt]
    }
    return [size::step_response $step_v $jump_v [expr {1e6 * $slew_v_us}] [expr {1e9 / $loop_tau_ns}] \
        [expr {2.0 * acos(-1.0) * 1e6 * $second_pole_mhz}] $cutoff_swing_v [expr {1e-9 * $lead_ns}]]
}

# Rows as {name label unit hand ngspice judged}, from the size report's
# figures and each run's.
proc ::hand::rows {predicted figures boot_switches} {
    variable groups
    variable settling_level
    variable standby_floor
    set rows {}

    # gm of each group
    dict for {group devices} $groups {
        set sum 0.0
        foreach device $devices {
            set sum [expr {$sum + [figure $figures settle gm_$device]}]
        }
        lappend rows [list gm_$group "gm, $group" uS \
            [expr {1e6 * [predicted $predicted opamp_gm_${group}_tt]}] \
            [expr {1e6 * $sum / [llength $devices]}] 1]
    }

    # The gain is compared as a ratio, not in dB as the gain row reads it:
    # 25 % of a figure in dB would pass a gain 13 times off.
    lappend rows [list dc_gain "DC gain" V/V \
        [expr {10.0 ** ([predicted $predicted opamp_dc_gain_db_tt] / 20.0)}] \
        [figure $figures gain dc_gain] 1]

    # bootstrapped switch
    foreach {name label hand measured unit} {
        ron_vin0         "Ron at vin = 0"           ron_tt_vin0_ohm       ron_vin0_ohm     ohm
        ron_vinvdd       "Ron at vin = VDD"         ron_tt_vinvdd_ohm     ron_vinvdd_ohm   ohm
        vgs_boot_vin0    "Vgs_boot at vin = 0"      vgs_boot_tt_vin0_v    vgs_vin0_v       V
        vgs_boot_vinvdd  "Vgs_boot at vin = VDD"    vgs_boot_tt_vinvdd_v  vgs_vinvdd_v     V
        cb_charge_tau    "Cb charge time constant"  cb_charge_tau_tt_ns   charge_tau_ns    ns
    } {
        lappend rows [list $name $label $unit [predicted $predicted $hand] [figure $figures clocked $measured] 1]
    }

    # slewing and linear settling
    lappend rows [list slew_time "slew time to the handover" ns \
        [predicted $predicted opamp_handover_ns_tt] [figure $figures settle first_handover_ns] 1]
    set instant [figure $figures settle one_pct_ns]
    set remaining [size::step_error [response $predicted] [expr {1e-9 * $instant}]]
    if {$remaining <= 0} {
        error "the hand step response has no error left at [format %.1f $instant] ns"
    }
    lappend rows [list settling_ln "ln(step/error) at [format %.1f $instant] ns" {} \
        [expr {-log($remaining)}] [expr {-log($settling_level)}] 1]

    lappend rows [list refresh_contraction "CMFB refresh contraction a cycle" {} \
        [predicted $predicted opamp_refresh_contraction_tt] [figure $figures clocked contraction] 1]

    # currents
    dict for {path stacks} [size::standby_paths] {
        set hand [predicted $predicted standby_${path}_tt_na]
        set measured [figure $figures standby standby_${path}_na]
        lappend rows [list standby_$path "standby, $path" nA $hand $measured \
            [expr {$hand >= $standby_floor || $measured >= $standby_floor}]]
    }
    lappend rows [list active_current "active current" uA \
        [expr {[predicted $predicted opamp_supply_ua_tt] + $boot_switches * [predicted $predicted boot_refill_tt_ua]}] \
        [figure $figures settle idd_ua] 1]
    return $rows
}

# Each row with its error appended; a judged row needs a number from ngspice.
proc ::hand::errors {rows} {
    set result {}
    foreach row $rows {
        lassign $row name label unit hand measured judged
        if {$judged} {
            lappend row [error_pct $hand $measured]
        } else {
            lappend row {}
        }
        lappend result $row
    }
    return $result
}

proc ::hand::worst {rows} {
    set worst {}
    foreach row $rows {
        set error [lindex $row 6]
        if {$error ne "" && ($worst eq "" || $error > $worst)} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no row is judged"
    }
    return $worst
}

# Names of the judged rows whose error is over the limit, in percent.
proc ::hand::over {rows limit} {
    set names {}
    foreach row $rows {
        set error [lindex $row 6]
        if {$error ne "" && $error > $limit} {
            lappend names [lindex $row 0]
        }
    }
    return $names
}

proc ::hand::report {rows limit} {
    set lines [list [format "%-42s %12s %12s %-5s %9s" figure hand ngspice unit error]]
    foreach row $rows {
        lassign $row name label unit hand measured judged error
        set shown [expr {$error eq "" ? "not judged" : [format %8.2f%% $error]}]
        lappend lines [format "%-42s %12.5g %12.5g %-5s %9s" $label $hand $measured $unit $shown]
    }
    foreach row $rows {
        lassign $row name label unit hand measured judged error
        if {$error ne ""} {
            lappend lines [format "%s_pct = %.4g" $name $error]
        }
    }
    lappend lines [format "max_error_pct = %.4g" [worst $rows]]
    set over [over $rows $limit]
    if {[llength $over]} {
        lappend lines "over [format %g $limit] %: [join $over {, }]"
    } else {
        lappend lines "every judged row agrees within [format %g $limit] %"
    }
    return [join $lines \n]
}

# NETLIST
# The extracted netlist names each inner net of an instance x<instance>_<net>.
proc ::hand::inner {instance net} {
    return "x${instance}_$net"
}

# The stage's net on a port of one of its instances.
proc ::hand::port_net {instance port} {
    foreach entry [dict get $::netlist::cells sc_integrator instances] {
        lassign $entry name child connections
        if {$name eq $instance} {
            set at [lsearch -exact [dict get $::netlist::cells $child ports] $port]
            if {$at < 0} {
                error "$child has no port $port"
            }
            return [lindex $connections $at]
        }
    }
    error "the stage has no instance $instance"
}

# A stage device's model, gate and channel nets in the extracted netlist.
proc ::hand::device_nets {kit reference} {
    lassign [split $reference .] instance
    lassign [size::stage_device $reference] cell kind key drain gate source
    foreach entry [dict get $::netlist::cells sc_integrator instances] {
        lassign $entry name child connections
        if {$name eq $instance} {
            set map {}
            foreach port [dict get $::netlist::cells $child ports] net $connections {
                dict set map $port $net
            }
        }
    }
    set nets {}
    foreach net [list $gate $drain $source] {
        lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : [inner $instance $net]}]
    }
    return [list [::netlist::model $kit $kind] {*}$nets]
}

# A device parameter summed over the fingers of a stage device, as
# {expression vectors}.
proc ::hand::probe {kit devices reference parameter} {
    lassign [device_nets $kit $reference] model gate drain source
    lassign [::branches::current $devices Xdut $model $gate [list $drain $source]] expression vectors
    set map [list {[id]} "\[$parameter\]"]
    return [list [string map $map $expression] [lmap vector $vectors {string map $map $vector}]]
}

# DECKS
# The deck with lines put in ahead of its .endc.
proc ::hand::extend {deck lines} {
    set at [string last "\n.endc" $deck]
    if {$at < 0} {
        error "garbled deck: no .endc"
    }
    return "[string range $deck 0 $at][join $lines \n]\n[string range $deck [expr {$at + 1}] end]"
}

# A time that the deck's own measure line gives, from=, to= or at=.
proc ::hand::deck_time {deck measure key} {
    if {![regexp -line "^meas tran $measure .*\\y$key=(\\S+)" $deck -> value] || ![::branches::finite $value]} {
        error "garbled deck: no $key= in its $measure measure"
    }
    return $value
}

proc ::hand::period {deck} {
    if {![regexp -line {^Vphase1 .*pulse\(0 1 \S+ \S+ \S+ \S+ (\S+)\)} $deck -> value] || ![::branches::finite $value]} {
        error "garbled deck: no clock period"
    }
    return $value
}

# The settle deck, which also reads each group's gm over the clock period
# before the step, and the two instants of the step that the slewing and
# settling rows need, from the rise of p2.
proc ::hand::settle_deck {kit spec sizes predicted devices} {
    variable groups
    # The stress probes name the schematic's inner nets, which the extracted
    # netlist has flattened, and this bench judges no stress.
    set deck [string map [list [::netlist::stress_control [::netlist::stage_pairs]] "let stress_v = 0"] \
        [::netlist::settle_bench $spec $sizes $predicted]]
    set from [deck_time $deck supply from]
    set to [deck_time $deck supply to]
    set vectors {}
    set lines {"* HAND: GM OF EACH GROUP"}
    foreach device [concat {*}[dict values $groups]] {
        lassign [probe $kit $devices amp.$device gm] expression found
        lappend vectors {*}$found
        lappend lines "let gm_trace = $expression" \
            "meas tran gm_$device avg gm_trace from=$from to=$to" \
            "echo \"gm_$device = \$&gm_$device\""
    }

    lappend lines {*}[step_lines $deck [predicted $predicted opamp_handover_fraction_tt]]
    return [::branches::with_saves [extend $deck $lines] $vectors]
}

# Lines that read the end of the slewing and the instant of the settling
# row from the settle deck's own window, from the rise of p2 to its fall.
# The end of the slewing is the first fall to the handover fraction, not
# the last: once the loop takes over, an overshoot that climbs past the
# fraction falls through it again after the slewing has ended.
proc ::hand::step_lines {deck fraction} {
    variable settling_level
    set rise [deck_time $deck handover_at from]
    set fall [deck_time $deck handover_at to]
    return [list "* HAND: SLEWING AND SETTLING" \
        "meas tran first_handover when remaining=$fraction fall=1 from=$rise to=$fall" \
        "let first_handover_ns = 1e9 * (first_handover - $rise)" \
        {echo "first_handover_ns = $&first_handover_ns"} \
        "meas tran settling_at when remaining=$settling_level fall=last from=$rise to=$fall" \
        "let one_pct_ns = 1e9 * (settling_at - $rise)" \
        {echo "one_pct_ns = $&one_pct_ns"}]
}

# The standby deck, which also reads the current of every standby path
# over the same cycles as idd_na: the first device of each stack.
proc ::hand::standby_deck {kit spec sizes devices} {
    set deck [::netlist::standby_bench $spec $sizes]
    set from [deck_time $deck standby from]
    set to [deck_time $deck standby to]
    set vectors {}
    set lines {"* HAND: STANDBY PATHS"}
    dict for {path stacks} [size::standby_paths] {
        set terms {}
        foreach stack $stacks {
            lassign [probe $kit $devices [lindex $stack 0] id] expression found
            lappend vectors {*}$found
            lappend terms $expression
        }
        lappend lines "let path_current = [join $terms { + }]" \
            "meas tran path_$path avg path_current from=$from to=$to" \
            "let standby_${path}_na = 1e9 * path_$path" \
            "echo \"standby_${path}_na = \$&standby_${path}_na\""
    }
    return [::branches::with_saves [extend $deck $lines] $vectors]
}

# The clocked deck: the CMFB refresh after a step of vcm, then one sample
# with vinp at VDD and vinn at 0 for the switches S1p and S1n.
proc ::hand::clocked_deck {spec sizes} {
    variable refresh_step
    variable refresh_cycle
    variable refresh_reads
    variable edge_margin
    variable steps_per_period
    variable probe_current
    lassign [::netlist::phase_timing $spec] period edge width
    set delay [dict get $spec delay]
    set start 5e-9
    set shift [expr {$start + ($refresh_cycle - 1) * $period}]
    # The sample's input steps in the p2 before it, a period after the last
    # read, so that its coupling into the outputs misses every read.
    set sample [expr {$shift + ($refresh_reads + 1) * $period}]
    set stop [expr {$sample + $period}]
    set on_from [expr {$sample + $delay + $edge}]
    set off_from [expr {$on_from + $width + $edge}]
    set time {apply {{value} {format %.6e $value}}}

    set lines {}
    lappend lines "* REFRESH" "let common = (v(voutp) + v(voutn)) / 2"
    for {set read 0} {$read < $refresh_reads} {incr read} {
        set at [expr {$shift + ($read + 0.5) * $period + $edge + $width - $edge_margin}]
        lappend lines "meas tran common_$read find common at=[{*}$time $at]"
    }
    set last [expr {$refresh_reads - 1}]
    lappend lines "let change_first = common_2 - common_1" "let change_last = common_$last - common_[expr {$last - 1}]" \
        "let contraction = (change_last / change_first) ^ (1 / [expr {$last - 2}])" \
        "if change_last / change_first <= 0" "  echo \"contraction = nan\"" "else" \
        {  echo "contraction = $&contraction"} "end"

    # Each probe draws its current through S1 from the input's side, so
    # the Cs bottom plate stays between the rails: out of botp, whose input
    # is at VDD, and into botn, whose input is at 0.
    lappend lines "* SWITCHES"
    set window "from=[{*}$time [expr {$on_from + 0.4 * $width}]] to=[{*}$time [expr {$on_from + 0.95 * $width}]]"
    set probes {}
    foreach {name half sense} {vinvdd p 1 vin0 n -1} {
        set input [port_net s1$half vin]
        set plate [port_net s1$half vout]
        lappend probes [expr {$sense > 0 ? "Iprobe$half xdut.$plate 0" : "Iprobe$half 0 xdut.$plate"}]
        lappend lines "let drop = [expr {$sense > 0 ? "v($input) - v(xdut.$plate)" : "v(xdut.$plate) - v($input)"}]" \
            "meas tran drop_$name avg drop $window" \
            "let ron_${name}_ohm = drop_$name / $probe_current" \
            "echo \"ron_${name}_ohm = \$&ron_${name}_ohm\"" \
            "let boosted = v(xdut.[inner s1$half gate]) - v($input)" \
            "meas tran vgs_${name}_v avg boosted $window" \
            "echo \"vgs_${name}_v = \$&vgs_${name}_v\""
    }
    # The probes rise before the window and fall after it, while p1 still
    # holds S2 closed, so the sample's charge returns before S2 opens.
    set up [expr {$on_from + 0.3 * $width}]
    set down [expr {$on_from + 0.96 * $width}]
    set shape "pwl(0 0 [{*}$time $up] 0 [{*}$time [expr {$up + 1e-9}]] $probe_current"
    append shape " [{*}$time $down] $probe_current [{*}$time [expr {$down + 1e-9}]] 0)"
    lappend lines "let cb_voltage = v(xdut.xs1n_boot_top) - v(xdut.xs1n_boot_bottom)" \
        "meas tran cb_final avg cb_voltage from=[{*}$time [expr {$stop - 22e-9}]] to=[{*}$time [expr {$stop - 2e-9}]]" \
        "let level_far = cb_final - 8m" "let level_near = cb_final - 2m" \
        "meas tran cross_far when cb_voltage=\$&level_far rise=1 from=[{*}$time $off_from]" \
        "meas tran cross_near when cb_voltage=\$&level_near rise=1 from=[{*}$time $off_from]" \
        "let charge_tau_ns = 1e9 * (cross_near - cross_far) / ln(4)" \
        {echo "charge_tau_ns = $&charge_tau_ns"}

    set text [string map [list \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @LOAD@ [format %.4e [dict get $spec cload]] \
        @SHIFT@ [{*}$time $shift] \
        @SHIFT_END@ [{*}$time [expr {$shift + 1e-9}]] \
        @SHIFT_V@ $refresh_step \
        @SAMPLE_ON@ [{*}$time [expr {$sample - $period / 2 + 20e-9}]] \
        @SAMPLE_ON_END@ [{*}$time [expr {$sample - $period / 2 + 21e-9}]] \
        @SAMPLE_OFF@ [{*}$time [expr {$sample + $period / 2 + 20e-9}]] \
        @SAMPLE_OFF_END@ [{*}$time [expr {$sample + $period / 2 + 21e-9}]] \
        @STEP@ 0.1n \
        @MAXSTEP@ [format %.3g [expr {$period / $steps_per_period}]] \
        @STOP@ [{*}$time $stop] \
        @PROBES@ [join [lmap probe $probes {string cat $probe " " $shape}] \n] \
        @CONTROL@ [join $lines \n]] {* hand: CMFB refresh after a step of vcm, then one sample at vin = VDD and 0
* vcm moves by @SHIFT_V@ V and the inputs move with it, so no common-mode
* charge is sampled. The last period samples vinp at VDD and vinn at 0.
.param vcmx = @VCMX@

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vshift shift 0 pwl(0 0 @SHIFT@ 0 @SHIFT_END@ @SHIFT_V@)
Bvcm vcm 0 V = v(vdd) / 2 + v(shift)
Vcmx vcmx 0 {vcmx}
Ven en 0 pwl(0 0 1n 0 2n {vdd})
Bibias vdd ibias I = @IBIAS@ * min(1, max(0, (v(vdd) - v(ibias)) / 0.2))

* CLOCKS
Vphase1 phase1 0 pulse(0 1 @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase1d phase1d 0 pulse(0 1 @START_D@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase2 phase2 0 pulse(0 1 @SECOND@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Vphase2d phase2d 0 pulse(0 1 @SECOND_D@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Bp1 p1 0 V = v(vdd) * v(phase1)
Bp1d p1d 0 V = v(vdd) * v(phase1d)
Bp2 p2 0 V = v(vdd) * v(phase2)
Bp2d p2d 0 V = v(vdd) * v(phase2d)

* INPUT
Vwindow window 0 pwl(0 0 @SAMPLE_ON@ 0 @SAMPLE_ON_END@ 1 @SAMPLE_OFF@ 1 @SAMPLE_OFF_END@ 0)
Bvinp vinp 0 V = v(vcm) + (v(vdd) - v(vcm)) * v(window)
Bvinn vinn 0 V = v(vcm) * (1 - v(window))

* RON PROBES
* Late in the sample's p1d, while both S1 are on.
@PROBES@

Cloadp voutp 0 @LOAD@
Cloadn voutn 0 @LOAD@
Xdut vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias sc_integrator

.control
set noaskquit
tran @STEP@ @STOP@ 0 @MAXSTEP@
@CONTROL@
.endc
.end
}]
    set text [string map [::netlist::stage_clocks $spec $period $start] $text]
    return [::branches::with_saves $text {}]
}

# The gain deck: operating points of the stage in the integration phase,
# swept over five differential set-points of the output from -gain_setpoint
# to +gain_setpoint.
proc ::hand::gain_deck {spec sizes} {
    variable gain_setpoint
    variable servo
    variable cm_servo
    return [string map [list \
        @VCMX@ [dict get $sizes vcmx] \
        @IBIAS@ [dict get $sizes ibias] \
        @LATCH@ xdut.[inner gates s3] \
        @CTL@ xdut.[inner amp ctl] \
        @NBIAS@ xdut.[inner amp nbias] \
        @SUMP@ xdut.[port_net amp inn] \
        @SUMN@ xdut.[port_net amp inp] \
        @SERVO@ $servo \
        @CM_SERVO@ $cm_servo \
        @SETPOINT@ $gain_setpoint \
        @STEP@ [expr {$gain_setpoint / 2.0}]] {* hand: DC gain of the op-amp in the stage, from operating points with the clocks static
* p2 and p2d are held high and p1 and p1d low. The op-amp's inputs and its
* CMFB control node are driven from the bench, and the deck tightens the
* relative tolerance, because the inputs move by microvolts between the
* set-points.
.options reltol=1e-7
.param vcmx = @VCMX@

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vcmx vcmx 0 {vcmx}
Ven en 0 {vdd}
Bibias vdd ibias I = @IBIAS@ * min(1, max(0, (v(vdd) - v(ibias)) / 0.2))

* CLOCKS AND INPUTS
Vp1 p1 0 0
Vp1d p1d 0 0
Vp2 p2 0 {vdd}
Vp2d p2d 0 {vdd}
Vinp vinp 0 {vdd/2}
Vinn vinn 0 {vdd/2}

* The preset latches keep ready on nodes that static clocks leave
* floating, so the last latch is held at vdd and the preset is released.
Vlatch @LATCH@ 0 {vdd}

* SERVOS
* The summing nodes stay at vcmx in common mode and move apart until the
* differential output meets the target. The output common mode is held at
* vcm through the CMFB's control node, around the bias that the refresh
* stores on it. The control is held between the rails, where the stage's
* own ctl stays, because an unbounded one gave the solver an operating
* point with ctl near -10 V.
Vtarget target 0 0
Bdrive drive 0 V = @SERVO@ * (v(target) - v(voutp) + v(voutn))
Bsumn @SUMN@ 0 V = vcmx + v(drive) / 2
Bsump @SUMP@ 0 V = vcmx - v(drive) / 2
Bctl @CTL@ 0 V = max(0, min(v(vdd), v(@NBIAS@) + @CM_SERVO@ * ((v(voutp) + v(voutn)) / 2 - v(vcm))))

* The op-amp also has an operating point with every branch off (design
* review, case R3.1), which the servos would hold, so the solver starts
* from outputs at vcm.
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2}

Xdut vdd vss en p1 p1d p2 p2d vinp vinn voutp voutn vcm vcmx ibias sc_integrator

.control
set noaskquit
dc vtarget -@SETPOINT@ @SETPOINT@ @STEP@
let output = v(voutp) - v(voutn)
let input = v(@SUMN@) - v(@SUMP@)
let points = length(output)
echo "points = $&points"

* GAIN
* The outer pair of set-points gives the gain, and the inner pair, half
* as far apart, shows that it holds. A gain of the wrong sign, or from an
* output that missed its set-point by 1 %, is no figure.
let miss = abs(output[4] - @SETPOINT@) + abs(output[0] + @SETPOINT@)
echo "setpoint_miss_v = $&miss"
let common = (v(voutp) + v(voutn)) / 2 - v(vcm)
let common_miss = abs(common[0]) + abs(common[4])
echo "common_miss_v = $&common_miss"
let gain = (output[4] - output[0]) / (input[4] - input[0])
let gain_half = (output[3] - output[1]) / (input[3] - input[1])
if gain > 0 & gain_half > 0 & miss < @SETPOINT@ / 100
  echo "dc_gain = $&gain"
  echo "dc_gain_half = $&gain_half"
else
  echo "gain: the set-points give gains of $&gain and $&gain_half, $&miss V off"
end
.endc
.end
}]
}

# RUN
# Each deck in signoff's folder, its log kept there as RUN.log and its
# deck as RUN.sp.
proc ::hand::run {name deck} {
    global env
    set output [::branches::simulate $deck]
    file rename -force [file join $env(SIGNOFF_DIR) deck.sp] [file join $env(SIGNOFF_DIR) $name.sp]
    set channel [open [file join $env(SIGNOFF_DIR) $name.log] w]
    puts $channel $output
    close $channel
    return [read_figures $output]
}

proc ::hand::main {arguments} {
    global env
    if {[llength $arguments] != 3} {
        error "usage: tclsh checks/hand.tcl PREDICTED.tcl SIZES.tcl SPEC.tcl"
    }
    lassign $arguments predicted_path sizes_path spec_path
    set predicted [::dicts::load $predicted_path predicted]
    set sizes [::dicts::load $sizes_path sizes]
    set spec [::dicts::load $spec_path spec]
    if {![dict exists $spec hand_tolerance] || ![::branches::finite [dict get $spec hand_tolerance]]
            || [dict get $spec hand_tolerance] <= 0} {
        error "$spec_path has no positive hand_tolerance"
    }
    set limit [expr {100.0 * [dict get $spec hand_tolerance]}]
    if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
        error "SIGNOFF_NETLIST is not set; signoff runs this command"
    }
    set kit [dict get $sizes kit]
    set cells [::branches::subcircuits [::dicts::text $env(SIGNOFF_NETLIST)]]
    if {![dict exists $cells sc_integrator]} {
        error "the netlist holds no sc_integrator"
    }
    set devices [dict get $cells sc_integrator]
    set boot_switches [llength [lsearch -all -index 1 [dict get $::netlist::cells sc_integrator instances] boot_switch]]

    set figures {}
    dict set figures settle [run settle [settle_deck $kit $spec $sizes $predicted $devices]]
    dict set figures clocked [run clocked [clocked_deck $spec $sizes]]
    dict set figures gain [run gain [gain_deck $spec $sizes]]
    dict set figures standby [run standby [standby_deck $kit $spec $sizes $devices]]
    puts [report [errors [rows $predicted $figures $boot_switches]] $limit]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::hand::main $::argv} message]} {
        puts stderr "hand: $message"
        exit 1
    }
}
