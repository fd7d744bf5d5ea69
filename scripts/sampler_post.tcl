set here [file dirname [file normalize [info script]]]
source [file join $here spectrum.tcl]
source [file join $here stress.tcl]

set expected 512
set cell [file join [file dirname $here] cells lofas_boot.spice]

# both switches as the bench connects them
set instances {
    xp {vdd 0 inp outp p1d p1db}
    xn {vdd 0 inn outn p1d p1db}
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "sampler_post: SIGNOFF_DIR is not set"
    exit 1
}
set path [file join $env(SIGNOFF_DIR) sampler_samples.txt]
set raw [file join $env(SIGNOFF_DIR) sampler_nodes.raw]

if {[catch {
    set samples [spectrum::read_samples $path]
    if {[llength $samples] != $expected} {
        error "$path holds [llength $samples] samples, not $expected"
    }
    set thd [spectrum::thd_db $samples]
    set hd3 [spectrum::harmonic_db $samples 3]

    set data [stress::read_raw $raw]
    lassign [stress::devices $cell lofas_boot] ports devices
    set maxima [stress::maxima $data $ports $devices $instances]
    set supply [lindex [dict get $data v(vdd)] end]
    if {$supply <= 0} {
        error "the supply in $raw is not positive"
    }
} message]} {
    puts stderr "sampler_post: $message"
    exit 1
}

puts [format "thd_db = %.2f" $thd]
puts [format "hd3_db = %.2f" $hd3]

# the row counts gate-source, gate-drain and drain-source; the bulk pairs are
# printed beside it for the datasheet
puts [format "pair_ratio = %.5f" [expr {[dict get $maxima pair] / $supply}]]
puts [format "gate_bulk_ratio = %.5f" [expr {[dict get $maxima gate_bulk] / $supply}]]
puts [format "junction_ratio = %.5f" [expr {[dict get $maxima junction] / $supply}]]
