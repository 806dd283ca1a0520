namespace eval ::paint {}

# Magic works on a 0.005 um grid once the sky130A rc file has run, so um
# become whole internal units.
proc ::paint::units {value} {
    return [expr {int(round($value * 200.0))}]
}

proc ::paint::rect {layer x0 y0 x1 y1} {
    box values [units $x0]i [units $y0]i [units $x1]i [units $y1]i
    paint $layer
}

proc ::paint::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::paint::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}
