package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases quantizer_post]

source [file join $root scripts quantizer_post.tcl]

# run the post script on one case folder; returns {exit-code output}
proc post {folder} {
    global root env
    set saved [array get env SIGNOFF_DIR]
    if {$folder eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set code [catch {exec [info nameofexecutable] [file join $root scripts quantizer_post.tcl] 2>@1} output]
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

proc offsets {output} {
    set values {}
    for {set comparator 1} {$comparator <= 7} {incr comparator} {
        lappend values [figure $output offset_mv_$comparator]
    }
    return $values
}

# the cases hold a search run against trip points 1.375, -0.625, 0.125, -0.125,
# -1.875, 0.375 and 2.625 mV, with a preamp gain of 4
test known-offsets {each trip point, its size and sign} {
    lassign [post [file join $cases known]] code output
    list $code [offsets $output]
} {0 {1.375 -0.625 0.125 -0.125 -1.875 0.375 2.625}}

test known-figures {decisions, smallest preamp output and largest offset} {
    lassign [post [file join $cases known]] code output
    list [figure $output correct] [figure $output min_preamp_mv] [figure $output max_offset_mv]
} {14 49.50 2.625}

test reversed-offsets {the same trip points in the other order, signs swapped} {
    lassign [post [file join $cases reversed]] code output
    list $code [offsets $output]
} {0 {-2.625 0.375 -1.875 -0.125 0.125 -0.625 1.375}}

test reversed-figures {largest offset first and negative, smallest preamp output first and at -15 mV} {
    lassign [post [file join $cases reversed]] code output
    list [figure $output correct] [figure $output min_preamp_mv] [figure $output max_offset_mv]
} {14 49.50 2.625}

test wrong-decisions {th lost before the next decision, and th late to settle} {
    lassign [post [file join $cases wrong]] code output
    list $code [figure $output correct]
} {0 12}

test bench-run {a slow-corner run of the bench, trip points read by hand} {
    lassign [post [file join $cases slow]] code output
    list $code [offsets $output] [figure $output correct] [figure $output min_preamp_mv] [figure $output max_offset_mv]
} {0 {-0.125 -0.375 -0.375 -0.125 0.375 0.375 0.125} 14 68.77 0.375}

test largest-order {largest magnitude picked wherever it stands} {
    list [quantizer::largest {0.5 -3.0 2.0}] [quantizer::largest {2.0 0.5 -3.0}] [quantizer::largest {-3.0 2.0 0.5}]
} {3.0 3.0 3.0}

test unbracketed {a comparator stuck high: its lowest input as a bound, one decision lost, one trip not found} {
    lassign [post [file join $cases unbracketed]] code output
    list $code [figure $output offset_mv_3] [figure $output correct] [figure $output trips_found] [figure $output max_offset_mv]
} {0 -100.000 13 6 100.000}

test stuck-low {the same comparator stuck low: its highest input as the bound} {
    set folder [file join [tcltest::temporaryDirectory] quantizer_post_low.[pid]]
    file mkdir $folder
    set source [open [file join $cases unbracketed quantizer_cycles.txt] r]
    set target [open [file join $folder quantizer_cycles.txt] w]
    foreach line [split [string trimright [read $source]] \n] {
        if {[lindex $line 0] == 3} {
            set line [lreplace $line 4 6 0 0 0]
        }
        puts $target $line
    }
    close $source
    close $target
    lassign [post $folder] code output
    file delete -force $folder
    list $code [figure $output offset_mv_3] [figure $output correct] [figure $output trips_found]
} {0 100.000 13 6}

# comparator 3 rewritten at run time: low below a threshold, high above it
proc rewritten {name decide} {
    global cases
    set folder [file join [tcltest::temporaryDirectory] quantizer_post_$name.[pid]]
    file mkdir $folder
    set source [open [file join $cases unbracketed quantizer_cycles.txt] r]
    set target [open [file join $folder quantizer_cycles.txt] w]
    foreach line [split [string trimright [read $source]] \n] {
        if {[lindex $line 0] == 3} {
            set bit [apply [list input $decide] [lindex $line 2]]
            set line [lreplace $line 4 6 $bit $bit $bit]
        }
        puts $target $line
    }
    close $source
    close $target
    return $folder
}

test beyond-search {a trip point bracketed only by the warm-up input: the search's reach as the bound} {
    set folder [rewritten beyond {expr {$input >= 100 ? 1 : 0}}]
    lassign [post $folder] code output
    file delete -force $folder
    list $code [figure $output offset_mv_3] [figure $output trips_found]
} {0 15.000 6}

test not-monotonic {high at -16 mV but low at +15 mV fails} {
    set folder [rewritten crossed {expr {$input == -16 || $input >= 100 ? 1 : 0}}]
    lassign [post $folder] code output
    file delete -force $folder
    list $code [string match "*decided high at -16* but low at 15*" $output] [figure $output correct]
} {1 1 {}}

test missing {no cycle file} {
    lassign [post [file join $cases missing]] code output
    list $code [string match "*no cycle file*" $output] [figure $output correct]
} {1 1 {}}

test garbled {garbled number} {
    lassign [post [file join $cases garbled]] code output
    list $code [string match "*line 41 is not a record*" $output] [figure $output correct]
} {1 1 {}}

test nan {a nan from a failed simulation} {
    lassign [post [file join $cases nan]] code output
    list $code [string match "*line 61 is not a record*" $output] [figure $output correct]
} {1 1 {}}

test short {a record left out} {
    lassign [post [file join $cases short]] code output
    list $code [string match "*no record of comparator 3 cycle 3*" $output] [figure $output correct]
} {1 1 {}}

test no-folder {SIGNOFF_DIR unset} {
    lassign [post ""] code output
    list $code [string match "*SIGNOFF_DIR is not set*" $output]
} {1 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
