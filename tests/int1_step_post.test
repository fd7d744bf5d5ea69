package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases int1_step_post]
set scratch [file join [temporaryDirectory] int1_step_post.[pid]]

# a record like the bench's: clock rising at 10 ns, 120 ns held, 0.1 ns steps
proc record {name shape} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder int1_step_x1.txt] w]
    for {set k 0} {$k <= 1300} {incr k} {
        set t [expr {$k * 1e-10}]
        set clock [expr {$t < 9.9e-9 ? 0.0 : ($t > 10.1e-9 ? 1.2 : 1.2 * ($t - 9.9e-9) / 0.2e-9)}]
        set value [apply $shape [expr {$t - 10e-9}]]
        puts $channel [format "%.6e %.9e %.6e %.6e" $t $value $t $clock]
    }
    close $channel
    return $folder
}

proc post {folder} {
    global root env
    if {$folder eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set code [catch {exec [info nameofexecutable] [file join $root scripts int1_step_post.tcl] 2>@1} output]
    unset -nocomplain env(SIGNOFF_DIR)
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

# 2 ns time constant: 0.1% after 2 ln(1000) = 13.82 ns
test exponential-up {single pole, rising} {
    set folder [record up {t {expr {$t < 0 ? 0.1 : 0.1 + 0.3 * (1 - exp(-$t / 2e-9))}}}]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 13.82) < 0.1}] [expr {abs([figure $output step_mv] - 300) < 0.5}]
} {0 1 1}

test exponential-down {single pole, falling: same time, negative step} {
    set folder [record down {t {expr {$t < 0 ? 0.1 : 0.1 - 0.3 * (1 - exp(-$t / 2e-9))}}}]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 13.82) < 0.1}] [expr {abs([figure $output step_mv] + 300) < 0.5}]
} {0 1 1}

test slower-pole {4 ns time constant doubles the time} {
    set folder [record slow {t {expr {$t < 0 ? 0.1 : 0.1 + 0.3 * (1 - exp(-$t / 4e-9))}}}]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 27.63) < 0.1}]
} {0 1}

# a 1 mV blip outside the 0.3 mV band, once early and large, once late and small:
# the figure is the last exit from the band in both orders
test late-blip {small excursion after a large one} {
    set folder [record late {t {expr {$t < 0 ? 0.0 : 0.3 * (1 - exp(-$t / 1e-9)) + ($t > 5e-9 && $t < 6e-9 ? 3e-3 : 0) + ($t > 17e-9 && $t < 18e-9 ? 1e-3 : 0)}}}]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 18.0) < 0.15}]
} {0 1}

test early-blip {large excursion after a small one} {
    set folder [record early {t {expr {$t < 0 ? 0.0 : 0.3 * (1 - exp(-$t / 1e-9)) + ($t > 5e-9 && $t < 6e-9 ? 1e-3 : 0) + ($t > 17e-9 && $t < 18e-9 ? 3e-3 : 0)}}}]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 18.0) < 0.15}]
} {0 1}

test phase-ends {a record that runs past the end of the phase fails} {
    set folder [record short {t {expr {$t < 0 ? 0.1 : 0.1 + 0.3 * (1 - exp(-$t / 2e-9))}}}]
    set path [file join $folder int1_step_x1.txt]
    set channel [open $path a]
    puts $channel "1.31e-07 0.4 1.31e-07 0.0"
    close $channel
    lassign [post $folder] code output
    list $code [string match "*falls again*" $output] [figure $output settle_ns]
} {1 1 {}}

test missing {no waveform file fails} {
    lassign [post [file join $cases nowhere]] code output
    list $code [figure $output settle_ns]
} {1 {}}

test no-folder {SIGNOFF_DIR unset fails} {
    lassign [post ""] code output
    list $code [figure $output settle_ns]
} {1 {}}

test garbled {a nan in the clock column fails} {
    lassign [post [file join $cases garbled]] code output
    list $code [figure $output settle_ns]
} {1 {}}

test flat-clock {a clock that never rises fails} {
    lassign [post [file join $cases flat_clock]] code output
    list $code [figure $output settle_ns]
} {1 {}}

file delete -force $scratch
cleanupTests
