#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] dicts.tcl]
source [file join [file dirname [file normalize [info script]]] switch.tcl]
source [file join [file dirname [file normalize [info script]]] opamp.tcl]
source [file join [file dirname [file normalize [info script]]] caps.tcl]
source [file join [file dirname [file normalize [info script]]] stage.tcl]
source [file join [file dirname [file normalize [info script]]] startup.tcl]
source [file join [file dirname [file normalize [info script]]] standby.tcl]

namespace eval size {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # LAYOUT ESTIMATES
    variable diffusion      0.29      ;# um, contacted source or drain strip
    variable well_margin    0.18      ;# um, well beyond the diffusion on every side
    variable tap_area       4.0       ;# um^2, well tap with its spacing
    variable plate_overhang 0.14      ;# um, metal3 bottom plate beyond capm
    variable plate_cap      12.4e-18  ;# F/um^2, metal3 over field

    # CORNERS
    variable sizing_corner ss_hot
    variable typical_corner tt

    variable spec_numbers {
        vdd fclk osr a1 cload noise_budget noise_floor nonoverlap delay edge
        settle_time settle_error gain_min ron_max ron_spread startup_cycles stress_max hand_tolerance
    }
    variable spec_pairs {vdd_range temp_range swing}
}

# INPUTS
proc size::check_spec {spec path} {
    variable spec_numbers
    variable spec_pairs
    if {[catch {dict size $spec}]} {
        error "$path does not hold a dict"
    }
    foreach key $spec_numbers {
        if {![dict exists $spec $key]} {
            error "$path has no $key"
        }
        set value [dict get $spec $key]
        if {![string is double -strict $value]} {
            error "$path: $key is '$value', not a number"
        }
        if {$value <= 0} {
            error "$path: $key must be positive"
        }
    }
    foreach key $spec_pairs {
        if {![dict exists $spec $key]} {
            error "$path has no $key"
        }
        set pair [dict get $spec $key]
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            error "$path: $key is '$pair', not two numbers"
        }
        if {[lindex $pair 0] >= [lindex $pair 1]} {
            error "$path: $key must rise from its first to its second value"
        }
    }
    lassign [dict get $spec vdd_range] low high
    set vdd [dict get $spec vdd]
    if {$vdd < $low || $vdd > $high} {
        error "$path: vdd $vdd lies outside vdd_range $low to $high"
    }
    if {[dict get $spec nonoverlap] >= 0.5 / [dict get $spec fclk]} {
        error "$path: nonoverlap leaves no charge window"
    }
}

proc size::check_number {kit keys path} {
    if {![dict exists $kit {*}$keys]} {
        error "$path has no $keys"
    }
    if {![string is double -strict [dict get $kit {*}$keys]]} {
        error "$path: $keys is not a number"
    }
}

proc size::check_kit {kit spec path} {
    foreach key {grid lmin finger_min mim_min widths corner nmos pmos mim nwell pwell} {
        if {![dict exists $kit $key]} {
            error "$path has no $key"
        }
    }
    foreach corner {tt ss_hot ff_cold} {
        if {![dict exists $kit corner $corner]} {
            error "$path has no corner $corner"
        }
    }
    foreach corner {tt ss_hot ff_cold} {
        foreach kind {nmos pmos} {
            foreach width [dict get $kit widths] {
                foreach key {kp vth kp_body gamma phi cox cov cja cjp cjg cja_vdd cjp_vdd cjg_vdd} {
                    check_number $kit [list $kind $corner w$width $key] $path
                }
            }
        }
        foreach key {ca dw} {
            check_number $kit [list mim $corner $key] $path
        }
        foreach well {nwell pwell} {
            foreach key {ca cp ca_vdd cp_vdd} {
                check_number $kit [list $well $corner $key] $path
            }
        }
    }
    lassign [dict get $spec vdd_range] low high
    foreach corner {tt ss_hot ff_cold} expected [list [dict get $spec vdd] $low $high] {
        if {abs([dict get $kit corner $corner vdd] - $expected) > 1e-9} {
            error "$path was characterised at $corner VDD [dict get $kit corner $corner vdd], the spec asks $expected (run size/characterise.tcl again)"
        }
    }
}

# One corner's device data at the characterised width nearest the finger width.
proc size::device {kit corner kind finger} {
    set best {}
    foreach width [dict get $kit widths] {
        set distance [expr {abs($width - $finger)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $width]
        }
    }
    set key w[lindex $best 1]
    if {![dict exists $kit $kind $corner $key]} {
        error "kit has no $kind data at $corner $key"
    }
    return [dict get $kit $kind $corner $key]
}

proc size::data {kit corner kind size} {
    return [device $kit $corner $kind [expr {[dict get $size w] / [dict get $size nf]}]]
}

# GRID
proc size::snap_up {value grid} {
    return [expr {double(int(ceil($value / $grid - 1e-6))) * $grid}]
}

# Lengths in um, on a 0.005 um grid, printed without trailing zeros.
proc size::um {value} {
    set text [format %.3f $value]
    regsub {0+$} $text {} text
    regsub {\.$} $text {.0} text
    return $text
}

# Whole fingers of at most the given finger width, with the finger width on the grid.
proc size::fingers {width finger_max grid finger_min length} {
    set count [expr {max(1, int(ceil($width / $finger_max - 1e-9)))}]
    set finger [snap_up [expr {max($width / $count, $finger_min)}] $grid]
    return [list w [um [expr {$finger * $count}]] l [um $length] nf $count]
}

# EQUATIONS
proc size::ron {kp vth width length vgs} {
    if {$vgs <= $vth} {
        return Inf
    }
    return [expr {1.0 / ($kp * ($width / $length) * ($vgs - $vth))}]
}

proc size::threshold {vth gamma phi vsb} {
    return [expr {$vth + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}]
}

proc size::greatest {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc size::least {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc size::spread {values} {
    set low [expr {double([least $values])}]
    return [expr {([greatest $values] - $low) / $low}]
}

proc size::mim_cap {side ca dw} {
    return [expr {$ca * ($side + $dw) ** 2}]
}

# Smallest square MIM side on the grid holding at least the given capacitance.
proc size::mim_side {cap ca dw grid minimum} {
    set side [snap_up [expr {max($minimum, sqrt($cap / $ca) - $dw)}] $grid]
    while {[mim_cap $side $ca $dw] < $cap * (1 - 1e-12)} {
        set side [expr {$side + $grid}]
    }
    return [um $side]
}

# CORNER CROSSINGS
# Every pair of one corner's devices with one corner's MIM capacitors, which
# covers fast devices against high capacitors and slow against low.
proc size::crossings {kit} {
    set pairs {}
    foreach corner [dict keys [dict get $kit corner]] {
        foreach capacitors [dict keys [dict get $kit corner]] {
            lappend pairs $corner $capacitors
        }
    }
    return $pairs
}

proc size::crossed {kit corner capacitors} {
    if {![dict exists $kit mim $capacitors]} {
        error "kit has no capacitor data at $capacitors"
    }
    dict set kit mim $corner [dict get $kit mim $capacitors]
    return $kit
}

# Cycles of V(n+1) = V(n) + alpha (target - V(n)) from 0 V until V stays within
# the band of the target.
proc size::startup_cycles {alpha band {limit 1000}} {
    if {$alpha <= 0} {
        return Inf
    }
    set voltage 0.0
    for {set cycle 1} {$cycle <= $limit} {incr cycle} {
        set voltage [expr {$voltage + $alpha * (1.0 - $voltage)}]
        if {1.0 - $voltage <= $band} {
            return $cycle
        }
    }
    return Inf
}

# NODE CAPACITANCES
proc size::gate_cap {device size} {
    set width [dict get $size w]
    return [expr {[dict get $device cox] * $width * [dict get $size l] + 2.0 * [dict get $device cov] * $width}]
}

proc size::overlap_cap {device size} {
    return [expr {[dict get $device cov] * [dict get $size w]}]
}

# Junction of one terminal. With an even finger count that terminal takes the
# inner strips only, so it has no outer edge.
proc size::junction_cap {device size bias} {
    variable diffusion
    set width [dict get $size w]
    set count [dict get $size nf]
    set finger [expr {$width / $count}]
    set strips [expr {($count + 1) / 2}]
    set ends [expr {$count % 2}]
    set suffix [expr {$bias eq "vdd" ? "_vdd" : ""}]
    set area [expr {$strips * $finger * $diffusion}]
    set perimeter [expr {2.0 * $strips * $diffusion + $ends * $finger}]
    return [expr {[dict get $device cja$suffix] * $area + [dict get $device cjp$suffix] * $perimeter
        + [dict get $device cjg$suffix] * $width}]
}

# Rectangle around a device's fingers, in um.
proc size::footprint {size} {
    variable diffusion
    variable well_margin
    set count [dict get $size nf]
    set finger [expr {[dict get $size w] / $count}]
    set length [expr {$count * ([dict get $size l] + $diffusion) + $diffusion + 2.0 * $well_margin}]
    return [list [expr {$finger + 2.0 * $well_margin}] $length]
}

proc size::well_cap {well sizes bias} {
    variable tap_area
    set area $tap_area
    set perimeter 0.0
    foreach size $sizes {
        lassign [footprint $size] x y
        set area [expr {$area + $x * $y}]
    }
    set perimeter [expr {4.0 * sqrt($area)}]
    set suffix [expr {$bias eq "vdd" ? "_vdd" : ""}]
    return [expr {[dict get $well ca$suffix] * $area + [dict get $well cp$suffix] * $perimeter}]
}

# OUTPUT
proc size::sizes_text {kit spec cells levels} {
    set lines [list "# generated by size/size.tcl" \
        "dict set sizes kit [dict get $kit name]" "dict set sizes vdd [dict get $spec vdd]"]
    dict for {key value} $levels {
        lappend lines "dict set sizes $key [number $value]"
    }
    set order {
        boot_switch {nand_n nand_p inv_n inv_p charge bottom connect gate_up gate_down
            gate_hold cascode discharge follow main cap_boot cap_hold}
        opamp {off_n off_p on_n on_p bias_in bias_diode bias_off vbp_sink vbp_diode vbp_off
            vbnc_source vbnc_diode vbnc_off vbnc_cap ready_up ready_down ready_off ready_cap null_source null_diode
            null_level null_off vbpc_sink vbpc_diode vbpc_off top_diode top_sink
            cmfb top_off ctl_off ctl_preset tail input sink ncas top pcas
            driver load cut null clamp o1_off hold_n hold_p out_n out_p vcm_n vcm_p ctl_switch ctl_switch_p ref_switch
            comp sense refresh}
        cap_array {unit pitch edges pattern}
        plain_switch {main preset}
        keeper {keep}
        logic {nand_n nand_p inv_n inv_p drive_n drive_p pass_n pass_p read_n read_p clear nor_n nor_p buffer_n buffer_p
            run_n run_p}
        stage {s3}
    }
    dict for {cell sizes} $cells {
        foreach key [dict get $order $cell] {
            lappend lines [format "dict set sizes %s %-11s {%s}" $cell $key [dict get $sizes $key]]
        }
    }
    return [join $lines \n]\n
}

proc size::number {value} {
    if {$value == Inf} {
        return Inf
    }
    return [format %.6g $value]
}

proc size::predicted_text {predicted} {
    set lines [list "# generated by size/size.tcl"]
    dict for {name value} $predicted {
        lappend lines [format "dict set predicted %-36s %s" $name [number $value]]
    }
    return [join $lines \n]\n
}

proc size::report_text {kit spec sizes predicted limits {amplifier {}} {array {}}} {
    variable sizing_corner
    variable typical_corner
    set s $sizing_corner
    set t $typical_corner
    set setup [dict get $kit corner $s]
    set lines [list "boot_switch, op-amp and capacitor array sizing for [dict get $kit name]" "" \
        "Sized at $s ([dict get $setup process], [dict get $setup temp] C, [dict get $setup vdd] V, caps [dict get $setup caps])." \
        "Figures at $t are for comparison with ngspice." ""]

    lappend lines {*}[switch_report $kit $sizes $predicted]
    lappend lines {*}$amplifier {*}$array
    lappend lines "" "LIMITS"
    foreach row $limits {
        lassign $row name key value relation bound unit ok
        lappend lines [format "%-38s %10s %2s %-10s %-7s %s" $name [number $value] $relation [number $bound] $unit \
            [expr {$ok ? "met" : "MISSED"}]]
    }
    return [join $lines \n]\n
}

# Write every file under a temporary name first, then rename them together.
proc size::write_files {directory files} {
    file mkdir $directory
    set written {}
    try {
        foreach {name text} $files {
            set temporary [file join $directory .$name.tmp]
            lappend written $temporary [file join $directory $name]
            set handle [open $temporary w]
            puts -nonewline $handle $text
            close $handle
        }
    } on error {message options} {
        foreach {temporary final} $written {
            file delete $temporary
        }
        return -options $options $message
    }
    foreach {temporary final} $written {
        file rename -force $temporary $final
    }
}

# COMMAND
proc size::run {kit_name outdir} {
    variable root
    variable ibias
    variable summing_cap
    variable hold_summing_cap
    variable output_wiring
    variable sizing_corner
    variable keeper_fixed
    variable logic_fixed
    if {![regexp {^[A-Za-z0-9_]+$} $kit_name]} {
        error "kit name '$kit_name' is not a plain name"
    }
    set spec_path [file join $root spec $kit_name.tcl]
    set kit_path [file join $root size kits $kit_name.tcl]
    if {![file exists $spec_path] && ![file exists $kit_path]} {
        error "unknown kit '$kit_name': neither spec/$kit_name.tcl nor size/kits/$kit_name.tcl exists"
    }
    if {![file exists $spec_path]} {
        error "missing spec file spec/$kit_name.tcl"
    }
    if {![file exists $kit_path]} {
        error "kit '$kit_name' is not characterised: no size/kits/$kit_name.tcl (run size/characterise.tcl)"
    }
    set spec [::dicts::load $spec_path spec]
    check_spec $spec $spec_path
    if {![dict exists $spec kit] || [dict get $spec kit] ne $kit_name} {
        error "$spec_path is not the spec of kit $kit_name"
    }
    set kit [::dicts::load $kit_path kit]
    check_kit $kit $spec $kit_path

    set sizes [boot_switch $spec $kit]
    set predicted [predict_all $spec $kit $sizes]
    set limits [boot_limits $spec $kit $predicted]

    set array [cap_array $spec $kit]
    set caps [caps_predict_all $spec $kit $array]

    # The plain switches need vcmx, which the op-amp sets, and the op-amp's
    # settling needs the switches' delay, so the op-amp is designed twice.
    set first_design [opamp_design $spec $kit]
    set first_vcmx [vcmx $kit [opamp_sizes $spec $kit $first_design]]
    set cs [expr {1e-15 * [dict get $caps cs_${sizing_corner}_ff]}]
    set switches [stage_switches $spec $kit $first_vcmx $cs [expr {1.0 / [dict get $first_design wc]}]]
    if {![dict get $switches bootstrapped]} {
        error "S3 as a transmission gate meets the settling share, and only the bootstrapped S3 is built"
    }
    set plain [dict get $switches plain]
    set delay [lindex [switch_delay $kit $sizing_corner $sizes $plain $first_vcmx $cs] 0]
    set design [opamp_design $spec $kit $delay]
    set amplifier [opamp_sizes $spec $kit $design]
    set vcmx [vcmx $kit $amplifier]
    set stage [stage_predict $spec $kit $sizes $switches $vcmx $caps]
    set delays {}
    foreach corner [dict keys [dict get $kit corner]] {
        dict set delays $corner [expr {1e-9 * [dict get $stage switch_delay_${corner}_ns]}]
    }
    set predicted [dict merge $predicted [opamp_predict_all $spec $kit $amplifier $delays]]
    lappend limits {*}[opamp_limits $spec $kit $predicted]
    set predicted [dict merge $predicted $stage]
    set predicted [dict merge $predicted [standby_predict $kit [dict create boot_switch $sizes opamp $amplifier logic $logic_fixed]]]
    lappend limits {*}[stage_limits $switches $stage]
    set predicted [dict merge $predicted [startup_predict $spec $kit $amplifier $predicted]]
    lappend limits {*}[startup_limits $spec $kit $predicted]

    set predicted [dict merge $predicted $caps]
    lappend limits {*}[caps_limits $spec $predicted]
    set missed {}
    foreach row $limits {
        if {![lindex $row end]} {
            lappend missed [lindex $row 0]
        }
    }
    if {[llength $missed]} {
        error "the sized design misses: [join $missed {, }]"
    }

    write_files $outdir [list \
        sizes.tcl [sizes_text $kit $spec [dict create boot_switch $sizes opamp $amplifier cap_array $array \
                plain_switch $plain keeper $keeper_fixed logic $logic_fixed stage [list s3 boot]] \
            [list vcmx $vcmx ibias $ibias load_cap [bench_load $spec] summing_cap $summing_cap \
                hold_summing_cap $hold_summing_cap output_wiring $output_wiring]] \
        predicted.tcl [predicted_text $predicted] \
        size_report.txt [report_text $kit $spec $sizes $predicted $limits \
            [opamp_report $kit $amplifier $predicted $design $vcmx] \
            [concat [caps_report $kit $array $predicted] [stage_report $kit $spec $switches $predicted] \
                [startup_report $kit $predicted]]]]
}

proc size::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh size/size.tcl KIT OUTDIR"
        exit 1
    }
    lassign $arguments kit_name outdir
    if {[catch {run $kit_name $outdir} message]} {
        puts stderr "size: [lindex [split $message \n] 0]"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    size::main $::argv
}
