package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset_sigma.tcl]
set scratch [file join [temporaryDirectory] offset_sigma.[pid]]
file mkdir $scratch

proc sample {name values {extra ""}} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    set j 1
    foreach value $values {
        puts $channel "offset_mv_$j = $value"
        incr j
    }
    puts -nonewline $channel $extra
    close $channel
    return $path
}

# comparator 1 at +-1 mV (sigma sqrt(2)), comparator 2 at 0.5 and 2.5 mV
# (mean 1.5, sigma sqrt(2)), the rest zero
test known {mean and sigma with n - 1} {
    set a [offsets::load [sample a {1 0.5 0 0 0 0 0}]]
    set b [offsets::load [sample b {-1 2.5 0 0 0 0 0}]]
    set table [offsets::statistics [list $a $b]]
    list [format %.4f [lindex $table 0 0]] [format %.4f [lindex $table 0 1]] \
        [format %.4f [lindex $table 1 0]] [format %.4f [lindex $table 1 1]] [format %.4f [lindex $table 6 1]]
} {0.0000 1.4142 1.5000 1.4142 0.0000}

test doubled {offsets twice as large give twice the sigma} {
    set a [offsets::load [sample c {2 0 0 0 0 0 0}]]
    set b [offsets::load [sample d {-2 0 0 0 0 0 0}]]
    format %.4f [lindex [offsets::statistics [list $a $b]] 0 1]
} {2.8284}

test missing-comparator {a sample without offset_mv_7 fails} {
    list [catch {offsets::load [sample e {1 2 3 4 5 6}]} message] [string match "*offset_mv_7*" $message]
} {1 1}

test twice {a sample printing one offset twice fails} {
    list [catch {offsets::load [sample f {1 2 3 4 5 6 7} "offset_mv_3 = 9\n"]} message] [string match "*offset_mv_3 exactly once*" $message]
} {1 1}

test garbled {a nan offset fails} {
    list [catch {offsets::load [sample g {1 2 nan 4 5 6 7}]} message] [string match "*offset_mv_3 as nan*" $message]
} {1 1}

test one-sample {one sample gives no sigma} {
    list [catch {offsets::statistics [list {1 2 3 4 5 6 7}]} message] $message
} {1 {1 samples are too few for a sigma}}

test no-file {a missing output file fails} {
    list [catch {offsets::load [file join $scratch nowhere]} message] [string match "no output file*" $message]
} {1 1}

file delete -force $scratch
cleanupTests
