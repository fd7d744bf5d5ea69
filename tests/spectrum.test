package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts spectrum.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases spectrum]

# tones as {bin amplitude phase ...}, 512 samples on a small offset
proc record {tones {count 512}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.01
        foreach {bin amplitude phase} $tones {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $bin * $n / double($count) + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

test third-60 {third harmonic at -60 dBc} {
    near [spectrum::thd_db [record {15 0.4 0.2 45 4e-4 1.0}]] -60.0 0.2
} 1

test third-54 {third harmonic at -54 dBc, twice the amplitude of -60 dBc} {
    near [spectrum::thd_db [record [list 15 0.4 0.2 45 [expr {0.4 * pow(10, -54 / 20.0)}] 1.0]]] -54.0 0.2
} 1

test third-54-amplitude {a -54 dBc tone does not read -60} {
    set thd [spectrum::thd_db [record [list 15 0.4 0.2 45 [expr {0.4 * pow(10, -54 / 20.0)}] 1.0]]]
    list [near $thd -54.0 0.2] [near $thd -60.0 0.2]
} {1 0}

test second-and-third {second and third both counted} {
    near [spectrum::thd_db [record {15 0.4 0.2 30 4e-4 0.7 45 4e-4 2.1}]] [expr {10 * log10(2e-6)}] 0.2
} 1

test seventh-counted {seventh harmonic is counted} {
    near [spectrum::thd_db [record {15 0.4 0.2 105 4e-4 0.4}]] -60.0 0.2
} 1

test eighth-ignored {eighth harmonic is outside the sum} {
    expr {[spectrum::thd_db [record {15 0.4 0.2 120 4e-2 0.4}]] < -150}
} 1

test aliased-third {third harmonic above Nyquist is folded back} {
    set samples [record {100 0.4 0.2 300 4e-4 0.3}]
    list [spectrum::harmonic_bins 100 512] [near [spectrum::thd_db $samples] -60.0 0.2]
} {{200 212 112 12 88 188} 1}

test fold-bins {folding into the first Nyquist zone} {
    list [spectrum::fold 300 512] [spectrum::fold 256 512] [spectrum::fold 512 512] [spectrum::fold 700 512]
} {212 256 0 188}

test harmonic-on-dc {a harmonic that folds onto DC is refused} -body {
    spectrum::harmonic_bins 256 512
} -returnCodes error -result {harmonic 2 of bin 256 folds onto bin 0 of 512}

test harmonic-on-fundamental {a harmonic that folds onto the fundamental is refused} -body {
    spectrum::harmonic_bins 128 512
} -returnCodes error -result {harmonic 3 of bin 128 folds onto bin 128 of 512}

test fundamental-first {larger tone picked when it is the lower bin} {
    spectrum::fundamental_bin [spectrum::amplitudes [record {15 0.4 0 40 0.1 0}]]
} 15

test fundamental-second {larger tone picked when it is the higher bin} {
    spectrum::fundamental_bin [spectrum::amplitudes [record {15 0.1 0 40 0.4 0}]]
} 40

test amplitude-scale {one-sided amplitude of a tone and of DC} {
    set amplitudes [spectrum::amplitudes [record {15 0.4 0.2}]]
    list [near [expr {sqrt([lindex $amplitudes 15])}] 0.4 1e-9] [near [expr {sqrt([lindex $amplitudes 0])}] 0.01 1e-9]
} {1 1}

test third-level {third harmonic level alone} {
    near [spectrum::harmonic_db [record {15 0.4 0.2 30 4e-3 0 45 4e-4 1.0}] 3] -60.0 0.2
} 1

test too-few {a record too short for seven harmonics fails} -body {
    spectrum::thd_db [record {3 0.4 0} 16]
} -returnCodes error -match glob -result {16 samples are too few*}

test no-tone {a flat record fails} -body {
    spectrum::thd_db [lrepeat 512 0.0]
} -returnCodes error -result {the record holds no tone}

test read-two-columns {wrdata's time and value columns} {
    set path [makeFile " 1.0e-9  0.25 \n 2.0e-9 -0.5\n\n" columns.txt]
    spectrum::read_samples $path
} {0.25 -0.5}

test read-missing {missing file} -body {
    spectrum::read_samples [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no sample file *}

test read-empty {empty file} -body {
    spectrum::read_samples [makeFile "" empty.txt]
} -returnCodes error -match glob -result {*holds no samples}

test read-garbled {garbled line} -body {
    spectrum::read_samples [makeFile " 1.0e-9 0.25\n 2.0e-9 0.2x5\n" garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not a list of numbers*}

test read-nan {a nan from a failed simulation} -body {
    spectrum::read_samples [makeFile " 1.0e-9 0.25\n 2.0e-9 nan\n" nan.txt]
} -returnCodes error -match glob -result {*line 2 is not a list of numbers*}

test read-brace {unbalanced brace} -body {
    spectrum::read_samples [makeFile " 1.0e-9 \{0.25\n" brace.txt]
} -returnCodes error -match glob -result {*line 1 is not a list of numbers*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
