namespace eval jobs {}

# a background child that has ended stays a zombie until tcl reaps it, so
# its state is read rather than the presence of its /proc entry
proc jobs::alive {pid} {
    if {[catch {open /proc/$pid/stat r} channel]} {
        return 0
    }
    set stat [read $channel]
    close $channel
    return [expr {[lindex [string range $stat [string last ")" $stat] end] 1] ne "Z"}]
}
