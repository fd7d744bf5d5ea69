# runs every tests/*.test in its own interpreter and fails on any failure

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "[file tail $path]: no tcltest summary, counted as failed"
        incr failed
        continue
    }
    incr passed $ok
    incr failed $bad
    if {$skipped > 0} {
        puts "[file tail $path]: $skipped skipped, counted as failed"
        incr failed $skipped
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
