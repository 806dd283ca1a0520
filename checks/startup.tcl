source [file join [file dirname [file normalize [info script]]] branches.tcl]

namespace eval ::startup {
    variable band 0.01              ;# settled within 1 % of the final sample
    variable guard 2e-9             ;# s, samples taken this long before their edge
    variable boot_p1d {s1p s1n}     ;# bootstrapped switches that close on p1d
    variable boot_p2d {s3p s3n}
    variable schedule {sample_period sample_cycles boot_p1d_first boot_p2d_first cm_p2_fall_first
        run1_from run1_to run2_from run2_to run3_from run3_to run4_from run4_on run4_to}
}

# NETS OF THE DEVICE UNDER TEST
# A path below the deck's instance, xdut.xs1p.boot_top, either descends
# through subcircuit instances of the netlist (the schematic) or, where the
# cell is flat (the extracted netlist), names the net xs1p_boot_top of the
# cell it has reached. Returns {instance path, cell, net prefix, last word}.
proc ::startup::resolve {cells instance cell path} {
    set words [split [string tolower $path] .]
    if {[lindex $words 0] ne [string tolower $instance]} {
        error "$path is not below the deck's instance $instance"
    }
    set words [lrange $words 1 end]
    if {[llength $words] == 0} {
        error "$path names no net below $instance"
    }
    set prefix [string tolower $instance]
    while {[llength $words] > 1} {
        set child ""
        foreach device [dict get $cells $cell] {
            lassign $device name nets model
            if {[string tolower $name] eq [lindex $words 0] && [dict exists $cells $model]} {
                set child $model
                break
            }
        }
        if {$child eq ""} {
            break
        }
        append prefix . [lindex $words 0]
        set cell $child
        set words [lrange $words 1 end]
    }
    return [list $prefix $cell [join [lrange $words 0 end-1] _] [lindex $words end]]
}

proc ::startup::flat_net {prefix word} {
    return [expr {$prefix eq "" ? $word : "${prefix}_$word"}]
}

# Every xdut.a.b.c in the deck as the netlist names it. A path inside a
# device vector, @m.xdut..., is the netlist's already.
proc ::startup::map_nodes {text cells instance cell} {
    set result ""
    set rest $text
    set pattern "(?i)(^|\[^\\w.@\])([string tolower $instance](?:\\.\\w+)+)"
    while {[regexp -indices $pattern $rest -> lead whole]} {
        set from [lindex $whole 0]
        set to [lindex $whole 1]
        lassign [resolve $cells $instance $cell [string range $rest $from $to]] prefix reached net_prefix word
        append result [string range $rest 0 [expr {$from - 1}]] $prefix . [flat_net $net_prefix $word]
        set rest [string range $rest [expr {$to + 1}] end]
    }
    return $result$rest
}

# Source-junction current of the PMOS whose body is the well net and one of
# whose channel terminals is the source net. A net that the flat cell does
# not hold under the prefix is a port of the cell, such as vdd.
proc ::startup::junction {cells instance cell path source well} {
    lassign [resolve $cells $instance $cell $path.$well] prefix reached net_prefix word
    set well_net [flat_net $net_prefix $word]
    set nets {}
    foreach device [dict get $cells $reached] {
        lappend nets {*}[lindex $device 1]
    }
    set source_net [flat_net $net_prefix $source]
    if {$net_prefix ne "" && $source_net ni $nets} {
        set source_net $source
    }
    set vectors {}
    foreach device [dict get $cells $reached] {
        lassign $device name device_nets model
        if {[llength $device_nets] != 4 || ![string match *pfet* $model]} {
            continue
        }
        lassign $device_nets drain gate device_source body
        if {$body ne $well_net} {
            continue
        }
        if {$device_source eq $source_net} {
            set terminal ibs
        } elseif {$drain eq $source_net} {
            set terminal ibd
        } else {
            continue
        }
        lappend vectors "@m.$prefix.[string tolower $name].m$model\[$terminal\]"
    }
    if {[llength $vectors] == 0} {
        error "no PMOS with its body on $well_net and a terminal on $source_net below $path"
    }
    return $vectors
}

# The deck with its nets named as in the netlist and every
# @junction(PATH SOURCE WELL)@ replaced by the sum of those currents.
proc ::startup::fill {deck netlist} {
    set cells [::branches::subcircuits $netlist]
    lassign [::branches::device_under_test $deck $cells] instance cell
    set saved {}
    set text $deck
    while {[regexp -indices {@junction\(([^)]*)\)@} $text token inside]} {
        set words [string range $text {*}$inside]
        if {[llength $words] != 3} {
            error "garbled deck: @junction($words)@ needs a path, a source net and a well net"
        }
        set vectors [junction $cells $instance $cell {*}$words]
        lappend saved {*}$vectors
        set text [string replace $text {*}$token "([join $vectors { + }])"]
    }
    if {[llength $saved] == 0} {
        error "garbled deck: no @junction(...)@ to read"
    }
    return [::branches::with_saves [map_nodes $text $cells $instance $cell] $saved]
}

# SCHEDULE
# The deck's .param lines that place the samples.
proc ::startup::schedule {deck} {
    variable schedule
    set values {}
    foreach line [split $deck \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set result {}
    foreach name $schedule {
        if {![dict exists $values $name]} {
            error "garbled deck: no .param $name"
        }
        set value [dict get $values $name]
        if {![::branches::finite $value]} {
            error "garbled deck: $name is '$value', not a number"
        }
        dict set result $name $value
    }
    if {[dict get $result sample_period] <= 0 || [dict get $result sample_cycles] < 2
            || [dict get $result sample_cycles] != int([dict get $result sample_cycles])} {
        error "garbled deck: the sample period or count is not usable"
    }
    return $result
}

# The instant of each of the first count edges of a series first + n
# period that come after from, less the guard.
proc ::startup::instants {first period from count guard} {
    set index [expr {int(ceil(($from - $first) / $period + 1e-9))}]
    if {$first + $index * $period <= $from} {
        incr index
    }
    set index [expr {max(0, $index)}]
    set times {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend times [expr {$first + ($index + $cycle) * $period - $guard}]
    }
    return $times
}

# WAVEFORMS
# wrdata's file with one time column and a header of vector names.
proc ::startup::read_waves {path} {
    set text [::dicts::text $path]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path holds no waveforms"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    set data {}
    foreach name $names {
        dict set data $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "$path line $row has [llength $values] values, not $columns"
        }
        foreach name $names value $values {
            if {![::branches::finite $value]} {
                error "$path line $row: $name is '$value', not a number"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

proc ::startup::column {waves name} {
    if {![dict exists $waves $name]} {
        error "the waveforms hold no $name"
    }
    return [dict get $waves $name]
}

# Linear interpolation of a waveform at each instant, which must lie in
# the run.
proc ::startup::sample {times values instants} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "sample at $instant s lies outside the run"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0) : $v1}]
    }
    return $result
}

# SETTLING
# The cycle, counted from 1, from which every sample stays within the band
# of the last one.
proc ::startup::settled_cycle {samples band} {
    if {[llength $samples] == 0} {
        error "no samples"
    }
    set final [lindex $samples end]
    set limit [expr {$band * abs($final)}]
    set cycle [llength $samples]
    for {set index [expr {[llength $samples] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $samples $index] - $final) > $limit} {
            break
        }
        set cycle [expr {$index + 1}]
    }
    return $cycle
}

# Largest value of a waveform between two instants, and its integral.
proc ::startup::peak {times values from to} {
    set peak {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && ($peak eq "" || $value > $peak)} {
            set peak $value
        }
    }
    if {$peak eq ""} {
        error "no waveform point between $from and $to s"
    }
    return $peak
}

proc ::startup::integral {times values from to} {
    set sum 0.0
    set count 0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t0 < $from || $t1 > $to} {
            continue
        }
        set sum [expr {$sum + 0.5 * ([lindex $values [expr {$index - 1}]] + [lindex $values $index]) * ($t1 - $t0)}]
        incr count
    }
    if {$count == 0} {
        error "no waveform point between $from and $to s"
    }
    return $sum
}

proc ::startup::first_fall {times values level from} {
    set previous {}
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        if {$previous ne "" && $previous >= $level && $value < $level} {
            return $time
        }
        set previous $value
    }
    return {}
}

# FIGURES OF ONE RUN
# The charge devices' peak forward bias and the charge through their
# junctions between two instants.
proc ::startup::junction_figures {waves from to} {
    variable boot_p1d
    variable boot_p2d
    set times [column $waves time]
    set forward {}
    set charge {}
    foreach switch [concat $boot_p1d $boot_p2d] {
        lappend forward [peak $times [column $waves forward_$switch] $from $to]
        lappend charge [integral $times [column $waves junction_$switch] $from $to]
    }
    return [dict create \
        junction_forward_v [::tcl::mathfunc::max {*}$forward] \
        junction_charge_fc [expr {1e15 * [::tcl::mathfunc::max {*}$charge]}]]
}

proc ::startup::preset_fall {waves from to} {
    set times [column $waves time]
    set vdd [peak $times [column $waves supply] $from $to]
    return [first_fall $times [column $waves preset_v] [expr {$vdd / 2}] $from]
}

proc ::startup::run_figures {waves timing run} {
    variable band
    variable guard
    variable boot_p1d
    variable boot_p2d
    set times [column $waves time]
    set from [dict get $timing run${run}_from]
    set to [dict get $timing run${run}_to]
    set period [dict get $timing sample_period]
    set count [expr {int([dict get $timing sample_cycles])}]

    set boot 0
    foreach switches [list $boot_p1d $boot_p2d] first [list boot_p1d_first boot_p2d_first] {
        set instants [instants [dict get $timing $first] $period $from $count $guard]
        foreach switch $switches {
            set samples [sample $times [column $waves cb_$switch] $instants]
            set boot [expr {max($boot, [settled_cycle $samples $band])}]
        }
    }
    set instants [instants [dict get $timing cm_p2_fall_first] $period $from $count $guard]
    if {[lindex $instants end] > $to} {
        error "run $run ends before its cycle $count"
    }
    set common [settled_cycle [sample $times [column $waves common] $instants] $band]

    set at_en {boot 0.0 hold 0.0 ci 0.0}
    # wrdata starts at the first step after 0, not at 0 itself.
    set first [expr {max($from, [lindex $times 0])}]
    foreach switch [concat $boot_p1d $boot_p2d] {
        set cb [sample $times [column $waves cb_$switch] [list $first]]
        set hold [sample $times [column $waves hold_$switch] [list $first]]
        dict set at_en boot [expr {max([dict get $at_en boot], abs($cb))}]
        dict set at_en hold [expr {max([dict get $at_en hold], abs($hold))}]
    }
    foreach half {ci_p ci_n} {
        set ci [sample $times [column $waves $half] [list $first]]
        dict set at_en ci [expr {max([dict get $at_en ci], abs($ci))}]
    }
    set fall [preset_fall $waves $from $to]
    return [dict merge [dict create boot_cycles $boot cm_cycles $common] \
        [junction_figures $waves $from $to] \
        [dict create \
            boot_cap_at_en_v [dict get $at_en boot] \
            hold_cap_at_en_v [dict get $at_en hold] \
            ci_at_en_v [dict get $at_en ci] \
            preset_fall_ns [expr {$fall eq "" ? "none" : 1e9 * ($fall - $from)}]]]
}

# The runs from power-down count no cycles. Their stress must take in a
# whole p1 after the preset, when the CMFB first joins its sample nodes to
# the outputs, so the preset must fall a period and a half before the run
# ends. A run that starts with en falling gives the preset's fall from en
# rising, run<N>_on.
proc ::startup::down_figures {waves timing run} {
    set from [dict get $timing run${run}_from]
    set to [dict get $timing run${run}_to]
    set rise [expr {[dict exists $timing run${run}_on] ? [dict get $timing run${run}_on] : $from}]
    set period [dict get $timing sample_period]
    set fall [preset_fall $waves $rise $to]
    if {$fall eq "" || $fall > $to - 1.5 * $period} {
        error "the preset does not fall a period and a half before run $run ends"
    }
    return [dict merge [junction_figures $waves $from $to] \
        [dict create preset_fall_ns [expr {1e9 * ($fall - $rise)}]]]
}

# The deck's own figure lines, in the order printed.
proc ::startup::echoed {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            if {![::branches::finite $value]} {
                error "ngspice printed $name = $value, not a number"
            }
            lappend values $value
        }
    }
    return $values
}

proc ::startup::report {runs stresses} {
    set lines {}
    foreach figures $runs stress $stresses {
        dict for {name value} $figures {
            if {$value eq "none"} {
                lappend lines "* $name: none in the run"
            } elseif {[string is integer -strict $value]} {
                lappend lines "$name = $value"
            } else {
                lappend lines [format "%s = %.6g" $name $value]
            }
        }
        lappend lines [format "stress = %.6g" $stress]
    }
    return [join $lines \n]
}

proc ::startup::main {arguments} {
    global env
    if {[llength $arguments] != 1} {
        error "usage: tclsh checks/startup.tcl DECK"
    }
    ::branches::require_env {SIGNOFF_NETLIST SIGNOFF_DIR}
    set deck [::dicts::text [lindex $arguments 0]]
    set timing [schedule $deck]
    set output [::branches::simulate [fill $deck [::dicts::text $env(SIGNOFF_NETLIST)]]]
    set log [open [file join $env(SIGNOFF_DIR) ngspice.log] w]
    puts $log $output
    close $log

    set stresses [echoed $output stress]
    if {[llength $stresses] != 4} {
        error "ngspice printed [llength $stresses] stress figures, not one a run"
    }
    set waves [read_waves [file join $env(SIGNOFF_DIR) startup.txt]]
    set down [read_waves [file join $env(SIGNOFF_DIR) powerdown.txt]]
    set runs [list [run_figures $waves $timing 1] [run_figures $waves $timing 2] [down_figures $down $timing 3] \
        [down_figures $down $timing 4]]
    puts [report $runs $stresses]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::startup::main $::argv} message]} {
        puts stderr "startup: $message"
        exit 1
    }
}
