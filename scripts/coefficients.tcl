# realised loop coefficients on the transistors: both integrators are driven
# open loop through a planned record of inputs and codes, and the steps of x1
# and y are fitted to
#   x1[n+1] - x1[n] = b1 u[n] - a1 v[n] - r y[n] - leak1 x1[n] + offset1
#   y[n+1] - y[n]   = c2 x1[n] + k (x1[n+1] - x1[n]) - leak2 y[n] + offset2
# with each coefficient split at the sign of its own signal

package require math::linearalgebra

set here [file dirname [file normalize [info script]]]
source [file join $here settling.tcl]

namespace eval coefficients {
    variable design {a1 0.5 b1 0.5065 r 0.0129 c2 1.0 k 2.0}
    variable period 50e-9
    variable idle 10

    # record layout in cycles, and the levels it visits
    variable warm 6
    variable hold 6
    variable transition 4
    variable wander 10
    variable level 0.5
    variable seed 20261220

    # hold codes: v sums to zero, so x1 stays near zero while y rests
    variable hold_codes {4 3 5 2 3 4}

    # the main run must find the warm-up's state again within this (FS)
    variable repeat_tolerance 1e-3

    # the loop keeps x1 within 0.2 FS and y within 0.6 FS, so a record that
    # strays beyond these bounds measures the integrators where the loop never
    # takes them, and fails
    variable range {x1 0.4 y 0.8}
}

# a finite number as ngspice writes it; nan and inf are not
proc coefficients::is_number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

proc coefficients::level_of {code} {
    return [expr {(2.0 * $code - 7) / 7.0}]
}

# park-miller generator, so the record is the same on every host
proc coefficients::random {stateName} {
    upvar 1 $stateName state
    set state [expr {($state * 16807) % 2147483647}]
    return [expr {double($state) / 2147483647}]
}

# the input that moves x1 from x1 to x1_next under code v at y, by design
proc coefficients::input_for {x1 x1_next v y} {
    variable design
    dict with design {}
    return [expr {($x1_next - $x1 + $a1 * $v + $r * $y) / $b1}]
}

# the planned record: per cycle the input u, the code, the segment and the
# state (x1, y) that the design values give at its start. Segments: warm,
# steer, zero, high, low (identical holds at y = 0, +level, -level), move
# and wander (random codes and x1). After the warm-up the plan continues from
# start, the state {x1 y} measured there, or from the design state
proc coefficients::plan {{start {}}} {
    variable design
    variable warm
    variable hold
    variable transition
    variable wander
    variable level
    variable seed
    variable hold_codes
    dict with design {}
    if {[llength $hold_codes] != $hold} {
        error "the hold pattern has [llength $hold_codes] codes for $hold cycles"
    }
    if {$start ne ""} {
        if {[llength $start] != 2} {
            error "the start state is not a pair {x1 y}: $start"
        }
        foreach value $start {
            if {![is_number $value]} {
                error "the start state holds a value that is not a number: $value"
            }
        }
    }

    # x1 steps of each transition: the ramp's sum moves y by c2 times it
    set ramp {0.25 0.5 0.25}
    while {[llength $ramp] < $transition} {
        lappend ramp 0.0
    }

    set steps {}
    foreach _ [lrepeat $warm 0] {
        lappend steps [list warm 0.0]
    }
    lappend steps [list steer 0.0]
    foreach {segment target} [list high $level zero 0.0 low [expr {-$level}]] {
        foreach _ [lrepeat $transition 0] {
            lappend steps [list move $target]
        }
        foreach _ [lrepeat $hold 0] {
            lappend steps [list $segment $target]
        }
    }
    foreach _ [lrepeat $wander 0] {
        lappend steps [list wander 0.0]
    }

    set state $seed
    set x1 0.0
    set y 0.0
    set inputs {}
    set codes {}
    set segments {}
    set states {}
    set hold_index 0
    set move_index 0
    foreach step $steps {
        lassign $step segment target
        switch -- $segment {
            steer {
                if {$start ne ""} {
                    lassign $start x1 y
                }
            }
            move {
                if {$move_index == 0} {
                    set x1_from $x1
                    set y_from $y
                }
                set swing [expr {($target - $y_from - ($c2 - $k) * $x1_from) / $c2}]
                set x1_next [expr {[lindex $ramp $move_index] * $swing}]
                incr move_index
                set hold_index 0
                set code [expr {int([random state] * 8)}]
            }
            wander {
                set x1_next [expr {0.36 * ([random state] - 0.5) - 0.3 * $y}]
                set code [expr {int([random state] * 8)}]
            }
            default {
                set code [lindex $hold_codes [expr {$hold_index % $hold}]]
                incr hold_index
                set move_index 0
                set x1_next 0.0
            }
        }

        # the first cycle after the warm-up keeps the last warm input, so the
        # sources stay exactly those of the warm-up until x1 is read, and its
        # code alone takes x1 as near zero as one unit allows
        if {$segment eq "steer"} {
            set u [lindex $inputs end]
            set code ""
            for {set other 0} {$other < 8} {incr other} {
                set trial [expr {abs($x1 + $b1 * $u - $a1 * [level_of $other] - $r * $y)}]
                if {$code eq "" || $trial < $nearest} {
                    set code $other
                    set nearest $trial
                }
            }
            set v [level_of $code]
        } else {
            # keep the input within 0.85 of full scale by trying the codes
            # nearest to the one drawn
            set v [level_of $code]
            set u [input_for $x1 $x1_next $v $y]
            if {abs($u) > 0.85} {
                set best ""
                for {set other 0} {$other < 8} {incr other} {
                    set trial [input_for $x1 $x1_next [level_of $other] $y]
                    if {abs($trial) <= 0.85 && ($best eq "" || abs($other - $code) < abs($best - $code))} {
                        set best $other
                    }
                }
                if {$best eq ""} {
                    error "no code keeps the input in range at cycle [llength $inputs]"
                }
                set code $best
                set v [level_of $code]
                set u [input_for $x1 $x1_next $v $y]
            }
        }

        lappend inputs $u
        lappend codes $code
        lappend segments $segment
        lappend states [list $x1 $y]
        set x1_step [expr {$b1 * $u - $a1 * $v - $r * $y}]
        set y [expr {$y + $c2 * $x1 + $k * $x1_step}]
        set x1 [expr {$x1 + $x1_step}]
    }
    lappend states [list $x1 $y]
    return [dict create inputs $inputs codes $codes segments $segments states $states]
}

# least squares of rows against targets, every column present; returns the
# solution and the rms of the residual
proc coefficients::solve {rows targets names} {
    if {[llength $rows] < 2 * [llength $names]} {
        error "[llength $rows] cycles are too few for [llength $names] unknowns"
    }
    foreach name $names column [math::linearalgebra::transpose $rows] {
        set energy 0.0
        foreach value $column {
            set energy [expr {$energy + $value * $value}]
        }
        if {$energy == 0} {
            error "no cycle excites $name"
        }
    }
    set solution [math::linearalgebra::leastSquaresSVD $rows $targets]
    set sum 0.0
    foreach row $rows target $targets {
        set error [expr {$target - [math::linearalgebra::dotproduct $row $solution]}]
        set sum [expr {$sum + $error * $error}]
    }
    return [list $solution [expr {sqrt($sum / [llength $rows])}]]
}

proc coefficients::positive {value} {
    return [expr {$value > 0 ? $value : 0.0}]
}

proc coefficients::negative {value} {
    return [expr {$value > 0 ? 0.0 : $value}]
}

proc coefficients::check_lengths {x1 y inputs levels} {
    set count [llength $inputs]
    if {[llength $levels] != $count || [llength $x1] != $count + 1 || [llength $y] != $count + 1} {
        error "the records disagree in length"
    }
    foreach value [concat $x1 $y $inputs $levels] {
        if {![is_number $value]} {
            error "the records hold a value that is not a number: $value"
        }
    }
    return $count
}

# both loop equations over the cycles listed in rows, from the per-cycle x1
# and y (n = 0..N), u and v (0..N-1). With resonator a list {high low}, r is
# taken as given instead of fitted
proc coefficients::fit {x1 y inputs levels rows {resonator {}}} {
    check_lengths $x1 $y $inputs $levels
    set first {}
    set first_target {}
    set second {}
    set second_target {}
    foreach n $rows {
        set u [lindex $inputs $n]
        set v [lindex $levels $n]
        set x [lindex $x1 $n]
        set dx [expr {[lindex $x1 [expr {$n + 1}]] - $x}]
        set yn [lindex $y $n]
        set dy [expr {[lindex $y [expr {$n + 1}]] - $yn}]
        set row [list [positive $u] [negative $u] [expr {-[positive $v]}] [expr {-[negative $v]}]]
        if {$resonator eq ""} {
            lappend row [expr {-[positive $yn]}] [expr {-[negative $yn]}]
            lappend first_target $dx
        } else {
            lassign $resonator r_high r_low
            lappend first_target [expr {$dx + $r_high * [positive $yn] + $r_low * [negative $yn]}]
        }
        lappend first [concat $row [list [expr {-$x}] 1.0]]
        lappend second [list [positive $x] [negative $x] [expr {$x > 0 ? $dx : 0.0}] [expr {$x > 0 ? 0.0 : $dx}] [expr {-$yn}] 1.0]
        lappend second_target $dy
    }

    if {$resonator eq ""} {
        lassign [solve $first $first_target {b1+ b1- a1+ a1- r+ r- leak1 offset1}] solution first_rms
        lassign $solution b1p b1n a1p a1n rp rn leak1 offset1
    } else {
        lassign [solve $first $first_target {b1+ b1- a1+ a1- leak1 offset1}] solution first_rms
        lassign $solution b1p b1n a1p a1n leak1 offset1
        lassign $resonator rp rn
    }
    lassign [solve $second $second_target {c2+ c2- k+ k- leak2 offset2}] solution second_rms
    lassign $solution c2p c2n kp kn leak2 offset2
    return [dict create a1 [list $a1p $a1n] b1 [list $b1p $b1n] r [list $rp $rn] \
        c2 [list $c2p $c2n] k [list $kp $kn] leak1 $leak1 offset1 $offset1 \
        leak2 $leak2 offset2 $offset2 first_rms $first_rms second_rms $second_rms]
}

# r from the three holds: every hold has the same codes and, but for r y,
# the same inputs, so cycle j of the high or low hold is compared with cycle j
# of the zero hold, and whatever the other terms leave behind cancels.
# fitted holds b1, a1, leak1 and offset1 from fit
proc coefficients::fit_resonator {x1 y inputs levels zero high low fitted} {
    check_lengths $x1 $y $inputs $levels
    if {[llength $high] != [llength $zero] || [llength $low] != [llength $zero]} {
        error "the holds differ in length"
    }
    lassign [dict get $fitted b1] b1p b1n
    lassign [dict get $fitted a1] a1p a1n
    set leak1 [dict get $fitted leak1]
    set offset1 [dict get $fitted offset1]

    # what is left of each x1 step once everything but r y is taken off
    set left {}
    foreach n [concat $zero $high $low] {
        set u [lindex $inputs $n]
        set v [lindex $levels $n]
        set x [lindex $x1 $n]
        set dx [expr {[lindex $x1 [expr {$n + 1}]] - $x}]
        dict set left $n [expr {$dx - $b1p * [positive $u] - $b1n * [negative $u] \
            + $a1p * [positive $v] + $a1n * [negative $v] + $leak1 * $x - $offset1}]
    }

    set rows {}
    set targets {}
    foreach reference $zero m $high n $low {
        if {[lindex $levels $m] != [lindex $levels $reference] || [lindex $levels $n] != [lindex $levels $reference]} {
            error "the holds differ in their codes at cycle $reference"
        }
        foreach other [list $m $n] {
            set y_other [lindex $y $other]
            set y_zero [lindex $y $reference]
            lappend rows [list [expr {[positive $y_zero] - [positive $y_other]}] \
                [expr {[negative $y_zero] - [negative $y_other]}]]
            lappend targets [expr {[dict get $left $other] - [dict get $left $reference]}]
        }
    }
    lassign [solve $rows $targets {r+ r-}] solution rms
    return [list $solution $rms [gap_sigma $rows $targets]]
}

# jackknife standard error of r+ - r-, leaving out one cycle of the holds (its
# two rows) at a time. The rows of one cycle share the zero hold's cycle, so
# their errors are correlated and the residual of the fit alone misstates it
proc coefficients::gap_sigma {rows targets} {
    set cycles [expr {[llength $rows] / 2}]
    if {$cycles < 3} {
        error "$cycles cycles of the holds are too few for the spread of r"
    }
    set gaps {}
    for {set j 0} {$j < $cycles} {incr j} {
        set first [expr {2 * $j}]
        set kept_rows [lreplace $rows $first [expr {$first + 1}]]
        set kept_targets [lreplace $targets $first [expr {$first + 1}]]
        lassign [solve $kept_rows $kept_targets {r+ r-}] solution
        lappend gaps [expr {[lindex $solution 0] - [lindex $solution 1]}]
    }
    set mean [expr {[tcl::mathop::+ {*}$gaps] / $cycles}]
    set sum 0.0
    foreach gap $gaps {
        set sum [expr {$sum + ($gap - $mean) ** 2}]
    }
    return [expr {sqrt(($cycles - 1.0) / $cycles * $sum)}]
}

# error of the worse end from the design value, and the gap between the ends, in percent
proc coefficients::errors {fitted} {
    variable design
    set result [dict create]
    foreach name {a1 b1 r c2 k} {
        set value [dict get $design $name]
        lassign [dict get $fitted $name] positive negative
        set worst [expr {max(abs($positive / $value - 1), abs($negative / $value - 1)) * 100}]
        set gap [expr {abs($positive - $negative) / $value * 100}]
        dict set result $name [list $worst $gap]
    }
    return $result
}

# the whole measurement: a1, b1, c2 and k from every cycle after the warm-up
# with r free, r from the holds, then the equations again with that r
proc coefficients::measure {x1 y inputs levels segments} {
    set rows {}
    foreach name {zero high low} {
        set $name {}
    }
    set n 0
    foreach segment $segments {
        if {$segment ne "warm"} {
            lappend rows $n
        }
        if {$segment in {zero high low}} {
            lappend $segment $n
        }
        incr n
    }

    # the first cycle of a hold follows the last x1 step of a transition, whose
    # sign differs from hold to hold, and it keeps a memory of that step (6e-4
    # FS at typical), so it is left out of the comparison
    set zero [lrange $zero 1 end]
    set high [lrange $high 1 end]
    set low [lrange $low 1 end]

    set fitted [fit $x1 $y $inputs $levels $rows]
    foreach _ {1 2} {
        lassign [fit_resonator $x1 $y $inputs $levels $zero $high $low $fitted] resonator resonator_rms gap_sigma
        set fitted [fit $x1 $y $inputs $levels $rows $resonator]
    }
    dict set fitted resonator_rms $resonator_rms
    dict set fitted gap_sigma $gap_sigma
    return $fitted
}

# x1[n] and y[n] for n = first..last in full scale: each is read 1 ns before
# the end of cycle n - 1, whose p2 made it
proc coefficients::sample {path first last full_scale} {
    variable period
    if {$first < 1} {
        error "x1\[$first\] lies before the record"
    }
    lassign [settling::read_pairs $path] x1_wave y_wave
    set x1 {}
    set y {}
    for {set n $first} {$n <= $last} {incr n} {
        set t [expr {$n * $period - 1e-9}]
        lappend x1 [expr {[settling::value_at $x1_wave $t] / $full_scale}]
        lappend y [expr {[settling::value_at $y_wave $t] / $full_scale}]
    }
    return [list $x1 $y]
}

# pwl text of a source that takes value k from time k period + shift on; a
# value equal to the last one adds no point, because every point is a
# breakpoint that would change the time steps
proc coefficients::pwl {values shift} {
    variable period
    set points [list 0 [lindex $values 0]]
    set k 0
    foreach value $values {
        if {$k > 0 && $value != [lindex $points end]} {
            set t [expr {$k * $period + $shift}]
            lappend points [format %.4e $t] [lindex $points end] [format %.4e [expr {$t + 0.2e-9}]] $value
        }
        incr k
    }
    return "pwl([join $points { }])"
}

# the input and select sources of a record, each holding its first value
# through the idle periods. u changes in the previous p2 and is sampled in
# p1; the units of a code are selected in p1 of its cycle and used in its p2
proc coefficients::sources {inputs codes vdd full_scale} {
    variable idle
    set positive {}
    set negative {}
    foreach u [concat [lrepeat $idle [lindex $inputs 0]] $inputs] {
        lappend positive [format %.6f [expr {0.54 + 0.5 * $u * $full_scale}]]
        lappend negative [format %.6f [expr {0.54 - 0.5 * $u * $full_scale}]]
    }
    set sources [list "vinp inp_src 0 [pwl $positive -15e-9]" "vinn inn_src 0 [pwl $negative -15e-9]"]
    for {set unit 0} {$unit < 7} {incr unit} {
        set selects {}
        foreach code [concat [lrepeat $idle [lindex $codes 0]] $codes] {
            lappend selects [expr {$unit < $code ? $vdd : 0}]
        }
        lappend sources "vsel$unit sel${unit}_src 0 [pwl $selects 7e-9]"
    }
    return $sources
}

# the largest gap between the state found again by the main run and the
# warm-up's own, which must stay within tolerance
proc coefficients::repeat_gap {start x1 y tolerance} {
    set gap 0.0
    foreach expected $start found [list $x1 $y] {
        if {![is_number $found]} {
            error "the main run's state is not a number: $found"
        }
        set gap [expr {max($gap, abs($found - $expected))}]
    }
    if {$gap > $tolerance} {
        error [format "the warm-up state did not repeat: %.2e FS apart" $gap]
    }
    return $gap
}

# every state that the fit uses must lie within range
proc coefficients::check_range {x1 y rows} {
    variable range
    foreach n $rows {
        foreach m [list $n [expr {$n + 1}]] {
            foreach name {x1 y} {
                set value [lindex [set $name] $m]
                if {abs($value) > [dict get $range $name]} {
                    error [format "%s\[%d\] = %.3f FS lies beyond %.2f FS, so the record is not valid" \
                        $name $m $value [dict get $range $name]]
                }
            }
        }
    }
}

# one run of the bench for the given record, its waves written to waves
proc coefficients::simulate {root inputs codes cycles name waves} {
    global env
    variable idle
    set full_scale [expr {$env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)}]
    set sources [sources $inputs $codes $env(SIGNOFF_VDD) $full_scale]
    set deck [spice::compose [file join $root benches coefficients.sp] $root \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) {lofas_int1 lofas_int2} \
        [list cycles $cycles idle $idle]]
    set deck [string map [list "\n.control\n" "\n[join $sources \n]\n\n.control\n" \
        coefficients_states.txt $waves] $deck]
    spice::run $env(SIGNOFF_DIR) $deck $name
    return [file join $env(SIGNOFF_DIR) $waves]
}

proc coefficients::main {} {
    global env here
    variable design
    variable idle
    variable warm
    variable repeat_tolerance
    set root [file dirname $here]
    source [file join $here spice.tcl]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREFP SIGNOFF_VREFN} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set full_scale [expr {$env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)}]

    # the warm-up runs on its own first and the plan starts from the state it
    # leaves, so the holds land on their levels whatever the first cycles do.
    # The main run repeats the warm-up exactly and must find that state again
    set warm_plan [plan]
    set path [simulate $root [lrange [dict get $warm_plan inputs] 0 [expr {$warm - 1}]] \
        [lrange [dict get $warm_plan codes] 0 [expr {$warm - 1}]] $warm \
        coefficients_warm coefficients_warm_states.txt]
    set start [sample $path [expr {$idle + $warm}] [expr {$idle + $warm}] $full_scale]
    set start [list [lindex $start 0 0] [lindex $start 1 0]]

    # main record
    set record [plan $start]
    set inputs [dict get $record inputs]
    set codes [dict get $record codes]
    set count [llength $inputs]
    set levels {}
    foreach code $codes {
        lappend levels [level_of $code]
    }
    set path [simulate $root $inputs $codes [expr {$count + 1}] coefficients coefficients_states.txt]
    lassign [sample $path $idle [expr {$idle + $count}] $full_scale] x1 y
    set gap [repeat_gap $start [lindex $x1 $warm] [lindex $y $warm] $repeat_tolerance]

    check_range $x1 $y [lsearch -all -not -exact [dict get $record segments] warm]
    set fitted [measure $x1 $y $inputs $levels [dict get $record segments]]

    foreach name {a1 b1 r c2 k} {
        lassign [dict get $fitted $name] high low
        puts [format "%s_high = %.5f" $name $high]
        puts [format "%s_low = %.5f" $name $low]
    }
    dict for {name pair} [errors $fitted] {
        lassign $pair worst gap_pct
        puts [format "%s_error_pct = %.3f" $name $worst]
        puts [format "%s_ends_pct = %.3f" $name $gap_pct]
    }
    # printed for the record and judged by no row
    puts [format "r_ends_uncertainty_pct = %.3f" [expr {[dict get $fitted gap_sigma] / [dict get $design r] * 100}]]
    foreach {name key} {x1_leak leak1 y_leak leak2 x1_offset offset1 y_offset offset2
        x1_residual_rms first_rms y_residual_rms second_rms r_residual_rms resonator_rms} {
        puts [format "%s = %.3e" $name [dict get $fitted $key]]
    }
    puts [format "warm_x1 = %.4f" [lindex $start 0]]
    puts [format "warm_y = %.4f" [lindex $start 1]]
    puts [format "warm_repeat = %.3e" $gap]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coefficients::main} message]} {
        puts stderr "coefficients: $message"
        exit 1
    }
}
