source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

set expected 512

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "sampler_post: SIGNOFF_DIR is not set"
    exit 1
}
set path [file join $env(SIGNOFF_DIR) sampler_samples.txt]

if {[catch {
    set samples [spectrum::read_samples $path]
    if {[llength $samples] != $expected} {
        error "$path holds [llength $samples] samples, not $expected"
    }
    set thd [spectrum::thd_db $samples]
    set hd3 [spectrum::harmonic_db $samples 3]
} message]} {
    puts stderr "sampler_post: $message"
    exit 1
}

puts [format "thd_db = %.2f" $thd]
puts [format "hd3_db = %.2f" $hd3]
