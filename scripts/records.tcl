# numeric text files as the benches write them (wrdata columns, bare lists)

namespace eval records {}

# a whole file as text; a missing file fails
proc records::text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc records::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# every non-empty line as a list of numbers, all lines of width numbers when
# width is given; nan, inf and anything else unparsed fail
proc records::numbers {path {width ""}} {
    set text [text $path]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$path line $number is not a list of numbers: $line"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] ||
                [string match -nocase *inf* $field]} {
                error "$path line $number is not a list of numbers: $line"
            }
        }
        if {$width ne "" && $count != $width} {
            error "$path line $number holds $count numbers, not $width: $line"
        }
        lappend rows $line
    }
    return $rows
}

# a number as the benches print it; inf and nan are not numbers here
proc records::is_number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

# "name = value" lines of a bench's log as a dict; other lines are left alone
proc records::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![is_number $value]} {
                error "figure $name is not a number: $value"
            }
            dict set result $name $value
        }
    }
    return $result
}
