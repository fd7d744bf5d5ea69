package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases replay]
source [file join $root scripts replay.tcl]

set design {a1 0.5 b1 0.5065 r 0.0129 c2 1.0 k 2.0 leak1 0.0 leak2 0.0 offset1 0.0 offset2 0.0}

# the closed loop written out apart from the replay's step, as record lines
# in volts; spikes is a dict of cycle to an error added to that cycle's y
proc loop_log {values count {spikes {}}} {
    dict with values {}
    set full_scale 0.6
    set x1 0.0
    set y 0.0
    set code 3
    set lines {}
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        set u [expr {0.70795 * sin(2 * acos(-1) * 3 * $cycle / 512.0)}]
        set v [expr {(2.0 * $code - 7) / 7.0}]
        set x1_next [expr {$x1 - $leak1 * $x1 + $b1 * $u - $a1 * $v - $r * $y + $offset1}]
        set y [expr {$y - $leak2 * $y + $c2 * $x1 + $k * ($x1_next - $x1) + $offset2}]
        set x1 $x1_next
        if {abs($x1) > 1 || abs($y) > 2} {
            error "the loop ran away at cycle $cycle"
        }
        set code 0
        for {set j 1} {$j <= 7} {incr j} {
            if {$y > ($j - 4) / 7.0} {
                incr code
            }
        }
        set y_recorded $y
        if {[dict exists $spikes $cycle]} {
            set y_recorded [expr {$y + [dict get $spikes $cycle]}]
        }
        lappend lines [format "record %d %.9e %.9e %.9e %d" $cycle [expr {$u * $full_scale}] \
            [expr {$x1 * $full_scale}] [expr {$y_recorded * $full_scale}] $code]
    }
    return [join $lines \n]
}

proc loop_series {values {count 200} {spikes {}}} {
    return [replay::series [replay::parse [loop_log $values $count $spikes]] 9 $count 0.6]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test lsb {y's threshold spacing is 85.7 mV of 0.6 V full scale} {
    format %.4f [expr {$replay::lsb * 0.6}]
} 0.0857

test exact {the design's own record replays with no error and fits back} {
    set series [loop_series $design]
    set errors [replay::errors $design $series]
    set fitted [replay::fit $series]
    set result [list [dict get $errors steps] [expr {[dict get $errors x1_max] < 1e-9}] \
        [expr {[dict get $errors y_max] < 1e-9}]]
    foreach name {a1 b1 r c2 k leak1 leak2 offset1 offset2} {
        lappend result [near [dict get $fitted $name] [dict get $design $name] 1e-6]
    }
    set result
} {191 1 1 1 1 1 1 1 1 1 1 1}

test leaks {leaks and offsets in the record come back from the fit} {
    set values [dict merge $design {leak1 0.003 leak2 0.02 offset1 0.002 offset2 -0.004 c2 0.9 k 1.85}]
    set fitted [replay::fit [loop_series $values]]
    set result {}
    foreach name {a1 b1 r c2 k leak1 leak2 offset1 offset2} {
        lappend result [near [dict get $fitted $name] [dict get $values $name] 1e-6]
    }
    set result
} {1 1 1 1 1 1 1 1 1}

test halved {a coefficient of the model off by a factor of 2 shows in the errors} {
    set series [loop_series $design]
    set result {}
    foreach {name factor} {a1 2 b1 2 r 2 c2 0.5 k 0.5} {
        set model [dict replace $design $name [expr {[dict get $design $name] * $factor}]]
        set errors [replay::errors $model $series]
        lappend result $name [expr {[dict get $errors y_rms] / $replay::lsb > 0.01}]
    }
    set result
} {a1 1 b1 1 r 1 c2 1 k 1}

test sign {a swapped sign on the input shows in x1 and y} {
    set errors [replay::errors [dict replace $design b1 -0.5065] [loop_series $design]]
    list [expr {[dict get $errors x1_max] / $replay::lsb > 1}] [expr {[dict get $errors y_max] / $replay::lsb > 1}]
} {1 1}

test scale {an offset of 0.01 FS on y's step reads 0.07 LSB on y and none on x1} {
    set series [loop_series [dict replace $design offset2 0.01]]
    set errors [replay::errors $design $series]
    list [format %.4f [expr {[dict get $errors y_rms] / $replay::lsb}]] \
        [format %.4f [expr {[dict get $errors y_max] / $replay::lsb}]] \
        [expr {[dict get $errors x1_max] < 1e-9}]
} {0.0700 0.0700 1}

test largest {the largest error is found early or late} {
    set result {}
    foreach spikes {{20 0.02 150 0.01} {20 0.01 150 0.02}} {
        set errors [replay::errors $design [loop_series $design 200 $spikes]]
        lappend result [near [dict get $errors y_max] 0.02 1e-3]
    }
    set result
} {1 1}

test model {the model's design capacitors give the design coefficients} {
    set measured {cs_ff 1063.65 cf1_ff 2100 cr_ff 27.09 cp_ff 2100 c2_ff 266.6667 cf2_ff 200
        ck_ff 400 cx1_ff 800 c2_bottom_ff 0 ota1_gain 1e9 ota1_beta 0.45 ota2_gain 1e9 ota2_beta 0.4}
    for {set j 0} {$j < 7} {incr j} {
        dict set measured unit_p${j}_ff 150
        dict set measured unit_n${j}_ff 150
    }
    set model [replay::model_coefficients $measured]
    set result {}
    foreach name {a1 b1 r c2 k} {
        lappend result [format %.4f [dict get $model $name]]
    }
    # cr samples y after c2's share has moved it by -0.5 x1
    lappend result [format %.5f [dict get $model leak1]] [format %.5f [dict get $model leak2]]

    # a gain of 1000 in the second integrator leaks y
    dict set measured ota2_gain 1000
    lappend result [format %.5f [dict get [replay::model_coefficients $measured] leak2]]
} {0.5000 0.5065 0.0129 1.0000 2.0000 -0.00645 0.00000 0.00150}

test design {without parameters the model is the design} {
    replay::model_coefficients
} $design

test incomplete {a parameter dict without one capacitor fails} -body {
    replay::model_coefficients {cs_ff 1063.65 cf1_ff 2100}
} -returnCodes error -match glob -result {*lack a number for cr_ff}

test parse {a typed log reads as cycles in volts} {
    set records [replay::parse [read_case short.log]]
    list [dict size $records] [dict get $records 3]
} {4 {0.101 -0.0123 0.0456 5}}

test garbled {a garbled, doubled or out-of-range record fails} {
    set result {}
    foreach line {
        "record 3 0.1 abc 0.2 4"
        "record 3 0.1 0.2 0.3"
        "record 3 0.1 nan 0.3 4"
        "record 3 0.1 0.2 0.3 8"
        "record 3 0.1 0.2 0.3 2.5"
        "record x 0.1 0.2 0.3 2"
    } {
        lappend result [catch {replay::parse $line}]
    }
    lappend result [catch {replay::parse "record 3 0.1 0.2 0.3 4\nrecord 3 0.1 0.2 0.3 4"}]
    lappend result [catch {replay::parse [read_case garbled.log]}]
    set result
} {1 1 1 1 1 1 1 1}

test stale {a failed measurement fails the record, though its line repeats the last values} -body {
    replay::parse [read_case stale.log]
} -returnCodes error -match glob -result {a measurement failed: meas tran x1p find*}

test missing {a record with a cycle missing, or none, fails} -body {
    replay::series [replay::parse [read_case missing.log]] 1 4 0.6
} -returnCodes error -result {no record for cycle 3}

test empty {an empty log fails} -body {
    replay::series [replay::parse ""] 1 4 0.6
} -returnCodes error -result {no record for cycle 1}

# white noise from a fixed seed, box-muller on park-miller
proc noise {count sigma} {
    set state 20261221
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set first [coefficients::random state]
        set second [coefficients::random state]
        lappend result [expr {$sigma * sqrt(-2 * log($first)) * cos(2 * acos(-1) * $second)}]
    }
    return $result
}

test sndr_noise {a tone in white noise gives its sndr within 0.5 dB} {
    set count 16384
    set samples {}
    set n 0
    foreach value [noise $count 0.01] {
        lappend samples [expr {0.5 * sin(2 * acos(-1) * 97 * $n / $count) + $value}]
        incr n
    }
    # tone 0.125, noise 1e-4 over 512 of 8192 bins
    set expected [expr {10 * log10(0.125 / (1e-4 * 512 / 8192))}]
    near [replay::sndr $samples 97 512] $expected 0.5
} 1

test sndr_spur {a spur 40 dB down reads as noise spread over the band} {
    set samples {}
    for {set n 0} {$n < 512} {incr n} {
        lappend samples [expr {0.7 * sin(2 * acos(-1) * 3 * $n / 512) + 0.007 * cos(2 * acos(-1) * 10 * $n / 512)}]
    }
    # its power over the 12 free bins of 16, as the floor of all 16
    format %.2f [replay::sndr $samples 3 16]
} [format %.2f [expr {40 - 10 * log10(16 / 12.0)}]]

test sndr_length {a record that is no power of two fails} -body {
    replay::sndr [lrepeat 500 0.1] 3 16
} -returnCodes error -match glob -result {*not a power of two*}

test sndr_flat {a record without a tone fails} -body {
    replay::sndr [lrepeat 512 0.1] 3 16
} -returnCodes error -result {no tone or no noise in the record}

# runs typed as the job leaves them: typical finished, slow still running,
# fast failed, ss_low_hot never started, ff_low_hot with a garbled figure
set replay::runs [file join $cases runs]

test summary {each run's state is told apart} {
    set result {}
    foreach corner {typical slow fast ss_low_hot ff_low_hot} {
        lappend result [lindex [replay::summary $corner] 0]
    }
    lassign $result typical slow fast never garbled
    list $typical $slow [string match "failed: no cycles_recorded, replay: ngspice reported*Timestep too small*(exit 1)" $fast] \
        $never $garbled
} {ok {did not finish (started 2026-12-21 03:00:00)} 1 {not run} {failed: figure y_error_max_lsb is not a number: nan}}

test table {the table names every failure and the commit of every run} {
    close [file tempfile replay::document replay.rst]
    replay::table {typical slow fast ss_low_hot}
    set text [read_case $replay::document]
    file delete $replay::document
    list [string match ".. generated by scripts/replay.tcl*" $text] \
        [regexp {"y one-step error, rms", , 0.1047, "LSB"} $text] \
        [regexp {Run on commit 1249a27 by ``signoff sim corners/replay.toml replay --corner typical} $text] \
        [regexp {"run", "did not finish} $text] \
        [regexp {"run", "failed: no cycles_recorded, replay: ngspice} $text] \
        [regexp {"run", "not run"} $text] \
        [regexp {not computed: a record of 32 cycles} $text] \
        [regexp {The model's coefficients are the design values.} $text]
} {1 1 1 1 1 1 1 1}

cleanupTests
