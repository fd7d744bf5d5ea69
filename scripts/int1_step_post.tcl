source [file join [file dirname [file normalize [info script]]] settling.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "int1_step_post: SIGNOFF_DIR is not set"
    exit 1
}
set path [file join $env(SIGNOFF_DIR) int1_step_x1.txt]

# 0.1% band; the last 10 ns of the record, inside the 150 ns phase, give the settled value
if {[catch {
    lassign [settling::read_pairs $path] signal clock
    set result [settling::measure $signal $clock 1e-3 10e-9]
} message]} {
    puts stderr "int1_step_post: $message"
    exit 1
}

puts [format "settle_ns = %.3f" [expr {[dict get $result settle] * 1e9}]]
puts [format "step_mv = %.2f" [expr {[dict get $result step] * 1e3}]]
