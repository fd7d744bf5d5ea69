# coefficients bench: plans a sequence of inputs and codes from the ideal loop,
# drives both integrators through it in ngspice, and fits the loop equations
#   x1[n+1] - x1[n] = b1 u[n] - a1 v[n] - r y[n]
#   y[n+1] - y[n]   = c2 x1[n] + k (x1[n+1] - x1[n])
# separately at the two ends of each coefficient's own signal

package require math::linearalgebra

set here [file dirname [file normalize [info script]]]
source [file join $here settling.tcl]

namespace eval coefficients {
    variable design {a1 0.5 b1 0.5065 r 0.0129 c2 1.0 k 2.0}
    variable scale 0.5
    variable period 50e-9
}

# the quantizer: v = (2 c - 7) / 7 from y / g, thresholds at (j - 4) 2/7
proc coefficients::quantize {y} {
    variable scale
    set code [expr {int(floor($y / $scale * 3.5 + 4.0))}]
    return [expr {max(0, min(7, $code))}]
}

# codes and inputs of the ideal loop for u[n]; returns {codes states}
proc coefficients::plan {inputs} {
    variable design
    dict with design {}
    set x1 0.0
    set y 0.0
    set code 4
    set codes {}
    set states {}
    foreach u $inputs {
        lappend codes $code
        lappend states [list $x1 $y]
        set v [expr {(2.0 * $code - 7) / 7.0}]
        set x1_next [expr {$x1 + $b1 * $u - $a1 * $v - $r * $y}]
        set y [expr {$y + $c2 * $x1 + $k * ($x1_next - $x1)}]
        set x1 $x1_next
        set code [quantize $y]
    }
    return [list $codes $states]
}

# least squares of rows against targets, every column present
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
    return [math::linearalgebra::leastSquaresSVD $rows $targets]
}

# fits both equations from the per-cycle x1, y (n = 0..N), u and v (0..N-1);
# each coefficient gets a value at the positive and at the negative end of
# its own signal: b1 by u, a1 by v, r by y, c2 and k by x1
proc coefficients::fit {x1 y inputs levels} {
    set count [llength $inputs]
    if {[llength $levels] != $count || [llength $x1] != $count + 1 || [llength $y] != $count + 1} {
        error "the records disagree in length"
    }
    set first {}
    set first_target {}
    set second {}
    set second_target {}
    for {set n 0} {$n < $count} {incr n} {
        set u [lindex $inputs $n]
        set v [lindex $levels $n]
        set x [lindex $x1 $n]
        set dx [expr {[lindex $x1 [expr {$n + 1}]] - $x}]
        set yn [lindex $y $n]
        set dy [expr {[lindex $y [expr {$n + 1}]] - $yn}]
        lappend first [list [expr {$u > 0 ? $u : 0}] [expr {$u > 0 ? 0 : $u}] \
            [expr {$v > 0 ? -$v : 0}] [expr {$v > 0 ? 0 : -$v}] \
            [expr {$yn > 0 ? -$yn : 0}] [expr {$yn > 0 ? 0 : -$yn}] 1.0]
        lappend first_target $dx
        lappend second [list [expr {$x > 0 ? $x : 0}] [expr {$x > 0 ? 0 : $x}] \
            [expr {$x > 0 ? $dx : 0}] [expr {$x > 0 ? 0 : $dx}] 1.0]
        lappend second_target $dy
    }
    lassign [solve $first $first_target {b1+ b1- a1+ a1- r+ r- offset}] b1p b1n a1p a1n rp rn
    lassign [solve $second $second_target {c2+ c2- k+ k- offset}] c2p c2n kp kn
    return [dict create a1 [list $a1p $a1n] b1 [list $b1p $b1n] r [list $rp $rn] c2 [list $c2p $c2n] k [list $kp $kn]]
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

# pwl text of a source that takes value k from time k period + shift on
proc coefficients::pwl {values shift} {
    variable period
    set points [list 0 [lindex $values 0]]
    set k 0
    foreach value $values {
        if {$k > 0} {
            set t [expr {$k * $period + $shift}]
            lappend points [format %.4e $t] [lindex $points end] [format %.4e [expr {$t + 0.2e-9}]] $value
        }
        incr k
    }
    return "pwl([join $points { }])"
}

proc coefficients::main {} {
    global env here
    variable period
    set root [file dirname $here]
    source [file join $here spice.tcl]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREFP SIGNOFF_VREFN} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    set full_scale [expr {$env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)}]

    # 16 warm-up cycles at zero input for the common modes, then one period
    # of a 0.7 full-scale sine over 24 cycles, so every signal visits both
    # ends of its range
    set warm 16
    set measured 24
    set inputs {}
    for {set n 0} {$n < $warm + $measured} {incr n} {
        lappend inputs [expr {$n < $warm ? 0.0 : 0.7 * sin(2 * acos(-1) * ($n - $warm) / 24.0 + 0.3)}]
    }
    lassign [plan $inputs] codes states
    set levels {}
    foreach code $codes {
        lappend levels [expr {(2.0 * $code - 7) / 7.0}]
    }

    # u changes in the previous p2 and is sampled in p1; the units of a code
    # are selected in p1 of its cycle and used in its p2
    set positive {}
    set negative {}
    foreach u $inputs {
        lappend positive [format %.6f [expr {0.54 + 0.5 * $u * $full_scale}]]
        lappend negative [format %.6f [expr {0.54 - 0.5 * $u * $full_scale}]]
    }
    set sources [list "vinp inp_src 0 [pwl $positive -15e-9]" "vinn inn_src 0 [pwl $negative -15e-9]"]
    for {set unit 0} {$unit < 7} {incr unit} {
        set selects {}
        foreach code $codes {
            lappend selects [expr {$unit < $code ? $vdd : 0}]
        }
        lappend sources "vsel$unit sel${unit}_src 0 [pwl $selects 7e-9]"
    }

    set deck [spice::compose [file join $root benches coefficients.sp] $root \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) {lofas_int1 lofas_int2} \
        [list cycles [expr {$warm + $measured + 1}]]]
    set deck [string map [list "\n.control\n" "\n[join $sources \n]\n\n.control\n"] $deck]
    spice::run $env(SIGNOFF_DIR) $deck coefficients

    lassign [sample [file join $env(SIGNOFF_DIR) coefficients_states.txt] $warm [expr {$warm + $measured}] $full_scale] x1 y
    set fitted [fit $x1 $y [lrange $inputs $warm end] [lrange $levels $warm end]]
    dict for {name pair} $fitted {
        lassign $pair positive negative
        puts [format "%s_high = %.5f" $name $positive]
        puts [format "%s_low = %.5f" $name $negative]
    }
    dict for {name pair} [errors $fitted] {
        lassign $pair worst gap
        puts [format "%s_error_pct = %.3f" $name $worst]
        puts [format "%s_ends_pct = %.3f" $name $gap]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coefficients::main} message]} {
        puts stderr "coefficients: $message"
        exit 1
    }
}
