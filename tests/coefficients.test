package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts coefficients.tcl]

# the loop equations run through the plan, with coefficients that may differ
# at the two ends of their own signal, and with leaks and offsets
# with start, x1 and y jump to it at the end of the warm-up, as at slow
proc record {values {start {}}} {
    set defaults {leak1 0.0 offset1 0.0 leak2 0.0 offset2 0.0}
    dict with defaults {}
    dict with values {}
    set plan [coefficients::plan $start]
    set x1 0.0
    set y 0.0
    set x1_record [list $x1]
    set y_record [list $y]
    set levels {}
    foreach u [dict get $plan inputs] code [dict get $plan codes] segment [dict get $plan segments] {
        if {$segment eq "steer" && $start ne ""} {
            lassign $start x1 y
            lset x1_record end $x1
            lset y_record end $y
        }
        set v [coefficients::level_of $code]
        lappend levels $v
        set b1 [expr {$u > 0 ? $b1p : $b1n}]
        set a1 [expr {$v > 0 ? $a1p : $a1n}]
        set r [expr {$y > 0 ? $rp : $rn}]
        set x1_next [expr {$x1 + $b1 * $u - $a1 * $v - $r * $y - $leak1 * $x1 + $offset1}]
        set c2 [expr {$x1 > 0 ? $c2p : $c2n}]
        set k [expr {$x1 > 0 ? $kp : $kn}]
        set y [expr {$y + $c2 * $x1 + $k * ($x1_next - $x1) - $leak2 * $y + $offset2}]
        set x1 $x1_next
        lappend x1_record $x1
        lappend y_record $y
    }
    return [list $x1_record $y_record [dict get $plan inputs] $levels [dict get $plan segments]]
}

set ideal {b1p 0.5065 b1n 0.5065 a1p 0.5 a1n 0.5 rp 0.0129 rn 0.0129 c2p 1.0 c2n 1.0 kp 2.0 kn 2.0}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance}
}

proc ends {fitted name} {
    lassign [dict get $fitted $name] high low
    format "%.5f %.5f" $high $low
}

test ideal {the design values come back at both ends, with no leak} {
    set fitted [coefficients::measure {*}[record $ideal]]
    set result {}
    foreach name {a1 b1 r c2 k} value {0.5 0.5065 0.0129 1.0 2.0} {
        lassign [dict get $fitted $name] high low
        lappend result [near $high $value] [near $low $value]
    }
    lappend result [near [dict get $fitted leak1] 0] [near [dict get $fitted leak2] 0]
} {1 1 1 1 1 1 1 1 1 1 1 1}

test ends-apart {each end's own value comes back beside leaks and offsets} {
    set values [dict merge $ideal {b1p 0.51 b1n 0.50 a1p 0.495 a1n 0.505 rp 0.014 rn 0.012
        c2p 0.97 c2n 1.03 kp 2.05 kn 1.95 leak1 -0.03 offset1 3e-4 leak2 0.01 offset2 -1e-3}]
    set fitted [coefficients::measure {*}[record $values]]
    list [ends $fitted a1] [ends $fitted b1] [ends $fitted r] [ends $fitted c2] [ends $fitted k] \
        [format %.4f [dict get $fitted leak1]] [format %.4f [dict get $fitted leak2]] \
        [format %.1e [dict get $fitted offset1]] [format %.1e [dict get $fitted offset2]]
} {{0.49500 0.50500} {0.51000 0.50000} {0.01400 0.01200} {0.97000 1.03000} {2.05000 1.95000} -0.0300 0.0100 3.0e-04 -1.0e-03}

test ends-swapped {the same ends the other way round} {
    set values [dict merge $ideal {rp 0.012 rn 0.014 a1p 0.505 a1n 0.495}]
    set fitted [coefficients::measure {*}[record $values]]
    list [ends $fitted r] [ends $fitted a1]
} {{0.01200 0.01400} {0.50500 0.49500}}

test residuals {an exact record leaves no residual} {
    set fitted [coefficients::measure {*}[record $ideal]]
    list [expr {[dict get $fitted first_rms] < 1e-12}] [expr {[dict get $fitted second_rms] < 1e-12}] \
        [expr {[dict get $fitted resonator_rms] < 1e-12}]
} {1 1 1}

test half-gain {a c2 of half its value reads 50% off} {
    set fitted [coefficients::measure {*}[record [dict merge $ideal {c2p 0.5 c2n 0.5}]]]
    lassign [dict get [coefficients::errors $fitted] c2] worst gap
    list [near $worst 50.0 1e-3] [near $gap 0.0 1e-3]
} {1 1}

test double-resonator {an r of twice its value reads 100% off} {
    set fitted [coefficients::measure {*}[record [dict merge $ideal {rp 0.0258 rn 0.0258}]]]
    lassign [dict get [coefficients::errors $fitted] r] worst gap
    list [near $worst 100.0 1e-3] [near $gap 0.0 1e-3]
} {1 1}

# x1 stepped by the first equation alone, with y where the plan puts it: an
# integrator of the wrong sign runs away open loop, but the first equation
# still holds cycle by cycle. extra adds its own step to x1 in the cycles it
# names
proc held {values {extra {}}} {
    set defaults {leak1 0.0 offset1 0.0}
    dict with defaults {}
    dict with values {}
    set plan [coefficients::plan]
    set x1 0.0
    set x1_record [list $x1]
    set y_record {}
    set levels {}
    set n 0
    foreach u [dict get $plan inputs] code [dict get $plan codes] state [lrange [dict get $plan states] 0 end-1] {
        if {[dict exists $extra $n]} {
            set x1 [expr {$x1 + [dict get $extra $n]}]
        }
        incr n
        set y [lindex $state 1]
        lappend y_record $y
        set v [coefficients::level_of $code]
        lappend levels $v
        set b1 [expr {$u > 0 ? $b1p : $b1n}]
        set a1 [expr {$v > 0 ? $a1p : $a1n}]
        set r [expr {$y > 0 ? $rp : $rn}]
        set x1 [expr {$x1 + $b1 * $u - $a1 * $v - $r * $y - $leak1 * $x1 + $offset1}]
        lappend x1_record $x1
    }
    lappend y_record [lindex [dict get $plan states] end 1]
    return [list $x1_record $y_record [dict get $plan inputs] $levels [dict get $plan segments]]
}

proc segment {segments name} {
    lsearch -all $segments $name
}

test swapped-resonator {an r of the wrong sign reads negative at both ends} {
    lassign [held [dict merge $ideal {rp -0.0129 rn -0.0129}]] x1 y inputs levels segments
    set fitted {b1 {0.5065 0.5065} a1 {0.5 0.5} leak1 0.0 offset1 0.0}
    lassign [coefficients::fit_resonator $x1 $y $inputs $levels [segment $segments zero] \
        [segment $segments high] [segment $segments low] $fitted] resonator
    format "%.5f %.5f" {*}$resonator
} {-0.01290 -0.01290}

test resonator-ends {r at each end of y, in both orders} {
    set result {}
    foreach pair {{0.0135 0.0125} {0.0125 0.0135}} {
        lassign $pair rp rn
        lassign [held [dict merge $ideal [list rp $rp rn $rn]]] x1 y inputs levels segments
        set fitted {b1 {0.5065 0.5065} a1 {0.5 0.5} leak1 0.0 offset1 0.0}
        lassign [coefficients::fit_resonator $x1 $y $inputs $levels [segment $segments zero] \
            [segment $segments high] [segment $segments low] $fitted] resonator
        lappend result [format "%.5f %.5f" {*}$resonator]
    }
    set result
} {{0.01350 0.01250} {0.01250 0.01350}}

test resonator-cancels {a wrong a1 or offset cancels between the holds} {
    lassign [held [dict merge $ideal {a1p 0.52 a1n 0.48 offset1 2e-4}]] x1 y inputs levels segments
    set fitted {b1 {0.5065 0.5065} a1 {0.5 0.5} leak1 0.0 offset1 0.0}
    lassign [coefficients::fit_resonator $x1 $y $inputs $levels [segment $segments zero] \
        [segment $segments high] [segment $segments low] $fitted] resonator
    format "%.5f %.5f" {*}$resonator
} {0.01290 0.01290}

test gap-exact {an exact record leaves no spread in the gap of r} {
    set fitted [coefficients::measure {*}[record $ideal]]
    expr {[dict get $fitted gap_sigma] < 1e-12}
} 1

# y rests at exactly +-0.5 and 0, so one extra step d in one of the 5
# compared cycles moves that cycle's r by 2 d: the gap moves by 2 d / 5, and
# the jackknife's standard error of the mean is 2 d / 5 as well (0.310% of r
# for d = 1e-4)
test gap-spread {one cycle off by a known step, in the high hold and then in the low one} {
    set result {}
    foreach segment {high low} {
        set cycle [lindex [segment [dict get [coefficients::plan] segments] $segment] 3]
        lassign [held $ideal [list $cycle 1e-4]] x1 y inputs levels segments
        set fitted {b1 {0.5065 0.5065} a1 {0.5 0.5} leak1 0.0 offset1 0.0}
        lassign [coefficients::fit_resonator $x1 $y $inputs $levels [lrange [segment $segments zero] 1 end] \
            [lrange [segment $segments high] 1 end] [lrange [segment $segments low] 1 end] $fitted] resonator rms sigma
        lassign $resonator high low
        lappend result [format %.3f [expr {($high - $low) / 0.0129 * 100}]] [format %.4f [expr {$sigma / 0.0129 * 100}]]
    }
    set result
} {-0.310 0.3101 -0.310 0.3101}

test gap-few {two cycles of the holds cannot give a spread} {
    list [catch {coefficients::gap_sigma {{-0.5 0} {0 0.5} {-0.5 0} {0 0.5}} {0.006 0.006 0.006 0.006}} message] $message
} {1 {2 cycles of the holds are too few for the spread of r}}

test swapped-dac {a dac of the wrong sign reads a negative a1} {
    lassign [held [dict merge $ideal {a1p -0.5 a1n -0.5}]] x1 y inputs levels segments
    set rows {}
    foreach n [segment $segments *] {
        if {[lindex $segments $n] ne "warm"} {
            lappend rows $n
        }
    }
    ends [coefficients::fit $x1 $y $inputs $levels $rows] a1
} {-0.50000 -0.50000}

# the worse end is taken whichever end it is, and the gap is the same
test worse-high {the high end is the worse one} {
    set fitted [dict create a1 {0.5 0.5} b1 {0.5065 0.5065} r {0.0129 0.0129} c2 {0.97 0.99} k {2.0 2.0}]
    lassign [dict get [coefficients::errors $fitted] c2] worst gap
    list [near $worst 3.0 1e-9] [near $gap 2.0 1e-9]
} {1 1}

test worse-low {the low end is the worse one} {
    set fitted [dict create a1 {0.5 0.5} b1 {0.5065 0.5065} r {0.0129 0.0129} c2 {0.99 0.97} k {2.0 2.0}]
    lassign [dict get [coefficients::errors $fitted] c2] worst gap
    list [near $worst 3.0 1e-9] [near $gap 2.0 1e-9]
} {1 1}

test lengths {records of different lengths fail} {
    lassign [record $ideal] x1 y inputs levels segments
    list [catch {coefficients::measure [lrange $x1 0 end-1] $y $inputs $levels $segments} message] $message
} {1 {the records disagree in length}}

test garbled {a value that is not a number fails} {
    lassign [record $ideal] x1 y inputs levels segments
    list [catch {coefficients::measure [lreplace $x1 20 20 nan] $y $inputs $levels $segments} message] $message
} {1 {the records hold a value that is not a number: nan}}

test unexcited {an input that never goes negative fails} {
    lassign [record $ideal] x1 y inputs levels segments
    set positive {}
    foreach u $inputs {
        lappend positive [expr {abs($u) + 0.01}]
    }
    list [catch {coefficients::measure $x1 $y $positive $levels $segments} message] $message
} {1 {no cycle excites b1-}}

test holds-unequal {holds with different codes fail} {
    lassign [record $ideal] x1 y inputs levels segments
    set high [lsearch -all $segments high]
    set levels [lreplace $levels [lindex $high 2] [lindex $high 2] 1.0]
    list [catch {coefficients::measure $x1 $y $inputs $levels $segments} message] \
        [string match "the holds differ in their codes*" $message]
} {1 1}

test holds-missing {a record without a low hold fails} {
    lassign [record $ideal] x1 y inputs levels segments
    set segments [string map {low wander} $segments]
    list [catch {coefficients::measure $x1 $y $inputs $levels $segments} message] $message
} {1 {the holds differ in length}}

test plan-holds {the holds repeat one pattern with x1 at zero and y at its level} {
    set plan [coefficients::plan]
    set result {}
    foreach segment {zero high low} level {0.0 0.5 -0.5} {
        set codes {}
        set resting 1
        foreach n [lsearch -all [dict get $plan segments] $segment] {
            lappend codes [lindex [dict get $plan codes] $n]
            lassign [lindex [dict get $plan states] $n] x1 y
            if {![near $x1 0.0 1e-9] || ![near $y $level 1e-9]} {
                set resting 0
            }
        }
        lappend result $codes $resting
    }
    set result
} {{4 3 5 2 3 4} 1 {4 3 5 2 3 4} 1 {4 3 5 2 3 4} 1}

test plan-range {the plan keeps u, x1 and y in range and repeats itself} {
    set plan [coefficients::plan]
    set inputs 0
    foreach u [dict get $plan inputs] {
        set inputs [expr {max($inputs, abs($u))}]
    }
    set x1_most 0
    set y_most 0
    foreach state [dict get $plan states] {
        lassign $state x1 y
        set x1_most [expr {max($x1_most, abs($x1))}]
        set y_most [expr {max($y_most, abs($y))}]
    }
    list [llength [dict get $plan inputs]] [expr {$inputs <= 0.85}] [expr {$x1_most <= 0.3}] \
        [expr {$y_most <= 0.7}] [expr {[coefficients::plan] eq $plan}]
} {47 1 1 1 1}

# the warm-up leaves x1 and y elsewhere at slow: from there the plan must
# still bring the holds to their levels, with x1 at zero
test plan-start {the holds reach their levels from a measured start of either sign} {
    set result {}
    foreach start {{0.0876 0.41} {-0.05 -0.3}} {
        set plan [coefficients::plan $start]
        set resting 1
        foreach segment {zero high low} level {0.0 0.5 -0.5} {
            foreach n [lsearch -all [dict get $plan segments] $segment] {
                lassign [lindex [dict get $plan states] $n] x1 y
                if {![near $x1 0.0 1e-9] || ![near $y $level 1e-9]} {
                    set resting 0
                }
            }
        }
        set steer [lsearch [dict get $plan segments] steer]
        lappend result $resting [lindex [dict get $plan states] $steer]
    }
    set result
} {1 {0.0876 0.41} 1 {-0.05 -0.3}}

test plan-warm {the warm cycles and the steering input are the same from any start} {
    set plan [coefficients::plan]
    set moved [coefficients::plan {0.0876 0.41}]
    set warm [lsearch -all [dict get $plan segments] warm]
    set steer [lsearch [dict get $moved segments] steer]
    list [llength $warm] \
        [expr {[lrange [dict get $plan inputs] 0 $steer] eq [lrange [dict get $moved inputs] 0 $steer]}] \
        [expr {[lrange [dict get $plan codes] 0 [expr {$steer - 1}]] eq [lrange [dict get $moved codes] 0 [expr {$steer - 1}]]}] \
        [expr {[lindex [dict get $moved inputs] $steer] == [lindex [dict get $moved inputs] $steer-1]}]
} {6 1 1 1}

# x1 + b1 u - r y is 0.1537 from the first start and -0.0109 from the second,
# so codes 5 and 3 bring x1 nearest zero
test plan-steer {the steering code takes x1 nearest zero} {
    set result {}
    foreach start {{0.0876 0.41} {-0.0876 -0.41}} {
        set plan [coefficients::plan $start]
        set steer [lsearch [dict get $plan segments] steer]
        lassign [lindex [dict get $plan states] $steer+1] x1
        lappend result [lindex [dict get $plan codes] $steer] [format %.4f $x1]
    }
    set result
} {5 -0.0605 3 0.0605}

test plan-start-garbled {a start that is not a pair of numbers fails} {
    list [catch {coefficients::plan {nan 0.1}} first] $first [catch {coefficients::plan {0.1}} second] $second
} {1 {the start state holds a value that is not a number: nan} 1 {the start state is not a pair {x1 y}: 0.1}}

test start-measured {the coefficients come back from a record that jumps in the warm-up} {
    set values [dict merge $ideal {b1p 0.51 b1n 0.50 a1p 0.495 a1n 0.505 rp 0.014 rn 0.012
        c2p 0.97 c2n 1.03 kp 2.05 kn 1.95 leak1 -0.01 offset1 1e-3}]
    set fitted [coefficients::measure {*}[record $values {0.0876 0.41}]]
    list [ends $fitted a1] [ends $fitted b1] [ends $fitted r] [ends $fitted c2] [ends $fitted k]
} {{0.49500 0.50500} {0.51000 0.50000} {0.01400 0.01200} {0.97000 1.03000} {2.05000 1.95000}}

test repeat-gap {the larger gap of x1 and y, in both orders} {
    list [format %.1e [coefficients::repeat_gap {0.1 0.4} 0.1002 0.3995 1e-3]] \
        [format %.1e [coefficients::repeat_gap {0.1 0.4} 0.1005 0.3998 1e-3]]
} {5.0e-04 5.0e-04}

test repeat-missed {a state that did not repeat fails, whichever sign} {
    list [catch {coefficients::repeat_gap {0.1 0.4} 0.1 0.398 1e-3} first] $first \
        [catch {coefficients::repeat_gap {0.1 0.4} 0.098 0.4 1e-3} second] $second
} {1 {the warm-up state did not repeat: 2.00e-03 FS apart} 1 {the warm-up state did not repeat: 2.00e-03 FS apart}}

test repeat-garbled {a state that is not a number fails} {
    list [catch {coefficients::repeat_gap {0.1 0.4} nan 0.4 1e-3} message] $message
} {1 {the main run's state is not a number: nan}}

test range-kept {a record within range passes, and states outside the rows are not judged} {
    coefficients::check_range {0.0 0.39 -0.39 0.9} {0.0 0.79 -0.79 2.0} {0 1}
} {}

test range-left {x1 or y beyond its range fails, at either sign} {
    set result {}
    foreach x1 {{0.0 0.41} {0.0 -0.41} {0.0 0.1}} y {{0.0 0.1} {0.0 0.1} {0.0 -1.28}} {
        catch {coefficients::check_range $x1 $y {0}} message
        lappend result $message
    }
    set result
} {{x1[1] = 0.410 FS lies beyond 0.40 FS, so the record is not valid} {x1[1] = -0.410 FS lies beyond 0.40 FS, so the record is not valid} {y[1] = -1.280 FS lies beyond 0.80 FS, so the record is not valid}}

# the minimal standard generator reaches 1043618065 after 10000 draws from 1
test random {the generator's known state after 10000 draws} {
    set state 1
    set first [coefficients::random state]
    for {set n 1} {$n < 10000} {incr n} {
        coefficients::random state
    }
    list [format %.9f $first] $state
} {0.000007826 1043618065}

test levels {codes map to the quantizer's levels} {
    list [coefficients::level_of 0] [format %.4f [coefficients::level_of 4]] [coefficients::level_of 7]
} {-1.0 0.1429 1.0}

test input {the input that makes a given x1 step} {
    format %.6f [coefficients::input_for 0.1 0.2 0.5 0.4]
} [format %.6f [expr {(0.1 + 0.25 + 0.0129 * 0.4) / 0.5065}]]

test source {a pwl source changes one edge after each period, shifted} {
    coefficients::pwl {0.1 0.2} -15e-9
} {pwl(0 0.1 3.5000e-08 0.1 3.5200e-08 0.2)}

test source-steady {a value that does not change adds no point} {
    coefficients::pwl {0.1 0.1 0.2 0.2} 7e-9
} {pwl(0 0.1 1.0700e-07 0.1 1.0720e-07 0.2)}

# u = 0.5 of 0.6 V full scale is 0.15 V either side of 0.54 V, and code 2
# selects units 0 and 1
test sources {input and selects of a two-cycle record} {
    set sources [coefficients::sources {0.5 -0.5} {2 5} 1.2 0.6]
    list [llength $sources] [lindex $sources 0] [lindex $sources 1] [lindex $sources 2] [lindex $sources 4]
} [list 9 "vinp inp_src 0 pwl(0 0.690000 5.3500e-07 0.690000 5.3520e-07 0.390000)" \
    "vinn inn_src 0 pwl(0 0.390000 5.3500e-07 0.390000 5.3520e-07 0.690000)" \
    "vsel0 sel0_src 0 pwl(0 1.2)" "vsel2 sel2_src 0 pwl(0 0 5.5700e-07 0 5.5720e-07 1.2)"]

# x1 at the end of the warm-up is read 1 ns before the steering cycle starts;
# the first point where the two records may differ must lie after that
test sources-repeat {the warm-up's sources are those of the main run until x1 is read} {
    set plan [coefficients::plan {0.0876 0.41}]
    set steer [lsearch [dict get $plan segments] steer]
    set read [expr {($coefficients::idle + $steer) * $coefficients::period - 1e-9}]
    set warm [coefficients::sources [lrange [dict get $plan inputs] 0 $steer-1] \
        [lrange [dict get $plan codes] 0 $steer-1] 1.2 0.6]
    set main [coefficients::sources [dict get $plan inputs] [dict get $plan codes] 1.2 0.6]
    set result {}
    foreach short $warm long $main {
        regexp {pwl\((.*)\)} $short -> short_points
        regexp {pwl\((.*)\)} $long -> long_points
        set common [llength $short_points]
        set same [expr {[lrange $long_points 0 $common-1] eq $short_points}]
        set later [expr {[llength $long_points] == $common || [lindex $long_points $common] > $read}]
        lappend result [expr {$same && $later}]
    }
    set result
} {1 1 1 1 1 1 1 1 1}

set cases [file join $root tests cases]

test garbled-record {a nan in the waveform fails} {
    list [catch {coefficients::sample [file join $cases coefficients_nan.txt] 1 1 0.6} message] \
        [string match "*not a list of numbers*" $message]
} {1 1}

test missing-record {no waveform file fails} {
    list [catch {coefficients::sample [file join $cases coefficients_nowhere.txt] 1 1 0.6} message] \
        [string match "no waveform file*" $message]
} {1 1}

# x1 rises 1 V and y falls 1 V every microsecond
test sampled {x1[n] and y[n] are read 1 ns before the end of cycle n - 1, in full scale} {
    lassign [coefficients::sample [file join $cases coefficients_ramp.txt] 1 3 0.5] x1 y
    list [llength $x1] [format %.4f [lindex $x1 0]] [format %.4f [lindex $x1 2]] [format %.4f [lindex $y 1]]
} {3 0.0980 0.2980 -0.1980}

test before-record {x1[0] lies before the record} {
    list [catch {coefficients::sample nowhere 0 3 0.5} message] $message
} {1 {x1[0] lies before the record}}

cleanupTests
