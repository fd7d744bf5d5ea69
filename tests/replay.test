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

# the model's ideal parameters with some measured in their place
proc measured {values} {
    return [dict merge [model::complete {}] {sampler_delay_ns 0} $values]
}

proc linear {values {names {a1 b1 r c2 k}}} {
    set linear [replay::linearize [replay::model_coefficients [measured $values]]]
    set result {}
    foreach name $names {
        lappend result [format %.5f [dict get $linear $name]]
    }
    return $result
}

# leak1 = r k (share - 1): ck carries x1's drop in p1 into the y that cr
# samples, with share = 495 / (495 + 158.4)
test model {the model's design capacitors give the design coefficients} {
    linear {} {a1 b1 r c2 k leak1 leak2}
} {0.50000 0.50650 0.01290 1.00000 2.00000 -0.00625 0.00000}

test leak {a gain of 1000 in the second integrator leaks only c2's share of y} {
    # 1 - (1 + (1 / 0.4 - 1.32) / 1000) / (1 + 1 / 400)
    linear {ota2_gain 1000} leak2
} 0.00132

test holds {x1's hold gain scales c2, cf1's floating plate scales x1's own step} {
    list {*}[linear {x1_hold_gain 1.1} c2] {*}[linear {cf1_hold_gain 1.02} leak1] \
        {*}[linear {x1_hold_gain 0.9} c2] {*}[linear {cf1_hold_gain 0.98} leak1]
} {1.10000 -0.02625 0.90000 0.01375}

test delay {the input a delay before the record's instant, in both directions} {
    set result {}
    foreach delay {10 -10} {
        set model [replay::model_coefficients [measured [list sampler_delay_ns $delay]]]
        set next [replay::advance $model {x1 0.0 y 0.0 residual 0.0 previous 0.0} 1.0 0.0 0.0]
        lappend result [format %.4f [expr {[dict get $next x1] / 0.5065}]]
    }
    set result
} {0.8000 1.2000}

test design {without parameters the model is its ideal values and no delay} {
    set model [replay::model_coefficients]
    list [dict get $model delay] [format %.4f [dict get $model share]] [dict get $model c3]
} {0.0 0.7576 0}

test incomplete {a parameter dict without one of the model's numbers fails} -body {
    replay::model_coefficients [dict remove [measured {}] cr_ff]
} -returnCodes error -result {the model's parameters lack a number for cr_ff}

test no-delay {a parameter dict without the sampler's delay fails} -body {
    replay::model_coefficients [dict remove [measured {}] sampler_delay_ns]
} -returnCodes error -result {the model's parameters lack a number for sampler_delay_ns}

# records of a constant code: each cycle's units hold the previous code
proc constant_records {code count} {
    set records [dict create]
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        dict set records $cycle [list 0.0 0.0 0.0 $code]
    }
    return $records
}

proc first_unit {units} {
    return [lsearch $units 1]
}

test selections-rotate {with one unit a cycle the pointer moves on by one, but once in 64 cycles} {
    set selected [replay::selections [constant_records 1 200] 200]
    set jumps {}
    for {set cycle 5} {$cycle <= 200} {incr cycle} {
        set step [expr {([first_unit [dict get $selected $cycle]] - [first_unit [dict get $selected [expr {$cycle - 1}]]] + 7) % 7}]
        if {$step != 1} {
            lappend jumps $cycle
        }
    }
    list [dict get $selected 3] [dict get $selected 4] $jumps
} {{1 0 0 0 0 0 0} {0 1 0 0 0 0 0} {66 130 194}}

test selections-count {each cycle drives as many units as the previous code} {
    set records [dict create]
    set codes {3 4 0 7 5 2 6 1 4 3}
    set cycle 0
    foreach code $codes {
        incr cycle
        dict set records $cycle [list 0.0 0.0 0.0 $code]
    }
    set selected [replay::selections $records 10]
    set counts {}
    for {set cycle 2} {$cycle <= 10} {incr cycle} {
        lappend counts [tcl::mathop::+ {*}[dict get $selected $cycle]]
    }
    set counts
} {3 4 0 7 5 2 6 1 4}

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
    replay::series [replay::parse [read_case missing.log]] 2 4 0.6
} -returnCodes error -result {no record for cycle 3}

test empty {an empty log fails} -body {
    replay::series [replay::parse ""] 2 4 0.6
} -returnCodes error -result {no record for cycle 1}

test first-cycle {a replay from the first cycle, which has no level before it, fails} -body {
    replay::series [replay::parse [read_case short.log]] 1 4 0.6
} -returnCodes error -result {a replay starts after the first cycle, not at cycle 1}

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

# the model itself, built once: its own record replays with no error, so the
# replay's equations and pointer are the model's
set folder [makeDirectory replay_model]
set executable [model::build $folder]
set slow_model [measured {
    cs_ff 1075.2 cf1_ff 2107.2 cr_ff 27.13 cp_ff 2107.2 c2_ff 279.6 cf2_ff 196.8 ck_ff 401.1
    cx1_ff 908.4 c2_bottom_ff 54.4 x1_hold_gain 1.014 cf1_hold_gain 1.024
    ota1_gain 419.4 ota1_beta 0.4746 ota1_xover_p1_mhz 13 ota1_xover_p2_mhz 20
    ota2_gain 291.4 ota2_beta 0.2278 ota2_xover_p1_mhz 15 ota2_xover_p2_mhz 12
    sampler_c3 0.01 unit_p0_ff 153.0 unit_n3_ff 151.0 unit_p5_ff 152.5 offset3_mv 1.5
}]
set trace [file join $folder trace.log]
model::run $executable $folder $slow_model [list sine 0.70795 [replay::tone]] 300 trace $trace

test model-own {the model's own record replays to within 1e-9 of full scale} {
    set series [replay::series [replay::parse [read_case $trace]] 33 300 0.6]
    set errors [replay::model_errors [replay::model_coefficients $slow_model] $series]
    list [dict get $errors steps] [expr {[dict get $errors x1_max] < 1e-9}] [expr {[dict get $errors y_max] < 1e-9}]
} {267 1 1}

test model-own-wrong {the same record replayed with a hold gain 2% off shows in x1} {
    set series [replay::series [replay::parse [read_case $trace]] 33 300 0.6]
    set model [replay::model_coefficients [dict replace $slow_model cf1_hold_gain 1.044]]
    expr {[dict get [replay::model_errors $model $series] x1_max] / $replay::lsb > 0.001}
} 1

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

# a record run of the model's own trace and a later parameter run, laid out
# as signoff and the jobs leave them
proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc lay_out {runs corner measured params_state} {
    global trace
    set record [file join $runs replay_$corner spec replay $corner]
    write [file join $runs replay_$corner.run] [list corner $corner \
        command "signoff sim corners/replay.toml replay --corner $corner -j 1 --out build/signoff/replay_$corner" \
        commit 2d714d8 started {2026-12-21 04:39:52} exit 0 finished {2026-12-21 05:48:35}]
    write [file join $record command.log] "cycles_recorded = 268\ncpu_s = 3170.2\ncpu_s_per_cycle = 5.83"
    write [file join $record replay.log] [read_case $trace]
    if {$params_state eq "none"} {
        return
    }
    set params [file join $runs replay_params_$corner spec replay ${corner}_rescore_1.0]
    write [file join $runs replay_params_$corner.run] [list corner $corner \
        command "signoff sim corners/replay.toml replay --corner $corner --at rescore=1 -j 1 --out build/signoff/replay_params_$corner" \
        commit {3937469 with uncommitted changes} started {2026-12-22 09:00:00} record_commit 2d714d8 \
        cells_changed $params_state exit 0 finished {2026-12-22 09:05:00}]
    set lines {}
    dict for {name value} $measured {
        lappend lines "param $name = $value"
    }
    lappend lines "params_cpu_s = 250.0"
    write [file join $params command.log] [join $lines \n]
}

test table {the table names the record's run and the parameters' run, and the model's own record reads no error} {
    set runs [makeDirectory table_runs]
    set replay::runs $runs
    set replay::settle 32
    lay_out $runs typical $slow_model {}
    lay_out $runs slow $slow_model {cells/lofas_ota2.spice}
    lay_out $runs fast $slow_model none
    close [file tempfile replay::document replay.rst]
    replay::table {typical slow fast ss_low_hot}
    set text [read_case $replay::document]
    file delete $replay::document
    list [string match ".. generated by scripts/replay.tcl*" $text] \
        [regexp {The transistor record was made on commit 2d714d8 by ``signoff sim corners/replay.toml replay --corner typical -j 1 --out build/signoff/replay_typical``, started 2026-12-21 04:39:52, finished 2026-12-21 05:48:35.} $text] \
        [regexp {parameters were measured on commit 3937469 with uncommitted changes by ``signoff sim corners/replay.toml replay --corner typical --at rescore=1} $text] \
        [regexp {No circuit file under cells or layout differs} $text] \
        [regexp {differs between the record's commit and the parameters' run is cells/lofas_ota2.spice} $text] \
        [regexp {"y one-step error, largest", 0.0000, } $text] \
        [regexp {"run", "failed: no parameters} $text] \
        [regexp {"run", "not run"} $text]
} {1 1 1 1 1 1 1 1}

removeDirectory replay_model
removeDirectory table_runs

cleanupTests
