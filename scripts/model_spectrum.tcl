# model_spectrum bench: the parameter decks at the run's corner and draw,
# then the model's spectra

source [file join [file dirname [file normalize [info script]]] params.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval model_spectrum {
    variable count [expr {1 << 18}]
    variable settle 512
    variable fs 20e6
    variable band 625e3

    # -3 dBFS below 208 kHz, so that its second and third harmonics fall in
    # band, and near 600 kHz; the dwa comparison at -40 dBFS
    variable low 200e3
    variable high 600e3
    variable small 100e3

    # unit mismatch scales tried two at a time until plain dwa shows a spur;
    # a run without a mismatch draw scales a seeded pattern of the kit's 0.1%
    # sigma for a 10 x 10 um cap_cmim instead
    variable scales {{5 10} {20 40}}
    variable kit_sigma 0.001
    variable pattern_seed 20261221

    variable spectrum_header "# frequency_hz power_dbfs"
}

proc model_spectrum::cpu_seconds {} {
    set handle [open /proc/self/stat]
    set fields [split [string trim [lindex [split [read $handle] )] end]]]
    close $handle
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

# the last count codes of a run as levels; the first cycles are the loop's
# start from rest
proc model_spectrum::record {executable dir measured input name dwa} {
    variable count
    variable settle
    return [model::record $executable $dir $measured $input $name $dwa $count $settle]
}

proc model_spectrum::write_spectrum {path powers} {
    variable count
    variable fs
    variable spectrum_header
    set handle [open $path w]
    puts $handle $spectrum_header
    set bin 0
    foreach power $powers {
        puts $handle [format "%.1f %.2f" [expr {$bin * $fs / $count}] [expr {10 * log10(max($power, 1e-30) / 0.5)}]]
        incr bin
    }
    close $handle
}

# a spectrum as write_spectrum leaves it: the header, then every bin of a
# record of count samples from dc to fs/2 as frequency and dBFS
proc model_spectrum::check_spectrum {path} {
    variable count
    variable fs
    variable spectrum_header
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne $spectrum_header} {
        error "$path does not start with model_spectrum's header"
    }
    set bins [expr {$count / 2 + 1}]
    if {[llength $lines] - 1 != $bins} {
        error "$path holds [expr {[llength $lines] - 1}] bins, not $bins"
    }
    set step [expr {$fs / $count}]
    set bin 0
    foreach line [lrange $lines 1 end] {
        if {[catch {llength $line} words] || $words != 2
            || ![records::is_number [lindex $line 0]] || ![records::is_number [lindex $line 1]]} {
            error "$path line [expr {$bin + 2}] is not a frequency and a level: $line"
        }
        if {abs([lindex $line 0] - $bin * $step) > 0.1} {
            error "$path gives bin $bin at [lindex $line 0] Hz, not [expr {$bin * $step}]"
        }
        incr bin
    }
    return $path
}

# the fourteen units with their spread about the mean scaled by scale
proc model_spectrum::scaled_units {measured scale} {
    variable kit_sigma
    variable pattern_seed
    set names {}
    for {set j 0} {$j < 7} {incr j} {
        lappend names unit_p${j}_ff unit_n${j}_ff
    }
    set values {}
    foreach name $names {
        lappend values [dict get $measured $name]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 14.0}]
    set spread 0.0
    foreach value $values {
        set spread [expr {max($spread, abs($value / $mean - 1))}]
    }

    # park-miller and box-muller, so the pattern is the same on every host
    if {$spread < 1e-6} {
        set state $pattern_seed
        set values {}
        foreach name $names {
            set state [expr {($state * 16807) % 2147483647}]
            set first [expr {double($state) / 2147483647}]
            set state [expr {($state * 16807) % 2147483647}]
            set second [expr {double($state) / 2147483647}]
            lappend values [expr {$mean * (1 + $kit_sigma * sqrt(-2 * log($first)) * cos(2 * acos(-1) * $second))}]
        }
    }
    set result $measured
    foreach name $names value $values {
        dict set result $name [expr {$mean + $scale * ($value - $mean)}]
    }
    return [list $result [expr {$spread < 1e-6}]]
}

proc model_spectrum::unit_sigma_pct {measured} {
    set values {}
    for {set j 0} {$j < 7} {incr j} {
        lappend values [dict get $measured unit_p${j}_ff] [dict get $measured unit_n${j}_ff]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 14.0}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value / $mean - 1) ** 2}]
    }
    return [expr {100 * sqrt($sum / 13.0)}]
}

proc model_spectrum::main {} {
    global env
    variable count
    variable fs
    variable band
    variable low
    variable high
    variable small
    variable scales
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set dir $env(SIGNOFF_DIR)
    set spectra [file join $dir spectra]
    file mkdir $spectra

    # parameters, every one the model takes measured here but the clock's
    set measured [params::all]
    foreach {name value} $model::ideal {
        if {$name ne "phase_ns" && ![dict exists $measured $name]} {
            error "the parameter decks gave no $name"
        }
    }
    set params_cpu [cpu_seconds]

    set executable [model::build $dir]
    set last [spectrum::band_bin $count $fs $band]
    set full [expr {pow(10, -3 / 20.0)}]
    set quiet [expr {pow(10, -40 / 20.0)}]

    # -3 dBFS, pseudo dwa
    lassign [model::coherent $low $count] low_bin low_frequency
    lassign [model::coherent $high $count] high_bin high_frequency
    set low_levels [record $executable $dir $measured [list sine $full $low_frequency] low pseudo]
    set high_levels [record $executable $dir $measured [list sine $full $high_frequency] high pseudo]
    lassign [spectrum::power_pair $low_levels $high_levels] low_powers high_powers
    set low_figures [spectrum::analyse $low_powers $low_bin $last]
    set high_figures [spectrum::analyse $high_powers $high_bin $last]
    write_spectrum [file join $spectra low_pseudo.txt] $low_powers
    write_spectrum [file join $spectra high_pseudo.txt] $high_powers

    # -40 dBFS, plain against pseudo dwa at the draw's mismatch
    lassign [model::coherent $small $count] small_bin small_frequency
    set input [list sine $quiet $small_frequency]
    set plain [record $executable $dir $measured $input small_plain plain]
    set pseudo [record $executable $dir $measured $input small_pseudo pseudo]
    lassign [spectrum::power_pair $plain $pseudo] plain_powers pseudo_powers
    set tones [spectrum::spur_gain $plain_powers $pseudo_powers $small_bin $last]
    write_spectrum [file join $spectra small_plain.txt] $plain_powers
    write_spectrum [file join $spectra small_pseudo.txt] $pseudo_powers

    # the same with the unit mismatch scaled until plain dwa's tones stand clear
    set chosen ""
    foreach pair $scales {
        set records {}
        foreach scale $pair {
            lassign [scaled_units $measured $scale] scaled from_pattern
            lappend records [record $executable $dir $scaled $input scaled_plain plain]
        }
        set powers [spectrum::power_pair {*}$records]
        foreach scale $pair scale_powers $powers {
            if {[llength [spectrum::spurs $scale_powers $small_bin $last]] > 0} {
                set chosen $scale
                set chosen_powers $scale_powers
                break
            }
        }
        if {$chosen ne ""} {
            break
        }
    }
    set scaled_clear [expr {$chosen ne ""}]
    if {!$scaled_clear} {
        set chosen $scale
        set chosen_powers $scale_powers
    }
    lassign [scaled_units $measured $chosen] scaled from_pattern
    set scaled_pseudo [spectrum::power [record $executable $dir $scaled $input scaled_pseudo pseudo]]
    set scaled_tones [spectrum::spur_gain $chosen_powers $scaled_pseudo $small_bin $last]
    write_spectrum [file join $spectra scaled_plain.txt] $chosen_powers
    write_spectrum [file join $spectra scaled_pseudo.txt] $scaled_pseudo

    # -3 dBFS figures: the worse of the two tones
    foreach {name figures} [list low $low_figures high $high_figures] {
        puts [format "sndr_%s_db = %.2f" $name [dict get $figures sndr_db]]
        puts [format "sfdr_%s_db = %.2f" $name [dict get $figures sfdr_db]]
        puts [format "signal_%s_dbfs = %.2f" $name [dict get $figures signal_dbfs]]
        puts [format "sfdr_%s_khz = %.1f" $name [expr {[dict get $figures sfdr_bin] * $fs / $count / 1e3}]]
    }
    puts [format "sndr_db = %.2f" [expr {min([dict get $low_figures sndr_db], [dict get $high_figures sndr_db])}]]
    puts [format "sfdr_db = %.2f" [expr {min([dict get $low_figures sfdr_db], [dict get $high_figures sfdr_db])}]]

    # dwa comparison at the draw, and scaled (gating nothing)
    puts [format "spur_gain_db = %.2f" [dict get $tones gain_db]]
    puts [format "spur_plain_dbfs = %.2f" [dict get $tones first_dbfs]]
    puts [format "spur_plain_khz = %.1f" [expr {[dict get $tones first_bin] * $fs / $count / 1e3}]]
    puts "spur_plain_clear = [dict get $tones first_clear]"
    puts [format "spur_pseudo_dbfs = %.2f" [dict get $tones second_dbfs]]
    puts "spur_pseudo_clear = [dict get $tones second_clear]"
    puts [format "spur_gain_scaled_db = %.2f" [dict get $scaled_tones gain_db]]
    puts "spur_scale = $chosen"
    puts [format "spur_scaled_sigma_pct = %.3f" [unit_sigma_pct $scaled]]
    puts "spur_scaled_clear = $scaled_clear"
    puts "spur_scaled_from_pattern = $from_pattern"
    puts [format "spur_scaled_plain_dbfs = %.2f" [dict get $scaled_tones first_dbfs]]
    puts [format "spur_scaled_plain_khz = %.1f" [expr {[dict get $scaled_tones first_bin] * $fs / $count / 1e3}]]
    set found [spectrum::spurs $chosen_powers $small_bin $last]
    puts [format "spur_scaled_plain_clear_db = %.2f" [expr {[llength $found] ? [lindex $found 0 2] : 0.0}]]
    puts [format "spur_scaled_pseudo_dbfs = %.2f" [dict get $scaled_tones second_dbfs]]

    # the noise estimate from .noise beside kT/C of cs
    puts "note: the sampled noise is an estimate from .noise of each phase's network held static, because ngspice has no periodic noise analysis"
    foreach name {noise_uv_rms noise_p1_uv_rms noise_p2_uv_rms ktc_uv_rms} {
        puts [format "%s = %.2f" $name [dict get $measured $name]]
    }

    # the parameters as the model took them
    set cf1 [dict get $measured cf1_ff]
    set units 0.0
    for {set j 0} {$j < 7} {incr j} {
        set units [expr {$units + [dict get $measured unit_p${j}_ff] + [dict get $measured unit_n${j}_ff]}]
    }
    set cx1 [dict get $measured cx1_ff]
    set c2 [dict get $measured c2_ff]
    set share [expr {$cx1 / ($cx1 + $c2 + [dict get $measured c2_bottom_ff])}]
    puts [format "a1 = %.5f" [expr {$units / 2.0 / $cf1}]]
    puts [format "b1 = %.5f" [expr {[dict get $measured cs_ff] / $cf1}]]
    puts [format "r = %.5f" [expr {[dict get $measured cr_ff] / $cf1}]]
    puts [format "c2 = %.5f" [expr {$c2 / [dict get $measured cf2_ff] * $share}]]
    puts [format "k = %.5f" [expr {[dict get $measured ck_ff] / [dict get $measured cf2_ff]}]]
    puts [format "unit_sigma_pct = %.4f" [unit_sigma_pct $measured]]
    foreach ota {ota1 ota2} {
        puts [format "%s_gain_db = %.2f" $ota [expr {20 * log10([dict get $measured ${ota}_gain])}]]
        foreach name {beta xover_p1_mhz xover_p2_mhz} {
            puts [format "%s_%s = %.4g" $ota $name [dict get $measured ${ota}_$name]]
        }
    }
    for {set j 1} {$j <= 7} {incr j} {
        puts [format "offset%d_mv = %.3f" $j [dict get $measured offset${j}_mv]]
    }
    puts "trips_found = [dict get $measured trips_found]"
    puts [format "sampler_hd3_db = %.2f" [dict get $measured sampler_hd3_db]]
    puts [format "sampler_c3 = %.4e" [dict get $measured sampler_c3]]
    puts [format "params_cpu_s = %.1f" $params_cpu]
    puts [format "cpu_s = %.1f" [cpu_seconds]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_spectrum::main} message]} {
        puts stderr "model_spectrum: $message"
        exit 1
    }
}
