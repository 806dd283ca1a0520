namespace eval size {
    variable boltzmann 1.380649e-23   ;# J/K
}

# SAMPLING AND INTEGRATING CAPACITORS
# Cs from the in-band kT/C noise at the hot end of the range, with the
# spec's floor factor over the minimum.
proc size::sampling_cap {spec} {
    variable boltzmann
    foreach key {temp_range osr noise_budget noise_floor} {
        if {![dict exists $spec $key]} {
            error "spec has no $key"
        }
    }
    set kelvin [expr {[lindex [dict get $spec temp_range] 1] + 273.15}]
    set budget [dict get $spec noise_budget]
    return [expr {[dict get $spec noise_floor] * 4.0 * $boltzmann * $kelvin
        / ([dict get $spec osr] * $budget * $budget)}]
}

proc size::integrating_cap {spec} {
    return [expr {[sampling_cap $spec] / [dict get $spec a1]}]
}
