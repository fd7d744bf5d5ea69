# sampled noise from .noise: each phase's variance is the full-band integral
# of its switch-on network's output noise on the capacitor that keeps the
# charge, which for a plain rc is kT/C whatever R. ngspice has no periodic
# noise analysis, so what this gives is an estimate

source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23

    # a sweep is full-band when the part beyond either end, estimated from
    # the end's density, is this share of the integral or less. It cannot be
    # much tighter: below 1 MHz the amplifiers' flicker noise rises, which
    # the per-sample variance leaves out, and near 100 GHz each cap_cmim's
    # 55 mohm series resistor sets a flat floor at the plates
    variable edge_share 0.05
}

# wrdata's "frequency density" lines, density in V/sqrt(Hz), frequency rising
proc noise::read_spectrum {path} {
    set spectrum {}
    set previous ""
    foreach row [records::numbers $path 2] {
        lassign $row frequency density
        if {$frequency <= 0.0 || ($previous ne "" && $frequency <= $previous)} {
            error "$path: frequency $frequency does not rise from $previous"
        }
        if {$density < 0.0} {
            error "$path: density $density at $frequency Hz is negative"
        }
        lappend spectrum [list [expr {double($frequency)}] [expr {double($density)}]]
        set previous $frequency
    }
    if {[llength $spectrum] < 10} {
        error "$path holds [llength $spectrum] points, too few for an integral"
    }
    return $spectrum
}

# variance in V^2: the squared density integrated over frequency, trapezoids
# in log frequency. The sweep must reach past the network's poles and start
# below them, or the integral is not the sampled variance
proc noise::variance {spectrum} {
    variable edge_share
    set total 0.0
    set previous ""
    foreach point $spectrum {
        lassign $point frequency density
        set weighted [expr {$density * $density * $frequency}]
        if {$previous ne ""} {
            lassign $previous last_frequency last_weighted
            set total [expr {$total + 0.5 * ($weighted + $last_weighted) * log($frequency / $last_frequency)}]
        }
        set previous [list $frequency $weighted]
    }
    if {$total <= 0.0} {
        error "the spectrum holds no noise"
    }

    # below the first point the density is at most flat; above the last it
    # must already fall as 1/f^2, whose tail is f S(f)
    lassign [lindex $spectrum 0] first_frequency first_density
    lassign [lindex $spectrum end] last_frequency last_density
    set below [expr {$first_density ** 2 * $first_frequency}]
    set above [expr {$last_density ** 2 * $last_frequency}]
    if {$below > $edge_share * $total} {
        error [format "the sweep starts too high: %.2g of the variance lies below %g Hz" \
            [expr {$below / $total}] $first_frequency]
    }
    if {$above > $edge_share * $total} {
        error [format "the sweep stops too low: %.2g of the variance lies above %g Hz" \
            [expr {$above / $total}] $last_frequency]
    }
    return $total
}

proc noise::ktc {temp_c capacitance} {
    variable boltzmann
    if {$capacitance <= 0.0} {
        error "capacitance $capacitance is not positive"
    }
    return [expr {$boltzmann * ($temp_c + 273.15) / $capacitance}]
}

# the input-referred variance: each phase's variance times its gain to the
# input, squared, summed over the phases given as {variance gain ...}
proc noise::input_referred {phases} {
    if {[llength $phases] == 0 || [llength $phases] % 2} {
        error "phases come as variance and gain pairs: $phases"
    }
    set total 0.0
    foreach {variance gain} $phases {
        if {$variance < 0.0} {
            error "a variance of $variance is negative"
        }
        set total [expr {$total + $variance * $gain * $gain}]
    }
    return $total
}
