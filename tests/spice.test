package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spice.tcl]

test figure-found {a printed figure is read} -body {
    spice::figure "x = 1\npower_mw = 1.25\n" power_mw
} -result 1.25

test figure-exponent {an exponent is kept} -body {
    expr {[spice::figure "power_mw = 2.5e-1\n" power_mw] * 4}
} -result 1.0

test figure-missing {a missing figure fails} -body {
    spice::figure "mean = 1\n" power_mw
} -returnCodes error -result "figure power_mw not found in the log"

test figure-garbled {a figure that is no number fails} -body {
    spice::figure "power_mw = nan(x)\n" power_mw
} -returnCodes error -match glob -result "figure power_mw is not a number*"

test figure-empty {an empty value fails} -body {
    spice::figure "power_mw = \n" power_mw
} -returnCodes error -match glob -result "figure power_mw *"

test compose-includes {own includes go, header, netlist and parents come in} -body {
    set deck [spice::compose [file join $here cases spice bench.sp] /root/project /run/h.spice /run/c.spice {parent} {}]
    set lines [split $deck \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [regexp {leaf} $deck]
} -result {{.include /run/h.spice} {.include /run/c.spice} {.include /root/project/cells/parent.spice} 0}

test compose-param {the row's parameter replaces the default} -body {
    set deck [spice::compose [file join $here cases spice bench.sp] /p /h /c {} {dc_in -0.5}]
    list [regexp -line {^\.param dc_in = -0.5$} $deck] [regexp -line {^\.param edge = 200p$} $deck]
} -result {1 1}

test compose-build-path {build paths point into the project} -body {
    set deck [spice::compose [file join $here cases spice bench.sp] /p /h /c {} {}]
    regexp {simulation="/p/build/cosim/logic.so"} $deck
} -result 1

test compose-missing {a missing bench fails} -body {
    spice::compose [file join $here cases spice nothere.sp] /p /h /c {} {}
} -returnCodes error -match glob -result "couldn't open*"

cleanupTests
