# the real-number model: built once per run folder, run from a parameter
# dict and an input, read back as codes

source [file join [file dirname [file normalize [info script]]] meancode.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {
        rtl/model/lofas_model_sampler.sv rtl/model/lofas_model_int1.sv
        rtl/model/lofas_model_int2.sv rtl/model/lofas_model_quant.sv
        rtl/model/lofas_model_dac.sv rtl/model/lofas_model.sv
        rtl/model/lofas_model_top.sv rtl/lofas_dwa.sv
    }
    variable period 50e-9
    variable first_cycle 33
    variable last_cycle 96
    variable lsb [expr {2.0 / 7}]
    variable seed 20261221

    # what the model takes where no deck measured it: the design's
    # capacitors, amplifiers too fast and strong to matter, no offsets,
    # no distortion and no noise
    variable ideal {
        full_scale_v 0.6 phase_ns 22.8 sampler_c3 0 noise_uv_rms 0
        cs_ff 1063.65 cf1_ff 2100 cr_ff 27.09 cp_ff 2100
        c2_ff 158.4 cf2_ff 120 ck_ff 240 cx1_ff 495 c2_bottom_ff 0
        x1_hold_gain 1 cf1_hold_gain 1
        unit_p0_ff 150 unit_p1_ff 150 unit_p2_ff 150 unit_p3_ff 150
        unit_p4_ff 150 unit_p5_ff 150 unit_p6_ff 150
        unit_n0_ff 150 unit_n1_ff 150 unit_n2_ff 150 unit_n3_ff 150
        unit_n4_ff 150 unit_n5_ff 150 unit_n6_ff 150
        ota1_gain 1e9 ota1_beta 0.45 ota1_xover_p1_mhz 1e6 ota1_xover_p2_mhz 1e6
        ota2_gain 1e9 ota2_beta 0.4 ota2_xover_p1_mhz 1e6 ota2_xover_p2_mhz 1e6
        offset1_mv 0 offset2_mv 0 offset3_mv 0 offset4_mv 0
        offset5_mv 0 offset6_mv 0 offset7_mv 0
    }
}

# the model's sources as one text; a build is reused only for the same text
proc model::source_text {} {
    variable root
    variable sources
    set text ""
    foreach source $sources {
        set channel [open [file join $root $source] r]
        append text "// $source\n" [read $channel]
        close $channel
    }
    return $text
}

# the executable that make model left in build/model, if it was built from
# the sources as they are now, else ""
proc model::prebuilt {} {
    variable root
    set work [file join $root build model]
    set executable [file join $work obj lofas_model]
    set stamp [file join $work sources.txt]
    if {![file executable $executable] || ![file exists $stamp]} {
        return ""
    }
    set channel [open $stamp r]
    set text [read $channel]
    close $channel
    if {$text ne [source_text]} {
        return ""
    }
    return $executable
}

# verilated into work; returns the executable
proc model::verilate {work} {
    variable root
    variable sources
    set executable [file join $work obj lofas_model]
    file mkdir $work
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    set log [file join $work build.log]
    if {[catch {exec verilator --binary --timing --timescale 1ns/1ps -j 1 -O2 -CFLAGS -O2 \
            --Mdir [file join $work obj] -o lofas_model --top-module lofas_model_top \
            {*}$paths > $log 2>@1} message]} {
        error "the model did not build, see $log: $message"
    }
    if {![file executable $executable]} {
        error "the model built no executable, see $log"
    }
    return $executable
}

# the prebuilt model, else one verilated into dir/model unless already there
proc model::build {dir} {
    set executable [prebuilt]
    if {$executable ne ""} {
        return $executable
    }
    set executable [file join $dir model obj lofas_model]
    if {[file executable $executable]} {
        return $executable
    }
    return [verilate [file join $dir model]]
}

# the measured parameters over the ideal ones; a name the model does not
# take, or a value that is not a number, fails
proc model::complete {measured} {
    variable ideal
    set result $ideal
    dict for {name value} $measured {
        if {![dict exists $ideal $name]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "parameter $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

proc model::write_params {path measured} {
    set handle [open $path w]
    dict for {name value} [complete $measured] {
        puts $handle "$name $value"
    }
    close $handle
    return $path
}

# one code a line, exactly count of them
proc model::read_codes {path count} {
    if {![file exists $path]} {
        error "the model wrote no codes to $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set codes {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![string is integer -strict $line] || $line < 0 || $line > 7} {
            error "$path line $number is not a code: $line"
        }
        lappend codes $line
    }
    if {[llength $codes] != $count} {
        error "$path holds [llength $codes] codes, not $count"
    }
    return $codes
}

# input is {dc LEVEL} or {sine AMPLITUDE FREQUENCY}, in full scale and hertz;
# options: dwa pseudo|plain, seed N, name NAME (of the files in dir), trace
# PATH (every cycle's record, as the transistor replay writes it)
proc model::run {executable dir measured input cycles args} {
    variable seed
    set options [dict merge [dict create dwa pseudo seed $seed name model trace ""] $args]
    switch -- [lindex $input 0] {
        dc {
            if {[llength $input] != 2} {
                error "a dc input is {dc LEVEL}: $input"
            }
            set stimulus [list +dc=[lindex $input 1]]
        }
        sine {
            if {[llength $input] != 3} {
                error "a sine input is {sine AMPLITUDE FREQUENCY}: $input"
            }
            set stimulus [list +amplitude=[lindex $input 1] +frequency=[lindex $input 2]]
        }
        default {
            error "input is dc or sine, not: $input"
        }
    }

    set name [dict get $options name]
    set params [write_params [file join $dir $name.params] $measured]
    set codes [file join $dir $name.codes]
    file delete $codes
    set log [file join $dir $name.log]
    if {[dict get $options trace] ne ""} {
        lappend stimulus +trace=[dict get $options trace]
    }
    if {[catch {exec $executable +params=$params +codes=$codes +cycles=$cycles \
            +dwa=[dict get $options dwa] +seed=[dict get $options seed] {*}$stimulus > $log 2>@1} message]} {
        error "the model failed, see $log: $message"
    }
    return [read_codes $codes $cycles]
}

# count codes of a run as levels, after settle cycles of the loop's start
# from rest; the callers source spectrum.tcl
proc model::record {executable dir measured input name dwa count settle} {
    set codes [run $executable $dir $measured $input [expr {$count + $settle}] name $name dwa $dwa]
    return [spectrum::levels [lrange $codes $settle end]]
}

# the 64-cycle mean after 32 cycles, as the transistor bench takes it
proc model::mean {codes} {
    variable first_cycle
    variable last_cycle
    set numbered [dict create]
    set cycle 0
    foreach code $codes {
        incr cycle
        dict set numbered $cycle $code
    }
    return [meancode::mean $numbered $first_cycle $last_cycle]
}

proc model::error_lsb {model_mean transistor_mean} {
    variable lsb
    return [expr {abs($model_mean - $transistor_mean) / $lsb}]
}

# the model's 64-cycle mean for a dc input, as the modulator bench needs it
proc model::dc_mean {dir measured level} {
    variable last_cycle
    set executable [build $dir]
    return [mean [run $executable $dir $measured [list dc $level] $last_cycle name model_dc]]
}

# the bin and frequency of a coherent tone near frequency: an odd bin, so
# that every sample of the record falls on a new phase
proc model::coherent {frequency count} {
    variable period
    set bin [expr {int(round($frequency * $period * $count))}]
    if {$bin % 2 == 0} {
        incr bin -1
    }
    return [list $bin [expr {$bin / ($period * $count)}]]
}

# make model: built once into build/model, with the sources it was built from
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set work [file join $model::root build model]
        file delete -force $work
        model::verilate $work
        set channel [open [file join $work sources.txt] w]
        puts -nonewline $channel [model::source_text]
        close $channel
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
}
