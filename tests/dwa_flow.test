package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases dwa_flow]

source [file join $root scripts dwa_flow.tcl]

proc case {name} {
    global cases
    return [dwa_flow::read_text [file join $cases $name]]
}

proc rounded {figures} {
    dict map {name value} $figures { format %.4f $value }
}

# timing reports

test slack-known {worst setup and hold of the slow report} -body {
    set text [case timing_slow.txt]
    list [dwa_flow::worst_slack $text max] [dwa_flow::worst_slack $text min]
} -result {1.8694 0.4873}

test path-known {th to sel at the slow corner} -body {
    format %.4f [dwa_flow::path_length [case timing_slow.txt]]
} -result 3.1306

test path-launch {an input delay on th is not counted in the path} -body {
    set text [string map {
        "   0.0000    0.0000 ^ input external delay" "   1.0000    1.0000 ^ input external delay"
        "             3.1306   data arrival time" "             4.1306   data arrival time"
    } [case timing_slow.txt]]
    format %.4f [dwa_flow::path_length $text]
} -result 3.1306

test figures-known {setup from slow, hold from fast, latch to dac from slow} -body {
    rounded [dwa_flow::timing_figures [dict create slow [case timing_slow.txt] fast [case timing_fast.txt]]]
} -result {setup_slack_ns 1.8694 hold_slack_ns 0.2031 latch_to_dac_ns 3.1306}

test figures-order {the corners' order changes nothing} -body {
    rounded [dwa_flow::timing_figures [dict create fast [case timing_fast.txt] slow [case timing_slow.txt]]]
} -result {setup_slack_ns 1.8694 hold_slack_ns 0.2031 latch_to_dac_ns 3.1306}

test figures-setup-fast {a worse setup at the fast corner wins} -body {
    set fast [string map {"worst slack max 3.6906" "worst slack max -0.2500"} [case timing_fast.txt]]
    rounded [dwa_flow::timing_figures [dict create slow [case timing_slow.txt] fast $fast]]
} -result {setup_slack_ns -0.2500 hold_slack_ns 0.2031 latch_to_dac_ns 3.1306}

test figures-hold-slow {a worse hold at the slow corner wins} -body {
    set slow [string map {"worst slack min 0.4873" "worst slack min 0.1000"} [case timing_slow.txt]]
    rounded [dwa_flow::timing_figures [dict create slow $slow fast [case timing_fast.txt]]]
} -result {setup_slack_ns 1.8694 hold_slack_ns 0.1000 latch_to_dac_ns 3.1306}

test worst-orders {the lower slack in either order} -body {
    list [dwa_flow::worst {0.3 -0.1}] [dwa_flow::worst {-0.1 0.3}]
} -result {-0.1 -0.1}

test worst-empty {no slack at all fails} -body {
    dwa_flow::worst {}
} -returnCodes error -result "no values to compare"

test figures-no-slow {a missing slow report fails} -body {
    dwa_flow::timing_figures [dict create fast [case timing_fast.txt]]
} -returnCodes error -result "no timing report at the slow corner"

test slack-infinite {an unconstrained design's INF fails} -body {
    dwa_flow::worst_slack "worst slack max INF\n" max
} -returnCodes error -result "garbled slack line: worst slack max INF"

test slack-nan {a NaN slack fails} -body {
    dwa_flow::worst_slack "worst slack min NaN\n" min
} -returnCodes error -result "garbled slack line: worst slack min NaN"

test slack-missing {a report without a hold slack fails} -body {
    dwa_flow::worst_slack "worst slack max 1.0\n" min
} -returnCodes error -result "expected one 'worst slack min' line, found 0"

test slack-twice {two reports run together fail} -body {
    dwa_flow::worst_slack "[case timing_slow.txt][case timing_fast.txt]" max
} -returnCodes error -result "expected one 'worst slack max' line, found 2"

test path-none {no path from th to sel fails} -body {
    dwa_flow::path_length "worst slack max 1.0\nworst slack min 0.1\nNo paths found.\n"
} -returnCodes error -result "the path report does not start at a th input"

test path-unconstrained {a path without the 5 ns exception fails} -body {
    dwa_flow::path_length [string map {"   max_delay" "   clock ck2 (rise edge)"} [case timing_slow.txt]]
} -returnCodes error -result "the path from th\[1\] to sel\[1\] carries no max_delay"

test path-truncated {a report cut before its required time fails} -body {
    set text [case timing_slow.txt]
    dwa_flow::path_length [string range $text 0 [string first "max_delay" $text]-1]
} -returnCodes error -result "the path from th\[1\] to sel\[1\] carries no max_delay"

test path-garbled {a garbled arrival fails} -body {
    dwa_flow::path_length [string map {"             3.1306   data arrival time" "             3.1x06   data arrival time"} [case timing_slow.txt]]
} -returnCodes error -result "garbled path report from th\[1\] to sel\[1\]"

test timer-clean {a clean session passes} -body {
    dwa_flow::check_timer [case timing_slow.txt]
} -result ""

test timer-warning {a warning fails} -body {
    dwa_flow::check_timer "Warning: There are 13 unconstrained endpoints.\n[case timing_slow.txt]"
} -returnCodes error -result "the timer said: Warning: There are 13 unconstrained endpoints."

test timer-stopped {a session without its closing line fails} -body {
    dwa_flow::check_timer [string map {"timing done" ""} [case timing_slow.txt]]
} -returnCodes error -result "the timing session stopped early"

# routing logs

test route-clean {the last count after the last iteration} -body {
    dwa_flow::route_violations [case route_clean.log]
} -result 0

test route-unresolved {violations left at the end are counted} -body {
    dwa_flow::route_violations [case route_unresolved.log]
} -result 2

test route-stopped {a log that ends mid-route fails} -body {
    dwa_flow::route_violations [case route_stopped.log]
} -returnCodes error -result "detailed routing did not complete"

test route-empty {an empty log fails} -body {
    dwa_flow::route_violations ""
} -returnCodes error -result "detailed routing reported no violation count"

test antenna-clean {no antenna violation} -body {
    dwa_flow::antenna_violations [case route_clean.log]
} -result 0

test antenna-after-repair {the check after repair counts, in pins} -body {
    dwa_flow::antenna_violations [case route_unresolved.log]
} -result 3

test antenna-missing {a log without check_antennas fails} -body {
    dwa_flow::antenna_violations [case route_stopped.log]
} -returnCodes error -result "check_antennas reported no net and pin counts"

test antenna-garbled {a garbled count fails} -body {
    dwa_flow::antenna_violations [string map {"Found 3 pin" "Found three pin"} [case route_unresolved.log]]
} -returnCodes error -result "garbled antenna counts: 1 nets, three pins"

# flow variables

test variables-known {paths printed by the flow} -body {
    set found [dwa_flow::make_variables [case make_print.txt] {SLOW_LIB_FILES RESULTS_DIR}]
    list [file tail [dict get $found SLOW_LIB_FILES]] [dict get $found RESULTS_DIR]
} -result {sg13g2_stdcell_slow_1p08V_125C.lib /tmp/dwa_flow_run/results/ihp-sg13g2/lofas_dwa/base}

test variables-missing {a variable the flow did not print fails} -body {
    dwa_flow::make_variables [case make_print.txt] {TYP_LIB_FILES}
} -returnCodes error -result "the flow printed no value for TYP_LIB_FILES"

# the bench itself

test bench-no-dir {without SIGNOFF_DIR the bench fails before the flow} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set code [catch {exec [info nameofexecutable] [file join $root scripts dwa_flow.tcl] 2>@1} output]
    array set env $saved
    list $code [lindex [split $output \n] 0]
} -result {1 {dwa_flow: SIGNOFF_DIR is not set}}

test bench-no-flow {without FLOW_HOME the bench fails and prints no figure} -body {
    set saved [concat [array get env FLOW_HOME] [array get env SIGNOFF_DIR]]
    set env(SIGNOFF_DIR) [file join [temporaryDirectory] dwa_flow.[pid]]
    unset -nocomplain env(FLOW_HOME)
    set code [catch {exec [info nameofexecutable] [file join $root scripts dwa_flow.tcl] 2>@1} output]
    file delete -force $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
    array set env $saved
    list $code [lindex [split $output \n] 0]
} -result {1 {dwa_flow: FLOW_HOME is not set}}

cleanupTests
