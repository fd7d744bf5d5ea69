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

# modulator spectra: 4096 samples, tones as {bin amplitude phase ...} on
# seeded white noise of the given rms
proc gaussians {count rms {seed 12345}} {
    set state $seed
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {($state * 16807) % 2147483647}]
        set first [expr {double($state) / 2147483647}]
        set state [expr {($state * 16807) % 2147483647}]
        set second [expr {double($state) / 2147483647}]
        lappend result [expr {$rms * sqrt(-2 * log($first)) * cos(2 * acos(-1) * $second)}]
    }
    return $result
}

proc noisy {tones rms {count 4096} {seed 12345}} {
    set result {}
    foreach clean [record $tones $count] noise [gaussians $count $rms $seed] {
        lappend result [expr {$clean + $noise}]
    }
    return $result
}

# band of 512 bins, an eighth of nyquist; noise in band is 507 of 2048 bins
set band 512
set band_share [expr {(512 - 4 - 9) / 2048.0}]

test window-tone-power {a windowed coherent tone's lobe sums to its power} {
    set powers [spectrum::power [record {101 0.5 0.3} 4096]]
    near [spectrum::lobe_sum $powers 101] 0.125 1e-6
} 1

test window-noise-power {white noise sums to its variance over all bins} {
    set powers [spectrum::power [gaussians 4096 0.01]]
    near [tcl::mathop::+ {*}$powers] 1e-4 1e-5
} 1

test sndr-known {tone at 0.5 on noise of 1e-3 rms reads its sndr} {
    set powers [spectrum::power [noisy {101 0.5 0.3} 1e-3]]
    set expected [expr {10 * log10(0.125 / (1e-6 * $band_share))}]
    set figures [spectrum::analyse $powers 101 $band]
    list [near [dict get $figures sndr_db] $expected 0.3] [near [dict get $figures signal_dbfs] -6.02 0.01]
} {1 1}

test sndr-factor-two {twice the noise power reads 3 dB less} {
    set once [dict get [spectrum::analyse [spectrum::power [noisy {101 0.5 0.3} 1e-3]] 101 $band] sndr_db]
    set twice [dict get [spectrum::analyse [spectrum::power [noisy {101 0.5 0.3} [expr {sqrt(2) * 1e-3}]]] 101 $band] sndr_db]
    near [expr {$once - $twice}] 3.01 0.05
} 1

test sndr-distortion {a harmonic in band counts as distortion} {
    set powers [spectrum::power [noisy {101 0.5 0.3 303 5e-4 1.0} 1e-6]]
    near [dict get [spectrum::analyse $powers 101 $band] sndr_db] 60.0 0.1
} 1

test sfdr-harmonic {sfdr reads a -60 dBc third harmonic} {
    set figures [spectrum::analyse [spectrum::power [noisy {101 0.5 0.3 303 5e-4 1.0} 1e-6]] 101 $band]
    list [near [dict get $figures sfdr_db] 60.0 0.1] [dict get $figures sfdr_bin]
} {1 303}

test sfdr-out-of-band {a harmonic beyond the band is not counted} {
    set figures [spectrum::analyse [spectrum::power [noisy {101 0.5 0.3 707 5e-2 1.0} 1e-6]] 101 $band]
    expr {[dict get $figures sfdr_db] > 90 && [dict get $figures sndr_db] > 90}
} 1

test sfdr-larger-first {the larger of two spurs is taken when it is the lower bin} {
    set figures [spectrum::analyse [spectrum::power [noisy {101 0.5 0.3 203 1e-3 0 303 1e-4 0} 1e-6]] 101 $band]
    list [near [dict get $figures sfdr_db] 53.98 0.1] [dict get $figures sfdr_bin]
} {1 203}

test sfdr-larger-second {the larger of two spurs is taken when it is the higher bin} {
    set figures [spectrum::analyse [spectrum::power [noisy {101 0.5 0.3 203 1e-4 0 303 1e-3 0} 1e-6]] 101 $band]
    list [near [dict get $figures sfdr_db] 53.98 0.1] [dict get $figures sfdr_bin]
} {1 303}

test pair-matches-single {two records through one transform read as each alone} {
    set first [noisy {101 0.5 0.3 303 1e-3 0} 1e-3 4096 1]
    set second [noisy {57 0.01 1.1} 1e-4 4096 2]
    lassign [spectrum::power_pair $first $second] pair_first pair_second
    set worst 0.0
    foreach a $pair_first b [spectrum::power $first] c $pair_second d [spectrum::power $second] {
        set worst [expr {max($worst, abs($a - $b) / ($b + 1e-30), abs($c - $d) / ($d + 1e-30))}]
    }
    expr {$worst < 1e-6}
} 1

test pair-not-swapped {the pair keeps its order} {
    lassign [spectrum::power_pair [record {101 0.5 0} 4096] [record {57 0.25 0} 4096]] first second
    list [near [spectrum::lobe_sum $first 101] 0.125 1e-6] [near [spectrum::lobe_sum $second 57] 0.03125 1e-6]
} {1 1}

test spur-found {a tone 40 dB under the signal on a flat floor is a spur} {
    set powers [spectrum::power [noisy {101 0.01 0 211 1e-4 0.5} 1e-5]]
    lassign [lindex [spectrum::spurs $powers 101 $band] 0] bin level clear
    list $bin [near $level -80.0 0.1] [expr {$clear > 20}]
} {211 1 1}

test spur-noise-only {noise alone holds no spur} {
    spectrum::spurs [spectrum::power [noisy {101 0.01 0} 1e-5]] 101 $band
} {}

test spur-faint {a tone at the floor's level does not stand clear} {
    set powers [spectrum::power [noisy {101 0.01 0 211 3e-7 0.5} 1e-5]]
    lsearch -index 0 [spectrum::spurs $powers 101 $band] 211
} -1

test spur-largest-first {the larger spur leads the list when it is the lower bin} {
    set powers [spectrum::power [noisy {101 0.01 0 211 1e-4 0.5 401 3e-5 0} 1e-6]]
    lindex [spectrum::largest_spur $powers 101 $band] 1
} 211

test spur-largest-second {the larger spur leads the list when it is the higher bin} {
    set powers [spectrum::power [noisy {101 0.01 0 211 3e-5 0.5 401 1e-4 0} 1e-6]]
    lindex [spectrum::largest_spur $powers 101 $band] 1
} 401

test spur-bound {with no spur the largest lobe is a bound, marked not clear} {
    lassign [spectrum::largest_spur [spectrum::power [noisy {101 0.01 0} 1e-5]] 101 $band] level bin clear
    list [expr {$level < -105 && $level > -125}] $clear
} {1 0}

test spectrum-not-power-of-two {a record of 3000 samples fails} -body {
    spectrum::power [lrepeat 3000 0.0]
} -returnCodes error -match glob -result {*not a power of two*}

test spectrum-garbled-sample {a garbled sample fails} -body {
    spectrum::power [lreplace [lrepeat 64 0.0] 5 5 0.x]
} -returnCodes error -result {not a sample: 0.x}

test spectrum-pair-lengths {records of different lengths fail} -body {
    spectrum::power_pair [lrepeat 64 0.0] [lrepeat 128 0.0]
} -returnCodes error -match glob -result {*differ in length*}

test spectrum-signal-outside {a signal bin beyond the band fails} -body {
    spectrum::analyse [spectrum::power [record {101 0.5 0} 4096]] 700 $band
} -returnCodes error -match glob -result {signal bin 700*}

test spectrum-silent {a record with nothing in band fails} -body {
    spectrum::analyse [spectrum::power [lrepeat 4096 0.0]] 101 $band
} -returnCodes error -match glob -result {*no tone*}

test levels-codes {codes 0, 7 and 4 are -1, +1 and +1/7} {
    spectrum::levels {0 7 4}
} {-1.0 1.0 0.14285714285714285}

test levels-garbled {a code of 8 or a word fails} -body {
    spectrum::levels {0 8}
} -returnCodes error -result {not a code from 0 to 7: 8}

test cubic-positive {a positive cubic term reads its sign and size} {
    set samples {}
    for {set n 0} {$n < 64} {incr n} {
        set u [expr {0.7 * sin(2 * acos(-1) * 3 * $n / 64.0 + 0.4)}]
        lappend samples [expr {$u + 0.01 * $u * $u * $u}]
    }
    near [spectrum::harmonic_ratio $samples 3] [expr {0.01 * 0.49 / 4 / (1 + 0.03 * 0.49 / 4)}] 1e-7
} 1

test cubic-negative {a negative cubic term reads negative} {
    set samples {}
    for {set n 0} {$n < 64} {incr n} {
        set u [expr {0.7 * cos(2 * acos(-1) * 3 * $n / 64.0 - 1.2)}]
        lappend samples [expr {$u - 0.01 * $u * $u * $u}]
    }
    near [spectrum::harmonic_ratio $samples 3] [expr {-0.01 * 0.49 / 4 / (1 - 0.03 * 0.49 / 4)}] 1e-7
} 1

test spur-gain-plain-worse {a spur in the first record only reads as a gain} {
    set first [spectrum::power [noisy {101 0.01 0 211 1e-4 0.5} 1e-6 4096 1]]
    set second [spectrum::power [noisy {101 0.01 0} 1e-6 4096 2]]
    set result [spectrum::spur_gain $first $second 101 $band]
    list [dict get $result first_bin] [dict get $result first_clear] [dict get $result second_clear] \
        [expr {[dict get $result gain_db] > 30}]
} {211 1 0 1}

test spur-gain-pseudo-worse {a spur in the second record only reads as a loss} {
    set first [spectrum::power [noisy {101 0.01 0} 1e-6 4096 1]]
    set second [spectrum::power [noisy {101 0.01 0 211 1e-4 0.5} 1e-6 4096 2]]
    set result [spectrum::spur_gain $first $second 101 $band]
    list [dict get $result second_bin] [dict get $result second_clear] [expr {[dict get $result gain_db] < -30}]
} {211 1 1}

test spur-gain-known {the same tone 10 dB lower in the second record reads 10 dB} {
    set first [spectrum::power [noisy {101 0.01 0 211 1e-4 0.5} 1e-7 4096 1]]
    set second [spectrum::power [noisy [list 101 0.01 0 211 [expr {1e-4 / sqrt(10)}] 0.5] 1e-7 4096 2]]
    near [dict get [spectrum::spur_gain $first $second 101 $band] gain_db] 10.0 0.1
} 1

test spur-gain-factor-two {a spur of twice the power reads 3 dB more} {
    set first [spectrum::power [noisy [list 101 0.01 0 211 [expr {1e-4 * sqrt(2)}] 0.5] 1e-7 4096 1]]
    set second [spectrum::power [noisy {101 0.01 0 211 1e-4 0.5} 1e-7 4096 2]]
    near [dict get [spectrum::spur_gain $first $second 101 $band] gain_db] 3.01 0.1
} 1

test spur-gain-floors {two floors alone compare like with like, near 0 dB} {
    set first [spectrum::power [noisy {101 0.01 0} 1e-6 4096 1]]
    set second [spectrum::power [noisy {101 0.01 0} 1e-6 4096 2]]
    set result [spectrum::spur_gain $first $second 101 $band]
    list [dict get $result first_clear] [expr {abs([dict get $result gain_db]) < 3}]
} {0 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
