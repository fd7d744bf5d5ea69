package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts meancode.tcl]

proc lines {pairs} {
    set text ""
    foreach {cycle code} $pairs {
        append text "code $cycle $code\n"
    }
    return $text
}

test mean-constant {code 5 everywhere reads 3/7} -body {
    set codes [meancode::parse [lines {1 5 2 5 3 5 4 5}]]
    format %.6f [meancode::mean $codes 1 4]
} -result 0.428571

test mean-sign {code 2 reads -3/7, not +3/7} -body {
    set codes [meancode::parse [lines {1 2 2 2}]]
    format %.6f [meancode::mean $codes 1 2]
} -result -0.428571

test mean-window {only the window counts} -body {
    set codes [meancode::parse [lines {1 0 2 7 3 7 4 0}]]
    format %.6f [meancode::mean $codes 2 3]
} -result 1.000000

test mean-dither {alternating 5 and 6 reads 4/7} -body {
    set codes [meancode::parse [lines {1 5 2 6 3 5 4 6}]]
    format %.6f [meancode::mean $codes 1 4]
} -result 0.571429

test error-half {0.5 input against alternating 5 and 6} -body {
    set codes [meancode::parse [lines {1 5 2 6}]]
    format %.6f [meancode::error_from $codes 0.5 1 2]
} -result 0.071429

test error-negative {-0.5 input against codes 1 and 2: error 0.071} -body {
    set codes [meancode::parse [lines {1 1 2 2}]]
    format %.6f [meancode::error_from $codes -0.5 1 2]
} -result 0.071429

test error-swapped {a swapped input sign shows as a large error} -body {
    set codes [meancode::parse [lines {1 5 2 6}]]
    expr {[meancode::error_from $codes -0.5 1 2] > 1.0}
} -result 1

test missing-cycle {a missing cycle fails} -body {
    set codes [meancode::parse [lines {1 5 3 5}]]
    meancode::mean $codes 1 3
} -returnCodes error -match glob -result "no code for cycle 2"

test garbled {a garbled line fails} -body {
    meancode::parse "code 1 5\ncode 2 x\n"
} -returnCodes error -match glob -result "garbled*"

test out-of-range {a code of 9 fails} -body {
    meancode::parse "code 1 9\n"
} -returnCodes error -match glob -result "code out of range*"

test duplicate {a repeated cycle fails} -body {
    meancode::parse "code 1 5\ncode 1 6\n"
} -returnCodes error -match glob -result "cycle 1 appears twice"

test empty {no codes at all fails} -body {
    meancode::mean [meancode::parse ""] 33 96
} -returnCodes error -match glob -result "no code for cycle 33"

cleanupTests
