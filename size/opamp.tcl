namespace eval size {
    # OP-AMP DESIGN CHOICES
    variable ibias        2.5e-6    ;# A, into the ibias pin
    variable cmfb_share   4.0       ;# cmfb current over ibias, at ctl = nbias
    # Parasitics of the extracted stage. Each half's summing node and Cs top
    # plate carry 0.24 pF to fixed nets and 0.78 pF to the other half's, and
    # the coupling counts twice for the differential signal. Each output
    # carries 0.56 pF to vss, 0.12 pF to the driven Cs bottom plates and
    # 0.07 pF to the other output.
    variable summing_cap  1.8e-12   ;# F, Cp on each summing node
    # In p1 the other half's Cs top plate sits at vcmx, so its coupling to
    # the summing node counts once.
    variable hold_summing_cap 1.02e-12 ;# F, Cp on each summing node in p1
    variable output_wiring 0.82e-12 ;# F, on each output besides the spec's load
    # The design takes a third of the spec's error. The factor came in when
    # the hand model had no overshoot after slewing, and is kept as margin.
    variable settle_margin 3.0      ;# on the error at the fall of p2
    # The extracted stage slews at 0.65 (ss_hot), 0.66 (tt) and 0.69
    # (ff_cold) of slew_rate between the kick and the handover. On every
    # p2 the fold sinks' bias line sags by 50 to 60 mV and the CMFB cuts
    # the top loads as the output common mode dips, so each o1 gets about
    # two thirds of I_tail/2 (doc/opamp.md).
    variable slew_share   0.65
    # The rising output's driver is cut off at the end of a full-scale
    # slew, its current two decades under the operating point (0.6 to 1 uA
    # of 45 to 49 uA in the extracted stage at every corner).
    variable cutoff_decades 2.0
    variable pole_ratio   2.7       ;# p2 over the loop crossover
    variable headroom     0.1       ;# V, over a current source's saturation voltage
    # The nulling device's gate follows a replica of its own Vgs on top of
    # the driver's, so gm2 Rz tracks over the corners. At 1 the zero lies
    # at infinity; the device is sized for it at the sizing corner.
    variable null_factor  1.0       ;# gm2 Rz at the sizing corner
    variable null_share   0.5       ;# replica current over ibias
    variable null_length  0.15      ;# um, nulling device and its replica
    variable cut_drop     5e-3      ;# V, across the preset's load switch in operation
    variable vcmx_least   0.15      ;# V, summing nodes kept off the substrate junctions
    variable sense_cap    0.1e-12   ;# F, CMFB sense capacitor
    # The refresh removes what its own switches and the clock wiring inject
    # into the sense capacitors each cycle, 105 mV of output common mode in
    # the extracted stage at tt, and after the preset it must do so within
    # the start-up row's cycles. A quarter of the sense capacitor kept 0.8
    # of that error a cycle and took 14 cycles.
    variable refresh_share 2.0      ;# refresh over sense capacitor
    variable opamp_finger 4.0       ;# um, widest finger
    variable comp_sides   {8.0 25.0 0.5}   ;# um, Cc search: from, to, step
    variable noise_share  0.5       ;# of the in-band noise budget, as power
    variable noise_gamma  0.667     ;# channel thermal noise factor
    variable gain_margin_db 10      ;# dB over the spec's gain
    variable phase_margin_least 60  ;# deg, at every corner
    # The hold phase only holds the output, with no settling budget, so its
    # loop needs the usual stability margin rather than the integration
    # phase's.
    variable hold_margin_least 45   ;# deg, at every corner
    variable tail_search  {0.5e-6 200e-6}  ;# A

    # Length, gm/Id at the sizing corner and the drain voltage column of the
    # characterised table, by device group.
    variable groups {
        input   {kind pmos l 1.0 gm_id 14 column mid}
        ncas    {kind nmos l 0.5 gm_id 14 column mid}
        pcas    {kind pmos l 0.5 gm_id 14 column mid}
        driver  {kind nmos l 0.5 gm_id 14 column mid}
        nmirror {kind nmos l 2.0 gm_id 8 column low}
        pmirror {kind pmos l 2.0 gm_id 8 column low}
        nref    {kind nmos l 2.0 gm_id 8 column mid}
        pref    {kind pmos l 2.0 gm_id 8 column mid}
    }

    # Logic, switches and pulls: fixed, as in the boot_switch. vbnc floats
    # while the bias starts, and the first stage's nodes moving under the
    # preset kicked it 0.2 V below vss, over the stress limit against vbp
    # at vdd, so it carries a PMOS gate capacitor to vdd, about 200 fF
    # while vbnc is near vss, where an NMOS one would be depleted. ready is
    # left to its weak replica as en rises, when enb, presetb and off fall
    # beside its track and took it 0.175 V below vss in the extracted stage,
    # 1.105 VDD against vbp at vdd, so it carries one too.
    variable opamp_fixed {
        off_n       {w 1.0 l 0.15 nf 1}
        off_p       {w 2.0 l 0.15 nf 1}
        on_n        {w 1.0 l 0.15 nf 1}
        on_p        {w 2.0 l 0.15 nf 1}
        bias_in     {w 8.0 l 0.15 nf 2}
        bias_off    {w 1.0 l 0.15 nf 1}
        vbp_off     {w 1.0 l 0.15 nf 1}
        vbnc_off    {w 1.0 l 0.15 nf 1}
        vbnc_cap    {w 8.0 l 3.0 nf 2}
        ready_off   {w 1.0 l 0.15 nf 1}
        ready_cap   {w 4.0 l 3.0 nf 1}
        null_off    {w 1.0 l 0.15 nf 1}
        vbpc_off    {w 1.0 l 0.15 nf 1}
        top_off     {w 1.0 l 0.15 nf 1}
        ctl_off     {w 1.0 l 0.15 nf 1}
        ctl_preset  {w 1.0 l 0.15 nf 1}
        clamp       {w 1.0 l 0.15 nf 1}
        o1_off      {w 1.0 l 0.15 nf 1}
        hold_n      {w 1.0 l 0.15 nf 1}
        hold_p      {w 2.0 l 0.15 nf 1}
        out_n       {w 1.0 l 0.15 nf 1}
        out_p       {w 2.0 l 0.15 nf 1}
        vcm_n       {w 1.0 l 0.15 nf 1}
        vcm_p       {w 2.0 l 0.15 nf 1}
        ctl_switch  {w 1.0 l 0.15 nf 1}
        ctl_switch_p {w 2.0 l 0.15 nf 1}
        ref_switch  {w 1.0 l 0.15 nf 1}
    }
}

# SATURATION TABLES
# Rows are {Vgs Id/W gm/Id gds/Id} at |Vds| = 0.25 V (low) and again at
# half the supply (mid).
proc size::table {kit corner kind length column} {
    set found {}
    if {[dict exists $kit saturation $corner $kind]} {
        foreach key [dict keys [dict get $kit saturation $corner $kind]] {
            if {[string is double -strict $key] && abs($key - $length) < 1e-9} {
                set found $key
            }
        }
    }
    if {$found eq ""} {
        error "kit has no $kind saturation table at $corner, l $length"
    }
    if {![dict exists {low 1 mid 4} $column]} {
        error "no drain voltage column '$column' in the saturation tables"
    }
    set offset [dict get {low 1 mid 4} $column]
    set rows {}
    foreach row [dict get $kit saturation $corner $kind $found] {
        if {[llength $row] != 7} {
            error "garbled $kind saturation row at $corner, l $length: $row"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "garbled $kind saturation row at $corner, l $length: $row"
            }
        }
        lappend rows [list [lindex $row 0] {*}[lrange $row $offset [expr {$offset + 2}]]]
    }
    if {[llength $rows] < 2} {
        error "kit $kind saturation table at $corner, l $length has under two rows"
    }
    return $rows
}

# gds/Id of a group's device at a drain voltage, between the tables'
# 0.25 V and VDD/2 columns at its current density.
proc size::gds_at {kit corner group density vds} {
    variable groups
    set setup [dict get $groups $group]
    set low [at_density [table $kit $corner [dict get $setup kind] [dict get $setup l] low] $density]
    set mid [at_density [table $kit $corner [dict get $setup kind] [dict get $setup l] mid] $density]
    set fraction [expr {($vds - 0.25) / ([dict get $kit corner $corner vdd] / 2.0 - 0.25)}]
    return [expr {[dict get $low gds_id] + $fraction * ([dict get $mid gds_id] - [dict get $low gds_id])}]
}

proc size::group_table {kit corner group} {
    variable groups
    set setup [dict get $groups $group]
    return [table $kit $corner [dict get $setup kind] [dict get $setup l] [dict get $setup column]]
}

# Point between two rows, with the current density interpolated on a log scale.
proc size::between {low high fraction} {
    lassign $low vgs0 j0 g0 d0
    lassign $high vgs1 j1 g1 d1
    return [dict create \
        vgs [expr {$vgs0 + $fraction * ($vgs1 - $vgs0)}] \
        j [expr {exp(log($j0) + $fraction * (log($j1) - log($j0)))}] \
        gm_id [expr {$g0 + $fraction * ($g1 - $g0)}] \
        gds_id [expr {$d0 + $fraction * ($d1 - $d0)}]]
}

# The operating point at a gm/Id, on the falling side of the table.
proc size::at_gm_id {rows target} {
    for {set index [expr {[llength $rows] - 2}]} {$index >= 0} {incr index -1} {
        set low [lindex $rows $index]
        set high [lindex $rows [expr {$index + 1}]]
        set g0 [lindex $low 2]
        set g1 [lindex $high 2]
        if {$g0 >= $target && $target >= $g1 && $g0 > $g1} {
            return [between $low $high [expr {double($g0 - $target) / ($g0 - $g1)}]]
        }
    }
    error "gm/Id $target is outside the characterised table"
}

# The point where a rising column of the table reaches a value, found
# between the two rows around it; the density is interpolated on a log scale.
proc size::at_rising {rows column value what} {
    set logarithmic [expr {$column == 1}]
    for {set index 0} {$index < [llength $rows] - 1} {incr index} {
        set low [lindex $rows $index]
        set high [lindex $rows [expr {$index + 1}]]
        set x0 [lindex $low $column]
        set x1 [lindex $high $column]
        if {$x0 <= $value && $value <= $x1 && $x0 < $x1} {
            if {$logarithmic} {
                set fraction [expr {(log($value) - log($x0)) / (log($x1) - log($x0))}]
            } else {
                set fraction [expr {double($value - $x0) / ($x1 - $x0)}]
            }
            return [between $low $high $fraction]
        }
    }
    error "$what is outside the characterised table"
}

proc size::at_density {rows density} {
    return [at_rising $rows 1 $density "current density $density A/um"]
}

proc size::at_vgs {rows vgs} {
    return [at_rising $rows 0 $vgs "Vgs $vgs V"]
}

# Saturation voltage read from gm/Id, 2/(gm/Id): square law in strong
# inversion, about four thermal voltages in weak.
proc size::saturation_voltage {gm_id} {
    return [expr {2.0 / $gm_id}]
}

proc size::parallel {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + 1.0 / $value}]
    }
    return [expr {1.0 / $sum}]
}

# LOOP
proc size::feedback_factor {ci cs cp} {
    return [expr {$ci / ($ci + $cs + $cp)}]
}

proc size::effective_load {cl cpar ci cs cp} {
    return [expr {$cl + $cpar + $ci * ($cs + $cp) / ($ci + $cs + $cp)}]
}

# Each output slews at the lesser of the first stage's rate into Cc and the
# second stage's rate into its load and Cc.
proc size::slew_rate {tail cc second load} {
    return [expr {min($tail / (2.0 * $cc), $second / ($load + $cc))}]
}

proc size::effective_slew {rate} {
    variable slew_share
    return [expr {$slew_share * $rate}]
}

proc size::second_pole {gm2 cc c1 c2} {
    return [expr {$gm2 * $cc / ($c1 * $c2 + $cc * ($c1 + $c2))}]
}

proc size::gm_for_pole {pole cc c1 c2} {
    return [expr {$pole * ($c1 * $c2 + $cc * ($c1 + $c2)) / $cc}]
}

# Normalised error of the closed loop with crossover wc and second pole p2,
# s^2 + p2 s + wc p2 = 0, from a unit step at t = 0. An underdamped loop
# gives its envelope.
proc size::two_pole_error {time wc p2} {
    if {$time <= 0} {
        return 1.0
    }
    set discriminant [expr {$p2 * $p2 - 4.0 * $wc * $p2}]
    if {$discriminant > 1e-9 * $p2 * $p2} {
        set root [expr {sqrt($discriminant)}]
        set s1 [expr {(-$p2 + $root) / 2.0}]
        set s2 [expr {(-$p2 - $root) / 2.0}]
        return [expr {($s2 * exp($s1 * $time) - $s1 * exp($s2 * $time)) / ($s2 - $s1)}]
    }
    set sigma [expr {$p2 / 2.0}]
    if {$discriminant >= -1e-9 * $p2 * $p2} {
        return [expr {(1.0 + $sigma * $time) * exp(-$sigma * $time)}]
    }
    set damped [expr {sqrt(-$discriminant) / 2.0}]
    return [expr {exp(-$sigma * $time) * sqrt(1.0 + ($sigma / $damped) ** 2)}]
}

# When S3 moves the Cs bottom plate, the input step first kicks the output
# the wrong way through the capacitive divider, before the op-amp can
# answer: the output jumps by this fraction of the input step. cl is every
# capacitance on the output besides Ci, its wiring included.
proc size::kick {cs cp ci cl} {
    set series [expr {$ci * $cl / ($ci + $cl)}]
    return [expr {$ci / ($ci + $cl) * $cs / ($cs + $cp + $series)}]
}

# Signed error of the same loop started from an error e0 that moves at v0
# (both normalised), as slewing leaves it.
proc size::two_pole_moving {time e0 v0 wc p2} {
    set discriminant [expr {$p2 * $p2 - 4.0 * $wc * $p2}]
    if {abs($discriminant) <= 1e-9 * $p2 * $p2} {
        set sigma [expr {$p2 / 2.0}]
        return [expr {($e0 + ($v0 + $sigma * $e0) * $time) * exp(-$sigma * $time)}]
    }
    if {$discriminant > 0} {
        set root [expr {sqrt($discriminant)}]
        set s1 [expr {(-$p2 + $root) / 2.0}]
        set s2 [expr {(-$p2 - $root) / 2.0}]
        set b [expr {($v0 - $s1 * $e0) / ($s2 - $s1)}]
        return [expr {($e0 - $b) * exp($s1 * $time) + $b * exp($s2 * $time)}]
    }
    set sigma [expr {$p2 / 2.0}]
    set damped [expr {sqrt(-$discriminant) / 2.0}]
    set b [expr {($v0 + $sigma * $e0) / $damped}]
    return [expr {exp(-$sigma * $time) * ($e0 * cos($damped * $time) + $b * sin($damped * $time))}]
}

# First time after the start at which that error crosses zero, Inf if it
# never does.
proc size::two_pole_zero {e0 v0 wc p2} {
    set pi [expr {acos(-1.0)}]
    set discriminant [expr {$p2 * $p2 - 4.0 * $wc * $p2}]
    if {abs($discriminant) <= 1e-9 * $p2 * $p2} {
        set sigma [expr {$p2 / 2.0}]
        set slope [expr {$v0 + $sigma * $e0}]
        if {$slope == 0 || -$e0 / $slope <= 0} {
            return Inf
        }
        return [expr {-$e0 / $slope}]
    }
    if {$discriminant > 0} {
        set root [expr {sqrt($discriminant)}]
        set s1 [expr {(-$p2 + $root) / 2.0}]
        set s2 [expr {(-$p2 - $root) / 2.0}]
        set b [expr {($v0 - $s1 * $e0) / ($s2 - $s1)}]
        set a [expr {$e0 - $b}]
        if {$a == 0 || -$b / $a <= 1.0} {
            return Inf
        }
        return [expr {log(-$b / $a) / $root}]
    }
    set sigma [expr {$p2 / 2.0}]
    set damped [expr {sqrt(-$discriminant) / 2.0}]
    set angle [expr {atan2(($v0 + $sigma * $e0) / $damped, $e0) + $pi / 2.0}]
    if {$angle <= 0} {
        set angle [expr {$angle + $pi}]
    }
    return [expr {$angle / $damped}]
}

# Gate swing that takes a device from its operating density to cut-off,
# cutoff_decades under it, read from its table.
proc size::cutoff_swing {rows density} {
    variable cutoff_decades
    set point [at_density $rows $density]
    set off [at_density $rows [expr {$density / 10.0 ** $cutoff_decades}]]
    return [expr {[dict get $point vgs] - [dict get $off vgs]}]
}

# The stage's step response, as its instants from the rise of p2 and the
# errors that shape it. lead is the time before S3 moves the bottom plate
# (p2d's delay and the switches' RC), jump the kick in volts, rate the bare
# slew_rate and swing the cutoff_swing of the second stage's driver.
#
# The side kicked upward is pulled back by its own driver at once and the
# other at the bare rate, so the kick costs jump/(2 rate). Both outputs
# then slew at slew_share of the rate until the error is that rate over
# wc. The linear loop takes over with the slewing velocity and crosses
# zero. The rising output's driver was cut off, and its gate climbs back
# its swing on a first-stage current that grows with the error after the
# crossing, which takes sqrt(2 swing/(wc v)) at a velocity v. That output
# keeps rising meanwhile and slows to rest, which puts v t/2 on one side,
# a quarter of v t on the difference. From that peak the loop settles as
# from a step.
proc size::step_response {step jump rate wc p2 swing {lead 0.0}} {
    set slew [effective_slew $rate]
    set handover [expr {$slew / $wc}]
    set response [dict create step $step jump $jump lead $lead wc $wc p2 $p2 slew $slew]
    if {$step <= $handover} {
        return [dict merge $response [dict create slewing 0 start $lead slewed $lead \
            handover $step zero Inf peak Inf overshoot 0.0 recovery 0.0]]
    }
    set start [expr {$lead + $jump / (2.0 * $rate)}]
    set slewed [expr {$start + ($step - $handover) / $slew}]
    set crossing [two_pole_zero [expr {$handover / $step}] [expr {-$slew / $step}] $wc $p2]
    set zero [expr {$slewed + $crossing}]
    if {$crossing == Inf} {
        set recovery 0.0
        set overshoot 0.0
    } else {
        set recovery [expr {sqrt(2.0 * $swing / ($wc * $slew))}]
        set overshoot [expr {$slew * $recovery / (4.0 * $step)}]
    }
    return [dict merge $response [dict create slewing 1 start $start slewed $slewed handover $handover \
        zero $zero peak [expr {$zero + $recovery}] overshoot $overshoot recovery $recovery]]
}

# Normalised error of a step_response at a time from the rise of p2.
proc size::step_error {response time} {
    dict with response {}
    if {$time <= $lead} {
        return 1.0
    }
    if {!$slewing} {
        return [two_pole_error [expr {$time - $lead}] $wc $p2]
    }
    if {$time < $start} {
        return [expr {1.0 + $jump / $step * ($start - $time) / ($start - $lead)}]
    }
    if {$time < $slewed} {
        return [expr {1.0 - $slew * ($time - $start) / $step}]
    }
    if {$time < $zero} {
        return [expr {abs([two_pole_moving [expr {$time - $slewed}] [expr {$handover / $step}] \
            [expr {-$slew / $step}] $wc $p2])}]
    }
    if {$time < $peak} {
        set rest [expr {1.0 - ($time - $zero) / $recovery}]
        return [expr {$overshoot * (1.0 - $rest * $rest)}]
    }
    return [expr {$overshoot * [two_pole_error [expr {$time - $peak}] $wc $p2]}]
}

# Slew time from the rise of p2 to the handover and the error in volts at
# the end of the window.
proc size::settle {response window} {
    return [list [dict get $response slewed] [expr {[dict get $response step] * [step_error $response $window]}]]
}

# Phase margin in degrees with a nulling resistor: its zero is in the left
# half plane once rz exceeds 1/gm2, and rz with the first stage's output
# capacitance c1 adds a third pole. A c1 of 0 leaves that pole out.
proc size::phase_margin {wc p2 gm2 rz cc {c1 0.0}} {
    set pi [expr {acos(-1.0)}]
    set margin [expr {90.0 - atan($wc / $p2) * 180.0 / $pi}]
    if {$c1 > 0 && $rz > 0} {
        set margin [expr {$margin - atan($wc * $rz * $c1) * 180.0 / $pi}]
    }
    set offset [expr {1.0 / $gm2 - $rz}]
    if {abs($offset) > 1e-12} {
        set zero [expr {1.0 / ($cc * abs($offset))}]
        set turn [expr {atan($wc / $zero) * 180.0 / $pi}]
        set margin [expr {$offset > 0 ? $margin - $turn : $margin + $turn}]
    }
    return $margin
}

proc size::gain_db {gain} {
    return [expr {20.0 * log10($gain)}]
}

# Cycles until the CMFB's stored error falls under the band, each refresh
# keeping Cs/(Cs + Cr) of it.
proc size::refresh_cycles {sense refresh band} {
    return [startup_cycles [expr {$refresh / ($sense + $refresh)}] $band]
}

# In-band input-referred thermal noise of the op-amp, as a variance. The summing
# node carries the input noise over the loop's noise bandwidth wc/4, which
# gives 2 kT gamma F beta / Cc differentially, F the noise factor of the
# first stage. Ci keeps (Cs + Cp)/Cs of it, referred to the stage's input.
proc size::opamp_noise {kelvin factor beta cs cp cc osr} {
    variable boltzmann
    variable noise_gamma
    return [expr {2.0 * $boltzmann * $kelvin * $noise_gamma * $factor * $beta
        * (($cs + $cp) / $cs) ** 2 / ($cc * $osr)}]
}

# The first stage's noise factor: the fold sinks and the top loads add
# their gm over the input pair's.
proc size::noise_factor {gm_input gm_sink gm_top} {
    return [expr {1.0 + ($gm_sink + $gm_top) / $gm_input}]
}

# Least Cc that keeps the op-amp's in-band thermal noise within its share.
proc size::noise_cc {kelvin factor beta cs cp osr budget} {
    variable noise_share
    set unit [opamp_noise $kelvin $factor $beta $cs $cp 1.0 $osr]
    return [expr {$unit / ($noise_share * $budget * $budget)}]
}

# GEOMETRY
proc size::device_size {width length} {
    variable opamp_finger
    return [fingers $width $opamp_finger 0.005 0.42 $length]
}

proc size::width_of {size} {
    return [dict get $size w]
}

# Drain junction of a device of the given size, and its gate, from the kit's
# short-channel data at the finger width.
proc size::drain_cap {kit corner kind size} {
    return [junction_cap [data $kit $corner $kind $size] $size zero]
}

proc size::input_cap {kit corner kind size} {
    return [gate_cap [data $kit $corner $kind $size] $size]
}

# SIZING
# The op-amp at the sizing corner, capacitors high. For each Cc on the grid
# the least tail current that settles with margin is found, the second stage
# is sized for the second pole, and the Cc with the least current in the
# two stages is kept (the bias branches do not depend on Cc). Returns the design: sizes, currents and the figures behind them.
proc size::opamp_design {spec kit {delay 0.0}} {
    variable sizing_corner
    variable summing_cap
    variable output_wiring
    variable comp_sides
    variable settle_margin
    variable sense_cap
    variable plate_cap
    set corner $sizing_corner
    set vdd [dict get $kit corner $corner vdd]
    lassign [mim_data $kit $corner] ca dw
    set cs [sampling_cap $spec]
    set ci [integrating_cap $spec]
    set beta [feedback_factor $ci $cs $summing_cap]
    lassign [dict get $spec swing] low high
    set input_step [expr {($high - $low) / 2.0 * $vdd}]
    set step [expr {[dict get $spec a1] * $input_step}]
    set window [dict get $spec settle_time]
    set target [expr {[dict get $spec settle_error] / $settle_margin}]
    lassign [mim_data $kit tt] drawn_ca drawn_dw
    set sense [mim_cap [mim_side $sense_cap $drawn_ca $drawn_dw 0.005 2.0] $ca $dw]

    # Each gm is its group's gm/Id times its current, so the noise factor
    # follows from the gm/Id targets alone.
    variable groups
    set gm_input [expr {[dict get $groups input gm_id] / 2.0}]
    set factor [noise_factor $gm_input [dict get $groups nmirror gm_id] [expr {[dict get $groups pmirror gm_id] / 2.0}]]
    set kelvin [expr {[lindex [dict get $spec temp_range] 1] + 273.15}]
    set least_cc [noise_cc $kelvin $factor $beta $cs $summing_cap [dict get $spec osr] [dict get $spec noise_budget]]

    set best {}
    lassign $comp_sides from to by
    for {set side $from} {$side <= $to + 1e-9} {set side [expr {$side + $by}]} {
        set cc [mim_cap $side $ca $dw]
        if {$cc < $least_cc} {
            continue
        }
        set plate [expr {$plate_cap * ($side + 0.28) ** 2}]
        set load [expr {[dict get $spec cload] + $output_wiring + $sense + $plate}]
        set jump [expr {$input_step * [kick $cs $summing_cap $ci $load]}]
        try {
            set design [first_stage_for $spec $kit $cc $plate $sense $beta $cs $ci $step $jump $window $target $delay]
        } trap {SIZE UNSETTLED} {} {
            continue
        }
        dict set design comp_side $side
        set total [dict get $design core]
        if {$best eq "" || $total < [dict get $best core]} {
            set best $design
        }
    }
    if {$best eq ""} {
        error "no Cc from [lindex $comp_sides 0] to [lindex $comp_sides 1] um settles within the spec"
    }
    dict set best least_cc $least_cc
    dict set best noise_factor $factor
    return $best
}

proc size::mim_data {kit corner} {
    if {![dict exists $kit mim $corner ca] || ![dict exists $kit mim $corner dw]} {
        error "kit has no MIM data at $corner"
    }
    return [list [dict get $kit mim $corner ca] [dict get $kit mim $corner dw]]
}

# Least tail current for one Cc, by bisection: settling improves with the
# tail current at a fixed Cc, because gm1, the slew rate and (through the
# second pole) the second stage all grow with it.
proc size::first_stage_for {spec kit cc plate sense beta cs ci step jump window target {delay 0.0}} {
    variable tail_search
    lassign $tail_search low high
    set design [stage_at $spec $kit $high $cc $plate $sense $beta $cs $ci $step $jump $window $delay]
    if {[dict get $design error] > $target} {
        return -code error -errorcode {SIZE UNSETTLED} "does not settle at the largest tail current"
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        try {
            set trial [stage_at $spec $kit $middle $cc $plate $sense $beta $cs $ci $step $jump $window $delay]
        } trap {SIZE UNSETTLED} {} {
            set trial {error Inf}
        }
        if {[dict get $trial error] <= $target} {
            set high $middle
            set design $trial
        } else {
            set low $middle
        }
        if {$high / $low < 1.001} {
            break
        }
    }
    return $design
}

# The whole op-amp for one tail current and Cc, at the sizing corner.
proc size::stage_at {spec kit tail cc plate sense beta cs ci step jump window {delay 0.0}} {
    variable sizing_corner
    variable summing_cap
    variable output_wiring
    variable groups
    variable pole_ratio
    set corner $sizing_corner

    set input [at_gm_id [group_table $kit $corner input] [dict get $groups input gm_id]]
    set driver [at_gm_id [group_table $kit $corner driver] [dict get $groups driver gm_id]]
    set gm1 [expr {[dict get $input gm_id] * $tail / 2.0}]
    set wc [expr {$beta * $gm1 / $cc}]
    set pole [expr {$pole_ratio * $wc}]

    set input_size [device_size [expr {$tail / 2.0 / [dict get $input j]}] [dict get $groups input l]]
    set cascode [at_gm_id [group_table $kit $corner ncas] [dict get $groups ncas gm_id]]
    set pcascode [at_gm_id [group_table $kit $corner pcas] [dict get $groups pcas gm_id]]
    set ncas_size [device_size [expr {$tail / 2.0 / [dict get $cascode j]}] [dict get $groups ncas l]]
    set pcas_size [device_size [expr {$tail / 2.0 / [dict get $pcascode j]}] [dict get $groups pcas l]]

    # C1 needs the driver and the nulling device, and both need C1. Where
    # the second pole asks more than their loading allows, C1 grows without
    # end and the tail current does not settle.
    set load_cap [expr {[dict get $spec cload] + $sense + $plate}]
    set c1 50e-15
    set settled 0
    for {set round 0} {$round < 50} {incr round} {
        set c2 [effective_load $load_cap $output_wiring $ci $cs $summing_cap]
        set gm2 [gm_for_pole $pole $cc $c1 $c2]
        set second [expr {$gm2 / [dict get $driver gm_id]}]
        set driver_size [device_size [expr {$second / [dict get $driver j]}] [dict get $groups driver l]]
        set null [null_device $kit $corner $gm2]
        set next [expr {[input_cap $kit $corner nmos $driver_size]
            + [drain_cap $kit $corner nmos $ncas_size] + [drain_cap $kit $corner pmos $pcas_size]
            + [null_cap $kit $corner $null]}]
        if {abs($next - $c1) < 1e-18} {
            set c1 $next
            set settled 1
            break
        }
        set c1 $next
    }
    if {!$settled} {
        return -code error -errorcode {SIZE UNSETTLED} "the first stage's load does not converge"
    }
    set c2 [effective_load $load_cap $output_wiring $ci $cs $summing_cap]
    set gm2 [gm_for_pole $pole $cc $c1 $c2]
    set second [expr {$gm2 / [dict get $driver gm_id]}]
    set p2 [second_pole $gm2 $cc $c1 $c2]
    set rate [slew_rate $tail $cc $second $c2]
    set swing [cutoff_swing [group_table $kit $corner driver] [dict get $driver j]]
    set response [step_response $step $jump $rate $wc $p2 $swing [expr {[dict get $spec delay] + $delay}]]
    lassign [settle $response $window] slewing error
    return [dict create tail $tail cc $cc gm1 $gm1 gm2 $gm2 second $second wc $wc p2 $p2 \
        c1 $c1 c2 $c2 rate $rate slewing $slewing error [expr {$error / $step}] step $step \
        swing $swing overshoot [dict get $response overshoot] \
        beta $beta sense $sense delay $delay core [expr {2.0 * $tail + 2.0 * $second}]]
}

# Device sizes from the design: mirrors scaled from the reference diodes by
# current, cascode bias diodes sized for their gate voltages, and the
# nulling device for rz at the sizing corner.
proc size::opamp_sizes {spec kit design} {
    variable sizing_corner
    variable groups
    variable ibias
    variable cmfb_share
    variable headroom
    variable null_factor
    variable opamp_fixed
    variable refresh_share
    variable sense_cap
    set corner $sizing_corner
    set vdd [dict get $kit corner $corner vdd]
    set tail [dict get $design tail]
    set second [dict get $design second]

    set nmirror [at_gm_id [group_table $kit $corner nmirror] [dict get $groups nmirror gm_id]]
    set pmirror [at_gm_id [group_table $kit $corner pmirror] [dict get $groups pmirror gm_id]]
    set nl [dict get $groups nmirror l]
    set pl [dict get $groups pmirror l]
    set nunit [expr {1.0 / [dict get $nmirror j]}]
    set punit [expr {1.0 / [dict get $pmirror j]}]

    set sizes $opamp_fixed
    foreach {key current} [list bias_diode $ibias vbp_sink $ibias vbpc_sink $ibias top_sink $ibias \
            cmfb [expr {$cmfb_share * $ibias}] sink $tail] {
        dict set sizes $key [device_size [expr {$nunit * $current}] $nl]
    }
    # The ready replica: a PMOS on vbp for twice ibias against an NMOS on
    # nbias for ibias, so ready rises once vbp has come most of the way down.
    dict set sizes ready_down [device_size [expr {$nunit * $ibias}] $nl]
    dict set sizes ready_up [device_size [expr {$punit * 2.0 * $ibias}] $pl]

    set top_current [expr {(1.0 + $cmfb_share) * $ibias}]
    foreach {key current} [list vbp_diode $ibias vbnc_source $ibias top_diode $top_current \
            tail $tail load $second top [expr {$tail / 2.0}]] {
        dict set sizes $key [device_size [expr {$punit * $current}] $pl]
    }

    foreach group {input ncas pcas driver} current [list [expr {$tail / 2.0}] [expr {$tail / 2.0}] \
            [expr {$tail / 2.0}] $second] {
        set point [at_gm_id [group_table $kit $corner $group] [dict get $groups $group gm_id]]
        dict set sizes $group [device_size [expr {$current / [dict get $point j]}] [dict get $groups $group l]]
    }

    # The preset cuts each second-stage load from vdd, so that with o1
    # pulled down the output stage carries nothing while the outputs are
    # held at vcm. The cut device drops at most cut_drop in operation.
    dict set sizes cut [cut_size $kit $corner $second]

    # Cascode gates: the fold node sits a headroom above the sink's
    # saturation, the top load's drain a headroom below vdd less its own.
    set fold [expr {[saturation_voltage [dict get $nmirror gm_id]] + $headroom}]
    set ncas [at_gm_id [group_table $kit $corner ncas] [dict get $groups ncas gm_id]]
    set body [body_shift $kit $corner nmos $fold]
    set vbnc [expr {$fold + [dict get $ncas vgs] + $body}]
    set reference [at_vgs [group_table $kit $corner nref] $vbnc]
    lassign [bias_branch [dict get $reference j]] width current
    dict set sizes vbnc_diode [device_size $width [dict get $groups nref l]]
    dict set sizes vbnc_source [device_size [expr {$punit * $current}] $pl]

    set drop [expr {[saturation_voltage [dict get $pmirror gm_id]] + $headroom}]
    set pcas [at_gm_id [group_table $kit $corner pcas] [dict get $groups pcas gm_id]]
    set vbpc [expr {$drop + [dict get $pcas vgs] + [body_shift $kit $corner pmos $drop]}]
    set reference [at_vgs [group_table $kit $corner pref] $vbpc]
    lassign [bias_branch [dict get $reference j]] width current
    dict set sizes vbpc_diode [device_size $width [dict get $groups pref l]]
    dict set sizes vbpc_sink [device_size [expr {$nunit * $current}] $nl]

    # Nulling device in triode between o1 and Cc, and the stack that sets
    # its gate: null_source mirrors null_share of ibias from vbp into
    # null_diode, a diode of the nulling device's length, over null_level,
    # a diode at the driver's current density, so vbnull sits at the
    # driver's gate voltage plus the replica's own Vgs. The device is sized
    # for Rz = null_factor/gm2 at the sizing corner.
    variable null_share
    set current [expr {$null_share * $ibias}]
    dict set sizes null_source [device_size [expr {$punit * $current}] $pl]
    dict set sizes null_level [device_size [expr {[width_of [dict get $sizes driver]] * $current / $second}] \
        [dict get $groups driver l]]
    dict set sizes null_diode [null_diode_size]
    set driver [at_density [group_table $kit $corner driver] [expr {$second / [width_of [dict get $sizes driver]]}]]
    dict set sizes null [null_device $kit $corner [expr {[dict get $driver gm_id] * $second}]]

    # MIM sides at the typical MIM data, as drawn.
    lassign [mim_data $kit tt] ca dw
    set side [dict get $design comp_side]
    dict set sizes comp [list w [um $side] l [um $side]]
    set sense_side [mim_side $sense_cap $ca $dw 0.005 2.0]
    dict set sizes sense [list w [um $sense_side] l [um $sense_side]]
    set refresh_side [mim_side [expr {$refresh_share * [mim_cap $sense_side $ca $dw]}] $ca $dw 0.005 2.0]
    dict set sizes refresh [list w [um $refresh_side] l [um $refresh_side]]
    return $sizes
}

# A PMOS switch from vdd with its gate at vss, for a drop of cut_drop at
# the given current.
proc size::cut_size {kit corner current} {
    variable cut_drop
    set device [device $kit $corner pmos 3]
    set overdrive [expr {[dict get $kit corner $corner vdd] - [dict get $device vth]}]
    set width [expr {0.15 * $current / ([dict get $device kp] * $overdrive * $cut_drop)}]
    return [device_size $width 0.15]
}

# NULLING DEVICE
# The replica diode runs at the inversion level of a device of the
# driver's length with the same current per square, which the driver's
# table gives. Returns its gm/Id and the slope factor.
proc size::null_replica {kit corner diode current} {
    variable groups
    variable boltzmann
    variable electron_charge
    set density [expr {$current * [dict get $diode l] / ([width_of $diode] * [dict get $groups driver l])}]
    set vt [expr {$boltzmann * ([dict get $kit corner $corner temp] + 273.15) / $electron_charge}]
    return [dict create gm_id [dict get [at_density [group_table $kit $corner driver] $density] gm_id] \
        slope [slope_factor $kit $corner nmos $vt]]
}

# Channel resistance of one square of the nulling device at Vds = 0. It
# sees the replica's Vgs, and at one gate voltage the channel conductance is
# n times the saturated gm, whatever the inversion level, so each square
# conducts n gm_r over the replica's squares.
proc size::null_sheet {kit corner diode current} {
    set replica [null_replica $kit $corner $diode $current]
    set gm [expr {[dict get $replica gm_id] * $current}]
    return [expr {([width_of $diode] / [dict get $diode l]) / ([dict get $replica slope] * $gm)}]
}

# The replica diode, of the least width, and the nulling device for Rz =
# null_factor/gm2 at the corner, both at null_length.
proc size::null_diode_size {} {
    variable null_length
    return [device_size 0.42 $null_length]
}

proc size::null_device {kit corner gm2} {
    variable null_factor
    variable null_share
    variable null_length
    variable ibias
    set sheet [null_sheet $kit $corner [null_diode_size] [expr {$null_share * $ibias}]]
    return [device_size [expr {$sheet * $gm2 / $null_factor * $null_length}] $null_length]
}

# What the nulling device adds to o1: half its gate, the channel being on,
# and a junction.
proc size::null_cap {kit corner null} {
    return [expr {0.5 * [gate_cap [data $kit $corner nmos $null] $null] + [drain_cap $kit $corner nmos $null]}]
}

proc size::null_resistance {kit corner sizes} {
    variable ibias
    set current [expr {$ibias * [width_of [dict get $sizes null_source]] / [width_of [dict get $sizes vbp_diode]]}]
    set null [dict get $sizes null]
    set sheet [null_sheet $kit $corner [dict get $sizes null_diode] $current]
    return [expr {$sheet / ([width_of $null] / [dict get $null l])}]
}

# A bias diode of the least width runs at the density its gate voltage
# needs; the branch current grows to match when the width would fall under
# the least finger. Returns {width current}.
proc size::bias_branch {density} {
    variable ibias
    set width [expr {$ibias / $density}]
    if {$width >= 0.42} {
        return [list $width $ibias]
    }
    set current [expr {0.42 * $density}]
    if {$current > 4.0 * $ibias} {
        error "a bias diode would need [format %.3g $current] A, over four times ibias"
    }
    return [list 0.42 $current]
}

proc size::body_shift {kit corner kind vsb} {
    set device [device $kit $corner $kind 1]
    return [expr {[threshold 0.0 [dict get $device gamma] [dict get $device phi] $vsb]}]
}

# vcmx: the highest level that leaves the tail its saturation voltage and a
# headroom at both the slow, hot and the fast, cold corner, on the 10 mV grid.
proc size::vcmx {kit sizes} {
    variable headroom
    variable vcmx_least
    set levels {}
    set tail [tail_current $sizes]
    foreach corner {ss_hot ff_cold} {
        set vdd [dict get $kit corner $corner vdd]
        set pair [at_density [group_table $kit $corner input] [expr {$tail / 2.0 / [width_of [dict get $sizes input]]}]]
        set source [at_density [group_table $kit $corner pmirror] [expr {$tail / [width_of [dict get $sizes tail]]}]]
        lappend levels [expr {$vdd - [dict get $pair vgs] - [saturation_voltage [dict get $source gm_id]] - $headroom}]
    }
    set level [expr {floor([least $levels] * 100.0 + 1e-9) / 100.0}]
    if {$level < $vcmx_least} {
        error "vcmx would be [format %.3f $level] V, under [format %.2f $vcmx_least] V"
    }
    return [format %.2f $level]
}

# Current into vdd and ibias with the CMFB at its reference: the pin,
# every branch mirrored from it, the first stage and both second stages.
proc size::supply_current {sizes} {
    variable ibias
    set pmos [width_of [dict get $sizes vbp_diode]]
    set nmos [width_of [dict get $sizes bias_diode]]
    set total [expr {3.0 * $ibias}]
    foreach key {vbnc_source top_diode} {
        set total [expr {$total + $ibias * [width_of [dict get $sizes $key]] / $pmos}]
    }
    set total [expr {$total + $ibias * [width_of [dict get $sizes vbpc_sink]] / $nmos}]
    set total [expr {$total + $ibias * [width_of [dict get $sizes null_source]] / $pmos}]
    return [expr {$total + 2.0 * [tail_current $sizes] + 2.0 * [second_current $sizes]}]
}

# Currents follow from the mirror ratios, the same at every corner.
proc size::tail_current {sizes} {
    variable ibias
    return [expr {$ibias * [width_of [dict get $sizes tail]] / [width_of [dict get $sizes vbp_diode]]}]
}

proc size::second_current {sizes} {
    variable ibias
    return [expr {$ibias * [width_of [dict get $sizes load]] / [width_of [dict get $sizes vbp_diode]]}]
}

proc size::opamp {spec kit} {
    set design [opamp_design $spec $kit]
    return [opamp_sizes $spec $kit $design]
}

# PREDICTION
# Figures of the sized op-amp at one corner, from its currents and the
# corner's tables.
proc size::opamp_predict {spec kit sizes corner {delay 0.0}} {
    variable summing_cap
    variable hold_summing_cap
    variable output_wiring
    variable plate_cap
    variable headroom
    set vdd [dict get $kit corner $corner vdd]
    lassign [mim_data $kit $corner] ca dw
    set tail [tail_current $sizes]
    set second [second_current $sizes]
    set half [expr {$tail / 2.0}]
    set out {}

    # gm and gds of each group at its current
    # Each mirror's gds is read at its own drain voltage: the fold sinks and
    # the top loads a saturation voltage and the headroom from their rail,
    # the tail under the input pair's source and the output loads at vcm.
    set level [vcmx $kit $sizes]
    foreach {group key current} [list input input $half ncas ncas $half pcas pcas $half \
            driver driver $second nmirror sink $tail pmirror top $half pmirror load $second pmirror tail $tail] {
        set density [expr {$current / [width_of [dict get $sizes $key]]}]
        set point [at_density [group_table $kit $corner $group] $density]
        set gds_id [dict get $point gds_id]
        if {$group in {nmirror pmirror}} {
            set vds [dict get [list \
                sink [expr {[saturation_voltage [dict get $point gm_id]] + $headroom}] \
                top [expr {[saturation_voltage [dict get $point gm_id]] + $headroom}] \
                tail [expr {$vdd - $level - [dict get $out vgs_input]}] \
                load [expr {$vdd / 2.0}]] $key]
            set gds_id [gds_at $kit $corner $group $density $vds]
        }
        dict set out gm_$key [expr {[dict get $point gm_id] * $current}]
        dict set out gds_$key [expr {$gds_id * $current}]
        dict set out vgs_$key [dict get $point vgs]
    }
    set gm1 [dict get $out gm_input]
    set gm2 [dict get $out gm_driver]
    set ro [dict create]
    foreach key {input ncas pcas driver sink top load} {
        dict set ro $key [expr {1.0 / [dict get $out gds_$key]}]
    }
    set down [expr {[dict get $out gm_ncas] * [dict get $ro ncas] * [parallel [dict get $ro sink] [dict get $ro input]]}]
    set up [expr {[dict get $out gm_pcas] * [dict get $ro pcas] * [dict get $ro top]}]
    set first_gain [expr {$gm1 * [parallel $down $up]}]
    set second_gain [expr {$gm2 * [parallel [dict get $ro driver] [dict get $ro load]]}]
    dict set out dc_gain_db [gain_db [expr {$first_gain * $second_gain}]]

    # loop
    set cs [sampling_cap $spec]
    set ci [integrating_cap $spec]
    set beta [feedback_factor $ci $cs $summing_cap]
    set side [dict get $sizes comp w]
    set cc [mim_cap $side $ca $dw]
    set sense [mim_cap [dict get $sizes sense w] $ca $dw]
    set plate [expr {$plate_cap * ($side + 0.28) ** 2}]
    # The nulling device adds half its gate and a junction to o1.
    set null [dict get $sizes null]
    set rz [null_resistance $kit $corner $sizes]
    set c1 [expr {[input_cap $kit $corner nmos [dict get $sizes driver]]
        + [drain_cap $kit $corner nmos [dict get $sizes ncas]] + [drain_cap $kit $corner pmos [dict get $sizes pcas]]
        + [null_cap $kit $corner $null]}]
    set c2 [effective_load [expr {[dict get $spec cload] + $sense + $plate}] $output_wiring $ci $cs $summing_cap]
    set wc [expr {$beta * $gm1 / $cc}]
    set p2 [second_pole $gm2 $cc $c1 $c2]
    set rate [slew_rate $tail $cc $second $c2]
    lassign [dict get $spec swing] low high
    set input_step [expr {($high - $low) / 2.0 * $vdd}]
    set step [expr {[dict get $spec a1] * $input_step}]
    set jump [kick $cs $summing_cap $ci [expr {[dict get $spec cload] + $output_wiring + $sense + $plate}]]
    set swing [cutoff_swing [group_table $kit $corner driver] [expr {$second / [width_of [dict get $sizes driver]]}]]
    set lead [expr {[dict get $spec delay] + $delay}]
    set response [step_response $step [expr {$jump * $input_step}] $rate $wc $p2 $swing $lead]
    lassign [settle $response [dict get $spec settle_time]] slewing error
    dict set out kick $jump
    dict set out step_v $step
    dict set out jump_v [expr {$jump * $input_step}]
    dict set out lead_ns [expr {$lead * 1e9}]
    dict set out cutoff_swing_v $swing
    dict set out overshoot_pct [expr {100.0 * [dict get $response overshoot]}]
    dict set out overshoot_peak_ns [expr {1e9 * [dict get $response peak]}]
    dict set out switch_delay_ns [expr {$delay * 1e9}]
    dict set out handover_fraction [expr {[effective_slew $rate] / $wc / $step}]
    dict set out loop_tau_ns [expr {1e9 / $wc}]

    dict set out beta $beta
    dict set out cc_ff [expr {$cc * 1e15}]
    dict set out c1_ff [expr {$c1 * 1e15}]
    dict set out c2_ff [expr {$c2 * 1e15}]
    dict set out crossover_mhz [expr {$wc / (2.0 * acos(-1.0)) / 1e6}]
    dict set out second_pole_mhz [expr {$p2 / (2.0 * acos(-1.0)) / 1e6}]
    dict set out null_ohm $rz
    dict set out null_product [expr {$gm2 * $rz}]
    dict set out phase_margin_deg [phase_margin $wc $p2 $gm2 $rz $cc $c1]

    # Hold phase: Ci alone feeds back, over the summing node's own Cp, and
    # each output also carries the refresh capacitor, joined to ctl.
    set refresh_cap [mim_cap [dict get $sizes refresh w] $ca $dw]
    set hold_beta [feedback_factor $ci 0.0 $hold_summing_cap]
    set hold_c2 [expr {[dict get $spec cload] + $output_wiring + $sense + $refresh_cap + $plate
        + $ci * $hold_summing_cap / ($ci + $hold_summing_cap)}]
    set hold_wc [expr {$hold_beta * $gm1 / $cc}]
    set hold_p2 [second_pole $gm2 $cc $c1 $hold_c2]
    dict set out hold_beta $hold_beta
    dict set out hold_crossover_mhz [expr {$hold_wc / (2.0 * acos(-1.0)) / 1e6}]
    dict set out hold_margin_deg [phase_margin $hold_wc $hold_p2 $gm2 $rz $cc $c1]
    dict set out slew_v_us [expr {$rate / 1e6}]
    dict set out handover_ns [expr {$slewing * 1e9}]
    dict set out slew_ns [expr {($slewing - $delay) * 1e9}]
    dict set out settle_error_pct [expr {100.0 * $error / $step}]
    dict set out tail_ua [expr {$tail * 1e6}]
    dict set out second_ua [expr {$second * 1e6}]
    dict set out supply_ua [expr {[supply_current $sizes] * 1e6}]
    dict set out bias_start_ns [expr {[bias_start $kit $corner $sizes $out] * 1e9}]
    set factor [noise_factor $gm1 [dict get $out gm_sink] [dict get $out gm_top]]
    set kelvin [expr {[dict get $kit corner $corner temp] + 273.15}]
    dict set out noise_factor $factor
    dict set out noise_uv [expr {1e6 * sqrt([opamp_noise $kelvin $factor $beta $cs $summing_cap $cc [dict get $spec osr]])}]
    set refresh [mim_cap [dict get $sizes refresh w] $ca $dw]
    dict set out refresh_contraction [expr {$sense / ($sense + $refresh)}]
    dict set out refresh_cycles [refresh_cycles $sense $refresh 0.01]
    return $out
}

# The slowest bias line to charge from its power-down level, by the current
# that drives it. Until the line passes the threshold of the devices on it
# they are off and only their overlap loads it; past it, their whole gate.
proc size::bias_start {kit corner sizes figures} {
    variable ibias
    set lines {
        nbias {nmos {bias_diode vbp_sink vbpc_sink top_sink sink sink}}
        vbp   {pmos {vbp_diode vbnc_source null_source tail load load}}
    }
    set longest 0.0
    foreach {line members} $lines {
        lassign $members kind keys
        set gate 0.0
        set overlap 0.0
        set threshold 0.0
        foreach key $keys {
            set size [dict get $sizes $key]
            set device [data $kit $corner $kind $size]
            set gate [expr {$gate + [gate_cap $device $size]}]
            set overlap [expr {$overlap + 2.0 * [overlap_cap $device $size]}]
            set threshold [expr {max($threshold, [dict get $device vth])}]
        }
        set swing [expr {$line eq "nbias" ? [dict get $figures vgs_sink] : [dict get $figures vgs_tail]}]
        set below [expr {min($swing, $threshold)}]
        set charge [expr {$overlap * $below + $gate * ($swing - $below)}]
        set longest [expr {max($longest, $charge / $ibias)}]
    }
    return $longest
}

# Each output's load in the integration phase, less the op-amp's own: the
# spec's load and Ci in series with Cs and Cp.
proc size::bench_load {spec} {
    variable summing_cap
    variable output_wiring
    return [effective_load [dict get $spec cload] $output_wiring [integrating_cap $spec] [sampling_cap $spec] $summing_cap]
}

proc size::opamp_predict_all {spec kit sizes {delays {}}} {
    set predicted {}
    foreach corner [dict keys [dict get $kit corner]] {
        set delay [expr {[dict exists $delays $corner] ? [dict get $delays $corner] : 0.0}]
        dict for {name value} [opamp_predict $spec $kit $sizes $corner $delay] {
            dict set predicted opamp_${name}_$corner $value
        }
    }
    return $predicted
}

# LIMITS
# The design targets 70 dB, 10 dB over the spec's gain, so that the
# coefficient's finite-gain error stays a small share of the ratio budget.
proc size::opamp_limits {spec kit predicted} {
    variable sizing_corner
    variable settle_margin
    variable gain_margin_db
    variable phase_margin_least
    variable hold_margin_least
    variable noise_share
    set rows {}
    foreach corner [dict keys [dict get $kit corner]] {
        lappend rows [list "op-amp DC gain at $corner" opamp_dc_gain_db_$corner >= \
            [expr {[dict get $spec gain_min] + $gain_margin_db}] dB]
        lappend rows [list "phase margin at $corner" opamp_phase_margin_deg_$corner >= $phase_margin_least deg]
        lappend rows [list "hold-phase margin at $corner" opamp_hold_margin_deg_$corner >= $hold_margin_least deg]
    }
    set c $sizing_corner
    lappend rows \
        [list "settling error at the fall of p2" opamp_settle_error_pct_$c <= \
            [expr {100.0 * [dict get $spec settle_error] / $settle_margin}] %] \
        [list "op-amp in-band thermal noise" opamp_noise_uv_$c <= \
            [expr {1e6 * sqrt($noise_share) * [dict get $spec noise_budget]}] uV]
    set result {}
    foreach row $rows {
        lassign $row name key relation bound unit
        set value [dict get $predicted $key]
        lappend result [list $name $key $value $relation $bound $unit [expr "\$value $relation \$bound"]]
    }
    return $result
}

# REPORT
proc size::opamp_report {kit sizes predicted design vcmx} {
    variable sizing_corner
    variable typical_corner
    variable ibias
    set corners [list $sizing_corner $typical_corner ff_cold]
    set lines [list "" "OP-AMP" \
        "Cc chosen from the grid for the least supply current, at least [format %.1f [expr {[dict get $design least_cc] * 1e15}]] fF for noise." \
        "ibias [format %.2f [expr {$ibias * 1e6}]] uA, vcmx $vcmx V." \
        "doc/opamp.md sets these figures against the openloop bench and a step study." "" \
        [format "%-12s %9s %6s %4s" device "w (um)" "l (um)" nf]]
    foreach key {input tail sink ncas top pcas driver load null bias_diode vbp_sink vbp_diode vbnc_source
            vbnc_diode vbpc_sink vbpc_diode top_diode top_sink cmfb} {
        set size [dict get $sizes $key]
        lappend lines [format "%-12s %9s %6s %4s" $key [dict get $size w] [dict get $size l] [dict get $size nf]]
    }
    foreach key {comp sense refresh} {
        set size [dict get $sizes $key]
        lappend lines [format "%-12s %9s x %s um MIM" $key [dict get $size w] [dict get $size l]]
    }
    set rows {
        {gm_input            "gm, input pair (each)"           uS 1e6}
        {gm_sink             "gm, fold sink"                    uS 1e6}
        {gm_ncas             "gm, NMOS cascode"                 uS 1e6}
        {gm_top              "gm, top load"                     uS 1e6}
        {gm_pcas             "gm, PMOS cascode"                 uS 1e6}
        {gm_driver           "gm, second stage"                 uS 1e6}
        {gm_load             "gm, second-stage load"            uS 1e6}
        {dc_gain_db          "DC gain"                          dB 1}
        {beta                "feedback factor"                  {} 1}
        {cc_ff               "Cc"                               fF 1}
        {c1_ff               "C1, first-stage output"           fF 1}
        {c2_ff               "C2, output with the beta network" fF 1}
        {crossover_mhz       "loop crossover, beta gm1/Cc"      MHz 1}
        {second_pole_mhz     "second pole"                      MHz 1}
        {null_ohm            "nulling resistance"               ohm 1}
        {null_product        "gm2 Rz"                           {} 1}
        {phase_margin_deg    "phase margin"                     deg 1}
        {hold_crossover_mhz  "hold-phase crossover"             MHz 1}
        {hold_margin_deg     "hold-phase margin"                deg 1}
        {slew_v_us           "slew rate, each output"           V/us 1}
        {kick                "output kick over the input step"  {} 1}
        {slew_ns             "slew time, full-scale step"       ns 1}
        {handover_ns         "handover, from the rise of p2"    ns 1}
        {overshoot_pct       "overshoot after slewing"          % 1}
        {settle_error_pct    "error at the fall of p2"          % 1}
        {noise_uv            "in-band thermal noise, input-referred" uV 1}
        {tail_ua             "tail current"                     uA 1}
        {second_ua           "second stage, each"               uA 1}
        {supply_ua           "vdd and ibias current"            uA 1}
        {bias_start_ns       "bias start, slowest line"         ns 1}
        {refresh_contraction "CMFB error kept per refresh"      {} 1}
        {refresh_cycles      "CMFB refresh, cycles to 1 %"       cycles 1}
    }
    lappend lines "" [format "%-38s %10s %10s %10s  %s" figure {*}$corners unit]
    foreach row $rows {
        lassign $row name label unit scale
        set values {}
        foreach corner $corners {
            lappend values [number [expr {[dict get $predicted opamp_${name}_$corner] * $scale}]]
        }
        lappend lines [format "%-38s %10s %10s %10s  %s" $label {*}$values $unit]
    }
    return $lines
}
