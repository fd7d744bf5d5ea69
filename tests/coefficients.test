package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts coefficients.tcl]

# records of the loop equations with coefficients that may differ at the two
# ends of their own signal, driven by the plan's codes for a 0.7 sine
proc record {values} {
    set inputs {}
    for {set n 0} {$n < 24} {incr n} {
        lappend inputs [expr {0.7 * sin(2 * acos(-1) * $n / 24.0 + 0.3)}]
    }
    lassign [coefficients::plan $inputs] codes
    dict with values {}
    set x1 0.01
    set y -0.02
    set x1_record [list $x1]
    set y_record [list $y]
    set levels {}
    foreach u $inputs code $codes {
        set v [expr {(2.0 * $code - 7) / 7.0}]
        lappend levels $v
        set b1 [expr {$u > 0 ? $b1p : $b1n}]
        set a1 [expr {$v > 0 ? $a1p : $a1n}]
        set r [expr {$y > 0 ? $rp : $rn}]
        set x1_next [expr {$x1 + $b1 * $u - $a1 * $v - $r * $y}]
        set c2 [expr {$x1 > 0 ? $c2p : $c2n}]
        set k [expr {$x1 > 0 ? $kp : $kn}]
        set y [expr {$y + $c2 * $x1 + $k * ($x1_next - $x1)}]
        set x1 $x1_next
        lappend x1_record $x1
        lappend y_record $y
    }
    return [list $x1_record $y_record $inputs $levels]
}

set ideal {b1p 0.5065 b1n 0.5065 a1p 0.5 a1n 0.5 rp 0.0129 rn 0.0129 c2p 1.0 c2n 1.0 kp 2.0 kn 2.0}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance}
}

test ideal {the design values come back at both ends} {
    set fitted [coefficients::fit {*}[record $ideal]]
    set result {}
    foreach name {a1 b1 r c2 k} value {0.5 0.5065 0.0129 1.0 2.0} {
        lassign [dict get $fitted $name] high low
        lappend result [near $high $value] [near $low $value]
    }
    set result
} {1 1 1 1 1 1 1 1 1 1}

test ends-apart {each end's own value comes back} {
    set values [dict merge $ideal {b1p 0.52 b1n 0.50 a1p 0.49 a1n 0.51 rp 0.014 rn 0.012 c2p 0.95 c2n 0.99 kp 2.1 kn 1.9}]
    set fitted [coefficients::fit {*}[record $values]]
    list [near [lindex [dict get $fitted b1] 0] 0.52] [near [lindex [dict get $fitted b1] 1] 0.50] \
        [near [lindex [dict get $fitted a1] 0] 0.49] [near [lindex [dict get $fitted a1] 1] 0.51] \
        [near [lindex [dict get $fitted r] 0] 0.014] [near [lindex [dict get $fitted r] 1] 0.012] \
        [near [lindex [dict get $fitted c2] 0] 0.95] [near [lindex [dict get $fitted c2] 1] 0.99] \
        [near [lindex [dict get $fitted k] 0] 2.1] [near [lindex [dict get $fitted k] 1] 1.9]
} {1 1 1 1 1 1 1 1 1 1}

test half-gain {a c2 of half its value reads 50% off} {
    set fitted [coefficients::fit {*}[record [dict merge $ideal {c2p 0.5 c2n 0.5}]]]
    lassign [dict get [coefficients::errors $fitted] c2] worst gap
    list [near $worst 50.0 1e-3] [near $gap 0.0 1e-3]
} {1 1}

test swapped-dac {a dac of the wrong sign reads a negative a1} {
    set fitted [coefficients::fit {*}[record [dict merge $ideal {a1p -0.5 a1n -0.5}]]]
    list [near [lindex [dict get $fitted a1] 0] -0.5] [near [lindex [dict get $fitted a1] 1] -0.5]
} {1 1}

# the worse end is taken whichever end it is, and the gap is the same
test worse-high {the high end is the worse one} {
    set fitted [dict create a1 {0.5 0.5} b1 {0.5065 0.5065} r {0.0129 0.0129} c2 {0.97 0.99} k {2.0 2.0}]
    lassign [dict get [coefficients::errors $fitted] c2] worst gap
    list [near $worst 3.0 1e-9] [near $gap 2.0 1e-9]
} {1 1}

test worse-low {the low end is the worse one} {
    set fitted [dict create a1 {0.5 0.5} b1 {0.5065 0.5065} r {0.0129 0.0129} c2 {0.99 0.97} k {2.0 2.0}]
    lassign [dict get [coefficients::errors $fitted] c2] worst gap
    list [near $worst 3.0 1e-9] [near $gap 2.0 1e-9]
} {1 1}

test lengths {records of different lengths fail} {
    lassign [record $ideal] x1 y inputs levels
    list [catch {coefficients::fit [lrange $x1 0 end-1] $y $inputs $levels} message] $message
} {1 {the records disagree in length}}

test unexcited {a signal that never visits one end fails} {
    lassign [record $ideal] x1 y inputs levels
    set positive {}
    foreach u $inputs {
        lappend positive [expr {abs($u) + 0.01}]
    }
    list [catch {coefficients::fit $x1 $y $positive $levels} message] $message
} {1 {no cycle excites b1-}}

test quantizer {the plan's quantizer at its thresholds} {
    list [coefficients::quantize -0.6] [coefficients::quantize -0.01] [coefficients::quantize 0.01] [coefficients::quantize 0.2] [coefficients::quantize 0.6]
} {0 3 4 5 7}

set scratch [file join [temporaryDirectory] coefficients.[pid]]
file mkdir $scratch

test garbled-record {a nan in the waveform fails} {
    set path [file join $scratch states.txt]
    set channel [open $path w]
    puts $channel "0 0.1 0 0.2\n1e-9 nan 1e-9 0.2\n2e-9 0.1 2e-9 0.2"
    close $channel
    list [catch {coefficients::sample $path 1 1 0.6} message] [string match "*not a list of numbers*" $message]
} {1 1}

test missing-record {no waveform file fails} {
    list [catch {coefficients::sample [file join $scratch nowhere.txt] 1 1 0.6} message] [string match "no waveform file*" $message]
} {1 1}

test sampled {x1[n] and y[n] are read 1 ns before the end of cycle n - 1, in full scale} {
    set path [file join $scratch ramp.txt]
    set channel [open $path w]
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 1e-9}]
        puts $channel "$t [expr {$t * 1e6}] $t [expr {-$t * 1e6}]"
    }
    close $channel
    lassign [coefficients::sample $path 1 3 0.5] x1 y
    list [llength $x1] [format %.4f [lindex $x1 0]] [format %.4f [lindex $x1 2]] [format %.4f [lindex $y 1]]
} {3 0.0980 0.2980 -0.1980}

test before-record {x1[0] lies before the record} {
    list [catch {coefficients::sample nowhere 0 3 0.5} message] $message
} {1 {x1[0] lies before the record}}

file delete -force $scratch
cleanupTests
