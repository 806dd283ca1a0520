source [file join [file dirname [file normalize [info script]]] startup.tcl]

namespace eval ::loop {
    variable loops {dm_integrate cm_integrate dm_hold cm_hold}
    # The CMFB's device, whose gate breaks the common-mode loop.
    variable break_gate ctl
    variable break_channel {vbt vss}
    variable break_model sky130_fd_pr__nfet_01v8
    variable break_net cmfb_gate
    # A loop gain well over 1 at the sweep's lowest frequency, or the
    # operating point has left the op-amp off.
    variable low_gain 20.0          ;# dB, least
}

# NETLIST
# The cell's subcircuit with the gate of every device of the model whose
# gate and channel are those given moved onto a net of its own, and the
# gate net and that net added to its ports.
proc ::loop::open_loop {netlist cell} {
    variable break_gate
    variable break_channel
    variable break_model
    variable break_net
    set lines {}
    set inside 0
    set found 0
    set opened 0
    foreach line [::branches::logical_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            if {$break_gate in [lrange $words 2 end] || $break_net in [lrange $words 2 end]} {
                error "garbled netlist: $cell has $break_gate or $break_net among its ports already"
            }
            set line "$line $break_gate $break_net"
            set inside 1
            set opened 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match -nocase x* $first]} {
            lassign [::branches::instance_line $line] name nets model
            if {$model eq $break_model && [llength $nets] == 4} {
                lassign $nets drain gate source
                if {$gate eq $break_gate && [lsort [list $drain $source]] eq [lsort $break_channel]} {
                    set line [lreplace $words 2 2 $break_net]
                    incr found
                }
            }
        }
        lappend lines $line
    }
    if {!$opened} {
        error "the netlist has no subcircuit $cell"
    }
    if {$found == 0} {
        error "no $break_model with gate $break_gate between [join $break_channel { and }] in $cell"
    }
    return [join $lines \n]
}

# FIGURES
# Each loop's margin, crossover and low-frequency gain and phase, from
# ngspice's output. A loop with a figure missing or no number, or with
# too little gain at the sweep's lowest frequency, fails.
proc ::loop::figures {output} {
    variable loops
    variable low_gain
    set figures {}
    foreach name $loops {
        foreach figure {margin_deg crossover_mhz low_phase_deg low_gain_db} {
            set values [::startup::echoed $output ${name}_$figure]
            if {[llength $values] != 1} {
                error "ngspice printed [llength $values] values of ${name}_$figure, not one"
            }
            dict set figures $name $figure [lindex $values 0]
        }
        if {[dict get $figures $name low_gain_db] < $low_gain} {
            error [format "the %s loop has %.1f dB at the lowest frequency, under %.0f dB" \
                $name [dict get $figures $name low_gain_db] $low_gain]
        }
    }
    return $figures
}

proc ::loop::report {figures} {
    set lines {}
    dict for {name values} $figures {
        dict for {figure value} $values {
            lappend lines [format "%s_%s = %.6g" $name $figure $value]
        }
    }
    dict for {name values} $figures {
        lappend lines [format "margin_deg = %.6g" [dict get $values margin_deg]]
    }
    return [join $lines \n]
}

proc ::loop::main {arguments} {
    global env
    if {[llength $arguments] != 1} {
        error "usage: tclsh checks/loop.tcl DECK"
    }
    ::branches::require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set deck [::dicts::text [lindex $arguments 0]]
    set netlist [::dicts::text $env(SIGNOFF_NETLIST)]
    lassign [::branches::device_under_test $deck [::branches::subcircuits $netlist]] instance cell
    set opened [file join $env(SIGNOFF_DIR) opened.spice]
    set channel [open $opened w]
    puts $channel [open_loop $netlist $cell]
    close $channel
    set output [::branches::simulate $deck $opened]
    set log [open [file join $env(SIGNOFF_DIR) ngspice.log] w]
    puts $log $output
    close $log
    puts [report [figures $output]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::loop::main $::argv} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
