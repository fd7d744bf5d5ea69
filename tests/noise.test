package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts noise.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases model]

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# the output density of a plain rc at 27 C, ten points a decade
proc rc {resistance capacitance {first 1e3} {last 1e13}} {
    set pole [expr {1.0 / (2 * acos(-1) * $resistance * $capacitance)}]
    set density [expr {4 * $noise::boltzmann * 300.15 * $resistance}]
    set spectrum {}
    for {set k 0} {$k <= int(round(10 * log10($last / $first)))} {incr k} {
        set frequency [expr {$first * pow(10, $k / 10.0)}]
        lappend spectrum [list $frequency [expr {sqrt($density / (1 + ($frequency / $pole) ** 2))}]]
    }
    return $spectrum
}

proc write_spectrum {name spectrum} {
    set text ""
    foreach point $spectrum {
        append text " [lindex $point 0] [lindex $point 1]\n"
    }
    return [makeFile $text $name]
}

test ktc-1p {kT/C of 1 pF at 27 C} {
    near [noise::ktc 27 1e-12] 4.1440e-9 1e-4
} 1

test rc-ktc {a plain rc integrates to kT/C} {
    near [noise::variance [rc 1e3 1e-12]] [noise::ktc 27 1e-12] 0.01
} 1

test rc-whatever-r {a hundred times the resistance gives the same} {
    near [noise::variance [rc 1e5 1e-12 1e1 1e11]] [noise::ktc 27 1e-12] 0.01
} 1

test rc-half-capacitance {half the capacitance reads twice the variance, not the same} {
    set variance [noise::variance [rc 1e3 0.5e-12]]
    list [near $variance [expr {2 * [noise::ktc 27 1e-12]}] 0.01] [near $variance [noise::ktc 27 1e-12] 0.5]
} {1 0}

test flat-fails {a flat density, as at a switch's input, is no sampled variance} -body {
    set spectrum {}
    for {set k 0} {$k <= 60} {incr k} {
        lappend spectrum [list [expr {1e3 * pow(10, $k / 10.0)}] 4e-10]
    }
    noise::variance $spectrum
} -returnCodes error -match glob -result {the sweep stops too low*}

test starts-high-fails {a sweep that starts above the pole fails} -body {
    noise::variance [rc 1e3 1e-12 1e9 1e13]
} -returnCodes error -match glob -result {the sweep starts too high*}

test stops-low-fails {a sweep that stops at the pole fails} -body {
    noise::variance [rc 1e3 1e-12 1e3 1.6e8]
} -returnCodes error -match glob -result {the sweep stops too low*}

test referred-gains {each phase's variance counts with its gain squared} {
    near [noise::input_referred {1e-9 1.0 1e-9 2.0}] 5e-9 1e-12
} 1

test referred-odd {an odd list fails} -body {
    noise::input_referred {1e-9 1.0 1e-9}
} -returnCodes error -match glob -result {phases come as variance and gain pairs*}

test referred-negative {a negative variance fails} -body {
    noise::input_referred {-1e-9 1.0}
} -returnCodes error -result {a variance of -1e-9 is negative}

test ktc-zero {a capacitance of zero fails} -body {
    noise::ktc 27 0
} -returnCodes error -result {capacitance 0 is not positive}

test read-rc {wrdata's columns read back} {
    set spectrum [noise::read_spectrum [write_spectrum rc.txt [rc 1e3 1e-12]]]
    near [noise::variance $spectrum] [noise::ktc 27 1e-12] 0.01
} 1

test read-missing {a missing spectrum fails} -body {
    noise::read_spectrum [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no file *}

test read-garbled {a garbled line fails} -body {
    noise::read_spectrum [makeFile " 1e3 1e-9\n 1e4 1e-9x\n" garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not a list of numbers*}

test read-three-columns {a line of three numbers fails} -body {
    noise::read_spectrum [makeFile " 1e3 1e-9 0\n" columns.txt]
} -returnCodes error -match glob -result {*holds 3 numbers, not 2*}

test read-falling {frequency must rise} -body {
    noise::read_spectrum [write_spectrum falling.txt [lreverse [rc 1e3 1e-12]]]
} -returnCodes error -match glob -result {*does not rise*}

test read-short {a few points are no integral} -body {
    noise::read_spectrum [write_spectrum short.txt [lrange [rc 1e3 1e-12] 0 4]]
} -returnCodes error -match glob -result {*too few for an integral}

# ngspice itself on a plain rc, at two resistances
test ngspice-rc {ngspice's .noise of an rc integrates to kT/C at 1 kohm and 1 Mohm} -body {
    set results {}
    foreach resistance {1k 1meg} {
        set folder [makeDirectory rc_$resistance]
        set handle [open [file join $cases noise_rc.sp]]
        set deck [string map [list ".param r = 1k" ".param r = $resistance"] [read $handle]]
        close $handle
        set handle [open [file join $folder noise_rc.sp] w]
        puts $handle $deck
        close $handle
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b noise_rc.sp > noise_rc.log 2>@1} message]
        cd $here
        if {$status} {
            error "ngspice failed: $message"
        }
        set variance [noise::variance [noise::read_spectrum [file join $folder noise_rc.txt]]]
        lappend results [near $variance [noise::ktc 27 1e-12] 0.01]
        removeDirectory rc_$resistance
    }
    set results
} -result {1 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
