package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sampler_post]

set scratch [file join [tcltest::temporaryDirectory] sampler_post.[pid]]

# a case folder's samples beside an ascii raw file in which every node of both
# switches sits at 0.6 V and vdd at 1.2 V, so every terminal pair is 0.6 V
proc with_nodes {case} {
    global cases scratch
    set folder [file join $scratch $case]
    file mkdir $folder
    file copy -force [file join $cases $case sampler_samples.txt] $folder
    set names {v(vdd) v(inp) v(inn) v(outp) v(outn) v(p1d) v(p1db)}
    foreach side {xp xn} {
        foreach node {gate bottom top late pgate mid} {
            lappend names v($side.$node)
        }
    }
    set channel [open [file join $folder sampler_nodes.raw] w]
    puts $channel "Title: test\nNo. Variables: [expr {[llength $names] + 1}]\nNo. Points: 2\nVariables:\n\t0\ttime\ttime"
    set k 1
    foreach name $names {
        puts $channel "\t$k\t$name\tvoltage"
        incr k
    }
    puts $channel "Values:"
    foreach point {0 1} {
        puts $channel " $point\t${point}e-9"
        foreach name $names {
            puts $channel [expr {$name eq "v(vdd)" ? "\t1.2" : "\t0.6"}]
        }
    }
    close $channel
    return $folder
}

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
    lassign [post [with_nodes h3_60]] code output
    list $code [expr {abs([figure $output thd_db] + 60.0) <= 0.2}] [expr {abs([figure $output hd3_db] + 60.0) <= 0.2}]
} {0 1 1}

# the cascode's gate is vdd over a grounded bulk, so gate-bulk reads 1.0
test pairs-half-supply {every pair at 0.6 V on a 1.2 V supply reads 0.5} {
    lassign [post [with_nodes h3_60]] code output
    list $code [figure $output pair_ratio] [figure $output gate_bulk_ratio] [figure $output junction_ratio]
} {0 0.50000 1.00000 0.50000}

test no-nodes {samples without the node file fail} {
    lassign [post [file join $cases h3_60]] code output
    list $code [string match "*no raw file*" $output] [figure $output thd_db]
} {1 1 {}}

test second-and-third {second and third at -60 dBc each read -57} {
    lassign [post [with_nodes h2_h3]] code output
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

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
