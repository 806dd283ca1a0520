#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] dicts.tcl]

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # BENCH SETTINGS
    variable widths     {0.5 1 2 3}          ;# um, single finger
    variable length     0.15                 ;# um
    variable vds_probe  0.005                ;# V
    variable vgs_span   {0.7 1.0}            ;# fraction of VDD
    variable vgs_points 7
    variable vsb_steps  {0 0.25 0.5 0.75 1.0} ;# fraction of VDD
    variable mim_sides  {10 20}              ;# um, square
    variable well_shapes {{100 40} {400 80}} ;# um2 and um

    # OFF CURRENT
    # The logic's fingers at minimum length reach 4 um, past the widths
    # above, which the sizer's nearest-width lookup must keep. Off current
    # is read at two drain voltages for the barrier lowering of a device
    # that sits high in a stack.
    variable leak_widths {0.5 1 2 3 4}       ;# um, single finger
    variable leak_drains {1.0 0.5}           ;# fraction of VDD

    # OP-AMP DEVICES
    # Saturation tables for gm/Id sizing, at the op-amp's lengths and at two
    # drain voltages: a current source near the edge of saturation and a
    # device with half the supply across it.
    variable analog_width   10                 ;# um, single finger
    variable analog_lengths {0.5 1 2}          ;# um
    variable analog_vds     {low 0.25 mid 0.5} ;# V, or fraction of VDD for mid
    variable analog_vgs     {0.3 1.4 0.05}     ;# V, from, to, step

    # SKY130 RULES
    variable rules {
        grid        0.005
        lmin        0.15
        finger_min  0.42
        mim_min     2.0
    }
}

proc characterise::fail {message} {
    return -code error -errorcode {CHARACTERISE FAIL} $message
}

# Three corners built from the locked spec: typical, slow at the hot end
# with the lowest supply, fast at the cold end with the highest supply.
proc characterise::corners {spec} {
    lassign [dict get $spec vdd_range] vdd_low vdd_high
    lassign [dict get $spec temp_range] temp_low temp_high
    return [list \
        tt      [list process tt temp 27         vdd [dict get $spec vdd] caps nom] \
        ss_hot  [list process ss temp $temp_high vdd $vdd_low             caps high] \
        ff_cold [list process ff temp $temp_low  vdd $vdd_high            caps low]]
}

# The slow cold crossing, where the plain switches at mid-supply are
# weakest. It is written apart from the corners, so the sizing's loops over
# the locked corners do not take it in.
proc characterise::crossings {spec} {
    lassign [dict get $spec vdd_range] vdd_low vdd_high
    lassign [dict get $spec temp_range] temp_low temp_high
    return [list ss_cold [list process ss temp $temp_low vdd $vdd_low caps high]]
}

proc characterise::tag {width} {
    return [string map {. p} "w$width"]
}

proc characterise::drain_tag {fraction} {
    return [expr {int(round($fraction * 100))}]
}

proc characterise::ltag {length} {
    return [string map {. p} "l$length"]
}

proc characterise::analog_drains {vdd} {
    variable analog_vds
    return [list low [dict get $analog_vds low] mid [expr {[dict get $analog_vds mid] * $vdd}]]
}

proc characterise::model {spec kind} {
    return "sky130_fd_pr__[dict get [dict get $spec devices] $kind]"
}

proc characterise::inner {model instance} {
    return "@m.$instance.m$model"
}

# DECK
proc characterise::deck {spec corner setup} {
    variable widths
    variable length
    variable vds_probe
    variable vgs_span
    variable vgs_points
    variable vsb_steps
    variable mim_sides
    variable well_shapes

    set vdd [dict get $setup vdd]
    set lines [list "* kit characterisation, corner $corner" \
        ".lib [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/sky130.lib.spice] [dict get $setup process]"]
    if {[dict get $setup caps] ne "nom"} {
        # The later .param wins, so the cap corner overrides the nominal set of the process section.
        lappend lines ".include [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/continuous/parameters_cap_[dict get $setup caps].spice]"
    }
    lappend lines ".temp [dict get $setup temp]" "vctl ctl 0 0" "vdd vdd 0 $vdd"

    set saves {}
    set prints {}
    set small_signal {}
    set frequency 1e6
    foreach kind {nmos pmos} sign {1 -1} {
        set model [model $spec $kind]
        set prefix [string index $kind 0]
        foreach width $widths {
            set tag [tag $width]

            # triode conductance against the swept overdrive, at each source-bulk step
            foreach step $vsb_steps {
                set name ${prefix}_${tag}_b[expr {int(round($step * 100))}]
                lappend lines \
                    "vs_$name s_$name 0 [expr {$sign * $step * $vdd}]" \
                    "eg_$name g_$name s_$name ctl 0 $sign" \
                    "vd_$name d_$name s_$name [expr {$sign * $vds_probe}]" \
                    "x_$name d_$name g_$name s_$name 0 $model w=$width l=$length nf=1"
                lappend saves "g_$name = abs(i(vd_$name))/$vds_probe"
            }

            # gate capacitance from a small-signal drive at the bias point: the whole gate
            # on, and gate to drain off (overlap and fringe)
            set on ${prefix}_${tag}_on
            set off ${prefix}_${tag}_off
            lappend lines \
                "vg_$on g_$on 0 dc [expr {$sign * $vdd}] ac 1" \
                "x_$on 0 g_$on 0 0 $model w=$width l=$length nf=1" \
                "vg_$off g_$off 0 0" \
                "vd_$off d_$off 0 dc 0 ac 1" \
                "x_$off d_$off g_$off 0 0 $model w=$width l=$length nf=1"
            lappend small_signal \
                "${on}_cgg abs(imag(i(vg_$on)))/(2*pi*$frequency)" \
                "${off}_cgd abs(imag(i(vg_$off)))/(2*pi*$frequency)"

            # drain junction at zero bias and reversed by VDD: gate edge only, then
            # area, then perimeter
            foreach bias {zero vdd} drain [list 0 [expr {$sign * $vdd}]] {
                foreach shape {edge area perimeter} geometry {{0 0} {10 0} {0 10}} {
                    lassign $geometry area perimeter
                    set name ${prefix}_${tag}_${shape}_$bias
                    lappend lines \
                        "vd_$name d_$name 0 $drain" \
                        "x_$name d_$name 0 0 0 $model w=$width l=$length nf=1 ad=$area pd=$perimeter"
                    lappend prints "${name}_capbd [inner $model x_$name]\[capbd\]"
                }
            }

            # off current with the full supply across the channel
            set leak ${prefix}_${tag}_leak
            lappend lines \
                "vd_$leak d_$leak 0 [expr {$sign * $vdd}]" \
                "x_$leak d_$leak 0 0 0 $model w=$width l=$length nf=1"
            lappend prints "${leak}_id abs(i(vd_$leak))"
        }
    }

    # MIM capacitor
    set mim [model $spec cap]
    foreach side $mim_sides {
        lappend lines "x_mim_$side vdd 0 $mim w=$side l=$side"
        lappend prints "mim_${side}_c @c.x_mim_$side.c1\[capacitance\]"
    }

    # well junctions at zero bias and reversed by VDD
    set index 0
    foreach shape $well_shapes {
        lassign $shape area perimeter
        foreach bias {zero vdd} cathode [list 0 $vdd] {
            lappend lines "v_well_${index}_$bias well_${index}_$bias 0 $cathode"
            foreach well {nwell pwell} device {pd2nw pw2dn} {
                set name ${well}_${index}_$bias
                lappend lines "x_$name 0 well_${index}_$bias sky130_fd_pr__model__parasitic__diode_$device area=$area perim=$perimeter"
                lappend prints "${name}_c @d.x_$name.dsky130_fd_pr__model__parasitic__diode_$device\[cd\]"
            }
        }
        incr index
    }

    # off current at the logic's finger widths and two drain voltages
    variable leak_widths
    variable leak_drains
    foreach kind {nmos pmos} sign {1 -1} {
        set model [model $spec $kind]
        set prefix [string index $kind 0]
        foreach width $leak_widths {
            foreach fraction $leak_drains {
                set name ${prefix}_[tag $width]_off[drain_tag $fraction]
                lappend lines \
                    "vd_$name d_$name 0 [expr {$sign * $fraction * $vdd}]" \
                    "x_$name d_$name 0 0 0 $model w=$width l=$length nf=1"
                lappend prints "${name}_id abs(i(vd_$name))"
            }
        }
    }

    # saturation sweep of the op-amp devices
    variable analog_width
    variable analog_lengths
    lappend lines "vgate gate 0 0" "ega_p ga_p 0 gate 0 -1"
    set analog_saves {}
    foreach kind {nmos pmos} sign {1 -1} {
        set model [model $spec $kind]
        set prefix [string index $kind 0]
        set gate [expr {$sign > 0 ? "gate" : "ga_p"}]
        foreach channel $analog_lengths {
            foreach {bias drain} [analog_drains $vdd] {
                set name a_${prefix}_[ltag $channel]_$bias
                lappend lines \
                    "vd_$name d_$name 0 [expr {$sign * $drain}]" \
                    "x_$name d_$name $gate 0 0 $model w=$analog_width l=$channel nf=1"
                foreach parameter {id gm gds} {
                    lappend analog_saves "${name}_$parameter [inner $model x_$name]\[$parameter\]"
                }
            }
        }
    }

    # control
    lassign $vgs_span from to
    set step [expr {($to - $from) * $vdd / ($vgs_points - 1)}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "op"
    foreach item $prints {
        lassign $item name expression
        lappend lines "let $name = $expression" "print $name"
    }
    lappend lines "ac lin 1 $frequency $frequency"
    foreach item $small_signal {
        lassign $item name expression
        lappend lines "let $name = $expression" "print $name"
    }
    lappend lines [format "dc vctl %.6g %.6g %.6g" [expr {$from * $vdd}] [expr {$to * $vdd + $step / 4}] $step]
    set names {}
    foreach item $saves {
        lappend lines "let $item"
        lappend names [lindex $item 0]
    }
    lappend lines "wrdata triode.txt $names"

    variable analog_vgs
    set saved {}
    set names {}
    foreach item $analog_saves {
        lassign $item name expression
        lappend saved $expression
        lappend names $name
    }
    lappend lines "save [join $saved]" "dc vgate [join $analog_vgs]"
    foreach item $analog_saves {
        lassign $item name expression
        lappend lines "let $name = abs($expression)"
    }
    lappend lines "wrdata saturation.txt $names" "echo characterise_done" ".endc" ".end"
    return [join $lines \n]\n
}

# RUNS
proc characterise::run_all {spec corners rundir} {
    variable pending
    variable failures
    set ::env(OMP_NUM_THREADS) 1
    set failures {}
    set pending 0
    foreach {corner setup} $corners {
        set directory [file join $rundir $corner]
        file delete -force $directory
        file mkdir $directory
        set handle [open [file join $directory .spiceinit] w]
        puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1"
        close $handle
        set handle [open [file join $directory characterise.sp] w]
        puts -nonewline $handle [deck $spec $corner $setup]
        close $handle

        set pipe [open |[list sh -c {cd "$1" && exec ngspice -b characterise.sp > run.log 2>&1} sh $directory] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list characterise::finished $pipe $corner]
        incr pending
    }
    while {$pending > 0} {
        vwait characterise::pending
    }
    if {[llength $failures]} {
        fail "ngspice failed at [join $failures {, }] (see [file join $rundir CORNER run.log])"
    }
}

proc characterise::finished {pipe corner} {
    variable pending
    variable failures
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        lappend failures $corner
    }
    incr pending -1
}

# PARSING
proc characterise::parse {directory} {
    set log [file join $directory run.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y} $line] || [string match "*Warning from checkvalid*" $line]} {
            fail "ngspice reported '[string trim $line]' in $log"
        }
    }
    if {[string first characterise_done $text] < 0} {
        fail "$log ends before the bench finished"
    }
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                fail "unreadable value '$value' for $name in $log"
            }
            dict set values $name $value
        }
    }

    lassign [read_table [file join $directory triode.txt]] sweep columns
    lassign [read_table [file join $directory saturation.txt]] gate_sweep saturation
    return [list values $values sweep $sweep columns $columns gate_sweep $gate_sweep saturation $saturation]
}

# A wrdata table with a header of vector names: the sweep and each column.
proc characterise::read_table {table} {
    if {![file exists $table]} {
        fail "$table was not written"
    }
    set handle [open $table]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set header [lrange [lindex $rows 0] 1 end]
    set sweep {}
    set columns {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != [llength $header] + 1} {
            fail "ragged row in $table"
        }
        foreach name [list sweep {*}$header] value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                fail "unreadable value '$value' for $name in $table"
            }
        }
        lappend sweep [lindex $row 0]
        foreach name $header value [lrange $row 1 end] {
            dict lappend columns $name $value
        }
    }
    if {![llength $sweep]} {
        fail "$table holds no rows"
    }
    return [list $sweep $columns]
}

proc characterise::get {values name} {
    if {![dict exists $values $name]} {
        fail "the bench printed no value for $name"
    }
    return [dict get $values $name]
}

# FITS
proc characterise::line_fit {xs ys} {
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $offset]
}

# Conductance g = slope * (Vgs - Vth) over the switch's overdrive range.
# Returns slope, threshold and the worst relative misfit.
proc characterise::triode_fit {vgs conductance} {
    lassign [line_fit $vgs $conductance] slope offset
    if {$slope <= 0} {
        fail "triode conductance does not rise with Vgs"
    }
    set misfit 0.0
    foreach x $vgs g $conductance {
        set error [expr {abs($slope * $x + $offset - $g) / $g}]
        if {$error > $misfit} {
            set misfit $error
        }
    }
    return [list $slope [expr {-$offset / $slope}] $misfit]
}

# Vth(Vsb) = Vth0 + gamma * (sqrt(phi + Vsb) - sqrt(phi)). gamma comes from
# least squares at each phi of a coarse grid and the best pair is kept, so phi
# is a fitting term and may sit well below the physical 2 phi_F.
proc characterise::body_fit {vsb vth} {
    set vth0 [lindex $vth 0]
    set best {}
    for {set step 0} {$step <= 115} {incr step} {
        set phi [expr {0.05 + 0.01 * $step}]
        set num 0.0; set den 0.0
        foreach source $vsb threshold $vth {
            set x [expr {sqrt($phi + $source) - sqrt($phi)}]
            set num [expr {$num + $x * ($threshold - $vth0)}]
            set den [expr {$den + $x * $x}]
        }
        if {$den == 0} {
            continue
        }
        set gamma [expr {$num / $den}]
        set residual 0.0
        foreach source $vsb threshold $vth {
            set model [expr {$vth0 + $gamma * (sqrt($phi + $source) - sqrt($phi))}]
            set residual [expr {$residual + ($model - $threshold) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 2]} {
            set best [list $gamma $phi $residual]
        }
    }
    lassign $best gamma phi
    set worst 0.0
    foreach source $vsb threshold $vth {
        set error [expr {abs($vth0 + $gamma * (sqrt($phi + $source) - sqrt($phi)) - $threshold)}]
        set worst [expr {max($worst, $error)}]
    }
    return [list $gamma $phi $worst]
}

# Solve c = a * area + p * perimeter from two shapes.
proc characterise::area_perimeter {shapes caps} {
    lassign $shapes first second
    lassign $first a1 p1
    lassign $second a2 p2
    lassign $caps c1 c2
    set det [expr {double($a1 * $p2 - $a2 * $p1)}]
    return [list [expr {($c1 * $p2 - $c2 * $p1) / $det}] [expr {($a1 * $c2 - $a2 * $c1) / $det}]]
}

# EXTRACTION
proc characterise::extract {spec corner setup result} {
    variable widths
    variable length
    variable vsb_steps
    variable vgs_span
    variable vgs_points
    variable mim_sides
    variable well_shapes

    set values [dict get $result values]
    set sweep [dict get $result sweep]
    set columns [dict get $result columns]
    set vdd [dict get $setup vdd]
    if {[llength $sweep] != $vgs_points} {
        fail "$corner sweep has [llength $sweep] points, $vgs_points expected"
    }

    set out {}
    foreach kind {nmos pmos} {
        set prefix [string index $kind 0]
        foreach width $widths {
            set tag [tag $width]
            set key [list $kind $corner w$width]

            set vsbs {}
            set vths {}
            foreach step $vsb_steps {
                set name g_${prefix}_${tag}_b[expr {int(round($step * 100))}]
                if {![dict exists $columns $name]} {
                    fail "$corner sweep lacks $name"
                }
                lassign [triode_fit $sweep [dict get $columns $name]] slope vth misfit
                if {$step == 0} {
                    dict set out {*}$key kp [expr {$slope * $length / $width}]
                    dict set out {*}$key vth $vth
                    dict set out {*}$key misfit $misfit
                }
                if {$step == 1.0} {
                    dict set out {*}$key kp_body [expr {$slope * $length / $width}]
                    dict set out {*}$key vth_body $vth
                }
                lappend vsbs [expr {$step * $vdd}]
                lappend vths $vth
            }
            lassign [body_fit $vsbs $vths] gamma phi worst
            dict set out {*}$key gamma $gamma
            dict set out {*}$key phi $phi
            dict set out {*}$key body_misfit $worst

            set overlap [get $values ${prefix}_${tag}_off_cgd]
            set cgg [get $values ${prefix}_${tag}_on_cgg]
            dict set out {*}$key cox [expr {($cgg - 2.0 * $overlap) / ($width * $length)}]
            dict set out {*}$key cov [expr {$overlap / $width}]

            foreach bias {zero vdd} suffix {"" _vdd} {
                set edge [get $values ${prefix}_${tag}_edge_${bias}_capbd]
                set area [get $values ${prefix}_${tag}_area_${bias}_capbd]
                set perimeter [get $values ${prefix}_${tag}_perimeter_${bias}_capbd]
                dict set out {*}$key cja$suffix [expr {($area - $edge) / 10.0}]
                dict set out {*}$key cjp$suffix [expr {($perimeter - $edge) / 10.0}]
                dict set out {*}$key cjg$suffix [expr {$edge / $width}]
            }
            dict set out {*}$key ioff [expr {[get $values ${prefix}_${tag}_leak_id] / $width}]
        }
    }

    # saturation rows: Vgs, then Id/W, gm/Id and gds/Id at each drain voltage
    variable analog_width
    variable analog_lengths
    variable analog_vds
    set gate_sweep [dict get $result gate_sweep]
    set saturation [dict get $result saturation]
    foreach kind {nmos pmos} {
        set prefix [string index $kind 0]
        foreach channel $analog_lengths {
            set rows {}
            set index 0
            foreach vgs $gate_sweep {
                set row [list [format %.3f $vgs]]
                foreach bias [dict keys $analog_vds] {
                    set name a_${prefix}_[ltag $channel]_$bias
                    foreach parameter {id gm gds} {
                        if {![dict exists $saturation ${name}_$parameter]} {
                            fail "$corner saturation sweep lacks ${name}_$parameter"
                        }
                        set $parameter [lindex [dict get $saturation ${name}_$parameter] $index]
                    }
                    if {$id <= 0} {
                        fail "$corner $name carries no current at Vgs $vgs"
                    }
                    lappend row [expr {$id / $analog_width}] [expr {$gm / $id}] [expr {$gds / $id}]
                }
                lappend rows $row
                incr index
            }
            dict set out saturation $corner $kind $channel $rows
        }
    }

    # off current at VDD and at half of it, and the slope of its logarithm
    # against the drain voltage between the two
    variable leak_widths
    variable leak_drains
    lassign $leak_drains high low
    foreach kind {nmos pmos} {
        set prefix [string index $kind 0]
        foreach width $leak_widths {
            set full [get $values ${prefix}_[tag $width]_off[drain_tag $high]_id]
            set part [get $values ${prefix}_[tag $width]_off[drain_tag $low]_id]
            if {$full <= 0 || $part <= 0} {
                fail "$corner $kind w$width carries no off current"
            }
            dict set out leak $corner $kind w$width ioff [expr {$full / $width}]
            dict set out leak $corner $kind w$width ioff_half [expr {$part / $width}]
            dict set out leak $corner $kind w$width dibl [expr {log($full / $part) / (($high - $low) * $vdd)}]
        }
    }

    # MIM: sqrt(C) = sqrt(ca) * (side + dw)
    lassign $mim_sides small large
    set root_small [expr {sqrt([get $values mim_${small}_c])}]
    set root_large [expr {sqrt([get $values mim_${large}_c])}]
    set slope [expr {($root_large - $root_small) / ($large - $small)}]
    dict set out mim $corner ca [expr {$slope * $slope}]
    dict set out mim $corner dw [expr {$root_small / $slope - $small}]

    foreach well {nwell pwell} {
        foreach bias {zero vdd} suffix {"" _vdd} {
            set caps {}
            foreach index {0 1} {
                lappend caps [get $values ${well}_${index}_${bias}_c]
            }
            lassign [area_perimeter $well_shapes $caps] area perimeter
            dict set out $well $corner ca$suffix $area
            dict set out $well $corner cp$suffix $perimeter
        }
    }
    return $out
}

# KIT FILE
proc characterise::write_kit {kit spec corners crossings data path} {
    variable rules
    variable widths
    variable length
    variable vgs_span
    variable vds_probe

    set units {
        kp       {A/V^2, triode fit at Vsb 0}
        kp_body  {A/V^2, triode fit at Vsb = VDD}
        vth      {V, magnitude, triode fit at Vsb 0}
        vth_body {V, magnitude, triode fit at Vsb = VDD}
        misfit   {worst relative error of the triode fit}
        gamma    {V^0.5}
        phi      {V, fitted surface potential term}
        body_misfit {V, worst threshold error of the body-effect fit}
        cox      {F/um^2, on-state gate area term}
        cov      {F/um, overlap each side}
        cja      {F/um^2, drain junction area, zero bias}
        cjp      {F/um, drain junction perimeter, zero bias}
        cjg      {F/um, junction sidewall along the gate, zero bias}
        cja_vdd  {F/um^2, drain junction area, reversed by VDD}
        cjp_vdd  {F/um, drain junction perimeter, reversed by VDD}
        cjg_vdd  {F/um, junction sidewall along the gate, reversed by VDD}
        ioff     {A/um, Vgs 0 and |Vds| = VDD}
    }
    set part_units {
        mim   {ca {F/um^2} dw {um, added to each side}}
        nwell {ca {F/um^2, zero bias} cp {F/um, zero bias} ca_vdd {F/um^2, reversed by VDD} cp_vdd {F/um, reversed by VDD}}
        pwell {ca {F/um^2, zero bias} cp {F/um, zero bias} ca_vdd {F/um^2, reversed by VDD} cp_vdd {F/um, reversed by VDD}}
    }
    set lines [list "# generated by size/characterise.tcl" ""]
    lappend lines "# KIT" "dict set kit name $kit"
    foreach {key value} $rules {
        lappend lines [format "dict set kit %-10s %s" $key $value]
    }
    lappend lines "dict set kit length $length" "dict set kit widths [list $widths]"
    foreach kind {nmos pmos cap} {
        lappend lines "dict set kit model $kind [model $spec $kind]"
    }
    lappend lines "dict set kit fit [list [list vds $vds_probe vgs $vgs_span]]"

    lappend lines "" "# CORNERS"
    foreach {corner setup} $corners {
        lappend lines "dict set kit corner $corner [list $setup]"
    }
    foreach {corner setup} $crossings {
        lappend lines "dict set kit crossing $corner [list $setup]"
    }
    set corners [concat $corners $crossings]

    foreach kind {nmos pmos} {
        lappend lines "" "# [string toupper $kind]"
        foreach {corner setup} $corners {
            foreach width $widths {
                dict for {name value} [dict get $data $kind $corner w$width] {
                    lappend lines [format "dict set kit %s %-7s %-5s %-11s %-12.5g ;# %s" \
                        $kind $corner w$width $name $value [dict get $units $name]]
                }
            }
        }
    }

    variable analog_vds
    lappend lines "" "# SATURATION" \
        "# Vgs (V), then Id/W (A/um), gm/Id (1/V) and gds/Id (1/V) at |Vds| = [dict get $analog_vds low] V" \
        "# and again at |Vds| = [dict get $analog_vds mid] VDD; W = 10 um, one finger."
    foreach kind {nmos pmos} {
        foreach {corner setup} $corners {
            dict for {channel rows} [dict get $data saturation $corner $kind] {
                lappend lines "dict set kit saturation $corner $kind $channel \{"
                foreach row $rows {
                    set cells [list [lindex $row 0]]
                    foreach value [lrange $row 1 end] {
                        lappend cells [format %.5g $value]
                    }
                    lappend lines "    \{[join $cells]\}"
                }
                lappend lines "\}"
            }
        }
    }

    lappend lines "" "# MIM AND WELLS"
    foreach part {mim nwell pwell} {
        foreach {corner setup} $corners {
            dict for {name value} [dict get $data $part $corner] {
                lappend lines [format "dict set kit %s %-7s %-6s %-12.5g ;# %s" \
                    $part $corner $name $value [dict get $part_units $part $name]]
            }
        }
    }

    variable leak_widths
    lappend lines "" "# OFF CURRENT" "dict set kit leak_widths [list $leak_widths]"
    set leak_units {
        ioff      {A/um, Vgs 0 and |Vds| = VDD}
        ioff_half {A/um, Vgs 0 and |Vds| = VDD/2}
        dibl      {1/V, slope of ln(ioff) against |Vds| between the two}
    }
    foreach kind {nmos pmos} {
        foreach {corner setup} $corners {
            foreach width $leak_widths {
                dict for {name value} [dict get $data leak $corner $kind w$width] {
                    lappend lines [format "dict set kit leak %-7s %s %-5s %-9s %-12.5g ;# %s" \
                        $corner $kind w$width $name $value [dict get $leak_units $name]]
                }
            }
        }
    }

    set temporary $path.tmp
    set handle [open $temporary w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $temporary $path
}

# MAIN
proc characterise::main {arguments} {
    if {[catch {run $arguments} message]} {
        puts stderr "characterise: [lindex [split $message \n] 0]"
        exit 1
    }
}

proc characterise::run {arguments} {
    variable root

    if {[llength $arguments] > 1} {
        fail "usage: tclsh size/characterise.tcl ?KIT?"
    }
    set kit [expr {[llength $arguments] ? [lindex $arguments 0] : "sky130"}]
    if {$kit ne "sky130"} {
        fail "no characterisation bench for kit '$kit' (known: sky130)"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/sky130.lib.spice]
    foreach needed [list $library \
            [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/continuous/parameters_cap_high.spice] \
            [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/continuous/parameters_cap_low.spice]] {
        if {![file readable $needed]} {
            fail "missing model file $needed"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set spec_file [file join $root spec $kit.tcl]
    if {![file readable $spec_file]} {
        fail "missing spec file $spec_file"
    }
    if {[catch {::dicts::load $spec_file spec} spec]} {
        fail $spec
    }
    foreach key {vdd vdd_range temp_range devices} {
        if {![dict exists $spec $key]} {
            fail "$spec_file has no $key"
        }
    }

    set crossings [crossings $spec]
    set corners [concat [corners $spec] $crossings]
    set rundir [file join $root build characterise $kit]
    run_all $spec $corners $rundir

    set data {}
    foreach {corner setup} $corners {
        set result [parse [file join $rundir $corner]]
        set part [extract $spec $corner $setup $result]
        foreach top [dict keys $part] {
            foreach inner [dict keys [dict get $part $top]] {
                dict set data $top $inner [dict get $part $top $inner]
            }
        }
    }

    set path [file join $root size kits $kit.tcl]
    file mkdir [file dirname $path]
    write_kit $kit $spec [corners $spec] $crossings $data $path
    puts "characterise: wrote [file join size kits $kit.tcl]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    characterise::main $::argv
}
