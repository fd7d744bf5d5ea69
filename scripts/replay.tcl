# the model's loop equations replayed one step at a time on a transistor run
# of the whole modulator with a sine input; without arguments this is the
# bench that signoff sim runs

package require math::linearalgebra
package require math::fourier

set here [file dirname [file normalize [info script]]]
source [file join $here records.tcl]
source [file join $here spice.tcl]
source [file join $here jobs.tcl]
source [file join $here coefficients.tcl]
source [file join $here params.tcl]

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

    variable design {a1 0.5 b1 0.5065 r 0.0129 c2 1.0 k 2.0 leak1 0.0 leak2 0.0 offset1 0.0 offset2 0.0}
    variable corners {typical slow fast}
    variable config corners/replay.toml
    variable runs [file join build signoff]
    variable document [file join doc replay.rst]
    variable names {a1 b1 r c2 k leak1 leak2 offset1 offset2}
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

# cycles first..last in full scale, every one present: u sampled in p1 of
# the cycle, x1 and y at the end of its p2, v the level decided there
proc replay::series {records first last full_scale} {
    if {$last - $first < 1} {
        error "a record of cycles $first to $last holds no step"
    }
    set result [dict create u {} x1 {} y {} v {} code {}]
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        if {![dict exists $records $cycle]} {
            error "no record for cycle $cycle"
        }
        lassign [dict get $records $cycle] u x1 y code
        dict lappend result u [expr {$u / $full_scale}]
        dict lappend result x1 [expr {$x1 / $full_scale}]
        dict lappend result y [expr {$y / $full_scale}]
        dict lappend result v [expr {(2.0 * $code - 7) / 7.0}]
        dict lappend result code $code
    }
    return $result
}

# the model's coefficients in the form that the replay uses:
#   x1[n+1] = (1 - leak1) x1[n] + b1 u[n] - a1 v[n] - r y[n] + offset1
#   y[n+1]  = (1 - leak2) y[n] + c2 x1[n] + k (x1[n+1] - x1[n]) + offset2
# the design values without measured, else from the model's parameter dict
# (names of scripts/model.tcl): capacitors, each ota's dc gain, and cr's
# sample of y in p1, after c2 has taken its share of x1 through ck.
# Incomplete settling and ota1's phase-1 node are not carried over
proc replay::model_coefficients {{measured {}}} {
    variable design
    if {[dict size $measured] == 0} {
        return $design
    }
    foreach name {cs_ff cf1_ff cr_ff c2_ff cf2_ff ck_ff cx1_ff c2_bottom_ff ota1_gain ota1_beta ota2_gain ota2_beta} {
        if {![dict exists $measured $name] || ![is_number [dict get $measured $name]]} {
            error "the model's parameters lack a number for $name"
        }
    }
    set units 0.0
    for {set j 0} {$j < 7} {incr j} {
        foreach side {p n} {
            set name unit_$side${j}_ff
            if {![dict exists $measured $name] || ![is_number [dict get $measured $name]]} {
                error "the model's parameters lack a number for $name"
            }
            set units [expr {$units + [dict get $measured $name]}]
        }
    }
    dict with measured {}
    set share [expr {$cx1_ff / ($cx1_ff + $c2_ff + $c2_bottom_ff)}]
    set k [expr {$ck_ff / $cf2_ff}]
    set r [expr {$cr_ff / $cf1_ff}]
    set d1 [expr {1.0 + 1.0 / ($ota1_beta * $ota1_gain)}]
    set d2 [expr {1.0 + 1.0 / ($ota2_beta * $ota2_gain)}]
    set x1_gain [expr {((1.0 + 1.0 / $ota1_gain) + $r * $k * (1.0 - $share)) / $d1}]
    set y_gain [expr {(1.0 + 1.0 / $ota2_gain) / $d2}]
    return [dict create \
        a1 [expr {$units / (2.0 * $cf1_ff) / $d1}] \
        b1 [expr {$cs_ff / $cf1_ff / $d1}] \
        r [expr {$r / $d1}] \
        c2 [expr {($c2_ff / $cf2_ff * $share - $k * (1.0 - $share) / $ota2_gain) / $d2}] \
        k [expr {$k / $d2}] \
        leak1 [expr {1.0 - $x1_gain}] \
        leak2 [expr {1.0 - $y_gain}] \
        offset1 0.0 offset2 0.0]
}

# one step of the model from the transistor's state, as {x1[n+1] y[n+1]};
# y's step takes the model's own x1[n+1]
proc replay::step {coefficients x1 y u v} {
    dict with coefficients {}
    set x1_next [expr {(1.0 - $leak1) * $x1 + $b1 * $u - $a1 * $v - $r * $y + $offset1}]
    set y_next [expr {(1.0 - $leak2) * $y + $c2 * $x1 + $k * ($x1_next - $x1) + $offset2}]
    return [list $x1_next $y_next]
}

proc replay::check_series {series} {
    set count [llength [dict get $series u]]
    foreach name {x1 y v} {
        if {[llength [dict get $series $name]] != $count} {
            error "the record's $name holds [llength [dict get $series $name]] values, not $count"
        }
    }
    if {$count < 2} {
        error "a record of $count cycles holds no step"
    }
    return $count
}

# rms and largest one-step error of x1 and y, in full scale. Step n runs from
# the end of cycle n - 1 to the end of cycle n, with cycle n's input and the
# level decided at the end of cycle n - 1
proc replay::errors {coefficients series} {
    set count [check_series $series]
    foreach name {x1 y} {
        set sum($name) 0.0
        set max($name) 0.0
    }
    for {set n 1} {$n < $count} {incr n} {
        set m [expr {$n - 1}]
        lassign [step $coefficients [lindex [dict get $series x1] $m] [lindex [dict get $series y] $m] \
            [lindex [dict get $series u] $n] [lindex [dict get $series v] $m]] x1_next y_next
        foreach name {x1 y} predicted [list $x1_next $y_next] {
            set error [expr {abs($predicted - [lindex [dict get $series $name] $n])}]
            set sum($name) [expr {$sum($name) + $error * $error}]
            set max($name) [expr {max($max($name), $error)}]
        }
    }
    set steps [expr {$count - 1}]
    return [dict create steps $steps x1_rms [expr {sqrt($sum(x1) / $steps)}] x1_max $max(x1) \
        y_rms [expr {sqrt($sum(y) / $steps)}] y_max $max(y)]
}

# least squares of both equations on the record, with a leak and an offset
# each; y's equation takes the transistor's own x1[n+1]
proc replay::fit {series} {
    set count [check_series $series]
    set first {}
    set first_target {}
    set second {}
    set second_target {}
    for {set n 1} {$n < $count} {incr n} {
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

# the bench: one transistor run at the corner, its record replayed and fitted
proc replay::bench {} {
    global env
    variable root
    variable parents
    variable cycles
    variable settle
    variable record
    variable amplitude
    variable band
    variable period
    variable lsb
    variable tone_periods
    variable names
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VREFP SIGNOFF_VREFN} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {[info exists env(SIGNOFF_CYCLES)]} {
        set cycles [count $env(SIGNOFF_CYCLES) cycles]
    }
    if {[info exists env(SIGNOFF_SETTLE)]} {
        set settle [count $env(SIGNOFF_SETTLE) settle]
    }
    set first [expr {$settle + 1}]
    set last [expr {min($cycles, $settle + $record)}]
    if {$last - $first < 9} {
        error "$cycles cycles after $settle to settle leave too short a record"
    }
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
    set series [series $records $first $last $full_scale]
    # the model's own parameters at this corner, from its decks
    set model [model_coefficients [params::all]]
    puts "model: the parameters that the model's decks measured at this corner"
    set errors [errors $model $series]
    set fitted [fit $series]

    figure cycles_recorded [expr {$last - $first + 1}] %d
    figure steps [dict get $errors steps] %d
    foreach name {y x1} {
        figure ${name}_error_rms_lsb [expr {[dict get $errors ${name}_rms] / $lsb}]
        figure ${name}_error_max_lsb [expr {[dict get $errors ${name}_max] / $lsb}]
    }
    foreach name {x1 y} {
        set peak 0.0
        foreach value [dict get $series $name] {
            set peak [expr {max($peak, abs($value))}]
        }
        figure ${name}_peak_fs $peak
    }
    foreach name $names {
        figure ${name}_model [dict get $model $name] %.5f
        figure ${name}_fit [dict get $fitted $name] %.5f
    }
    figure x1_fit_rms_lsb [expr {[dict get $fitted x1_rms] / $lsb}]
    figure y_fit_rms_lsb [expr {[dict get $fitted y_rms] / $lsb}]

    # coarse: with 512 samples the start phase alone moves it by several dB
    if {$last - $first + 1 == $record} {
        set bin $tone_periods
        figure sndr_coarse_db [sndr [dict get $series v] $bin [expr {int(floor($band * $record * $period + 1e-9))}]] %.2f
    } else {
        puts "sndr_coarse_db is left out: a record of [expr {$last - $first + 1}] cycles, not $record"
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

proc replay::out_dir {corner} {
    variable root
    variable runs
    return [file join $root $runs replay_$corner]
}

# one corner: signoff sim into its own folder, its output and status beside it
proc replay::job {corner ats} {
    variable root
    variable config
    cd $root
    set out [out_dir $corner]
    set relative [string map [list $root/ ""] $out]
    set command [list signoff sim $config replay --corner $corner -j 1 --out $relative]
    foreach at $ats {
        lappend command --at $at
    }
    set status [dict create corner $corner command [join $command] commit [commit] \
        started [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]]
    set channel [open $out.run w]
    puts $channel $status
    close $channel

    set code [catch {exec {*}$command > $out.log 2>@1} message options]
    if {$code} {
        set exit [lindex [dict get $options -errorcode] end]
    } else {
        set exit 0
    }
    dict set status exit $exit
    dict set status finished [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]
    set channel [open $out.run w]
    puts $channel $status
    close $channel
}

proc replay::run {arguments} {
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
        error "usage: tclsh scripts/replay.tcl run \[--at NAME=VALUE\]... CORNER..."
    }
    set running {}
    foreach corner $corners {
        lappend running [exec [info nameofexecutable] [file normalize [info script]] job $corner {*}$ats \
            > /dev/null 2>@1 &]
    }
    foreach pid $running {
        while {[jobs::alive $pid]} {
            after 5000
        }
    }
    set failed 0
    foreach corner $corners {
        set state [lindex [summary $corner] 0]
        puts "$corner: $state"
        if {$state ne "ok"} {
            incr failed
        }
    }
    return $failed
}

# the bench's own output of a corner's run, by signoff's folder for it
proc replay::output {corner} {
    set found [glob -nocomplain [file join [out_dir $corner] spec replay * command.log]]
    if {[llength $found] != 1} {
        error "[llength $found] bench logs under [out_dir $corner]"
    }
    set channel [open [lindex $found 0] r]
    set text [read $channel]
    close $channel
    return $text
}

# "name = number" lines as a dict
proc replay::figures {text} {
    return [records::figures $text]
}

# the first line that signoff printed for a corner's run
proc replay::signoff_line {corner} {
    if {[catch {open [out_dir $corner].log r} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    return [lindex [split [string trim $text] \n] 0]
}

# a corner's state as {STATE STATUS FIGURES}: ok, or a failure in words
proc replay::summary {corner} {
    variable names
    variable record
    set path [out_dir $corner].run
    if {![file exists $path]} {
        return [list "not run" {} {}]
    }
    set channel [open $path r]
    set status [read $channel]
    close $channel
    if {[catch {dict size $status}] || ![dict exists $status command] || ![dict exists $status started]} {
        return [list "failed: unreadable status file $path" {} {}]
    }
    if {![dict exists $status exit]} {
        return [list "did not finish (started [dict get $status started])" $status {}]
    }
    if {[catch {output $corner} text]} {
        set first [signoff_line $corner]
        if {$first ne ""} {
            set text $first
        }
        return [list "failed: $text (exit [dict get $status exit])" $status {}]
    }
    if {[catch {figures $text} figures]} {
        return [list "failed: $figures" $status {}]
    }

    set required {cycles_recorded steps y_error_rms_lsb y_error_max_lsb x1_error_rms_lsb x1_error_max_lsb
        x1_peak_fs y_peak_fs x1_fit_rms_lsb y_fit_rms_lsb cpu_s cpu_s_per_cycle}
    foreach name $names {
        lappend required ${name}_model ${name}_fit
    }
    if {[dict exists $figures cycles_recorded] && [dict get $figures cycles_recorded] == $record} {
        lappend required sndr_coarse_db
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            # the bench's own complaint, else signoff's first line
            set reason ""
            if {![regexp -line {^replay: .*$} $text reason]} {
                set reason [signoff_line $corner]
            }
            return [list "failed: no $name, $reason (exit [dict get $status exit])" $status $figures]
        }
    }
    if {[dict get $status exit] != 0} {
        return [list "failed: exit [dict get $status exit]" $status $figures]
    }
    return [list ok $status $figures]
}

proc replay::cell {figures name} {
    if {![dict exists $figures $name]} {
        return "missing"
    }
    return [dict get $figures $name]
}

proc replay::quote {text} {
    return "\"[string map {\" \"\"} $text]\""
}

# the csv-table of one corner, or its failure
proc replay::section {corner} {
    variable names
    lassign [summary $corner] state status figures
    set lines [list $corner [string repeat - [string length $corner]] ""]
    if {$status ne ""} {
        set when "started [dict get $status started]"
        if {[dict exists $status finished]} {
            append when ", finished [dict get $status finished]"
        }
        lappend lines "Run on commit [dict get $status commit] by ``[dict get $status command]``, $when."
        lappend lines ""
    }
    if {$state eq "ok"} {
        if {![regexp -line {^model: (.*)$} [output $corner] -> source]} {
            set state "failed: the run does not say what the model's coefficients were"
        } else {
            lappend lines "The model's coefficients are [string trim $source]." ""
        }
    }
    if {$state ne "ok"} {
        lappend lines ".. csv-table::" "   :header: \"Figure\", \"Value\"" ""
        lappend lines "   \"run\", [quote $state]" ""
        return [join $lines \n]
    }
    lappend lines ".. csv-table::" "   :header: \"Figure\", \"Model\", \"Transistors\", \"Unit\"" ""
    foreach name $names {
        set unit [expr {[string match offset* $name] ? "FS" : ""}]
        lappend lines "   \"$name\", [cell $figures ${name}_model], [cell $figures ${name}_fit], \"$unit\""
    }
    lappend lines "   \"y one-step error, rms\", , [cell $figures y_error_rms_lsb], \"LSB\""
    lappend lines "   \"y one-step error, largest\", , [cell $figures y_error_max_lsb], \"LSB\""
    lappend lines "   \"x1 one-step error, rms\", , [cell $figures x1_error_rms_lsb], \"LSB\""
    lappend lines "   \"x1 one-step error, largest\", , [cell $figures x1_error_max_lsb], \"LSB\""
    lappend lines "   \"y fit residual, rms\", , [cell $figures y_fit_rms_lsb], \"LSB\""
    lappend lines "   \"x1 fit residual, rms\", , [cell $figures x1_fit_rms_lsb], \"LSB\""
    lappend lines "   \"x1 and y peaks\", , \"[cell $figures x1_peak_fs] and [cell $figures y_peak_fs]\", \"FS\""
    if {[dict exists $figures sndr_coarse_db]} {
        lappend lines "   \"SNDR of the record (coarse)\", , [dict get $figures sndr_coarse_db], \"dB\""
    } else {
        lappend lines "   \"SNDR of the record (coarse)\", , \"not computed: a record of [cell $figures cycles_recorded] cycles\", \"dB\""
    }
    lappend lines "   \"cycles recorded\", , [cell $figures cycles_recorded], \"\""
    lappend lines "   \"CPU time\", , \"[cell $figures cpu_s] ([cell $figures cpu_s_per_cycle] a cycle)\", \"s\""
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
        "Generated by scripts/replay.tcl (``tclsh scripts/replay.tcl table``) from the runs of\
            ``tclsh scripts/replay.tcl run``, which start one ``signoff sim corners/replay.toml replay``\
            a corner. Each run is the whole modulator with a -3 dBFS sine of 117.1875 kHz (3 periods\
            in 512 cycles) after 32 cycles to settle. From the transistors' x1 and y at the end of\
            each p2, the input sampled in the next p1 and the code, the model's equations predict the\
            next x1 and y, and the errors are in LSB of y's thresholds (85.7 mV differential, 1/7 of\
            full scale). The fitted coefficients are least squares on the same record. The SNDR of a\
            512-cycle record moves by several dB with the tone's start phase, so it is a coarse figure\
            only." \
        ""]
    set failed 0
    foreach corner $corners {
        lappend text [section $corner]
        if {[lindex [summary $corner] 0] ne "ok"} {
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
            job {replay::job [lindex $argv 1] [lrange $argv 2 end]}
            run {exit [expr {[replay::run [lrange $argv 1 end]] > 0}]}
            table {exit [expr {[replay::table [lrange $argv 1 end]] > 0}]}
            default {error "usage: tclsh scripts/replay.tcl \[run CORNER...|table \[CORNER...\]\]"}
        }
    } message]} {
        puts stderr "replay: $message"
        exit 1
    }
}
