# the model's update equations replayed one step at a time on a transistor
# run of the whole modulator with a sine input; without arguments this is
# the bench that signoff sim runs

package require math::linearalgebra
package require math::fourier

set here [file dirname [file normalize [info script]]]
source [file join $here records.tcl]
source [file join $here spice.tcl]
source [file join $here jobs.tcl]
source [file join $here coefficients.tcl]
source [file join $here params.tcl]
source [file join $here model.tcl]

namespace eval replay {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parents {lofas_int1 lofas_int2 lofas_quant lofas}
    variable period 50e-9
    variable cycles 544
    variable settle 32
    variable record 512
    variable tone_periods 3
    variable amplitude 0.70795
    variable band 625e3

    # y's threshold spacing, 2/7 of full scale times g = 0.5
    variable lsb [expr {1.0 / 7}]

    variable corners {typical slow fast}
    variable config corners/replay.toml
    variable runs [file join build signoff]
    variable document [file join doc replay.rst]
    variable names {a1 b1 r c2 k leak1 leak2 offset1 offset2}

    # the model's parameters that its decks measure; the clock's phase is
    # the model's own and no noise is drawn in a one-step replay
    variable unmeasured {phase_ns noise_uv_rms}

    # cycles ahead of the first scored step that only carry the model's
    # hidden state (ota2's unsettled part of y), which starts at zero
    variable lead 8
}

proc replay::tone {} {
    variable tone_periods
    variable record
    variable period
    return [expr {$tone_periods / ($record * $period)}]
}

proc replay::is_number {value} {
    return [records::is_number $value]
}

# a whole count from a deck parameter or an at value, which signoff writes as 40.0
proc replay::count {value what} {
    if {![is_number $value] || $value != round($value) || $value < 1} {
        error "$what is not a whole count: $value"
    }
    return [expr {int(round($value))}]
}

# "record K U X1 Y CODE" lines of a run's log, in volts, as a dict of cycle
# to {u x1 y code}. A meas that fails keeps its last value and ngspice goes
# on, so its note fails the record
proc replay::parse {text} {
    set records [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^meas .* failed!?$} $line]} {
            error "a measurement failed: $line"
        }
        if {![string match "record *" $line]} {
            continue
        }
        if {[llength $line] != 6} {
            error "garbled record line: $line"
        }
        lassign $line - cycle u x1 y code
        if {![string is integer -strict $cycle]} {
            error "garbled record line: $line"
        }
        foreach value [list $u $x1 $y $code] {
            if {![is_number $value]} {
                error "garbled record line: $line"
            }
        }
        if {$code != round($code) || $code < 0 || $code > 7} {
            error "code out of range in: $line"
        }
        if {[dict exists $records $cycle]} {
            error "cycle $cycle appears twice"
        }
        dict set records $cycle [list $u $x1 $y [expr {int(round($code))}]]
    }
    return $records
}

# the dac units that rtl/lofas_dwa.sv selects in p2 of each cycle up to last,
# from the recorded codes: reset ends in cycle 2, the pointer first moves on
# ck1's rise in cycle 3, by the count that ck1's fall took a cycle before,
# and bit 0 of its sum is inverted once every 64 moves
proc replay::selections {records last} {
    set result [dict create]
    set pointer 0
    set codes [dict create]
    for {set cycle 1} {$cycle <= $last} {incr cycle} {
        if {![dict exists $records $cycle]} {
            error "no record for cycle $cycle"
        }
        dict set codes $cycle [lindex [dict get $records $cycle] 3]
    }
    for {set cycle 2} {$cycle <= $last} {incr cycle} {
        if {$cycle >= 3} {
            set count [expr {$cycle >= 4 ? [dict get $codes [expr {$cycle - 2}]] : 0}]
            set sum [expr {$pointer + $count}]
            set pointer [expr {($sum & 7) + ($sum >> 3)}]
            if {($cycle - 3) % 64 == 63} {
                set pointer [expr {$pointer ^ 1}]
            }
        }
        set start [expr {$pointer == 7 ? 0 : $pointer}]
        set code [dict get $codes [expr {$cycle - 1}]]
        set units {}
        for {set j 0} {$j < 7} {incr j} {
            lappend units [expr {($j - $start + 7) % 7 < $code}]
        }
        dict set result $cycle $units
    }
    return $result
}

# cycles first..last in full scale, with up to lead cycles ahead of them,
# every one present from the first cycle on: u sampled in p1 of the cycle,
# x1 and y at the end of its p2, v the level decided there, sel the units
# that its p2 drove
proc replay::series {records first last full_scale} {
    variable lead
    if {$last - $first < 1} {
        error "a record of cycles $first to $last holds no step"
    }
    if {$first < 2} {
        error "a replay starts after the first cycle, not at cycle $first"
    }
    set from [expr {max(2, $first - $lead)}]
    set selected [selections $records $last]
    set result [dict create lead [expr {$first - $from}] u {} x1 {} y {} v {} code {} sel {}]
    for {set cycle $from} {$cycle <= $last} {incr cycle} {
        lassign [dict get $records $cycle] u x1 y code
        dict lappend result u [expr {$u / $full_scale}]
        dict lappend result x1 [expr {$x1 / $full_scale}]
        dict lappend result y [expr {$y / $full_scale}]
        dict lappend result v [expr {(2.0 * $code - 7) / 7.0}]
        dict lappend result code $code
        dict lappend result sel [dict get $selected $cycle]
    }
    return $result
}

# the model's constants as rtl/model computes them, from its parameter dict
# (names of scripts/model.tcl), and the sampler's delay, which the model
# needs no term for: a fixed delay of the input changes none of its
# figures. Without parameters, the model's ideal values and no delay
proc replay::model_coefficients {{measured {}}} {
    variable unmeasured
    variable period
    set delay 0.0
    if {[dict size $measured] > 0} {
        foreach name [concat [dict keys $model::ideal] sampler_delay_ns] {
            if {$name in $unmeasured} {
                continue
            }
            if {![dict exists $measured $name] || ![is_number [dict get $measured $name]]} {
                error "the model's parameters lack a number for $name"
            }
        }
        set delay [dict get $measured sampler_delay_ns]
    }
    set values [model::complete $measured]
    dict with values {}

    set phase [expr {$phase_ns * 1e-9}]
    set two_pi [expr {2 * acos(-1)}]
    set weights {}
    for {set j 0} {$j < 7} {incr j} {
        lappend weights [expr {([set unit_p${j}_ff] + [set unit_n${j}_ff]) / (2.0 * $cf1_ff)}]
    }
    set others [expr {1.0 / $ota1_beta - 1.0}]
    set ota1_p1 [expr {exp(-$two_pi * $ota1_xover_p1_mhz * 1e6 * $phase)}]
    return [dict create \
        c3 $sampler_c3 delay [expr {$delay * 1e-9 / $period}] weights $weights \
        b1 [expr {$cs_ff / $cf1_ff}] r [expr {$cr_ff / $cf1_ff}] cf1_hold $cf1_hold_gain \
        ota1_gain $ota1_gain ota1_beta $ota1_beta others $others \
        node_gain [expr {$cf1_ff * (1.0 / ($cp_ff * $ota1_gain) + $ota1_p1 / ($others * $cf1_ff + $cp_ff))}] \
        ota1_p2 [expr {exp(-$two_pi * $ota1_xover_p2_mhz * 1e6 * $phase)}] \
        k [expr {$ck_ff / $cf2_ff}] c2 [expr {$c2_ff / $cf2_ff}] \
        share [expr {$x1_hold_gain * $cx1_ff / ($cx1_ff + $c2_ff + $c2_bottom_ff)}] \
        kept [expr {1.0 + (1.0 / $ota2_beta - $c2_ff / $cf2_ff) / $ota2_gain}] \
        ota2_gain $ota2_gain ota2_beta $ota2_beta \
        ota2_p1 [expr {exp(-$two_pi * $ota2_xover_p1_mhz * 1e6 * $phase)}] \
        ota2_p2 [expr {exp(-$two_pi * $ota2_xover_p2_mhz * 1e6 * $phase)}]]
}

# the dac's charge into cf1 for the units sel drives high
proc replay::dac {model sel} {
    set sum 0.0
    foreach weight [dict get $model weights] unit $sel {
        set sum [expr {$sum + ($unit ? $weight : -$weight)}]
    }
    return $sum
}

# one cycle of rtl/model/lofas_model_int1.sv and lofas_model_int2.sv from a
# state {x1 y residual previous}: x1 and y as the quantizer reads them at
# the end of p2, ota2's unsettled part of y, and the dac of that p2. The
# input is the sampler's, a delay before the record's instant, between the
# record's inputs of this cycle and the one before
proc replay::advance {model state u u_before dac} {
    dict with model {}
    set x1 [dict get $state x1]
    set residual [dict get $state residual]
    set u [expr {$u - $delay * ($u - $u_before)}]
    set u [expr {$u + $c3 * $u * $u * $u}]

    # p1: c2 takes its share of x1, ck carries the drop to y, cr samples y
    set y_settled [expr {[dict get $state y] + $residual}]
    set x1_held [expr {$x1 * $share}]
    set step_p1 [expr {$k * ($x1_held - $x1)}]
    set y_p1 [expr {$y_settled + $step_p1}]
    set residual_p1 [expr {($residual + $step_p1) * $ota2_p1}]
    set y_cr [expr {$y_p1 - $residual_p1}]

    # first integrator with its phase-1 node on cs
    set node_p1 [expr {($b1 * $u - [dict get $state previous]) * $node_gain}]
    set x1_settled [expr {($x1 * (1.0 + 1.0 / $ota1_gain) * $cf1_hold + $b1 * $u - $dac - $r * $y_cr - $others * $node_p1)
        / (1.0 + 1.0 / ($ota1_beta * $ota1_gain))}]
    set x1_next [expr {$x1 + (1.0 - $ota1_p2) * ($x1_settled - $x1)}]

    # p2: c2 into cf2, ck carries x1's step
    set y_next [expr {($y_p1 * $kept + $c2 * $x1_held + $k * ($x1_next - $x1_held))
        / (1.0 + 1.0 / ($ota2_beta * $ota2_gain))}]
    set residual_next [expr {($residual_p1 + $y_next - $y_p1) * $ota2_p2}]
    return [dict create x1 $x1_next y [expr {$y_next - $residual_next}] residual $residual_next previous $dac]
}

proc replay::step {model state u u_before sel} {
    return [advance $model $state $u $u_before [dac $model $sel]]
}

# the model reduced to the linear form that the fit takes, by its response
# to each input alone, with the units at their mean and no cubic term
proc replay::linearize {model} {
    dict set model c3 0.0
    set weights [dict get $model weights]
    set a1 [expr {[tcl::mathop::+ {*}$weights]}]
    set rest {x1 0.0 y 0.0 residual 0.0 previous 0.0}
    set response {}
    foreach {name x1 y u dac} [list x1 1.0 0.0 0.0 0.0 y 0.0 1.0 0.0 0.0 u 0.0 0.0 1.0 0.0 dac 0.0 0.0 0.0 1.0] {
        set state [dict merge $rest [list x1 $x1 y $y]]
        dict set response $name [advance $model $state $u $u $dac]
    }
    foreach name {x1 y u dac} {
        set dx($name) [dict get $response $name x1]
        set dy($name) [dict get $response $name y]
    }
    set k [expr {$dy(u) / $dx(u)}]
    return [dict create \
        a1 [expr {-$dx(dac) * $a1}] b1 $dx(u) r [expr {-$dx(y)}] leak1 [expr {1.0 - $dx(x1)}] \
        k $k c2 [expr {$dy(x1) - $k * ($dx(x1) - 1.0)}] leak2 [expr {1.0 - ($dy(y) - $k * $dx(y))}] \
        offset1 0.0 offset2 0.0]
}

# one step of the linear form from the transistor's state, as
# {x1[n+1] y[n+1]}; y's step takes the form's own x1[n+1]
#   x1[n+1] = (1 - leak1) x1[n] + b1 u[n] - a1 v[n] - r y[n] + offset1
#   y[n+1]  = (1 - leak2) y[n] + c2 x1[n] + k (x1[n+1] - x1[n]) + offset2
proc replay::linear_step {coefficients x1 y u v} {
    dict with coefficients {}
    set x1_next [expr {(1.0 - $leak1) * $x1 + $b1 * $u - $a1 * $v - $r * $y + $offset1}]
    set y_next [expr {(1.0 - $leak2) * $y + $c2 * $x1 + $k * ($x1_next - $x1) + $offset2}]
    return [list $x1_next $y_next]
}

# the number of cycles, and the first step that counts
proc replay::check_series {series} {
    set count [llength [dict get $series u]]
    foreach name {x1 y v} {
        if {[llength [dict get $series $name]] != $count} {
            error "the record's $name holds [llength [dict get $series $name]] values, not $count"
        }
    }
    set lead [expr {[dict exists $series lead] ? [dict get $series lead] : 0}]
    if {$count - $lead < 2} {
        error "a record of [expr {$count - $lead}] cycles holds no step"
    }
    return [list $count [expr {$lead + 1}]]
}

# rms and largest of the errors, each a list {x1 y}, in full scale
proc replay::summarize {errors} {
    foreach name {x1 y} {
        set sum($name) 0.0
        set max($name) 0.0
    }
    foreach pair $errors {
        foreach name {x1 y} error $pair {
            set sum($name) [expr {$sum($name) + $error * $error}]
            set max($name) [expr {max($max($name), abs($error))}]
        }
    }
    set steps [llength $errors]
    return [dict create steps $steps x1_rms [expr {sqrt($sum(x1) / $steps)}] x1_max $max(x1) \
        y_rms [expr {sqrt($sum(y) / $steps)}] y_max $max(y)]
}

# one-step errors of the linear form. Step n runs from the end of cycle n - 1
# to the end of cycle n, with cycle n's input and the level decided at the
# end of cycle n - 1
proc replay::errors {coefficients series} {
    lassign [check_series $series] count start
    set errors {}
    for {set n $start} {$n < $count} {incr n} {
        set m [expr {$n - 1}]
        lassign [linear_step $coefficients [lindex [dict get $series x1] $m] [lindex [dict get $series y] $m] \
            [lindex [dict get $series u] $n] [lindex [dict get $series v] $m]] x1_next y_next
        lappend errors [list [expr {$x1_next - [lindex [dict get $series x1] $n]}] \
            [expr {$y_next - [lindex [dict get $series y] $n]}]]
    }
    return [summarize $errors]
}

# one-step errors of the model's own equations, each step from the
# transistor's x1 and y; ota2's unsettled part of y and the previous dac are
# the model's own, carried from step to step as the model carries them
proc replay::model_errors {model series} {
    lassign [check_series $series] count start
    if {[llength [dict get $series sel]] != $count} {
        error "the record's sel holds [llength [dict get $series sel]] values, not $count"
    }
    set residual 0.0
    set errors {}
    for {set n 1} {$n < $count} {incr n} {
        set m [expr {$n - 1}]
        set state [dict create x1 [lindex [dict get $series x1] $m] y [lindex [dict get $series y] $m] \
            residual $residual previous [dac $model [lindex [dict get $series sel] $m]]]
        set next [step $model $state [lindex [dict get $series u] $n] [lindex [dict get $series u] $m] \
            [lindex [dict get $series sel] $n]]
        set residual [dict get $next residual]
        if {$n >= $start} {
            lappend errors [list [expr {[dict get $next x1] - [lindex [dict get $series x1] $n]}] \
                [expr {[dict get $next y] - [lindex [dict get $series y] $n]}]]
        }
    }
    return [summarize $errors]
}

# least squares of both equations on the record, with a leak and an offset
# each; y's equation takes the transistor's own x1[n+1]
proc replay::fit {series} {
    lassign [check_series $series] count start
    set first {}
    set first_target {}
    set second {}
    set second_target {}
    for {set n $start} {$n < $count} {incr n} {
        set m [expr {$n - 1}]
        set x1 [lindex [dict get $series x1] $m]
        set y [lindex [dict get $series y] $m]
        set u [lindex [dict get $series u] $n]
        set v [lindex [dict get $series v] $m]
        set dx [expr {[lindex [dict get $series x1] $n] - $x1}]
        set dy [expr {[lindex [dict get $series y] $n] - $y}]
        lappend first [list $u [expr {-$v}] [expr {-$y}] [expr {-$x1}] 1.0]
        lappend first_target $dx
        lappend second [list $x1 $dx [expr {-$y}] 1.0]
        lappend second_target $dy
    }
    lassign [coefficients::solve $first $first_target {b1 a1 r leak1 offset1}] solution first_rms
    lassign $solution b1 a1 r leak1 offset1
    lassign [coefficients::solve $second $second_target {c2 k leak2 offset2}] solution second_rms
    lassign $solution c2 k leak2 offset2
    return [dict create a1 $a1 b1 $b1 r $r c2 $c2 k $k leak1 $leak1 leak2 $leak2 \
        offset1 $offset1 offset2 $offset2 x1_rms $first_rms y_rms $second_rms]
}

# sndr of a coherent record with the tone at bin signal, in band up to bin
# last. A hann window keeps a coherent tone in bins signal +-1 and dc in
# bins 0 and 1; the noise in those bins is taken as the mean of the others
proc replay::sndr {levels signal last} {
    set count [llength $levels]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "a record of $count samples is not a power of two of 64 or more"
    }
    if {$signal < 3 || $last < $signal + 3 || 2 * $last >= $count} {
        error "tone bin $signal and band edge bin $last leave no free bins"
    }
    set step [expr {2.0 * acos(-1) / $count}]
    set weighted {}
    set n 0
    foreach value $levels {
        if {![is_number $value]} {
            error "not a sample: $value"
        }
        lappend weighted [expr {$value * (0.5 - 0.5 * cos($step * $n))}]
        incr n
    }
    set spectrum [math::fourier::dft $weighted]
    set tone 0.0
    set free 0.0
    set free_bins 0
    for {set bin 1} {$bin <= $last} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        set power [expr {$re * $re + $im * $im}]
        if {abs($bin - $signal) <= 1} {
            set tone [expr {$tone + $power}]
        } elseif {$bin > 1} {
            set free [expr {$free + $power}]
            incr free_bins
        }
    }
    set floor [expr {$free / $free_bins}]
    set tone [expr {$tone - 3 * $floor}]
    set noise [expr {$floor * $last}]
    if {$tone <= 0 || $noise <= 0} {
        error "no tone or no noise in the record"
    }
    return [expr {10.0 * log10($tone / $noise)}]
}

# the record's window: cycles after settle, at most record of them
proc replay::window {cycles settle} {
    variable record
    set first [expr {$settle + 1}]
    set last [expr {min($cycles, $settle + $record)}]
    if {$last - $first < 9} {
        error "$cycles cycles after $settle to settle leave too short a record"
    }
    return [list $first $last]
}

# every figure of the replay: the model's and the fitted form's one-step
# errors in LSB, both sets of coefficients, the peaks and the coarse sndr
proc replay::score {records first last full_scale measured} {
    variable lsb
    variable record
    variable tone_periods
    variable band
    variable period
    variable names
    set series [series $records $first $last $full_scale]
    set model [model_coefficients $measured]
    set fitted [fit $series]
    set result [dict create cycles_recorded [expr {$last - $first + 1}]]
    foreach {source errors} [list model [model_errors $model $series] fit [errors $fitted $series]] {
        dict set result steps [dict get $errors steps]
        foreach name {y x1} {
            foreach kind {rms max} {
                dict set result ${name}_error_${kind}_lsb_$source [expr {[dict get $errors ${name}_$kind] / $lsb}]
            }
        }
    }
    set linear [linearize $model]
    foreach name $names {
        dict set result ${name}_model [dict get $linear $name]
        dict set result ${name}_fit [dict get $fitted $name]
    }
    dict set result x1_fit_rms_lsb [expr {[dict get $fitted x1_rms] / $lsb}]
    dict set result y_fit_rms_lsb [expr {[dict get $fitted y_rms] / $lsb}]
    set lead [dict get $series lead]
    foreach name {x1 y} {
        set peak 0.0
        foreach value [lrange [dict get $series $name] $lead end] {
            set peak [expr {max($peak, abs($value))}]
        }
        dict set result ${name}_peak_fs $peak
    }

    # coarse: with 512 samples the start phase alone moves it by several dB
    if {$last - $first + 1 == $record} {
        dict set result sndr_coarse_db [sndr [lrange [dict get $series v] $lead end] $tone_periods \
            [expr {int(floor($band * $record * $period + 1e-9))}]]
    }
    return $result
}

# cpu seconds of the children this process has waited for
proc replay::child_cpu {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {double($ticks) / [exec getconf CLK_TCK]}]
}

proc replay::figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

# the model's parameters as "param NAME = VALUE" lines, which are no figures
# of the bench, and back
proc replay::print_params {measured} {
    dict for {name value} $measured {
        puts "param $name = $value"
    }
}

proc replay::read_params {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^param (\w+) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {![is_number $value]} {
            error "parameter $name is not a number: $value"
        }
        if {[dict exists $result $name]} {
            error "parameter $name appears twice"
        }
        dict set result $name $value
    }
    return $result
}

# the bench: one transistor run at the corner, replayed on the model's own
# parameters there and fitted; with rescore set, the parameters alone
proc replay::bench {} {
    global env
    variable root
    variable parents
    variable cycles
    variable settle
    variable amplitude
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VREFP SIGNOFF_VREFN} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {[info exists env(SIGNOFF_RESCORE)]} {
        set before [child_cpu]
        print_params [params::all]
        figure params_cpu_s [expr {[child_cpu] - $before}] %.1f
        return
    }
    if {[info exists env(SIGNOFF_CYCLES)]} {
        set cycles [count $env(SIGNOFF_CYCLES) cycles]
    }
    if {[info exists env(SIGNOFF_SETTLE)]} {
        set settle [count $env(SIGNOFF_SETTLE) settle]
    }
    lassign [window $cycles $settle] first last
    set cosim [file join $root build cosim lofas_dwa_cosim.so]
    if {![file exists $cosim]} {
        error "$cosim is missing (make cosim)"
    }
    set full_scale [expr {$env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)}]

    set deck [spice::compose [file join $root benches replay.sp] $root \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $parents \
        [list cycles $cycles amplitude $amplitude tone [format %.10g [tone]]]]
    set before [child_cpu]
    set log [spice::run $env(SIGNOFF_DIR) $deck replay]
    set cpu [expr {[child_cpu] - $before}]

    set records [parse $log]
    if {[dict size $records] != $cycles} {
        error "the run recorded [dict size $records] cycles, not $cycles"
    }
    set measured [params::all]
    print_params $measured
    set scored [score $records $first $last $full_scale $measured]
    dict for {name value} $scored {
        if {$name in {cycles_recorded steps}} {
            figure $name $value %d
        } elseif {[regexp {_(model|fit)$} $name] && ![string match *_lsb_* $name]} {
            figure $name $value %.5f
        } elseif {$name eq "sndr_coarse_db"} {
            figure $name $value %.2f
        } else {
            figure $name $value
        }
    }
    figure cpu_s $cpu %.1f
    figure cpu_s_per_cycle [expr {$cpu / $cycles}] %.2f
}

# the commit and whether the circuit or the bench differ from it
proc replay::commit {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changed [exec git -C $root status --porcelain -- cells benches scripts signoff corners rtl]
    if {$changed ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# circuit files that differ between a commit and the work tree: the cells,
# and the scripts that draw the leaves simulated in their place
proc replay::cells_changed {commit} {
    variable root
    return [split [string trim [exec git -C $root diff --name-only $commit -- cells layout]] \n]
}

# a corner's folders: the transistor record, and a later run of the
# model's parameter decks alone
proc replay::out_dir {corner {kind record}} {
    variable root
    variable runs
    if {$kind eq "params"} {
        return [file join $root $runs replay_params_$corner]
    }
    return [file join $root $runs replay_$corner]
}

# one corner: signoff sim into its own folder, its output and status beside
# it. A parameter run names the record's commit and the circuit files that
# differ from it
proc replay::job {kind corner ats} {
    variable root
    variable config
    cd $root
    set out [out_dir $corner $kind]
    set relative [string map [list $root/ ""] $out]
    set command [list signoff sim $config replay --corner $corner]
    if {$kind eq "params"} {
        lappend command --at rescore=1
    }
    foreach at $ats {
        lappend command --at $at
    }
    lappend command -j 1 --out $relative
    set status [dict create corner $corner command [join $command] commit [commit] \
        started [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]]
    if {$kind eq "params"} {
        set record [records::text [out_dir $corner].run]
        set record_commit [lindex [dict get $record commit] 0]
        dict set status record_commit $record_commit
        dict set status cells_changed [cells_changed $record_commit]
    }
    records::write $out.run $status\n

    set code [catch {exec {*}$command > $out.log 2>@1} message options]
    if {$code} {
        set exit [lindex [dict get $options -errorcode] end]
    } else {
        set exit 0
    }
    dict set status exit $exit
    dict set status finished [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]
    records::write $out.run $status\n
}

proc replay::run {kind arguments} {
    set ats {}
    set corners {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "--at"} {
            set arguments [lassign $arguments at]
            lappend ats $at
        } else {
            lappend corners $word
        }
    }
    if {[llength $corners] == 0} {
        error "usage: tclsh scripts/replay.tcl $kind \[--at NAME=VALUE\]... CORNER..."
    }
    if {$kind eq "params"} {
        foreach corner $corners {
            if {[lindex [summary $corner] 0] ne "ok"} {
                error "$corner has no transistor record to rescore: [lindex [summary $corner] 0]"
            }
        }
    }
    set running {}
    foreach corner $corners {
        lappend running [exec [info nameofexecutable] [file normalize [info script]] job $kind $corner {*}$ats \
            > /dev/null 2>@1 &]
    }
    foreach pid $running {
        while {[jobs::alive $pid]} {
            after 5000
        }
    }
    set failed 0
    foreach corner $corners {
        set state [lindex [summary $corner $kind] 0]
        puts "$corner: $state"
        if {$state ne "ok"} {
            incr failed
        }
    }
    return $failed
}

# the text of the one file that pattern finds under a corner's run folder
proc replay::only_file {corner kind pattern what} {
    set found [glob -nocomplain [file join [out_dir $corner $kind] spec replay * $pattern]]
    if {[llength $found] != 1} {
        error "[llength $found] $what under [out_dir $corner $kind]"
    }
    return [records::text [lindex $found 0]]
}

# the bench's own output of a corner's run, by signoff's folder for it
proc replay::output {corner {kind record}} {
    return [only_file $corner $kind command.log "bench logs"]
}

# the transistor record of a corner's run
proc replay::record_log {corner} {
    return [only_file $corner record replay.log "transistor records"]
}

# "name = number" lines as a dict
proc replay::figures {text} {
    return [records::figures $text]
}

# the first line that signoff printed for a corner's run
proc replay::signoff_line {corner {kind record}} {
    if {[catch {open [out_dir $corner $kind].log r} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    return [lindex [split [string trim $text] \n] 0]
}

# a corner's state as {STATE STATUS FIGURES}: ok, or a failure in words
proc replay::summary {corner {kind record}} {
    set path [out_dir $corner $kind].run
    if {![file exists $path]} {
        return [list "not run" {} {}]
    }
    set status [records::text $path]
    if {[catch {dict size $status}] || ![dict exists $status command] || ![dict exists $status started]} {
        return [list "failed: unreadable status file $path" {} {}]
    }
    if {![dict exists $status exit]} {
        return [list "did not finish (started [dict get $status started])" $status {}]
    }
    if {[catch {output $corner $kind} text]} {
        set first [signoff_line $corner $kind]
        if {$first ne ""} {
            set text $first
        }
        return [list "failed: $text (exit [dict get $status exit])" $status {}]
    }
    if {[catch {figures $text} figures]} {
        return [list "failed: $figures" $status {}]
    }

    if {$kind eq "params"} {
        set required {params_cpu_s}
    } else {
        set required {cycles_recorded cpu_s cpu_s_per_cycle}
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            # the bench's own complaint, else signoff's first line
            set reason ""
            if {![regexp -line {^replay: .*$} $text reason]} {
                set reason [signoff_line $corner $kind]
            }
            return [list "failed: no $name, $reason (exit [dict get $status exit])" $status $figures]
        }
    }
    if {[dict get $status exit] != 0} {
        return [list "failed: exit [dict get $status exit]" $status $figures]
    }
    return [list ok $status $figures]
}

# the settle cycles of a record run, from its command's --at settle=N
proc replay::run_settle {command} {
    variable settle
    if {[regexp {\-\-at settle=(\S+)} $command -> value]} {
        return [count $value settle]
    }
    return $settle
}

# a corner's replay from its records: the figures with where the record and
# the parameters came from, or a failure in words
proc replay::rescore {corner} {
    lassign [summary $corner] state status figures
    if {$state ne "ok"} {
        return [list $state $status {} {}]
    }
    if {[catch {
        set records [parse [record_log $corner]]
        lassign [window [dict size $records] [run_settle [dict get $status command]]] first last
        if {$last - $first + 1 != [dict get $figures cycles_recorded]} {
            error "the run recorded cycles $first to $last, not the [dict get $figures cycles_recorded] it names"
        }
        lassign [summary $corner params] params_state params_status
        if {$params_state eq "ok"} {
            set measured [read_params [output $corner params]]
        } else {
            set measured [read_params [output $corner]]
            set params_status {}
            if {[dict size $measured] == 0} {
                error "no parameters: the parameter run is [string map {failed: failed} $params_state],\
                    and the record's own run printed none"
            }
        }
        set scored [score $records $first $last [dict get $measured full_scale_v] $measured]
    } message]} {
        return [list "failed: $message" $status {} {}]
    }
    return [list ok $status $params_status [dict merge $figures $scored]]
}

proc replay::cell {figures name {format %.4f}} {
    if {![dict exists $figures $name]} {
        return "missing"
    }
    return [format $format [dict get $figures $name]]
}

proc replay::quote {text} {
    return "\"[string map {\" \"\"} $text]\""
}

proc replay::when {status} {
    set when "started [dict get $status started]"
    if {[dict exists $status finished]} {
        append when ", finished [dict get $status finished]"
    }
    return $when
}

# the csv-table of one corner, or its failure
proc replay::section {corner} {
    variable names
    lassign [rescore $corner] state status params_status figures
    set lines [list $corner [string repeat - [string length $corner]] ""]
    if {$status ne ""} {
        lappend lines "The transistor record was made on commit [dict get $status commit] by\
            ``[dict get $status command]``, [when $status]."
    }
    if {$state eq "ok"} {
        if {$params_status eq ""} {
            lappend lines "The model's parameters were measured in the same run."
        } else {
            lappend lines "The model's parameters were measured on commit [dict get $params_status commit] by\
                ``[dict get $params_status command]``, [when $params_status]."
            set changed [dict get $params_status cells_changed]
            if {[llength $changed] == 0} {
                lappend lines "No circuit file under cells or layout differs between the record's\
                    commit and the parameters' run."
            } elseif {[llength $changed] == 1} {
                lappend lines "The circuit file that differs between the record's commit and the\
                    parameters' run is [lindex $changed 0]."
            } else {
                lappend lines "The circuit files that differ between the record's commit and the\
                    parameters' run are [join $changed {, }]."
            }
        }
    }
    lappend lines ""
    if {$state ne "ok"} {
        lappend lines ".. csv-table::" "   :header: \"Figure\", \"Value\"" ""
        lappend lines "   \"run\", [quote $state]" ""
        return [join $lines \n]
    }
    lappend lines ".. csv-table::" "   :header: \"Figure\", \"Model\", \"Fitted\", \"Unit\"" ""
    foreach {name words} {y "y one-step error" x1 "x1 one-step error"} {
        foreach {kind word} {rms rms max largest} {
            lappend lines "   \"$words, $word\", [cell $figures ${name}_error_${kind}_lsb_model],\
                [cell $figures ${name}_error_${kind}_lsb_fit], \"LSB\""
        }
    }
    foreach name $names {
        set unit [expr {[string match offset* $name] ? "FS" : ""}]
        lappend lines "   \"$name\", [cell $figures ${name}_model %.5f], [cell $figures ${name}_fit %.5f], \"$unit\""
    }
    lappend lines "   \"x1 and y peaks\", , \"[cell $figures x1_peak_fs] and [cell $figures y_peak_fs]\", \"FS\""
    if {[dict exists $figures sndr_coarse_db]} {
        lappend lines "   \"SNDR of the record (coarse)\", , [cell $figures sndr_coarse_db %.2f], \"dB\""
    } else {
        lappend lines "   \"SNDR of the record (coarse)\", , \"not computed: a record of\
            [cell $figures cycles_recorded %d] cycles\", \"dB\""
    }
    lappend lines "   \"cycles recorded\", , [cell $figures cycles_recorded %d], \"\""
    lappend lines "   \"CPU time of the record\", , \"[cell $figures cpu_s %.1f]\
        ([cell $figures cpu_s_per_cycle %.2f] a cycle)\", \"s\""
    lappend lines ""
    return [join $lines \n]
}

proc replay::table {chosen} {
    variable root
    variable corners
    if {[llength $chosen] > 0} {
        set corners $chosen
    }
    set text [list \
        ".. generated by scripts/replay.tcl (tclsh scripts/replay.tcl table); edits are overwritten" \
        "" \
        "Replay of the model on the transistors" \
        "======================================" \
        "" \
        "Each record is a transistor run of the whole modulator with a -3 dBFS sine of 117.1875 kHz\
            (3 periods in 512 cycles) after 32 cycles to settle, one ``signoff sim corners/replay.toml\
            replay`` a corner (``tclsh scripts/replay.tcl run``). It holds the input at the instant\
            ck1d starts to fall, x1 and y at the end of each p2 and the code decided there." \
        "" \
        "From the transistors' x1 and y at the end of a cycle, the model's update equations\
            (rtl/model) predict x1 and y at the end of the next. They take the next cycle's input and\
            the recorded codes, the fourteen units as the pointer logic selects them (its pointer\
            replayed from the codes), both amplifiers' gain and settling terms, the first integrator's\
            phase-1 node, what p2's switches leave on x1's hold capacitor and on cf1's floating plate,\
            and the sampler's cubic term, with no noise. The input is taken the sampler's delay ahead\
            of the record's instant, as the sampler deck measures it. The model itself has no such\
            term, because a fixed delay of the input changes none of its figures. The second\
            amplifier's unsettled part of y and the previous cycle's DAC are carried by the model from\
            step to step, from 8 cycles ahead of the first step scored. The errors are in LSB of y's\
            thresholds (85.7 mV differential, 1/7 of full scale), and the aim is a largest one-step\
            error of y of 0.1 LSB at every corner." \
        "" \
        "The fitted column is the linear form fitted by least squares on the same record and\
            replayed in the same way. The model's coefficients are its equations reduced to that\
            form, with the units at their mean." \
        "" \
        "The model's parameters come from its own decks at the record's corner, run by the same\
            bench with ``--at rescore=1`` (``tclsh scripts/replay.tcl params``, or ``make\
            replay-table``), which makes no transistor record, or else in the record's own run.\
            ``tclsh scripts/replay.tcl table`` makes this page again from the records. The SNDR of a\
            512-cycle record moves by several dB with the tone's start phase, so it is a coarse\
            figure only." \
        ""]
    set failed 0
    foreach corner $corners {
        lappend text [section $corner]
        if {[lindex [rescore $corner] 0] ne "ok"} {
            incr failed
        }
    }
    variable document
    set channel [open [file join $root $document] w]
    puts $channel [join $text \n]
    close $channel
    puts "$document written: [llength $corners] corners, $failed not run or failed"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {[catch {
        switch -- $mode {
            "" {replay::bench}
            job {replay::job [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]}
            run {exit [expr {[replay::run record [lrange $argv 1 end]] > 0}]}
            params {exit [expr {[replay::run params [lrange $argv 1 end]] > 0}]}
            table {exit [expr {[replay::table [lrange $argv 1 end]] > 0}]}
            default {error "usage: tclsh scripts/replay.tcl \[run CORNER...|params CORNER...|table \[CORNER...\]\]"}
        }
    } message]} {
        puts stderr "replay: $message"
        exit 1
    }
}
