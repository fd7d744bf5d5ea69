# mean quantizer output of a modulator run, full scale taken as +-1

namespace eval meancode {
    variable levels 7
}

# "code K C" lines from an ngspice log, as a dict of cycle to code
proc meancode::parse {text} {
    set codes [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "code *" $line]} {
            continue
        }
        if {![regexp {^code\s+(\d+)\s+(\S+)$} $line -> cycle value]
            || ![string is double -strict $value]} {
            error "garbled code line: $line"
        }
        if {$value != round($value) || $value < 0 || $value > 7} {
            error "code out of range in: $line"
        }
        if {[dict exists $codes $cycle]} {
            error "cycle $cycle appears twice"
        }
        dict set codes $cycle [expr {int(round($value))}]
    }
    return $codes
}

# mean of v = (2 code - 7) / 7 over cycles first..last, every one present
proc meancode::mean {codes first last} {
    variable levels
    if {$last < $first} {
        error "empty cycle range $first..$last"
    }
    set sum 0.0
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        if {![dict exists $codes $cycle]} {
            error "no code for cycle $cycle"
        }
        set sum [expr {$sum + (2.0 * [dict get $codes $cycle] - $levels) / $levels}]
    }
    return [expr {$sum / ($last - $first + 1)}]
}

proc meancode::error_from {codes dc_in first last} {
    return [expr {abs([mean $codes $first $last] - $dc_in)}]
}
