package require math::fourier
source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval spectrum {}

# the value is the last column, so a bare list and wrdata's "time value" both read
proc spectrum::read_samples {path} {
    if {![file exists $path]} {
        error "no sample file $path"
    }
    set samples {}
    foreach row [records::numbers $path] {
        lappend samples [expr {double([lindex $row end])}]
    }
    if {[llength $samples] == 0} {
        error "$path holds no samples"
    }
    return $samples
}

proc spectrum::fold {bin count} {
    set bin [expr {$bin % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

# squared one-sided amplitude of bins 0 to count/2
proc spectrum::amplitudes {samples} {
    set count [llength $samples]
    set result {}
    set bin 0
    foreach value [lrange [math::fourier::dft $samples] 0 [expr {$count / 2}]] {
        lassign $value re im
        set scale [expr {($bin == 0 || 2 * $bin == $count) ? 1.0 : 2.0}]
        lappend result [expr {($re * $re + $im * $im) * $scale * $scale / double($count * $count)}]
        incr bin
    }
    return $result
}

proc spectrum::fundamental_bin {amplitudes} {
    set best 1
    for {set bin 1} {$bin < [llength $amplitudes]} {incr bin} {
        if {[lindex $amplitudes $bin] > [lindex $amplitudes $best]} {
            set best $bin
        }
    }
    return $best
}

# harmonics 2 to last, aliases folded into the first Nyquist zone, each bin counted once
proc spectrum::harmonic_bins {fundamental count {last 7}} {
    set bins {}
    for {set order 2} {$order <= $last} {incr order} {
        set bin [fold [expr {$order * $fundamental}] $count]
        if {$bin == 0 || $bin == $fundamental} {
            error "harmonic $order of bin $fundamental folds onto bin $bin of $count"
        }
        if {$bin ni $bins} {
            lappend bins $bin
        }
    }
    return $bins
}

proc spectrum::thd_db {samples {last 7}} {
    set count [llength $samples]
    if {$count < 4 * $last} {
        error "$count samples are too few for harmonics up to $last"
    }
    set amplitudes [amplitudes $samples]
    set fundamental [fundamental_bin $amplitudes]
    set carrier [lindex $amplitudes $fundamental]
    if {$carrier <= 0.0} {
        error "the record holds no tone"
    }
    set distortion 0.0
    foreach bin [harmonic_bins $fundamental $count $last] {
        set distortion [expr {$distortion + [lindex $amplitudes $bin]}]
    }
    if {$distortion <= 0.0} {
        return -400.0
    }
    return [expr {10.0 * log10($distortion / $carrier)}]
}

proc spectrum::harmonic_db {samples order} {
    set count [llength $samples]
    set amplitudes [amplitudes $samples]
    set fundamental [fundamental_bin $amplitudes]
    set bin [fold [expr {$order * $fundamental}] $count]
    set level [lindex $amplitudes $bin]
    if {$level <= 0.0} {
        return -400.0
    }
    return [expr {10.0 * log10($level / [lindex $amplitudes $fundamental])}]
}

# modulator spectra: blackman-harris window, coherent tones, in-band figures

namespace eval spectrum {
    # half-width of a windowed tone in bins, the local floor's half-span, and
    # how far a spur must stand above that floor
    variable lobe 4
    variable span 64
    variable clearance_db 10.0
}

# output levels of the codes, -1 to +1
proc spectrum::levels {codes} {
    set result {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            error "not a code from 0 to 7: $code"
        }
        lappend result [expr {(2.0 * $code - 7) / 7.0}]
    }
    return $result
}

proc spectrum::check_length {count} {
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "a record of $count samples is not a power of two of 64 or more"
    }
}

# four-term window, periodic so that a coherent tone stays within its lobe
proc spectrum::blackman_harris {count} {
    set step [expr {2.0 * acos(-1) / $count}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {$step * $n}]
        lappend result [expr {0.35875 - 0.48829 * cos($phase) + 0.14128 * cos(2 * $phase)
            - 0.01168 * cos(3 * $phase)}]
    }
    return $result
}

# one-sided power of bins 0 to count/2, scaled so that a tone's lobe sums to
# its power (a full-scale sine reads 0.5) and white noise to its variance
proc spectrum::scale {window bin count} {
    set energy 0.0
    foreach value $window {
        set energy [expr {$energy + $value * $value}]
    }
    set side [expr {($bin == 0 || 2 * $bin == $count) ? 1.0 : 2.0}]
    return [expr {$side / ($count * $energy)}]
}

proc spectrum::power {samples} {
    set count [llength $samples]
    check_length $count
    set window [blackman_harris $count]
    set weighted {}
    foreach value $samples weight $window {
        if {![string is double -strict $value]} {
            error "not a sample: $value"
        }
        lappend weighted [expr {$value * $weight}]
    }
    set inner [scale $window 1 $count]
    set result {}
    set bin 0
    foreach value [lrange [math::fourier::dft $weighted] 0 [expr {$count / 2}]] {
        lassign $value re im
        set factor [expr {($bin == 0 || 2 * $bin == $count) ? $inner / 2.0 : $inner}]
        lappend result [expr {($re * $re + $im * $im) * $factor}]
        incr bin
    }
    return $result
}

# two real records of one length through one complex transform, as
# {power_first power_second}
proc spectrum::power_pair {first second} {
    set count [llength $first]
    check_length $count
    if {[llength $second] != $count} {
        error "the records differ in length: $count and [llength $second]"
    }
    set window [blackman_harris $count]
    set packed {}
    foreach a $first b $second weight $window {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "not a sample: $a $b"
        }
        lappend packed [list [expr {$a * $weight}] [expr {$b * $weight}]]
    }
    set spectrum [math::fourier::dft $packed]
    set inner [scale $window 1 $count]
    set powers_first {}
    set powers_second {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        lassign [lindex $spectrum [expr {($count - $bin) % $count}]] mirror_re mirror_im
        set factor [expr {($bin == 0 || 2 * $bin == $count) ? $inner / 8.0 : $inner / 4.0}]
        lappend powers_first [expr {(($re + $mirror_re) ** 2 + ($im - $mirror_im) ** 2) * $factor}]
        lappend powers_second [expr {(($im + $mirror_im) ** 2 + ($re - $mirror_re) ** 2) * $factor}]
    }
    return [list $powers_first $powers_second]
}

proc spectrum::band_bin {count fs band} {
    return [expr {int(floor($band / $fs * $count + 1e-9))}]
}

proc spectrum::lobe_sum {powers center} {
    variable lobe
    set sum 0.0
    for {set bin [expr {$center - $lobe}]} {$bin <= $center + $lobe} {incr bin} {
        set sum [expr {$sum + [lindex $powers $bin]}]
    }
    return $sum
}

# bins whose lobe may hold a component: clear of dc and of the tone's lobe
proc spectrum::free {bin signal last} {
    variable lobe
    return [expr {$bin > 2 * $lobe && $bin + $lobe <= $last && ($signal eq "" || abs($bin - $signal) > 2 * $lobe)}]
}

# free bins that are the largest within their lobe
proc spectrum::peaks {powers signal last} {
    variable lobe
    set result {}
    for {set bin 1} {$bin <= $last} {incr bin} {
        if {![free $bin $signal $last]} {
            continue
        }
        set level [lindex $powers $bin]
        if {$level <= 0.0} {
            continue
        }
        set peak 1
        for {set other [expr {$bin - $lobe}]} {$other <= $bin + $lobe} {incr other} {
            if {[lindex $powers $other] > $level} {
                set peak 0
                break
            }
        }
        if {$peak} {
            lappend result $bin
        }
    }
    return $result
}

# the peak with the largest lobe as {power bin}
proc spectrum::largest_peak {powers signal last} {
    set largest 0.0
    set where ""
    foreach bin [peaks $powers $signal $last] {
        set sum [lobe_sum $powers $bin]
        if {$sum > $largest} {
            set largest $sum
            set where $bin
        }
    }
    return [list $largest $where]
}

proc spectrum::check_bins {powers signal last} {
    variable lobe
    set count [expr {2 * ([llength $powers] - 1)}]
    if {$last > $count / 2 || $last <= 4 * $lobe} {
        error "band edge bin $last lies outside the spectrum of $count samples"
    }
    if {$signal ne "" && ($signal <= 2 * $lobe || $signal + $lobe > $last)} {
        error "signal bin $signal lies outside the band"
    }
}

# sndr and sfdr over bins 1..last for a tone at bin signal, with dc's lobe
# left out; sfdr compares the tone with the largest lobe elsewhere in band
proc spectrum::analyse {powers signal last} {
    variable lobe
    check_bins $powers $signal $last
    set carrier [lobe_sum $powers $signal]
    set rest 0.0
    for {set bin [expr {$lobe + 1}]} {$bin <= $last} {incr bin} {
        if {abs($bin - $signal) > $lobe} {
            set rest [expr {$rest + [lindex $powers $bin]}]
        }
    }
    lassign [largest_peak $powers $signal $last] largest where
    if {$carrier <= 0.0 || $rest <= 0.0 || $largest <= 0.0} {
        error "the record holds no tone or no noise in band"
    }
    return [dict create signal_dbfs [expr {10 * log10($carrier / 0.5)}] \
        sndr_db [expr {10 * log10($carrier / $rest)}] \
        sfdr_db [expr {10 * log10($carrier / $largest)}] sfdr_bin $where]
}

proc spectrum::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no bins around to take a floor from"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# in-band spurs: a bin that is the largest within its lobe and whose lobe
# stands clear_db or more above the median of the bins around it, as
# {bin level_dbfs clear_db} from the largest down
proc spectrum::spurs {powers signal last} {
    variable lobe
    variable span
    variable clearance_db
    check_bins $powers $signal $last
    set found {}
    foreach bin [peaks $powers $signal $last] {
        set around {}
        for {set other [expr {$bin - $span}]} {$other <= $bin + $span} {incr other} {
            if {abs($other - $bin) > 2 * $lobe && $other > $lobe && $other <= $last
                && ($signal eq "" || abs($other - $signal) > $lobe)} {
                lappend around [lindex $powers $other]
            }
        }
        set floor [median $around]
        set sum [lobe_sum $powers $bin]
        set clear [expr {$floor > 0.0 ? 10 * log10($sum / ((2 * $lobe + 1) * $floor)) : 400.0}]
        if {$clear >= $clearance_db} {
            lappend found [list $bin [expr {10 * log10($sum / 0.5)}] $clear]
        }
    }
    return [lsort -real -decreasing -index 1 $found]
}

# the largest in-band spur as {level_dbfs bin clear}; with none clear of its
# floor, the largest lobe in band stands in as a bound, with clear = 0
proc spectrum::largest_spur {powers signal last} {
    set found [spurs $powers $signal $last]
    if {[llength $found] > 0} {
        lassign [lindex $found 0] bin level
        return [list $level $bin 1]
    }
    lassign [largest_peak $powers $signal $last] largest where
    if {$largest <= 0.0} {
        error "the record holds nothing in band"
    }
    return [list [expr {10 * log10($largest / 0.5)}] $where 0]
}

# signed ratio of harmonic order to the fundamental of a coherent record
# without window: positive when the harmonic has the phase that a positive
# cubic (or other odd power) term gives
proc spectrum::harmonic_ratio {samples order} {
    set count [llength $samples]
    if {$count < 4 * $order} {
        error "$count samples are too few for harmonic $order"
    }
    set transform [math::fourier::dft $samples]
    set fundamental [fundamental_bin [amplitudes $samples]]
    set bin [expr {$order * $fundamental}]
    if {$bin >= $count / 2} {
        error "harmonic $order of bin $fundamental lies beyond nyquist"
    }
    lassign [lindex $transform $fundamental] re im
    lassign [lindex $transform $bin] harmonic_re harmonic_im
    set carrier [expr {hypot($re, $im)}]
    if {$carrier <= 0.0} {
        error "the record holds no tone"
    }
    set phase [expr {atan2($harmonic_im, $harmonic_re) - $order * atan2($im, $re)}]
    return [expr {hypot($harmonic_re, $harmonic_im) / $carrier * cos($phase)}]
}

# how far the largest in-band spur of one record (plain dwa) stands above
# the other's (pseudo dwa), in dB. Where the first's spur stands clear and
# sank into the second's floor, the second reads its lobe at that bin, so
# the gain is then a lower bound, and a spur of the second's own elsewhere
# counts too. Where the first has no spur, each record's largest lobe is
# taken, so that two floors compare like with like
proc spectrum::spur_gain {first second signal last} {
    lassign [largest_spur $first $signal $last] first_level first_bin first_clear
    lassign [largest_spur $second $signal $last] second_level second_bin second_clear
    if {$first_clear} {
        set there [expr {10 * log10(max([lobe_sum $second $first_bin], 1e-300) / 0.5)}]
        if {!$second_clear || $second_level < $there} {
            set second_level $there
            set second_bin $first_bin
            set second_clear 0
        }
    }
    return [dict create gain_db [expr {$first_level - $second_level}] \
        first_dbfs $first_level first_bin $first_bin first_clear $first_clear \
        second_dbfs $second_level second_bin $second_bin second_clear $second_clear]
}
