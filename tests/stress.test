package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stress.tcl]
set scratch [file join [temporaryDirectory] stress.[pid]]
file mkdir $scratch

# an ascii raw file from a dict of vector name to values
proc raw {name vectors} {
    global scratch
    set path [file join $scratch $name.raw]
    set names [dict keys $vectors]
    set points [llength [lindex [dict values $vectors] 0]]
    set channel [open $path w]
    puts $channel "Title: test\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: $points\nVariables:"
    puts $channel "\t0\ttime\ttime"
    set k 1
    foreach vector $names {
        puts $channel "\t$k\t$vector\tvoltage"
        incr k
    }
    puts $channel "Values:"
    for {set p 0} {$p < $points} {incr p} {
        puts $channel " $p\t[expr {$p * 1e-9}]"
        foreach vector $names {
            puts $channel "\t[lindex [dict get $vectors $vector] $p]"
        }
    }
    close $channel
    return $path
}

# a two-device cell: an nmos from a to b gated by g, and a pmos from a to vdd gated by g
set cell [file join $scratch cell.spice]
set channel [open $cell w]
puts $channel ".subckt pair vdd vss a b g\nxn a g b vss sg13_lv_nmos w=1u l=0.13u\nxp a g vdd vdd sg13_lv_pmos w=1u\n+ l=0.13u\n.ends pair"
close $channel

proc vectors {changes} {
    set base [dict create v(vdd) {1.2 1.2 1.2} v(x1.a) {0.5 0.5 0.5} v(x1.b) {0.5 0.5 0.5} v(x1.g) {1.2 1.2 1.2} \
              v(x2.a) {0.5 0.5 0.5} v(x2.b) {0.5 0.5 0.5} v(x2.g) {1.2 1.2 1.2}]
    return [dict merge $base $changes]
}
set instances {x1 {vdd 0 x1.a x1.b x1.g} x2 {vdd 0 x2.a x2.b x2.g}}

proc maxima {changes} {
    global cell instances
    set data [stress::read_raw [raw case [vectors $changes]]]
    lassign [stress::devices $cell pair] ports devices
    return [stress::maxima $data $ports $devices $instances]
}

test devices {continuation lines and both devices are read} {
    lassign [stress::devices $cell pair] ports devices
    list $ports $devices
} {{vdd vss a b g} {{xn a g b vss} {xp a g vdd vdd}}}

test gate-bulk {gate at 1.2 V over a grounded bulk} {
    set result [maxima {}]
    list [dict get $result gate_bulk] [dict get $result pair]
} {1.2 0.7}

test pair-peak {a 1.9 V gate peak in the middle point} {
    set result [maxima {v(x1.g) {1.2 1.9 1.2}}]
    format %.3f [dict get $result pair]
} {1.400}

test below-ground {a source 0.9 V below ground counts by magnitude} {
    set result [maxima {v(x2.b) {0.5 -0.9 0.5}}]
    list [format %.3f [dict get $result junction]] [format %.3f [dict get $result pair]] [lindex [dict get $result pair_where] 0]
} {0.900 2.100 x2.xn}

test worst-first-instance {larger peak on the first instance} {
    set result [maxima {v(x1.g) {1.2 2.0 1.2} v(x2.g) {1.2 1.6 1.2}}]
    list [format %.3f [dict get $result pair]] [lindex [dict get $result pair_where] 0]
} {1.500 x1.xn}

test worst-second-instance {larger peak on the second instance} {
    set result [maxima {v(x1.g) {1.2 1.6 1.2} v(x2.g) {1.2 2.0 1.2}}]
    list [format %.3f [dict get $result pair]] [lindex [dict get $result pair_where] 0]
} {1.500 x2.xn}

test missing-node {a node that the raw file lacks fails} {
    global cell instances
    set data [stress::read_raw [raw partial [dict remove [vectors {}] v(x2.g)]]]
    lassign [stress::devices $cell pair] ports devices
    list [catch {stress::maxima $data $ports $devices $instances} message] [string match "*x2.g*" $message]
} {1 1}

test missing-file {no raw file fails} {
    list [catch {stress::read_raw [file join $scratch nowhere.raw]} message] $message
} [list 1 "no raw file [file join $scratch nowhere.raw]"]

test garbled-value {a nan fails} {
    set path [raw bad [vectors {v(x1.a) {0.5 nan 0.5}}]]
    list [catch {stress::read_raw $path} message] [string match "*not a number*" $message]
} {1 1}

test short-file {a cut file fails} {
    set path [raw cut [vectors {}]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-20]
    close $channel
    list [catch {stress::read_raw $path} message] [string match "*fields, not*" $message]
} {1 1}

test no-devices {a cell that is not in the netlist fails} {
    list [catch {stress::devices $cell other} message] $message
} [list 1 "no mos devices of other in $cell"]

file delete -force $scratch
cleanupTests
