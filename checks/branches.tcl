source [file join [file dirname [file dirname [file normalize [info script]]]] size dicts.tcl]

namespace eval ::branches {
    # DRAIN CURRENT PROBES
    # The kit's models wrap one M device named after the model, so a
    # device's current is read one level below its own instance.
    variable probes {
        sky130_fd_pr__nfet_01v8 {@m.%s.msky130_fd_pr__nfet_01v8[id]}
        sky130_fd_pr__pfet_01v8 {@m.%s.msky130_fd_pr__pfet_01v8[id]}
    }
}

# A finite number; Tcl reads nan and inf as doubles too.
proc ::branches::finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) < Inf}]
}

# SPICE READING
# Continuation lines joined onto the line they continue, comments dropped.
proc ::branches::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "garbled netlist: a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        if {[string index $line 0] eq "*"} {
            continue
        }
        lappend lines $line
    }
    return $lines
}

# An instance line split into its name, nets and model; the model is the
# last word that is no parameter.
proc ::branches::instance_line {line} {
    set words [regexp -all -inline {\S+} $line]
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend plain $word
    }
    if {[llength $plain] < 2} {
        error "garbled netlist: no nets and model in '$line'"
    }
    return [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end]]
}

# Every subcircuit of a netlist, as its name and its instance lines.
proc ::branches::subcircuits {text} {
    set cells {}
    set current ""
    foreach line [logical_lines $text] {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "garbled netlist: .subckt $current has no .ends"
            }
            set current [lindex [regexp -all -inline {\S+} $line] 1]
            dict set cells $current {}
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "garbled netlist: .ends without .subckt"
            }
            set current ""
        } elseif {$current ne "" && [string match -nocase x* $first]} {
            dict lappend cells $current [instance_line $line]
        }
    }
    if {$current ne ""} {
        error "garbled netlist: .subckt $current has no .ends"
    }
    if {[dict size $cells] == 0} {
        error "the netlist holds no subcircuit"
    }
    return $cells
}

# The deck's one instance of a subcircuit of the netlist.
proc ::branches::device_under_test {deck cells} {
    set found {}
    foreach line [logical_lines $deck] {
        if {![string match -nocase x* $line]} {
            continue
        }
        lassign [instance_line $line] name nets model
        if {[dict exists $cells $model]} {
            lappend found [list $name $model]
        }
    }
    if {[llength $found] != 1} {
        error "the deck must instantiate exactly one cell of the netlist, and it instantiates [llength $found]"
    }
    return [lindex $found 0]
}

# BRANCH CURRENTS
# The sum of the drain currents of every device of the model whose gate and
# channel nets are those given, in either orientation of drain and source.
proc ::branches::current {devices instance model gate channel} {
    variable probes
    if {![dict exists $probes $model]} {
        error "no current probe is known for model $model"
    }
    set terms {}
    set vectors {}
    foreach device $devices {
        lassign $device name nets device_model
        if {$device_model ne $model || [llength $nets] != 4} {
            continue
        }
        lassign $nets drain device_gate source
        if {$device_gate ne $gate || [lsort [list $drain $source]] ne [lsort $channel]} {
            continue
        }
        set vector [format [dict get $probes $model] [string tolower "$instance.$name"]]
        lappend vectors $vector
        lappend terms "abs($vector)"
    }
    if {[llength $terms] == 0} {
        error "no $model with gate $gate between [join $channel { and }] in the netlist"
    }
    return [list "([join $terms { + }])" $vectors]
}

# The deck with every @current(MODEL GATE NET NET)@ replaced by its sum,
# and the currents saved ahead of every transient, because a reset after
# alterparam forgets what was saved before it.
proc ::branches::fill {deck netlist} {
    set cells [subcircuits $netlist]
    lassign [device_under_test $deck $cells] instance cell
    set devices [dict get $cells $cell]
    set saved {}
    set text $deck
    while {[regexp -indices {@current\(([^)]*)\)@} $text token inside]} {
        set words [string range $text {*}$inside]
        if {[llength $words] != 4} {
            error "garbled deck: @current($words)@ needs a model, a gate and two channel nets"
        }
        lassign $words model gate first second
        lassign [current $devices $instance $model $gate [list $first $second]] expression vectors
        lappend saved {*}$vectors
        set text [string replace $text {*}$token $expression]
    }
    if {[llength $saved] == 0} {
        error "garbled deck: no @current(...)@ to read"
    }
    return [with_saves $text $saved]
}

proc ::branches::with_saves {text vectors} {
    set save "save all [join [lsort -unique $vectors] { }]"
    set lines {}
    set runs 0
    foreach line [split $text \n] {
        if {[regexp {^\s*tran\s} $line]} {
            lappend lines $save
            incr runs
        }
        lappend lines $line
    }
    if {$runs == 0} {
        error "garbled deck: no tran line"
    }
    return [join $lines \n]
}

# RUN
# A run that ngspice ends with an error, or whose log reports one, fails.
proc ::branches::failed {status output} {
    if {$status != 0} {
        return "ngspice exited with status $status"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR)\y|\yfailed\y|[Tt]imestep too small} $line]} {
            return "ngspice reported: [string trim $line]"
        }
    }
    return ""
}

# signoff's environment for a command, every name set.
proc ::branches::require_env {names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; signoff runs this command"
        }
    }
}

proc ::branches::main {arguments} {
    global env
    if {[llength $arguments] != 1} {
        error "usage: tclsh checks/branches.tcl DECK"
    }
    require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set deck [::dicts::text [lindex $arguments 0]]
    set netlist [::dicts::text $env(SIGNOFF_NETLIST)]
    puts [simulate [fill $deck $netlist]]
}

# The deck run in signoff's folder for this run, with signoff's header and
# netlist, or the netlist given, and ngspice's output returned. ngspice
# runs in that folder, so the files a deck writes stay there.
proc ::branches::simulate {deck {netlist ""}} {
    global env
    require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    if {$netlist eq ""} {
        set netlist $env(SIGNOFF_NETLIST)
    }
    set filled [split $deck \n]

    # The title line stays first, as ngspice reads it.
    set path [file join $env(SIGNOFF_DIR) deck.sp]
    set channel [open $path w]
    puts $channel [lindex $filled 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $netlist"
    puts $channel [join [lrange $filled 1 end] \n]
    close $channel

    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $env(SIGNOFF_DIR)
    set status [catch {exec ngspice -b $path 2>@1} output options]
    cd $here
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] end]
        set status [expr {[string is integer -strict $code] ? $code : 1}]
    }
    set reason [failed $status $output]
    if {$reason ne ""} {
        puts $output
        error $reason
    }
    return $output
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::branches::main $::argv} message]} {
        puts stderr "branches: $message"
        exit 1
    }
}
