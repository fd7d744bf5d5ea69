source [file join [file dirname [file normalize [info script]]] settling.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "int1_step_post: SIGNOFF_DIR is not set"
    exit 1
}
set path [file join $env(SIGNOFF_DIR) int1_step_x1.txt]

# 0.1% band; the last 10 ns of each held phase (150 ns in the bench) give
# its settled value, and a phase under 100 ns is not a held one
if {[catch {
    lassign [settling::read_pairs $path] signal clock
    set worst [settling::worst_each_way [settling::measure $signal $clock 1e-3 10e-9 100e-9]]
} message]} {
    puts stderr "int1_step_post: $message"
    exit 1
}

set settle [expr {max([dict get $worst rise settle], [dict get $worst fall settle])}]
puts [format "settle_ns = %.3f" [expr {$settle * 1e9}]]
dict for {way result} $worst {
    puts [format "settle_${way}_ns = %.3f" [expr {[dict get $result settle] * 1e9}]]
    puts [format "step_${way}_mv = %.2f" [expr {[dict get $result step] * 1e3}]]
}
