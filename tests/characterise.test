package require tcltest 2
namespace import ::tcltest::*

set characterise_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $characterise_root size characterise.tcl]

set characterise_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] prasc_characterise_test_[pid]]
file delete -force $characterise_scratch
file mkdir $characterise_scratch

namespace eval characterise_test {}

proc characterise_test::near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# Run characterise.tcl as its own process with changes to its environment.
proc characterise_test::run {environment args} {
    global characterise_root
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set code [catch {exec [info nameofexecutable] [file join $characterise_root size characterise.tcl] {*}$args 2>@1} output options]
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    set status 0
    if {$code} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

proc characterise_test::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# FITS
test characterise-1.1 {line fit recovers slope and offset} {
    lassign [characterise::line_fit {1 2 3 4} {3 5 7 9}] slope offset
    list [characterise_test::near $slope 2.0] [characterise_test::near $offset 1.0]
} {1 1}

test characterise-1.2 {triode fit recovers the slope and threshold of a straight conductance} {
    set vgs {1.26 1.35 1.44 1.53 1.62 1.71 1.8}
    set conductance {}
    foreach v $vgs {
        lappend conductance [expr {2e-3 * ($v - 0.45)}]
    }
    lassign [characterise::triode_fit $vgs $conductance] slope vth misfit
    list [characterise_test::near $slope 2e-3 1e-6] [characterise_test::near $vth 0.45 1e-6] [expr {$misfit < 1e-9}]
} {1 1 1}

test characterise-1.3 {triode fit refuses a conductance that falls with Vgs} -body {
    characterise::triode_fit {1.0 1.5} {2e-3 1e-3}
} -returnCodes error -result {triode conductance does not rise with Vgs}

test characterise-1.4 {body-effect fit recovers gamma and phi} {
    set vsb {0 0.45 0.9 1.35 1.8}
    set vth {}
    foreach v $vsb {
        lappend vth [expr {0.45 + 0.4 * (sqrt(0.7 + $v) - sqrt(0.7))}]
    }
    lassign [characterise::body_fit $vsb $vth] gamma phi worst
    list [characterise_test::near $gamma 0.4 1e-3] [characterise_test::near $phi 0.7 1e-3] [expr {$worst < 1e-4}]
} {1 1 1}

test characterise-1.5 {area and perimeter terms from two shapes} {
    lassign [characterise::area_perimeter {{100 40} {400 80}} [list [expr {100 * 2e-16 + 40 * 5e-16}] [expr {400 * 2e-16 + 80 * 5e-16}]]] area perimeter
    list [characterise_test::near $area 2e-16] [characterise_test::near $perimeter 5e-16]
} {1 1}

# CORNERS AND DECK
set characterise_spec [::dicts::load [file join $characterise_root spec sky130.tcl] spec]
set characterise_corners [characterise::corners $characterise_spec]

test characterise-2.1 {corners follow the spec: slow hot at the low supply, fast cold at the high one} {
    list [dict get $characterise_corners tt] [dict get $characterise_corners ss_hot] [dict get $characterise_corners ff_cold]
} {{process tt temp 27 vdd 1.8 caps nom} {process ss temp 85 vdd 1.62 caps high} {process ff temp -40 vdd 1.98 caps low}}

test characterise-2.2 {the deck reads the combined library section and the cap corner file} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) kit_root
    set slow [characterise::deck $characterise_spec ss_hot [dict get $characterise_corners ss_hot]]
    set typical [characterise::deck $characterise_spec tt [dict get $characterise_corners tt]]
    if {$saved eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $saved
    }
    list [expr {[string first ".lib kit_root/sky130A/libs.tech/combined/sky130.lib.spice ss\n" $slow] >= 0}] \
        [expr {[string first "kit_root/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice" $slow] >= 0}] \
        [expr {[string first "parameters_cap" $typical] < 0}] \
        [expr {[string first ".temp 85\n" $slow] >= 0}]
} {1 1 1 1}

test characterise-2.3 {the triode sweep runs from 0.7 VDD to VDD in seven steps} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) kit_root
    set deck [characterise::deck $characterise_spec tt [dict get $characterise_corners tt]]
    if {$saved eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $saved
    }
    regexp -line {^dc vctl (\S+) (\S+) (\S+)$} $deck -> from to step
    list [characterise_test::near $from 1.26] [expr {int(floor(($to - $from) / $step)) + 1}]
} {1 7}

# PARSING
test characterise-3.1 {an ngspice error in the log fails the corner} -body {
    set directory [file join $characterise_scratch error]
    characterise_test::write [file join $directory run.log] "Error: unknown subckt\ncharacterise_done\n"
    characterise_test::write [file join $directory triode.txt] "v-sweep g\n1.0 1e-3\n"
    characterise::parse $directory
} -returnCodes error -match glob -result {ngspice reported 'Error: unknown subckt'*}

test characterise-3.2 {a log that stops early fails the corner} -body {
    set directory [file join $characterise_scratch short]
    characterise_test::write [file join $directory run.log] "n_w3_on_cgg = 3e-15\n"
    characterise::parse $directory
} -returnCodes error -match glob -result {*ends before the bench finished}

test characterise-3.3 {an unreadable sweep value fails the corner} -body {
    set directory [file join $characterise_scratch garbled]
    characterise_test::write [file join $directory run.log] "characterise_done\n"
    characterise_test::write [file join $directory triode.txt] "v-sweep g\n1.0 nan(ind)\n"
    characterise::parse $directory
} -returnCodes error -match glob -result {unreadable value*}

test characterise-3.4 {a missing printed value fails the extraction} -body {
    characterise::get {n_w3_on_cgg 3e-15} n_w3_off_cgd
} -returnCodes error -result {the bench printed no value for n_w3_off_cgd}

# COMMITTED KIT
set characterise_kit_path [file join $characterise_root size kits sky130.tcl]
set characterise_kit [apply {{path} {
    set kit {}
    source $path
    return $kit
}} $characterise_kit_path]

test characterise-4.1 {the kit file names its generator on the first line} {
    set handle [open $characterise_kit_path]
    set line [gets $handle]
    close $handle
    set line
} {# generated by size/characterise.tcl}

test characterise-4.2 {the kit holds every figure at every corner, device and width} {
    set missing {}
    foreach corner {tt ss_hot ff_cold} {
        foreach kind {nmos pmos} {
            foreach width [dict get $characterise_kit widths] {
                foreach key {kp vth kp_body vth_body gamma phi cox cov cja cjp cjg cja_vdd cjp_vdd cjg_vdd ioff misfit} {
                    if {![dict exists $characterise_kit $kind $corner w$width $key]
                            || ![string is double -strict [dict get $characterise_kit $kind $corner w$width $key]]} {
                        lappend missing "$kind $corner w$width $key"
                    }
                }
            }
        }
        foreach {part keys} {mim {ca dw} nwell {ca cp ca_vdd cp_vdd} pwell {ca cp ca_vdd cp_vdd}} {
            foreach key $keys {
                if {![dict exists $characterise_kit $part $corner $key]} {
                    lappend missing "$part $corner $key"
                }
            }
        }
    }
    set missing
} {}

test characterise-4.6 {the off-current table holds every corner, device and width, and the sizer's widths stay apart} {
    set missing {}
    foreach corner {tt ss_hot ff_cold ss_cold} {
        foreach kind {nmos pmos} {
            foreach width [dict get $characterise_kit leak_widths] {
                foreach key {ioff ioff_half dibl} {
                    if {![dict exists $characterise_kit leak $corner $kind w$width $key]
                            || ![string is double -strict [dict get $characterise_kit leak $corner $kind w$width $key]]} {
                        lappend missing "leak $corner $kind w$width $key"
                    }
                }
            }
        }
    }
    list $missing [dict get $characterise_kit widths] [dict get $characterise_kit leak_widths]
} {{} {0.5 1 2 3} {0.5 1 2 3 4}}

test characterise-4.3 {MIM figures match the kit's own area and edge parameters at each cap corner} {
    set result {}
    foreach corner {tt ss_hot ff_cold} ca {2.0e-15 2.23e-15 1.78e-15} dw {0.15 0.245 0.055} {
        lappend result [characterise_test::near [dict get $characterise_kit mim $corner ca] $ca 1e-4] \
            [characterise_test::near [dict get $characterise_kit mim $corner dw] $dw 1e-3]
    }
    set result
} {1 1 1 1 1 1}

test characterise-4.4 {every triode fit stays within 6% over the switch's Vgs range} {
    set worst 0
    dict for {kind corners} [dict filter $characterise_kit key nmos pmos] {
        dict for {corner widths} $corners {
            dict for {width figures} $widths {
                set worst [expr {max($worst, [dict get $figures misfit])}]
            }
        }
    }
    expr {$worst < 0.06}
} 1

test characterise-4.5 {the slow hot corner is the weakest for the switch} {
    set figures {}
    foreach corner {ss_hot tt ff_cold} {
        set data [dict get $characterise_kit nmos $corner w3]
        lappend figures [expr {[dict get $data kp] * (1.5 - [dict get $data vth])}]
    }
    expr {[lindex $figures 0] < [lindex $figures 1] && [lindex $figures 1] < [lindex $figures 2]}
} 1

# COMMAND LINE
test characterise-5.1 {kit nokit fails at once and writes nothing} {
    set before [file mtime $characterise_kit_path]
    lassign [characterise_test::run {} nokit] status output
    list $status $output [expr {[file mtime $characterise_kit_path] == $before}] \
        [file exists [file join $characterise_root build characterise nokit]]
} {1 {characterise: no characterisation bench for kit 'nokit' (known: sky130)} 1 0}

test characterise-5.2 {without PDK_ROOT it fails and writes nothing} {
    set before [file mtime $characterise_kit_path]
    lassign [characterise_test::run {PDK_ROOT {}} sky130] status output
    list $status $output [expr {[file mtime $characterise_kit_path] == $before}]
} {1 {characterise: PDK_ROOT is not set} 1}

test characterise-5.3 {without ngspice it fails and writes nothing} {
    set before [file mtime $characterise_kit_path]
    lassign [characterise_test::run [list PATH [file join $characterise_scratch empty]] sky130] status output
    list $status $output [expr {[file mtime $characterise_kit_path] == $before}]
} {1 {characterise: ngspice is not on PATH} 1}

test characterise-5.4 {a kit tree without the model library fails and writes nothing} {
    set before [file mtime $characterise_kit_path]
    lassign [characterise_test::run [list PDK_ROOT [file join $characterise_scratch nokit]] sky130] status output
    list $status [string match "characterise: missing model file *" $output] [expr {[file mtime $characterise_kit_path] == $before}]
} {1 1 1}

# WRDATA TABLES
test characterise-6.1 {a table gives the sweep and each named column} {
    set path [file join $characterise_scratch tables good.txt]
    characterise_test::write $path "v-sweep g_a g_b\n1.0 1e-3 2e-3\n1.5 3e-3 4e-3\n"
    characterise::read_table $path
} {{1.0 1.5} {g_a {1e-3 3e-3} g_b {2e-3 4e-3}}}

test characterise-6.2 {a row short of a value fails} -body {
    set path [file join $characterise_scratch tables ragged.txt]
    characterise_test::write $path "v-sweep g_a g_b\n1.0 1e-3 2e-3\n1.5 3e-3\n"
    characterise::read_table $path
} -returnCodes error -match glob -result {ragged row in *ragged.txt}

test characterise-6.3 {an unreadable value fails naming its column} -body {
    set path [file join $characterise_scratch tables unreadable.txt]
    characterise_test::write $path "v-sweep g_a g_b\n1.0 1e-3 2e-3\n1.5 3e-3 nan(ind)\n"
    characterise::read_table $path
} -returnCodes error -match glob -result {unreadable value 'nan(ind)' for g_b in *unreadable.txt}

test characterise-6.4 {an unreadable sweep value fails} -body {
    set path [file join $characterise_scratch tables sweep.txt]
    characterise_test::write $path "v-sweep g_a\n1.0 1e-3\nnan(ind) 3e-3\n"
    characterise::read_table $path
} -returnCodes error -match glob -result {unreadable value 'nan(ind)'*}

test characterise-6.5 {a NaN as ngspice prints it fails} -body {
    # Tcl's string is double takes nan and -nan
    set path [file join $characterise_scratch tables nan.txt]
    characterise_test::write $path "v-sweep g_a g_b\n1.0 1e-3 2e-3\n1.5 3e-3 -nan\n"
    characterise::read_table $path
} -returnCodes error -match glob -result {unreadable value '-nan' for g_b in *nan.txt}

test characterise-6.6 {a table that was not written fails} -body {
    characterise::read_table [file join $characterise_scratch tables missing.txt]
} -returnCodes error -match glob -result {*missing.txt was not written}

test characterise-6.7 {an empty table and a header alone fail} {
    set empty [file join $characterise_scratch tables empty.txt]
    set header [file join $characterise_scratch tables header.txt]
    characterise_test::write $empty ""
    characterise_test::write $header "v-sweep g_a g_b\n"
    list [catch {characterise::read_table $empty} one] [string match "*empty.txt holds no rows" $one] \
        [catch {characterise::read_table $header} two] [string match "*header.txt holds no rows" $two]
} {1 1 1 1}

# SATURATION EXTRACTION
# A bench result for one corner: every printed value and triode column the
# extraction reads, and a saturation sweep of Id, gm and gds that differs by
# device, length and drain voltage.
proc characterise_test::bench_result {} {
    set values {}
    set columns {}
    foreach prefix {n p} {
        foreach tag {w0p5 w1 w2 w3} {
            foreach name {off_cgd on_cgg leak_id} value {0.5e-15 2e-15 1e-12} {
                dict set values ${prefix}_${tag}_$name $value
            }
            foreach bias {zero vdd} {
                foreach shape {edge area perimeter} value {1e-16 5e-15 2e-15} {
                    dict set values ${prefix}_${tag}_${shape}_${bias}_capbd $value
                }
            }
            foreach step {0 25 50 75 100} {
                set conductance {}
                foreach vgs {1.26 1.35 1.44 1.53 1.62 1.71 1.8} {
                    lappend conductance [expr {1e-3 * ($vgs - 0.45 - 0.002 * $step)}]
                }
                dict set columns g_${prefix}_${tag}_b$step $conductance
            }
        }
    }
    foreach prefix {n p} scale {1.0 10.0} {
        foreach tag {w0p5 w1 w2 w3 w4} width {0.5 1 2 3 4} {
            dict set values ${prefix}_${tag}_off100_id [expr {2e-12 * $scale * $width}]
            dict set values ${prefix}_${tag}_off50_id [expr {0.5e-12 * $scale * $width}]
        }
    }
    dict set values mim_10_c [expr {2e-15 * 10.15 ** 2}]
    dict set values mim_20_c [expr {2e-15 * 20.15 ** 2}]
    foreach well {nwell pwell} {
        foreach index {0 1} {
            foreach bias {zero vdd} {
                dict set values ${well}_${index}_${bias}_c 1e-13
            }
        }
    }
    set saturation {}
    foreach prefix {n p} scale {1.0 0.5} {
        foreach tag {l0p5 l1 l2} length {0.5 1 2} {
            foreach bias {low mid} drain {1.0 1.2} {
                set name a_${prefix}_${tag}_$bias
                dict set saturation ${name}_id [list [expr {1e-6 * $scale / $length * $drain}] [expr {4e-6 * $scale / $length * $drain}]]
                dict set saturation ${name}_gm [list [expr {2e-5 * $scale / $length}] [expr {4e-5 * $scale / $length}]]
                dict set saturation ${name}_gds [list [expr {1e-7 * $scale * $drain}] [expr {2e-7 * $scale * $drain}]]
            }
        }
    }
    return [dict create values $values sweep {1.26 1.35 1.44 1.53 1.62 1.71 1.8} columns $columns \
        gate_sweep {0.3 0.35} saturation $saturation]
}

test characterise-7.1 {saturation rows hold Vgs, then Id/10 um, gm/Id and gds/Id at each drain voltage} {
    # PMOS at l 2: Id 0.25 and 1 uA, gm 5 and 10 uS, gds 0.05 and 0.1 uS at the low drain,
    # Id and gds 1.2 times that at the mid drain
    set data [characterise::extract $characterise_spec tt [dict get $characterise_corners tt] [characterise_test::bench_result]]
    set rows [dict get $data saturation tt pmos 2]
    set expected {
        {0.300 0.25e-7 20.0 0.2 0.3e-7 16.6666666667 0.2}
        {0.350 1.0e-7 10.0 0.1 1.2e-7 8.33333333333 0.1}
    }
    set wrong {}
    foreach row $rows want $expected {
        if {[lindex $row 0] ne [lindex $want 0]} {
            lappend wrong $row
            continue
        }
        foreach value [lrange $row 1 end] target [lrange $want 1 end] {
            if {![characterise_test::near $value $target 1e-9]} {
                lappend wrong $row
                break
            }
        }
    }
    list [lsort [dict keys [dict get $data saturation tt]]] [lsort [dict keys [dict get $data saturation tt nmos]]] $wrong
} {{nmos pmos} {0.5 1 2} {}}

test characterise-7.2 {NMOS and PMOS rows are kept apart} {
    set data [characterise::extract $characterise_spec tt [dict get $characterise_corners tt] [characterise_test::bench_result]]
    set nmos [lindex [dict get $data saturation tt nmos 0.5] 0]
    set pmos [lindex [dict get $data saturation tt pmos 0.5] 0]
    list [characterise_test::near [lindex $nmos 1] 2e-7] [characterise_test::near [lindex $pmos 1] 1e-7]
} {1 1}

test characterise-7.3 {a saturation point without current fails} -body {
    set result [characterise_test::bench_result]
    dict set result saturation a_n_l1_mid_id {1e-6 0.0}
    characterise::extract $characterise_spec tt [dict get $characterise_corners tt] $result
} -returnCodes error -result {tt a_n_l1_mid carries no current at Vgs 0.35}

test characterise-7.4 {a saturation sweep without a column fails} -body {
    set result [characterise_test::bench_result]
    dict unset result saturation a_p_l0p5_low_gds
    characterise::extract $characterise_spec tt [dict get $characterise_corners tt] $result
} -returnCodes error -result {tt saturation sweep lacks a_p_l0p5_low_gds}

test characterise-7.6 {off current per width at VDD and half of it, and the slope of its logarithm between} {
    set data [characterise::extract $characterise_spec tt [dict get $characterise_corners tt] [characterise_test::bench_result]]
    set figures [dict get $data leak tt pmos w4]
    list [characterise_test::near [dict get $figures ioff] 20e-12] [characterise_test::near [dict get $figures ioff_half] 5e-12] \
        [characterise_test::near [dict get $figures dibl] [expr {log(4.0) / 0.9}]] \
        [lsort [dict keys [dict get $data leak tt]]] [dict keys [dict get $data leak tt nmos]]
} {1 1 1 {nmos pmos} {w0.5 w1 w2 w3 w4}}

test characterise-7.7 {a device without off current fails} -body {
    set result [characterise_test::bench_result]
    dict set result values n_w4_off50_id 0.0
    characterise::extract $characterise_spec tt [dict get $characterise_corners tt] $result
} -returnCodes error -result {tt nmos w4 carries no off current}

test characterise-7.8 {an off current the bench did not print fails} -body {
    set result [characterise_test::bench_result]
    dict unset result values p_w0p5_off100_id
    characterise::extract $characterise_spec tt [dict get $characterise_corners tt] $result
} -returnCodes error -result {the bench printed no value for p_w0p5_off100_id}

test characterise-7.9 {the deck holds each off-current device at both drain voltages} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) kit_root
    set deck [characterise::deck $characterise_spec tt [dict get $characterise_corners tt]]
    if {$saved eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $saved
    }
    list [regexp -line {^vd_p_w4_off100 d_p_w4_off100 0 -1\.8$} $deck] [regexp -line {^vd_p_w4_off50 d_p_w4_off50 0 -0\.9$} $deck] \
        [regexp -line {^x_n_w4_off50 d_n_w4_off50 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0\.15 nf=1$} $deck]
} {1 1 1}

test characterise-7.5 {the kit file's SATURATION section reads back as the extracted rows} {
    set corners [list tt [dict get $characterise_corners tt]]
    set data [characterise::extract $characterise_spec tt [dict get $corners tt] [characterise_test::bench_result]]
    set path [file join $characterise_scratch written kit.tcl]
    file mkdir [file dirname $path]
    characterise::write_kit sky130 $characterise_spec $corners {} $data $path
    set kit [::dicts::load $path kit]
    set wrong {}
    foreach kind {nmos pmos} {
        foreach length {0.5 1 2} {
            foreach row [dict get $kit saturation tt $kind $length] extracted [dict get $data saturation tt $kind $length] {
                foreach value $row target $extracted {
                    if {![characterise_test::near $value $target 1e-4]} {
                        lappend wrong "$kind $length"
                    }
                }
            }
        }
    }
    lsort -unique $wrong
} {}

file delete -force $characterise_scratch
cleanupTests
