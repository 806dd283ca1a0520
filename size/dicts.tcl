namespace eval ::dicts {}

# The spec, kit, sizes and predicted files are Tcl scripts of `dict set`
# lines. Each is read in a safe interpreter, so a garbled file cannot run
# anything, and the dict it builds is returned.
proc ::dicts::text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::dicts::load {path name} {
    set text [text $path]
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval $text} message]} {
            error "garbled $path: $message"
        }
        if {![$reader eval [list info exists $name]]} {
            error "$path sets no $name dict"
        }
        set value [$reader eval [list set $name]]
    } finally {
        interp delete $reader
    }
    if {[catch {dict size $value}]} {
        error "garbled $path: $name is not a dict"
    }
    return $value
}
