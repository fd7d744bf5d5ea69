package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases int1_step_post]
set scratch [file join [temporaryDirectory] int1_step_post.[pid]]

# a record like the bench's, 0.1 ns steps: the clock rises at 10 ns and is
# held for 120 ns, then rises again at 140 ns and is held to the end at 270 ns.
# Each shape gives the signal against the time from its own phase's edge, and
# the second starts from where the first ends
proc record {name first second {second_rise 140e-9}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder int1_step_x1.txt] w]
    for {set k 0} {$k <= 2700} {incr k} {
        set t [expr {$k * 1e-10}]
        set clock [expr {min(edge($t, 10e-9), 1.0 - edge($t, 130e-9)) + edge($t, $second_rise)}]
        if {$t < $second_rise} {
            set value [apply $first [expr {$t - 10e-9}]]
        } else {
            set value [apply $second [expr {$t - $second_rise}]]
        }
        puts $channel [format "%.6e %.9e %.6e %.6e" $t $value $t [expr {1.2 * $clock}]]
    }
    close $channel
    return $folder
}

# 0 before an edge at t0, 1 after it, with a 0.2 ns ramp
proc tcl::mathfunc::edge {t t0} {
    expr {$t < $t0 - 0.1e-9 ? 0.0 : ($t > $t0 + 0.1e-9 ? 1.0 : ($t - $t0 + 0.1e-9) / 0.2e-9)}
}

# single poles from 0.1 V up by 0.3 V and back down, time constants in s
proc up {tau} {
    list t [format {expr {$t < 0 ? 0.1 : 0.1 + 0.3 * (1 - exp(-$t / %s))}} $tau]
}
proc down {tau} {
    list t [format {expr {$t < 0 ? 0.4 : 0.4 - 0.3 * (1 - exp(-$t / %s))}} $tau]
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
test exponential {single poles up and down: the same time, steps of both signs} {
    set folder [record both [up 2e-9] [down 2e-9]]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 13.82) < 0.1}] \
        [expr {abs([figure $output settle_rise_ns] - 13.82) < 0.1}] \
        [expr {abs([figure $output settle_fall_ns] - 13.82) < 0.1}] \
        [expr {abs([figure $output step_rise_mv] - 300) < 0.5}] \
        [expr {abs([figure $output step_fall_mv] + 300) < 0.5}]
} {0 1 1 1 1 1}

# a 4 ns time constant doubles the time; the worse step is the figure in
# either order and whichever way it goes
test slower-fall {the falling step second and slower} {
    set folder [record slow_fall [up 2e-9] [down 4e-9]]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 27.63) < 0.1}] \
        [expr {abs([figure $output settle_rise_ns] - 13.82) < 0.1}] \
        [expr {abs([figure $output settle_fall_ns] - 27.63) < 0.1}]
} {0 1 1 1}

test slower-rise {the rising step second and slower} {
    set folder [record slow_rise [down 2e-9] [up 4e-9]]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 27.63) < 0.1}] \
        [expr {abs([figure $output settle_rise_ns] - 27.63) < 0.1}] \
        [expr {abs([figure $output settle_fall_ns] - 13.82) < 0.1}]
} {0 1 1 1}

test slower-first {the slower step first} {
    set folder [record slow_first [up 4e-9] [down 2e-9]]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 27.63) < 0.1}] \
        [expr {abs([figure $output settle_fall_ns] - 13.82) < 0.1}]
} {0 1 1}

# a 1 mV blip outside the 0.3 mV band, once early and large, once late and small:
# the figure is the last exit from the band in both orders
test late-blip {small excursion after a large one} {
    set folder [record late {t {expr {$t < 0 ? 0.0 : 0.3 * (1 - exp(-$t / 1e-9)) + ($t > 5e-9 && $t < 6e-9 ? 3e-3 : 0) + ($t > 17e-9 && $t < 18e-9 ? 1e-3 : 0)}}} \
        {t {expr {$t < 0 ? 0.3 : 0.3 - 0.3 * (1 - exp(-$t / 1e-9))}}}]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 18.0) < 0.15}]
} {0 1}

test early-blip {large excursion after a small one} {
    set folder [record early {t {expr {$t < 0 ? 0.0 : 0.3 * (1 - exp(-$t / 1e-9)) + ($t > 5e-9 && $t < 6e-9 ? 1e-3 : 0) + ($t > 17e-9 && $t < 18e-9 ? 3e-3 : 0)}}} \
        {t {expr {$t < 0 ? 0.3 : 0.3 - 0.3 * (1 - exp(-$t / 1e-9))}}}]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_ns] - 18.0) < 0.15}]
} {0 1}

# the settled value of the first phase is taken before its end, not from the
# low level that follows: 0.3 V off in the gap would miss the band at once
test gap-ignored {the signal between the phases does not count} {
    set folder [record gap {t {expr {$t < 0 ? 0.1 : ($t > 120.1e-9 ? 0.7 : 0.1 + 0.3 * (1 - exp(-$t / 2e-9)))}}} [down 2e-9]]
    lassign [post $folder] code output
    list $code [expr {abs([figure $output settle_rise_ns] - 13.82) < 0.1}]
} {0 1}

test one-way {two rising steps and no falling one fail} {
    set folder [record one_way [up 2e-9] [up 2e-9]]
    lassign [post $folder] code output
    list $code [string match "*no falling step*" $output] [figure $output settle_ns]
} {1 1 {}}

# an unheld phase of 23 ns gives a final value that still moves
test short-phase {a phase shorter than 100 ns fails} {
    set folder [record short [up 2e-9] [down 2e-9] 247e-9]
    lassign [post $folder] code output
    list $code [string match "*less than*" $output] [figure $output settle_ns]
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
