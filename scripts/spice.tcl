# composing and running ngspice decks for command benches

namespace eval spice {}

# a bench deck with the sign-off header and netlist in place of its own
# includes; parents are included from the project, leaves come from the netlist
proc spice::compose {bench root header netlist parents params} {
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle

    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach name $parents {
        lappend out ".include [file join $root cells $name.spice]"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s} $line]} {
            continue
        }
        if {[regexp {^\s*\.param\s+(\w+)\s*=} $line -> name] && [dict exists $params $name]} {
            set line ".param $name = [dict get $params $name]"
        }
        regsub -all {\.\./build/} $line "[file join $root build]/" line
        lappend out $line
    }
    return [join $out \n]
}

# runs a deck in its folder with the kit's device libraries, one thread;
# any ngspice error or a missing figure fails the bench
proc spice::run {dir deck name} {
    global env
    file mkdir $dir
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    foreach lib {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $init "osdi [file join $osdi $lib]"
    }
    close $init

    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $path: $message"
    }
    foreach pattern {{^Error} {[Ee]rror:} {simulation aborted} {Timestep too small}} {
        if {[regexp -line $pattern $log line]} {
            error "ngspice reported a problem in $path: $line"
        }
    }
    return $log
}

# a figure printed by the deck as "name = number"; missing or garbled fails
proc spice::figure {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value]} {
        error "figure $name not found in the log"
    }
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}
