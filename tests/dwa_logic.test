package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts dwa_logic.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases dwa_logic $name]]
    set text [read $handle]
    close $handle
    return $text
}

# a case with one line replaced, or dropped when the replacement is empty
proc edited {name pattern replacement} {
    set text [case $name]
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern in $name"
    }
    return $text
}

test bench-clean {a clean run reads as no mismatch over every cycle} -body {
    set figures [dwa_logic::bench_figures [case bench_clean] 20000]
    list [dict get $figures mismatches] [dict get $figures cycles]
} -result {0 20000}

test bench-fault {the dropped carry's run keeps its count and its lines} -body {
    set figures [dwa_logic::bench_figures [case bench_carry_dropped] 20000]
    list [dict get $figures mismatches] [llength [dict get $figures details]]
} -result {12738 10}

test bench-missing {a missing figure fails} -body {
    dwa_logic::bench_figures [edited bench_clean {^cycles = .*\n} ""] 20000
} -returnCodes error -result "figure cycles is missing"

test bench-garbled {a garbled count fails} -body {
    dwa_logic::bench_figures [edited bench_clean {^mismatches = 0$} "mismatches = 0x"] 20000
} -returnCodes error -match glob -result "figure mismatches is not a count*"

test bench-negative {a negative count fails} -body {
    dwa_logic::bench_figures [edited bench_clean {^mismatches = 0$} "mismatches = -1"] 20000
} -returnCodes error -match glob -result "figure mismatches is not a count*"

test bench-unparsed {a stray line fails} -body {
    dwa_logic::bench_figures "[case bench_clean]Segmentation fault\n" 20000
} -returnCodes error -result "unparsed line: Segmentation fault"

test bench-twice {a figure printed twice fails} -body {
    dwa_logic::bench_figures "[case bench_clean]mismatches = 0\n" 20000
} -returnCodes error -result "figure mismatches appears twice"

test bench-unknown-name {a figure of another name fails} -body {
    dwa_logic::bench_figures "[case bench_clean]errors = 0\n" 20000
} -returnCodes error -result "unexpected figure: errors = 0"

test bench-short {fewer cycles compared than asked fails} -body {
    dwa_logic::bench_figures [case bench_clean] 30000
} -returnCodes error -result "the bench compared 20000 cycles of 30000"

test bench-uncovered {an unreached corner case fails} -body {
    dwa_logic::bench_figures [edited bench_clean {^uncovered = 0$} "uncovered = 3"] 20000
} -returnCodes error -result "the bench left 3 corner cases unreached"

test bench-silent {mismatches without a mismatch line fail} -body {
    dwa_logic::bench_figures [edited bench_clean {^mismatches = 0$} "mismatches = 4"] 20000
} -returnCodes error -match glob -result "mismatches = 4 disagrees*"

test bench-empty {no output at all fails} -body {
    dwa_logic::bench_figures "" 20000
} -returnCodes error -result "figure mismatches is missing"

test reset-clean {a clean reset test reads as no unknown bit} -body {
    dict get [dwa_logic::reset_figures [case reset_clean] 200] unknown_outputs
} -result 0

test reset-uncleared {a pointer that reset leaves unknown is counted} -body {
    dict get [dwa_logic::reset_figures [case reset_uncleared] 200] unknown_outputs
} -result 5600

test reset-known-start {registers that start known prove nothing and fail} -body {
    dwa_logic::reset_figures [edited reset_clean {^unknown_before_reset = .*$} "unknown_before_reset = 0"] 200
} -returnCodes error -match glob -result "no output was unknown before reset*"

test reset-short {fewer bits checked than the cycles give fails} -body {
    dwa_logic::reset_figures [case reset_clean] 300
} -returnCodes error -result "the reset test checked 8000 output bits of 12000"

test reset-missing {a missing unknown_outputs fails} -body {
    dwa_logic::reset_figures [edited reset_clean {^unknown_outputs = .*\n} ""] 200
} -returnCodes error -result "figure unknown_outputs is missing"

test reset-garbled {a garbled unknown_outputs fails} -body {
    dwa_logic::reset_figures [edited reset_clean {^unknown_outputs = .*$} "unknown_outputs = x"] 200
} -returnCodes error -match glob -result "figure unknown_outputs is not a count*"

test no-run-folder {the bench refuses to run without SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    catch {exec [info nameofexecutable] [file join $::root scripts dwa_logic.tcl]} message options
    array set ::env $saved
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] $message
} -result {CHILDSTATUS 2 {dwa_logic: SIGNOFF_DIR is not set}}

cleanupTests
