# mean and sigma of each comparator's offset over the mismatch samples, from
# the quantizer bench's printed offset_mv_1 .. offset_mv_7, one file a sample

namespace eval offsets {
    variable comparators 7
}

# the seven offsets printed in one sample's output
proc offsets::load {path} {
    variable comparators
    if {![file exists $path]} {
        error "no output file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    for {set j 1} {$j <= $comparators} {incr j} {
        set found [regexp -all -inline -line "^offset_mv_$j = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$path does not print offset_mv_$j exactly once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$path prints offset_mv_$j as $value"
        }
        lappend values $value
    }
    return $values
}

# {mean sigma} of each comparator, sigma with n - 1
proc offsets::statistics {samples} {
    variable comparators
    set count [llength $samples]
    if {$count < 2} {
        error "$count samples are too few for a sigma"
    }
    set result {}
    for {set j 0} {$j < $comparators} {incr j} {
        set sum 0.0
        foreach sample $samples {
            set sum [expr {$sum + [lindex $sample $j]}]
        }
        set mean [expr {$sum / $count}]
        set square 0.0
        foreach sample $samples {
            set square [expr {$square + ([lindex $sample $j] - $mean) ** 2}]
        }
        lappend result [list $mean [expr {sqrt($square / ($count - 1))}]]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set samples {}
        foreach path $argv {
            lappend samples [offsets::load $path]
        }
        set table [offsets::statistics $samples]
    } message]} {
        puts stderr "offset_sigma: $message"
        exit 1
    }
    puts "comparator samples mean_mv sigma_mv"
    set j 1
    foreach pair $table {
        lassign $pair mean sigma
        puts [format "%d %d %.3f %.3f" $j [llength $samples] $mean $sigma]
        incr j
    }
}
