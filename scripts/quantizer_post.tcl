namespace eval quantizer {
    variable comparators 7
    variable cycles 13

    # cycle, input against the threshold (mV) and the decision it must give
    variable decisions {2 15.0 1 4 -15.0 0}

    # a trip point bracketed more loosely than this was not found by the search
    variable widest_bracket 1.0
}

# one record a line: comparator cycle input_mv preamp_mv early middle late
proc quantizer::read_cycles {path} {
    variable comparators
    variable cycles
    if {![file exists $path]} {
        error "no cycle file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set records [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 7} {
            error "$path line $number is not seven fields: $line"
        }
        lassign $line comparator cycle input preamp early middle late
        foreach field [list $comparator $cycle] {
            if {![string is integer -strict $field]} {
                error "$path line $number is not a record: $line"
            }
        }
        foreach field [list $input $preamp] {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] ||
                [string match -nocase *inf* $field]} {
                error "$path line $number is not a record: $line"
            }
        }
        foreach field [list $early $middle $late] {
            if {$field ni {0 1}} {
                error "$path line $number has a bit that is not 0 or 1: $line"
            }
        }
        if {$comparator < 1 || $comparator > $comparators || $cycle < 0 || $cycle >= $cycles} {
            error "$path line $number names no comparator and cycle of the bench: $line"
        }
        if {[dict exists $records $comparator $cycle]} {
            error "$path line $number repeats comparator $comparator cycle $cycle"
        }
        dict set records $comparator $cycle [list [expr {double($input)}] [expr {double($preamp)}] $early $middle $late]
    }

    for {set comparator 1} {$comparator <= $comparators} {incr comparator} {
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            if {![dict exists $records $comparator $cycle]} {
                error "$path holds no record of comparator $comparator cycle $cycle"
            }
        }
    }
    return $records
}

# right when th is right at all three times
proc quantizer::correct {records} {
    variable comparators
    variable decisions
    set count 0
    for {set comparator 1} {$comparator <= $comparators} {incr comparator} {
        foreach {cycle input want} $decisions {
            lassign [dict get $records $comparator $cycle] applied preamp early middle late
            if {abs($applied - $input) > 0.01} {
                error "comparator $comparator cycle $cycle ran at $applied mV, not $input mV"
            }
            if {$early == $want && $middle == $want && $late == $want} {
                incr count
            }
        }
    }
    return $count
}

proc quantizer::min_preamp {records} {
    variable comparators
    variable decisions
    set smallest ""
    for {set comparator 1} {$comparator <= $comparators} {incr comparator} {
        foreach {cycle input want} $decisions {
            set preamp [expr {abs([lindex [dict get $records $comparator $cycle] 1])}]
            if {$smallest eq "" || $preamp < $smallest} {
                set smallest $preamp
            }
        }
    }
    return $smallest
}

# midpoint between the highest input decided low and the lowest decided high,
# from th just before the next p2, as {offset found}. A trip point beyond the
# search (decided one way at every input, or bracketed only by a warm-up
# input) is given as the bound that the search reached, with found = 0; a
# wide bracket across zero means the search itself went wrong, and fails
proc quantizer::offset {records comparator} {
    variable widest_bracket
    set low ""
    set high ""
    dict for {cycle record} [dict get $records $comparator] {
        lassign $record input preamp early middle late
        if {$middle} {
            if {$high eq "" || $input < $high} {
                set high $input
            }
        } elseif {$low eq "" || $input > $low} {
            set low $input
        }
    }
    if {$low eq ""} {
        return [list $high 0]
    }
    if {$high eq ""} {
        return [list $low 0]
    }
    if {$high < $low} {
        error "comparator $comparator decided high at $high mV but low at $low mV"
    }
    if {$high - $low > $widest_bracket} {
        if {$low >= 0} {
            return [list $low 0]
        }
        if {$high <= 0} {
            return [list $high 0]
        }
        error "comparator $comparator: trip point only known to lie between $low and $high mV"
    }
    return [list [expr {($low + $high) / 2.0}] 1]
}

# {offsets found}: every comparator's offset, and how many trip points lay
# within the search
proc quantizer::offsets {records} {
    variable comparators
    set result {}
    set found 0
    for {set comparator 1} {$comparator <= $comparators} {incr comparator} {
        lassign [offset $records $comparator] value inside
        lappend result $value
        incr found $inside
    }
    return [list $result $found]
}

proc quantizer::largest {values} {
    set largest ""
    foreach value $values {
        if {$largest eq "" || abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return [expr {abs($largest)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "quantizer_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set records [quantizer::read_cycles [file join $env(SIGNOFF_DIR) quantizer_cycles.txt]]
        set correct [quantizer::correct $records]
        set preamp [quantizer::min_preamp $records]
        lassign [quantizer::offsets $records] offsets found
        set largest [quantizer::largest $offsets]
    } message]} {
        puts stderr "quantizer_post: $message"
        exit 1
    }
    set comparator 0
    foreach value $offsets {
        incr comparator
        puts [format "offset_mv_%d = %.3f" $comparator $value]
    }
    puts "correct = $correct"
    puts "trips_found = $found"
    puts [format "min_preamp_mv = %.2f" $preamp]
    puts [format "max_offset_mv = %.3f" $largest]
}
