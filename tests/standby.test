package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root size size.tcl]

set kit [::dicts::load [file join $root size kits sky130.tcl] kit]
set sizes [::dicts::load [file join $root tests cases sizes_sky130.tcl] sizes]

proc device {args} {
    return [dict merge {width 1.0 density 1e-12 dibl 0.0 slope 1.0 gamma 0.0 phi 0.1 gate 0.0} $args]
}

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1) <= $tolerance}]
}

# ONE STACK
test stack-single {one off device draws its width times the kit's density} -body {
    near [size::stack_current [list [device width 2.0]] 1.8 0.025852] 2e-12 1e-9
} -result 1

# With n = 1 and no body effect the middle node settles where
# 1 - exp(-V/Vt) = exp(-V/Vt), so each device passes half of what one alone
# would, and summing the two devices would count it four times over.
test stack-two-devices {two equal off devices in series draw half of one} -body {
    near [size::stack_current [list [device] [device]] 1.8 0.025852] 0.5e-12 1e-6
} -result 1

# With barrier lowering the lower device sees only the middle node across
# it, so the stack draws far less than half. The middle node is found here
# apart from the model, where the two devices pass the same current.
proc two_stack {dibl vdd vt} {
    set low 0.0
    set high $vdd
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set lower [expr {exp($dibl * ($middle - $vdd)) * (1 - exp(-$middle / $vt))}]
        set upper [expr {exp(-$middle / $vt - $dibl * $middle) * (1 - exp(-($vdd - $middle) / $vt))}]
        if {$lower < $upper} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {1e-12 * exp($dibl * ($low - $vdd)) * (1 - exp(-$low / $vt)) / (1 - exp(-$vdd / $vt))}]
}

test stack-barrier-lowering {two equal off devices with barrier lowering draw what the middle node allows} -body {
    set with [size::stack_current [list [device dibl 2.7] [device dibl 2.7]] 1.8 0.025852]
    list [near $with [two_stack 2.7 1.8 0.025852] 1e-6] [expr {$with < 0.05e-12}]
} -result {1 1}

test stack-barrier-single {one device alone at VDD draws its width times the density, with or without barrier lowering} -body {
    list [near [size::stack_current [list [device dibl 2.7]] 1.8 0.025852] 1e-12 1e-9] \
        [near [size::stack_current [list [device dibl 0.0]] 1.8 0.025852] 1e-12 1e-9]
} -result {1 1}

test stack-barrier-on-device {an on device above an off one keeps the lowered current of the off one} -body {
    set plain [size::stack_current [list [device slope 1.4] [device slope 1.4 gate 1.8]] 1.8 0.025852]
    set lowered [size::stack_current [list [device slope 1.4 dibl 2.7] [device slope 1.4 dibl 2.7 gate 1.8]] 1.8 0.025852]
    list [expr {$lowered < $plain}] [expr {$lowered > 0.5 * $plain}]
} -result {1 1}

test drop-headroom {a share just past what the headroom allows is Inf, and just under it is a drop within it} -body {
    set full [expr {exp(2.7 * (0.5 - 1.8)) * (1 - exp(-0.5 / 0.025852))}]
    set past [size::drain_drop [expr {$full * 1.000001}] 2.7 0.5 1.8 0.025852]
    set under [size::drain_drop [expr {$full * 0.999999}] 2.7 0.5 1.8 0.025852]
    list $past [expr {$under < 0.5 && $under > 0.49}]
} -result {Inf 1}

test drop-tiny-share {a share thirty decades down gives a small drop, not a domain error} -body {
    set drop [size::drain_drop 1e-40 2.7 1.8 1.8 0.025852]
    near $drop [expr {1e-40 * 0.025852 * exp(2.7 * 1.8)}] 1e-6
} -result 1

test drop-no-lowering {without barrier lowering the drop is the closed form} -body {
    near [size::drain_drop 0.5 0.0 1.8 1.8 0.025852] [expr {0.025852 * log(2.0)}] 1e-12
} -result 1

test stack-body-effect {body effect on the upper device lowers the stack's current} -body {
    set plain [size::stack_current [list [device slope 1.4] [device slope 1.4]] 1.8 0.025852]
    set body [size::stack_current [list [device slope 1.4] [device slope 1.4 gamma 0.4]] 1.8 0.025852]
    list [expr {$body < $plain}] [expr {$plain < 1e-12}]
} -result {1 1}

test stack-on-device {a device with its gate at the far rail passes what the off device below it draws} -body {
    near [size::stack_current [list [device] [device gate 1.8]] 1.8 0.025852] 1e-12 1e-3
} -result 1

test stack-empty {a stack without devices is an error} -body {
    size::stack_current {} 1.8 0.025852
} -returnCodes error -result {a stack needs at least one device}

# PATHS OF THE STAGE
test device-found {a standby device is found in the netlist's cell lists} -body {
    lrange [size::stage_device s1p.inv_p] 0 2
} -result {boot_switch pmos inv_p}

test device-unknown-instance {a device of an instance the stage lacks is an error} -body {
    size::stage_device s9p.inv_p
} -returnCodes error -result {the stage has no instance s9p}

test device-garbled {a reference that is not INSTANCE.DEVICE is an error} -body {
    size::stage_device inv_p
} -returnCodes error -result {standby device 'inv_p' is not INSTANCE.DEVICE}

test paths-boot-switches {each boot switch path sums one stack of each of the four switches} -body {
    dict get [size::standby_paths] boot_nand
} -result {{s1p.nand_b off s1p.nand_a off} {s1n.nand_b off s1n.nand_a off} {s3p.nand_b off s3p.nand_a off} {s3n.nand_b off s3n.nand_a off}}

# OFF-CURRENT TABLE
test leak-nearest {a finger takes the off current of the nearest characterised width, whatever the list's order} -body {
    set reversed $kit
    dict set reversed leak_widths [lreverse [dict get $kit leak_widths]]
    set picks {}
    foreach table [list $kit $reversed] {
        foreach finger {3.4 3.6 1.04} width {w3 w4 w1} {
            lappend picks [expr {[size::leak_data $table tt pmos $finger] eq [dict get $kit leak tt pmos $width]}]
        }
    }
    set picks
} -result {1 1 1 1 1 1}

test leak-finger {a minimum-length device takes its finger's width, not its whole width} -body {
    lassign [size::off_density $kit tt pmos {w 8.0 l 0.15 nf 2}] density dibl
    list [expr {$density == [dict get $kit leak tt pmos w4 ioff]}] [expr {$dibl == [dict get $kit leak tt pmos w4 dibl]}]
} -result {1 1}

test leak-no-table {a kit without the off-current table fails} -body {
    size::leak_data [dict remove $kit leak_widths leak] tt pmos 4.0
} -returnCodes error -result {kit has no off-current table}

test leak-no-entry {a kit whose table lacks the corner fails} -body {
    set partial $kit
    dict unset partial leak ss_hot
    size::leak_data $partial ss_hot pmos 4.0
} -returnCodes error -result {kit has no off current of pmos at ss_hot w4}

test long-device {a long device leaks far less than the kit's minimum-length figure} -body {
    lassign [size::off_density $kit tt pmos {w 73.91 l 2.0 nf 19}] long lowering
    lassign [size::off_density $kit tt pmos {w 2.0 l 0.15 nf 1}] short
    list [expr {$long < 1e-3 * $short}] $lowering
} -result {1 0.0}

# PREDICTION
set cells [dict create boot_switch [dict get $sizes boot_switch] opamp [dict get $sizes opamp] logic [dict get $sizes logic]]

test predict-total {the total at each corner is the sum of its paths} -body {
    set predicted [size::standby_predict $kit $cells]
    set sum 0.0
    foreach name [dict keys [size::standby_paths]] {
        set sum [expr {$sum + [dict get $predicted standby_${name}_tt_na]}]
    }
    near $sum [dict get $predicted standby_tt_na] 1e-9
} -result 1

test predict-inverter {the boot switches' inverters draw four times one PMOS off at VDD} -body {
    set predicted [size::standby_predict $kit $cells]
    set pmos [dict get $sizes boot_switch inv_p]
    set expected [expr {4e9 * [dict get $pmos w] * [dict get $kit leak tt pmos w2 ioff]}]
    near [dict get $predicted standby_boot_inverter_tt_na] $expected 1e-6
} -result 1

test predict-nor-lowering {barrier lowering in the kit lowers the preset NOR's stack} -body {
    set flat $kit
    foreach corner [dict keys [dict get $kit leak]] {
        foreach kind {nmos pmos} {
            foreach width [dict get $kit leak_widths] {
                dict set flat leak $corner $kind w$width dibl 0.0
            }
        }
    }
    set lowered [dict get [size::standby_predict $kit $cells] standby_preset_nor_tt_na]
    set plain [dict get [size::standby_predict $flat $cells] standby_preset_nor_tt_na]
    list [expr {$lowered < 0.6 * $plain}] [expr {$lowered > 0.2 * $plain}]
} -result {1 1}

test predict-missing-size {a path device without sizes is an error} -body {
    size::standby_predict $kit [dict remove $cells logic]
} -returnCodes error -result {no sizes of logic nand_n for the standby path clock_nand}

cleanupTests
