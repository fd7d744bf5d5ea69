package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sampler_post]

# run the post script on one case folder; returns {exit-code output}
proc post {folder} {
    global root env
    set saved [array get env SIGNOFF_DIR]
    if {$folder eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set code [catch {exec [info nameofexecutable] [file join $root scripts sampler_post.tcl] 2>@1} output]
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

test third-60 {third harmonic at -60 dBc} {
    lassign [post [file join $cases h3_60]] code output
    list $code [expr {abs([figure $output thd_db] + 60.0) <= 0.2}] [expr {abs([figure $output hd3_db] + 60.0) <= 0.2}]
} {0 1 1}

test second-and-third {second and third at -60 dBc each read -57} {
    lassign [post [file join $cases h2_h3]] code output
    list $code [expr {abs([figure $output thd_db] - 10 * log10(2e-6)) <= 0.2}]
} {0 1}

test missing {no sample file} {
    lassign [post [file join $cases missing]] code output
    list $code [string match "*no sample file*" $output] [figure $output thd_db]
} {1 1 {}}

test empty {empty sample file} {
    lassign [post [file join $cases empty]] code output
    list $code [string match "*holds no samples*" $output] [figure $output thd_db]
} {1 1 {}}

test garbled {garbled line} {
    lassign [post [file join $cases garbled]] code output
    list $code [string match "*line 41 is not a list of numbers*" $output] [figure $output thd_db]
} {1 1 {}}

test short {fewer samples than the bench writes} {
    lassign [post [file join $cases short]] code output
    list $code [string match "*holds 100 samples, not 512*" $output] [figure $output thd_db]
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
