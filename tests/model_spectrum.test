package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_spectrum.tcl]

# fourteen units, p at high and n at low
proc units {high low} {
    set measured [dict create]
    for {set j 0} {$j < 7} {incr j} {
        dict set measured unit_p${j}_ff $high
        dict set measured unit_n${j}_ff $low
    }
    return $measured
}

proc spectrum_file {name count {step 0} {header "# frequency_hz power_dbfs"}} {
    if {$step == 0} {
        set step [expr {20e6 / $count}]
    }
    set lines [list $header]
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lappend lines [format "%.1f %.2f" [expr {$bin * $step}] -100.0]
    }
    return [makeFile [join $lines \n] $name]
}

proc with_count {count body} {
    set saved $model_spectrum::count
    set model_spectrum::count $count
    set status [catch {uplevel 1 $body} result]
    set model_spectrum::count $saved
    if {$status} {
        error $result
    }
    return $result
}


# sourced or run

test source-runs-nothing {sourcing the script defines its procs and runs nothing} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set script [makeFile "source [list [file join $root scripts model_spectrum.tcl]]\nputs \[info procs model_spectrum::main\]" sourcing.tcl]
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    array set env $saved
    list $code $output
} -result {0 ::model_spectrum::main}

test run-as-bench {run the way signoff runs it, the script goes to its main} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set here [pwd]
    cd $root
    set code [catch {exec [info nameofexecutable] scripts/model_spectrum.tcl 2>@1} output]
    cd $here
    array set env $saved
    list $code [lindex [split $output \n] 0]
} -result {1 {model_spectrum: SIGNOFF_DIR is not set}}

# spectra

test spectrum-round-trip {half of full scale squared reads 0 dBFS, a tenth of it -10 dBFS} -body {
    set path [file join [temporaryDirectory] round.txt]
    with_count 8 {
        model_spectrum::write_spectrum $path {0.5 0.05 0.005 0.5 0.05}
        model_spectrum::check_spectrum $path
    }
    set text [records::text $path]
    file delete $path
    set text
} -result "# frequency_hz power_dbfs\n0.0 0.00\n2500000.0 -10.00\n5000000.0 -20.00\n7500000.0 0.00\n10000000.0 -10.00\n"

test spectrum-known {a whole spectrum passes} {
    with_count 64 {file tail [model_spectrum::check_spectrum [spectrum_file whole.txt 64]]}
} whole.txt

test spectrum-short {a spectrum of another length fails} -body {
    with_count 128 {model_spectrum::check_spectrum [spectrum_file short.txt 64]}
} -returnCodes error -match glob -result {*holds 33 bins, not 65}

test spectrum-step {bins twice as wide fail} -body {
    with_count 64 {model_spectrum::check_spectrum [spectrum_file wide.txt 64 [expr {2 * 20e6 / 64}]]}
} -returnCodes error -match glob -result {*gives bin 1 at 625000.0 Hz, not 312500.0}

test spectrum-header {a spectrum without its header fails} -body {
    with_count 64 {model_spectrum::check_spectrum [spectrum_file bare.txt 64 0 "0.0 -100.00"]}
} -returnCodes error -match glob -result {*does not start with model_spectrum's header}

test spectrum-garbled {a garbled bin fails} -body {
    set path [spectrum_file garbled.txt 64]
    set text [string map {"312500.0 -100.00" "312500.0 -1oo"} [records::text $path]]
    with_count 64 {model_spectrum::check_spectrum [makeFile $text garbled.txt]}
} -returnCodes error -match glob -result {*line 3 is not a frequency and a level: 312500.0 -1oo}

test spectrum-missing {a missing spectrum fails} -body {
    model_spectrum::check_spectrum [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no file *absent.txt}

# unit mismatch

test sigma-known {units 1% either side of their mean give sqrt(14/13) %} {
    format %.4f [model_spectrum::unit_sigma_pct [units 151.5 148.5]]
} 1.0377

test scaled-known {a drawn spread is scaled about its mean, in both orders} {
    set first [model_spectrum::scaled_units [units 151.5 148.5] 4]
    set second [model_spectrum::scaled_units [units 148.5 151.5] 4]
    list [dict get [lindex $first 0] unit_p3_ff] [dict get [lindex $first 0] unit_n3_ff] [lindex $first 1] \
        [dict get [lindex $second 0] unit_p3_ff] [dict get [lindex $second 0] unit_n3_ff] [lindex $second 1]
} {156.0 144.0 0 144.0 156.0 0}

test scaled-pattern {equal units take the seeded pattern, near the kit's sigma times the scale} {
    lassign [model_spectrum::scaled_units [units 150 150] 10] scaled from_pattern
    set sigma [model_spectrum::unit_sigma_pct $scaled]
    list $from_pattern [expr {$sigma > 0.5 && $sigma < 2.0}]
} {1 1}

cleanupTests
