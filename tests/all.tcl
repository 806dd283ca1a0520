set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# LISTED MISSES
# tests/misses.txt names the test cases that are known to fail, one a line,
# each followed by its reason. They are reported but do not fail the run.
# A name that starts with "survivor:" is a planted change that the design's
# checks did not catch; it has no test case and is only reported.
set misses {}
if {![file readable tests/misses.txt]} {
    puts stderr "tests: cannot read tests/misses.txt"
    exit 1
}
set channel [open tests/misses.txt]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts stderr "tests: a listed miss needs a name and a reason: $line"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

# RUN EVERY FILE
set passed 0
set failed {}
set files [lsort [glob -nocomplain tests/*.test]]
if {[llength $files] == 0} {
    puts stderr "tests: no test files in tests/"
    exit 1
}
foreach file $files {
    catch {exec [info nameofexecutable] $file -verbose e 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend failed "[file tail $file] (no summary: the file crashed)"
        continue
    }
    if {$skip > 0} {
        lappend failed "[file tail $file] ($skip skipped)"
    }
    incr passed $pass
    set names [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    foreach {match name} $names {
        lappend failed $name
    }
    if {[llength $names] / 2 != $fail} {
        lappend failed "[file tail $file] ($fail failed, [expr {[llength $names] / 2}] named)"
    }
}

# PYTHON TESTS
# The ring check's tests use Python's own unittest; each case is named
# FILE.CASE here, for tests/misses.txt.
set python python3
if {[info exists env(PYTHON)]} {
    set python $env(PYTHON)
}
foreach file [lsort [glob -nocomplain tests/*_test.py]] {
    set module [file rootname [file tail $file]]
    catch {exec $python -m unittest -v $file 2>@1} output
    puts $output
    if {![regexp {Ran (\d+) tests?} $output -> total]} {
        lappend failed "[file tail $file] (no summary: the file crashed)"
        continue
    }
    set seen 0
    foreach {match name status} [regexp -all -inline -line {^(test\w+) \(.*\) \.\.\. (\w+)} $output] {
        incr seen
        if {$status eq "ok"} {
            incr passed
        } else {
            lappend failed $module.$name
        }
    }
    if {$seen != $total} {
        lappend failed "[file tail $file] ($total run, $seen named)"
    }
}

# SUMMARY
set unexpected {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name: [dict get $misses $name]"
    } else {
        lappend unexpected $name
    }
}
foreach name [dict keys $misses] {
    if {[string match survivor:* $name]} {
        puts "surviving change: [string range $name 9 end]: [dict get $misses $name]"
        continue
    }
    if {$name ni $failed} {
        lappend unexpected "$name (listed as a miss but passes: take it off tests/misses.txt)"
    }
}
foreach name $unexpected {
    puts "FAILED: $name"
}
set summary "$passed passed, [llength $failed] failed"
puts $summary
file mkdir build
set channel [open build/unit_summary.txt w]
puts $channel $summary
close $channel
exit [expr {[llength $unexpected] > 0}]
