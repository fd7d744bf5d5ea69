# pseudo-DWA logic bench: the self-checking bench under Verilator for both
# values of PSEUDO, and the reset test under Icarus

namespace eval dwa_logic {
    variable cycles 20000
    variable seeds {pseudo 1 plain 2}
    variable reset_cycles 200
    variable reset_seed 3

    # the reset test checks ten bits of two instances twice a cycle
    variable bits_per_cycle 40

    # the reset held from the start and the two forced ones
    variable fewest_resets 3
}

# "name = count" lines of a tool's output as a dict, with the other lines
# under details. Each of those must match a detail pattern, and every name
# must appear exactly once.
proc dwa_logic::parse {text names details} {
    set figures [dict create]
    set kept {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {$name ni $names} {
                error "unexpected figure: $line"
            }
            if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                error "figure $name is not a count: $line"
            }
            if {[dict exists $figures $name]} {
                error "figure $name appears twice"
            }
            dict set figures $name $value
            continue
        }
        set known 0
        foreach pattern $details {
            if {[string match $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "unparsed line: $line"
        }
        lappend kept $line
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
    }
    dict set figures details $kept
    return $figures
}

# one run of the self-checking bench: every cycle asked for compared and
# every corner case reached
proc dwa_logic::bench_figures {text asked} {
    variable fewest_resets
    set figures [parse $text {mismatches cycles uncovered resets} {{mismatch cycle *}}]
    set mismatches [dict get $figures mismatches]
    set compared [dict get $figures cycles]
    if {$compared != $asked} {
        error "the bench compared $compared cycles of $asked"
    }
    if {$mismatches > $compared} {
        error "more mismatches ($mismatches) than cycles ($compared)"
    }
    if {($mismatches > 0) != ([llength [dict get $figures details]] > 0)} {
        error "mismatches = $mismatches disagrees with the mismatch lines printed"
    }
    if {[dict get $figures uncovered] != 0} {
        error "the bench left [dict get $figures uncovered] corner cases unreached"
    }
    if {[dict get $figures resets] < $fewest_resets} {
        error "the bench reset [dict get $figures resets] times, fewer than $fewest_resets"
    }
    return $figures
}

# the reset test: registers seen unknown before reset, every bit checked after
proc dwa_logic::reset_figures {text cycles} {
    variable bits_per_cycle
    set figures [parse $text {unknown_before_reset unknown_outputs checked_outputs} {{unknown cycle *}}]
    set unknown [dict get $figures unknown_outputs]
    set checked [dict get $figures checked_outputs]
    if {[dict get $figures unknown_before_reset] == 0} {
        error "no output was unknown before reset, so the registers did not start unknown"
    }
    if {$checked != $cycles * $bits_per_cycle} {
        error "the reset test checked $checked output bits of [expr {$cycles * $bits_per_cycle}]"
    }
    if {$unknown > $checked} {
        error "more unknown output bits ($unknown) than checked ($checked)"
    }
    if {($unknown > 0) != ([llength [dict get $figures details]] > 0)} {
        error "unknown_outputs = $unknown disagrees with the unknown lines printed"
    }
    return $figures
}

# a tool run in dir with its output in log; a failure shows the log's end
proc dwa_logic::run {dir log args} {
    set path [file join $dir $log]
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$args >& $path} message]
    cd $here
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {$status} {
        set tail [join [lrange [split [string trimright $text] \n] end-20 end] \n]
        error "[lindex $args 0] failed ($message), the end of $path:\n$tail"
    }
    return $text
}

proc dwa_logic::main {root dir} {
    variable cycles
    variable seeds
    variable reset_cycles
    variable reset_seed

    foreach tool {verilator iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set rtl [file join $root rtl lofas_dwa.sv]
    set tb [file join $root rtl tb]
    file mkdir $dir

    run $dir verilator.log verilator --cc --exe --build -j 1 \
        --Mdir [file join $dir verilator] --top-module lofas_dwa_bench -o lofas_dwa_bench \
        $rtl [file join $tb lofas_dwa_bench.sv] [file join $tb lofas_dwa_bench.cpp]
    set bench [file join $dir verilator lofas_dwa_bench]

    set mismatches 0
    set compared 0
    foreach {variant seed} $seeds {
        set figures [bench_figures [run $dir bench_$variant.log $bench $variant $seed $cycles] $cycles]
        foreach line [dict get $figures details] {
            puts stderr "$variant: $line"
        }
        incr mismatches [dict get $figures mismatches]
        incr compared [dict get $figures cycles]
    }

    run $dir iverilog.log iverilog -g2012 -s lofas_dwa_reset -o [file join $dir lofas_dwa_reset.vvp] \
        $rtl [file join $tb lofas_dwa_bench.sv] [file join $tb lofas_dwa_reset.sv]
    set text [run $dir reset.log vvp -n [file join $dir lofas_dwa_reset.vvp] \
        +cycles=$reset_cycles +seed=$reset_seed]
    set figures [reset_figures $text $reset_cycles]
    foreach line [dict get $figures details] {
        puts stderr "reset: $line"
    }

    puts "mismatches = $mismatches"
    puts "cycles = $compared"
    puts "unknown_outputs = [dict get $figures unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "dwa_logic: SIGNOFF_DIR is not set"
        exit 2
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[catch {dwa_logic::main $root [file normalize $env(SIGNOFF_DIR)]} message]} {
        puts stderr "dwa_logic: $message"
        exit 1
    }
}
