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
