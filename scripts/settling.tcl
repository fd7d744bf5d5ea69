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

# the held phases of the record: from each rising crossing of half the
# clock's swing to the next falling one, or to the record's end
proc settling::phases {clock} {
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

    set phases {}
    set rise ""
    lassign [lindex $clock 0] previous_time previous_value
    foreach point [lrange $clock 1 end] {
        lassign $point time value
        set crossing [expr {$previous_value == $value ? $time :
            $previous_time + ($half - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        if {$previous_value < $half && $value >= $half} {
            set rise $crossing
        } elseif {$previous_value >= $half && $value < $half && $rise ne ""} {
            lappend phases [list $rise $crossing]
            set rise ""
        }
        set previous_time $time
        set previous_value $value
    }
    if {$rise ne ""} {
        lappend phases [list $rise $previous_time]
    }
    if {[llength $phases] == 0} {
        error "the clock never rises through half its swing"
    }
    return $phases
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

# settling in one held phase: the final value is the mean of the last tail
# seconds before the phase ends, and the figure is the last time the error
# leaves the band of fraction times the step, measured from the phase's start
proc settling::measure_phase {signal start end fraction tail} {
    set before [value_at $signal $start]
    if {$end - $tail <= $start} {
        error "the phase ends too soon after its edge"
    }

    set sum 0.0
    set count 0
    foreach point $signal {
        lassign $point time value
        if {$time >= $end - $tail && $time <= $end} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no point in the last $tail s of the phase"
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
        if {$time > $end} {
            break
        }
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

# the settling of every held phase in the record, each at least minimum
# seconds long; a shorter phase would give a final value that still moves
proc settling::measure {signal clock fraction tail minimum} {
    set results {}
    foreach phase [phases $clock] {
        lassign $phase start end
        if {$end - $start < $minimum} {
            error [format "a phase at %.3g s lasts %.3g s, less than %.3g s" $start [expr {$end - $start}] $minimum]
        }
        lappend results [measure_phase $signal $start $end $fraction $tail]
    }
    return $results
}

# the slowest rising and the slowest falling step; the record must hold both
proc settling::worst_each_way {results} {
    set worst [dict create rise {} fall {}]
    foreach result $results {
        set way [expr {[dict get $result step] > 0 ? "rise" : "fall"}]
        set kept [dict get $worst $way]
        if {$kept eq "" || [dict get $result settle] > [dict get $kept settle]} {
            dict set worst $way $result
        }
    }
    foreach way {rise fall} {
        if {[dict get $worst $way] eq ""} {
            error "the record holds no [expr {$way eq "rise" ? "rising" : "falling"}] step"
        }
    }
    return $worst
}
