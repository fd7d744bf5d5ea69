# the modulator at typical for dc_in = +-0.5, once with the bench's own
# tolerances and once with the header's reltol and ngspice's default trtol,
# and every code of the two runs compared

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts jobs.tcl]
source [file join $root scripts meancode.tcl]

# "compare" reads the runs already made
if {[lindex $argv 0] ne "compare"} {
    set at dc_in=0.5,-0.5
    set normal [exec signoff sim signoff/lofas.toml modulator --corner typical --at $at 2>@1 &]
    set ::env(LOFAS_KIT_TOLERANCES) 1
    set tight [exec signoff sim corners/tolerance.toml modulator --corner typical --at $at 2>@1 &]
    foreach job [list $normal $tight] {
        while {[jobs::alive $job]} {
            after 10000
        }
    }
}

set failed 0
foreach dc_in {0.5 -0.5} {
    set logs {}
    foreach name {lofas tolerance} {
        set found [glob -nocomplain [file join build signoff $name.sim.modulator spec modulator *dc_in_$dc_in modulator.log]]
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
