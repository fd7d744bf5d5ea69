# the modulator at typical for dc_in = +-0.5, once with the bench's own
# tolerances and once with ngspice's default reltol and trtol, and every
# code of the two runs compared; "kit" makes the second pair only, and
# "compare DIR" reads the first pair's logs from a sign-off run's spec folder

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts jobs.tcl]
source [file join $root scripts meancode.tcl]

set mode [lindex $argv 0]
set normal_dir [file join build signoff lofas.sim.modulator spec]
if {$mode eq "compare"} {
    set normal_dir [lindex $argv 1]
} else {
    set at dc_in=0.5,-0.5
    set jobs {}
    if {$mode ne "kit"} {
        lappend jobs [exec signoff sim signoff/lofas.toml modulator --corner typical --at $at 2>@1 &]
    }
    set ::env(LOFAS_KIT_TOLERANCES) 1
    lappend jobs [exec signoff sim corners/tolerance.toml modulator --corner typical --at $at 2>@1 &]
    foreach job $jobs {
        while {[jobs::alive $job]} {
            after 10000
        }
    }
    if {$mode eq "kit"} {
        exit 0
    }
}

set failed 0
foreach dc_in {0.5 -0.5} {
    set logs {}
    foreach dir [list $normal_dir [file join build signoff tolerance.sim.modulator spec]] name {normal kit} {
        set found [glob -nocomplain [file join $dir modulator *dc_in_$dc_in modulator.log]]
        if {[llength $found] != 1} {
            puts "dc_in = $dc_in: no single modulator log of the $name run"
            incr failed
            continue
        }
        set channel [open [lindex $found 0] r]
        lappend logs [meancode::parse [read $channel]]
        close $channel
    }
    if {[llength $logs] != 2} {
        continue
    }
    lassign $logs loose kit
    set differ {}
    dict for {cycle code} $loose {
        if {![dict exists $kit $cycle] || [dict get $kit $cycle] != $code} {
            lappend differ $cycle
        }
    }
    if {[dict size $loose] != 96 || [dict size $kit] != 96} {
        puts "dc_in = $dc_in: [dict size $loose] and [dict size $kit] codes, not 96 each"
        incr failed
    }
    puts "dc_in = $dc_in: [llength $differ] of 96 codes differ[expr {[llength $differ] ? " (cycles $differ)" : ""}]"
}
exit [expr {$failed > 0}]
