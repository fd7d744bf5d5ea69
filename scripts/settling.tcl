# step settling of a sampled waveform, as the first integrator's bench writes it

source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval settling {}

# wrdata's "time x1 time ck2" rows, as two lists of {time value} pairs
proc settling::read_pairs {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set signal {}
    set clock {}
    set number 0
    foreach row [records::numbers $path 4] {
        incr number
        lassign $row time value clock_time clock_value
        if {$time != $clock_time} {
            error "$path row $number: the two columns of time differ"
        }
        lappend signal [list $time $value]
        lappend clock [list $time $clock_value]
    }
    if {[llength $signal] < 3} {
        error "$path holds too few points"
    }
    return [list $signal $clock]
}

# time of the first rising crossing of half the clock's swing; the clock must
# stay high from there to the end, so the settled value is taken in one phase
proc settling::rising_edge {clock} {
    set low Inf
    set high -Inf
    foreach point $clock {
        set value [lindex $point 1]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    if {$high - $low <= 0} {
        error "the clock never moves"
    }
    set half [expr {($low + $high) / 2.0}]
    lassign [lindex $clock 0] previous_time previous_value
    foreach point [lrange $clock 1 end] {
        lassign $point time value
        if {$previous_value < $half && $value >= $half} {
            set edge [expr {$previous_time + ($half - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            break
        }
        set previous_time $time
        set previous_value $value
    }
    if {![info exists edge]} {
        error "the clock never rises through half its swing"
    }
    foreach point $clock {
        lassign $point time value
        if {$time > $edge && $value < $half} {
            error "the clock falls again before the record ends"
        }
    }
    return $edge
}

# linear interpolation of the signal at time t
proc settling::value_at {signal t} {
    lassign [lindex $signal 0] previous_time previous_value
    if {$t < $previous_time} {
        error "time $t is before the first point"
    }
    foreach point [lrange $signal 1 end] {
        lassign $point time value
        if {$time >= $t} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($t - $previous_time) * ($value - $previous_value) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "time $t is after the last point"
}

# settling after the clock's first rising edge: the final value is the mean
# of the last tail seconds, and the figure is the last time the error leaves
# the band of fraction times the step, measured from the edge
proc settling::measure {signal clock fraction tail} {
    set start [rising_edge $clock]
    set before [value_at $signal $start]
    set end [lindex $signal end 0]
    if {$end - $tail <= $start} {
        error "the record ends too soon after the edge"
    }

    set sum 0.0
    set count 0
    foreach point $signal {
        lassign $point time value
        if {$time >= $end - $tail} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set step [expr {$final - $before}]
    set band [expr {abs($step) * $fraction}]
    if {$band == 0} {
        error "the signal does not step"
    }

    set last $start
    lassign [lindex $signal 0] previous_time previous_value
    foreach point [lrange $signal 1 end] {
        lassign $point time value
        if {$time > $start} {
            set previous_error [expr {abs($previous_value - $final)}]
            set error [expr {abs($value - $final)}]
            if {$previous_error > $band && $error <= $band} {
                set crossing [expr {$previous_time + ($previous_error - $band) * ($time - $previous_time) / ($previous_error - $error)}]
                set last [expr {max($start, $crossing)}]
            } elseif {$error > $band} {
                set last $time
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [dict create start $start step $step final $final settle [expr {$last - $start}]]
}
