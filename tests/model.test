package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts spectrum.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases model]

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

proc codes_file {name codes} {
    return [makeFile [join $codes \n] $name]
}

test complete-ideal {nothing measured gives the design's values} {
    set values [model::complete {}]
    list [dict size $values] [dict get $values cf1_ff] [dict get $values unit_p3_ff] \
        [dict get $values x1_hold_gain] [dict get $values cf1_hold_gain]
} {44 2100 150 1 1}

test complete-measured {a measured value replaces the design's, extra figures are left out} {
    set values [model::complete {cs_ff 1075.2 trips_found 7}]
    list [dict get $values cs_ff] [dict exists $values trips_found]
} {1075.2 0}

test complete-garbled {a value that is not a number fails} -body {
    model::complete {cs_ff 10x75}
} -returnCodes error -result {parameter cs_ff is not a number: 10x75}

test complete-nan {nan fails} -body {
    model::complete {offset3_mv nan}
} -returnCodes error -result {parameter offset3_mv is not a number: nan}

test read-codes {codes read back in order} {
    model::read_codes [codes_file codes.txt {3 4 0 7}] 4
} {3 4 0 7}

test read-codes-short {fewer codes than cycles fail} -body {
    model::read_codes [codes_file short.txt {3 4 0}] 4
} -returnCodes error -match glob -result {*holds 3 codes, not 4}

test read-codes-garbled {a garbled code fails} -body {
    model::read_codes [codes_file garbled.txt {3 4x 0 7}] 4
} -returnCodes error -match glob -result {*line 2 is not a code: 4x}

test read-codes-range {a code of 8 fails} -body {
    model::read_codes [codes_file range.txt {3 8 0 7}] 4
} -returnCodes error -match glob -result {*line 2 is not a code: 8}

test read-codes-missing {no codes file fails} -body {
    model::read_codes [file join [temporaryDirectory] absent.txt] 4
} -returnCodes error -match glob -result {the model wrote no codes*}

test mean-window {only cycles 33 to 96 count} {
    format %.6f [model::mean [concat [lrepeat 32 0] [lrepeat 64 7] [lrepeat 10 0]]]
} 1.000000

test mean-sign {code 2 reads -3/7} {
    format %.6f [model::mean [lrepeat 96 2]]
} -0.428571

test mean-short {a run shorter than 96 cycles fails} -body {
    model::mean [lrepeat 95 4]
} -returnCodes error -result {no code for cycle 96}

test error-lsb {half an lsb is 1/7 of full scale, in either order} {
    list [format %.4f [model::error_lsb 0.5 [expr {0.5 - 1.0 / 7}]]] \
        [format %.4f [model::error_lsb [expr {0.5 - 1.0 / 7}] 0.5]]
} {0.5000 0.5000}

test coherent-odd {a coherent bin is odd and gives its frequency} {
    lassign [model::coherent 200e3 16384] bin frequency
    list $bin [format %.3f $frequency]
} {163 198974.609}

test run-input-garbled {an input that is neither dc nor sine fails} -body {
    model::run /bin/true [temporaryDirectory] {} {ramp 1} 96
} -returnCodes error -result {input is dc or sine, not: ramp 1}

# the model itself, built once
set folder [makeDirectory model_build]
set executable [model::build $folder]
set count 16384
set last [spectrum::band_bin $count 20e6 625e3]
lassign [model::coherent 200e3 $count] tone frequency
set full [expr {pow(10, -3 / 20.0)}]

proc sndr {measured {dwa pseudo}} {
    global executable folder full frequency count tone last
    set levels [spectrum::levels [model::run $executable $folder $measured [list sine $full $frequency] $count dwa $dwa]]
    return [spectrum::analyse [spectrum::power $levels] $tone $last]
}

test model-dc {the ideal loop's 64-cycle mean at +0.5 and -0.5} {
    list [format %.3f [model::dc_mean $folder {} 0.5]] [format %.3f [model::dc_mean $folder {} -0.5]]
} {0.500 -0.500}

test model-dc-gain {without the trim on cs the dc gain is 0.987} {
    set mean [model::dc_mean $folder {cs_ff 1050} 0.5]
    expr {$mean > 0.5 * 0.987 - 0.01 && $mean < 0.5 * 0.987 + 0.005}
} 1

test model-sqnr {the ideal loop's sqnr at -3 dBFS lies between 66 and 68 dB} {
    set sqnr [dict get [sndr {}] sndr_db]
    expr {$sqnr > 66.0 && $sqnr < 68.0}
} 1

test model-no-resonator {without cr the sqnr falls to about 63.5 dB} {
    set sqnr [dict get [sndr {cr_ff 0 cs_ff 1050}] sndr_db]
    expr {$sqnr > 62.5 && $sqnr < 64.5}
} 1

test model-noise {10 mV rms of sampled noise reads its in-band share} {
    set expected [expr {10 * log10(0.5 * $full ** 2 / ((0.01 / 0.6) ** 2 / 16))}]
    near [dict get [sndr {noise_uv_rms 10000}] sndr_db] $expected 1.0
} 1

test model-noise-double {twice the noise reads 6 dB less} {
    set once [dict get [sndr {noise_uv_rms 10000}] sndr_db]
    set twice [dict get [sndr {noise_uv_rms 20000}] sndr_db]
    near [expr {$once - $twice}] 6.02 0.5
} 1

test model-cubic {a cubic term of 0.1 reads its third harmonic} {
    set figures [sndr {sampler_c3 0.1}]
    set ratio [expr {0.1 * $full ** 2 / 4}]
    list [near [dict get $figures sfdr_db] [expr {-20 * log10($ratio)}] 0.5] [dict get $figures sfdr_bin]
} [list 1 [expr {3 * $tone}]]

proc codes_seen {measured} {
    global executable folder full frequency count
    lsort -unique [model::run $executable $folder $measured [list sine $full $frequency] $count]
}

test model-offset-up {comparator 4 one threshold spacing high never gives code 4} {
    codes_seen {offset4_mv 85.7142857}
} {0 1 2 3 5 6 7}

test model-offset-down {comparator 4 one threshold spacing low never gives code 3} {
    codes_seen {offset4_mv -85.7142857}
} {0 1 2 4 5 6 7}

test model-offset-half {half that spacing keeps every code} {
    codes_seen {offset4_mv 42.8571429}
} {0 1 2 3 4 5 6 7}

test model-unit {one unit 20% large costs 8 dB or more} {
    expr {[dict get [sndr {unit_p2_ff 180 unit_n2_ff 180}] sndr_db] < [dict get [sndr {}] sndr_db] - 8}
} 1

test model-slow-ota2 {ota2 leaving half the p2 step unsettled at the latch costs 6 dB or more} {
    set slow [expr {-log(0.5) / (2 * acos(-1) * 22.8e-9) / 1e6}]
    expr {[dict get [sndr [list ota2_xover_p2_mhz $slow]] sndr_db] < [dict get [sndr {}] sndr_db] - 6}
} 1

test model-plain {plain and pseudo dwa run different sequences} {
    set input [list sine [expr {pow(10, -40 / 20.0)}] $frequency]
    expr {[model::run $executable $folder {unit_p0_ff 153} $input 2048 dwa plain name plain]
        ne [model::run $executable $folder {unit_p0_ff 153} $input 2048 dwa pseudo name pseudo]}
} 1

test model-dwa-garbled {a dwa that is neither plain nor pseudo fails} -body {
    model::run $executable $folder {} {dc 0} 96 dwa other
} -returnCodes error -match glob -result {the model failed*}

proc params_file {name text} {
    return [makeFile $text $name]
}

proc run_raw {params} {
    global executable folder
    exec $executable +params=$params +codes=[file join $folder raw.codes] +cycles=96 +dc=0 2>@1
}

# the ideal parameters as model::write_params leaves them
proc ideal_text {} {
    global folder
    set path [model::write_params [file join $folder ideal.params] {}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test model-params-ideal {the ideal parameter file runs} {
    run_raw [params_file ideal.txt [ideal_text]]
    llength [model::read_codes [file join $folder raw.codes] 96]
} 96

test model-params-missing {a parameter file without a name fails} -body {
    run_raw [params_file missing.txt [string map {"cr_ff 27.09\n" ""} [ideal_text]]]
} -returnCodes error -match glob -result {*has no cr_ff*}

test model-params-missing-hold {a parameter file without x1's hold gain fails} -body {
    run_raw [params_file missing_hold.txt [string map {"x1_hold_gain 1\n" ""} [ideal_text]]]
} -returnCodes error -match glob -result {*has no x1_hold_gain*}

test model-params-garbled {a garbled value fails} -body {
    run_raw [params_file garbled.txt [string map {"cr_ff 27.09" "cr_ff 27.0x9"} [ideal_text]]]
} -returnCodes error -match glob -result {*is not a number*}

test model-params-unknown {a name the model does not take fails} -body {
    run_raw [params_file unknown.txt "[ideal_text]a9_ff 1\n"]
} -returnCodes error -match glob -result {*does not take*}

test model-params-twice {a name given twice fails} -body {
    run_raw [params_file twice.txt "[ideal_text]cr_ff 27\n"]
} -returnCodes error -match glob -result {*names cr_ff twice*}

test model-trace {a traced run writes every cycle's record, its codes the run's own} {
    set trace [file join $folder run.trace]
    set codes [model::run $executable $folder {} [list sine $full $frequency] 64 name traced trace $trace]
    set handle [open $trace]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set traced {}
    foreach line $lines {
        lappend traced [lindex $line 5]
    }
    list [llength $lines] [lindex [lindex $lines 0] 0] [lindex [lindex $lines 0] 1] [expr {$traced eq $codes}]
} {64 record 1 1}

test model-hold {cf1's plate keeping 30% more of x1, or x1's hold half of it, costs 6 or 5 dB or more} {
    set ideal [dict get [sndr {}] sndr_db]
    list [expr {[dict get [sndr {cf1_hold_gain 1.3}] sndr_db] < $ideal - 6}] \
        [expr {[dict get [sndr {x1_hold_gain 0.5}] sndr_db] < $ideal - 5}]
} {1 1}

removeDirectory model_build

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
