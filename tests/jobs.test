package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts jobs.tcl]

test running {a child that runs is alive} {
    set pid [exec sleep 2 &]
    jobs::alive $pid
} 1

test ended {a child that has ended is not, though its entry stays until reaped} {
    set pid [exec true &]
    after 500
    jobs::alive $pid
} 0

test no-process {a pid with no process is not alive} {
    jobs::alive 2147483646
} 0

cleanupTests
