package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts params.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases model]

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# a capacitor deck's log: every driven plate to every held one at zero but
# the pairs given as {driven held fF ...}
proc caps_log {pairs} {
    set drivens {dcsbp dcsbn dcfbp dcfbn dcrbp dcrbn dcpop dcpon dc2bp dc2bn dyp dyn dx1p dx1n}
    for {set j 0} {$j < 7} {incr j} {
        lappend drivens dbp$j dbn$j
    }
    set values [dict create]
    foreach driven $drivens {
        foreach held {hs1p hs1n hcrtp hcrtn hcpsp hcpsn hc2tp hc2tn hs2p hs2n self} {
            dict set values $driven $held 0.0
        }
    }
    foreach side {p n} {
        dict set values dx1c2b$side self 0.0
        foreach state {zero bias} {
            dict set values gx1$side $state 0.0
            dict set values px1c2b$side $state 0.0
        }
    }
    foreach {driven held value} $pairs {
        dict set values $driven $held $value
    }
    set text "Circuit: param_caps\n"
    dict for {driven row} $values {
        dict for {held value} $row {
            append text "cap $driven $held $value\n"
        }
    }
    return $text
}

# a deck with every capacitor at its design value, cross terms at zero
proc design_pairs {} {
    set pairs {
        dcsbp hs1p 1063.65 dcsbn hs1n 1063.65 dcfbp hs1p 2100 dcfbn hs1n 2100
        dcrbp hcrtp 27.09 dcrbn hcrtn 27.09 dcpop hcpsp 2100 dcpon hcpsn 2100
        dc2bp hc2tp 266.67 dc2bn hc2tn 266.67 dc2bp self 296.67 dc2bn self 296.67
        dyp hs2p 200 dyn hs2n 200 dx1n hs2p 400 dx1p hs2n 400 dx1p self 800 dx1n self 800
        dx1c2bp self 1096.67 dx1c2bn self 1096.67
        gx1p zero 805 gx1p bias 805 gx1n zero 805 gx1n bias 805
        px1c2bp zero 1100 px1c2bp bias 1100 px1c2bn zero 1100 px1c2bn bias 1100
    }
    for {set j 0} {$j < 7} {incr j} {
        lappend pairs dbp$j hs1p 150 dbn$j hs1n 150
    }
    return $pairs
}

test caps-design {the design's capacitors read back} {
    set result [params::capacitors [params::read_caps [caps_log [design_pairs]]]]
    list [dict get $result cs_ff] [dict get $result cf1_ff] [dict get $result ck_ff] \
        [dict get $result cx1_ff] [format %.2f [dict get $result c2_bottom_ff]] [dict get $result unit_n6_ff]
} {1063.65 2100.0 400.0 800.0 30.00 150.0}

test caps-bias {x1 and c2's bottom plate take the copies' change from zero to the operating point} {
    set shifts {gx1p bias 795 gx1n bias 797 px1c2bp bias 1080 px1c2bn bias 1084}
    set result [params::capacitors [params::read_caps [caps_log [concat [design_pairs] $shifts]]]]
    list [format %.2f [dict get $result cx1_ff]] [format %.2f [dict get $result c2_bottom_ff]]
} {791.00 21.00}

test caps-bias-sign {a copy that reads less at zero than at bias moves the core the other way} {
    set shifts {gx1p zero 795 gx1n zero 797 px1c2bp zero 1080 px1c2bn zero 1084}
    set result [params::capacitors [params::read_caps [caps_log [concat [design_pairs] $shifts]]]]
    list [format %.2f [dict get $result cx1_ff]] [format %.2f [dict get $result c2_bottom_ff]]
} {809.00 39.00}

test caps-bias-missing {a deck without a copy's reading at the operating point fails} -body {
    set text [caps_log [design_pairs]]
    regsub -line {^cap px1c2bn bias .*$} $text "" text
    params::capacitors [params::read_caps $text]
} -returnCodes error -result {no capacitance from px1c2bn to bias}

test caps-crossed {what reaches the other side counts against a pair} {
    set result [params::capacitors [params::read_caps [caps_log [concat [design_pairs] {dcsbp hs1n 4 dcsbn hs1p 2}]]]]
    dict get $result cs_ff
} 1060.65

test caps-unit-crossed {a unit's coupling to the other top plate counts against it} {
    set result [params::capacitors [params::read_caps [caps_log [concat [design_pairs] {dbp3 hs1n 0.5 dbn3 hs1p 1.5}]]]]
    list [dict get $result unit_p3_ff] [dict get $result unit_n3_ff] [dict get $result unit_p2_ff]
} {149.5 148.5 150.0}

test caps-sides {each side's own value counts, not one side twice} {
    set result [params::capacitors [params::read_caps [caps_log [concat [design_pairs] {dcfbp hs1p 2110 dcfbn hs1n 2090}]]]]
    list [dict get $result cf1_ff] [dict get $result unit_p0_ff]
} {2100.0 150.0}

test caps-missing {a deck without one measurement fails} -body {
    set text [caps_log [design_pairs]]
    regsub -line {^cap dbn4 hs1n .*$} $text "" text
    params::capacitors [params::read_caps $text]
} -returnCodes error -result {no capacitance from dbn4 to hs1n}

test caps-negative {a capacitor that reads zero or less fails} -body {
    params::capacitors [params::read_caps [caps_log [concat [design_pairs] {dcrbp hcrtp 0 dcrbn hcrtn 0}]]]
} -returnCodes error -match glob -result {capacitor cr_ff reads *}

test caps-garbled {a garbled line fails} -body {
    params::read_caps "cap dcsbp hs1p 10x63\n"
} -returnCodes error -result {capacitance dcsbp hs1p is not a number: 10x63}

test caps-nan {a nan fails} -body {
    params::read_caps "cap dcsbp hs1p nan\n"
} -returnCodes error -result {capacitance dcsbp hs1p is not a number: nan}

test caps-short-line {a line of three words fails} -body {
    params::read_caps "cap dcsbp 1063\n"
} -returnCodes error -result {garbled capacitance line: cap dcsbp 1063}

test caps-twice {a measurement given twice fails} -body {
    params::read_caps "cap dcsbp hs1p 1063\ncap dcsbp hs1p 1064\n"
} -returnCodes error -result {capacitance dcsbp hs1p appears twice}

test holds-read {both hold gains read back} {
    set result [params::read_holds "hold x1 1.0137\nhold cf1 1.0239\n"]
    list [dict get $result x1_hold_gain] [dict get $result cf1_hold_gain]
} {1.0137 1.0239}

test holds-missing {a log without cf1's hold gain fails} -body {
    params::read_holds "hold x1 1.0137\n"
} -returnCodes error -result {no hold gain of cf1}

test holds-garbled {a garbled or doubled hold gain fails} {
    list [catch {params::read_holds "hold x1 1.0x1\nhold cf1 1.02\n"}] \
        [catch {params::read_holds "hold x1 1.01\nhold x1 1.01\nhold cf1 1.02\n"}] \
        [catch {params::read_holds "hold x1\nhold cf1 1.02\n"}]
} {1 1 1}

test holds-range {a hold gain of 2, or of -1, fails} {
    list [catch {params::read_holds "hold x1 2\nhold cf1 1.02\n"}] [catch {params::read_holds "hold x1 1\nhold cf1 -1\n"}]
} {1 1}

# the sampler deck's record, written apart from params::delay: one period
# of 625 kHz, read every 50 ns from 274.5 ns, each sample the source's sine
# a delay before p1d starts to fall, 0.8 ns before the reading
proc sampler_record {delay_ns} {
    set samples {}
    for {set k 0} {$k < 32} {incr k} {
        set t [expr {(273.7 + 50.0 * $k - $delay_ns) * 1e-9}]
        lappend samples [expr {0.425 * sin(2 * acos(-1) * 625e3 * $t) + 0.001 * sin(6 * acos(-1) * 625e3 * $t)}]
    }
    return $samples
}

test delay-known {a sampler that lags by 0.85 ns reads 0.85 ns} {
    format %.4f [params::delay [sampler_record 0.85]]
} 0.8500

test delay-sign {a sampler that leads by 0.3 ns reads -0.3 ns} {
    format %.4f [params::delay [sampler_record -0.3]]
} -0.3000

test delay-flat {a record without a tone fails} -body {
    params::delay [lrepeat 32 0.0]
} -returnCodes error -result {the sampler's record holds no tone}

test delay-length {a record of 16 samples is no period of the tone and fails} -body {
    params::delay [lrange [sampler_record 0.85] 0 15]
} -returnCodes error -result {a record of 16 samples is not one period of the tone}

test trips-sample {a mismatch sample's trip points, each from its own search} {
    set result [params::read_trips [file join $cases trips_sample.txt]]
    list [dict get $result trips_found] [dict size $result]
} {7 8}

test trips-values {the trip points read back to a quarter millivolt} {
    set result [params::read_trips [file join $cases trips_sample.txt]]
    set values {}
    for {set j 1} {$j <= 7} {incr j} {
        lappend values [format %.3f [dict get $result offset${j}_mv]]
    }
    set values
} {-0.125 -0.125 2.375 -0.625 0.125 3.375 -0.125}

test trips-keeps-quantizer {reading nine cycles leaves the quantizer bench's thirteen} {
    params::read_trips [file join $cases trips_sample.txt]
    set quantizer::cycles
} 13

test trips-short {a search of eight cycles fails} -body {
    set handle [open [file join $cases trips_sample.txt]]
    set kept {}
    foreach line [split [read $handle] \n] {
        if {[lindex $line 1] ne "8"} {
            lappend kept $line
        }
    }
    close $handle
    params::read_trips [makeFile [join $kept \n] short_trips.txt]
} -returnCodes error -match glob -result {*holds no record of comparator 1 cycle 8}

test trips-missing {no search file fails} -body {
    params::read_trips [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no cycle file *}

test cubic-known {a third harmonic of 1e-4 at 0.7 of full scale} {
    near [params::cubic 1e-4 0.7] [expr {4e-4 / 0.49 / (1 - 3e-4)}] 1e-12
} 1

test cubic-sign {a negative third harmonic gives a negative cubic term} {
    expr {[params::cubic -1e-4 0.7] < 0}
} 1

test cubic-roundtrip {the cubic term gives back its harmonic} {
    set c3 [params::cubic 2e-3 0.7]
    set ratio [expr {$c3 * 0.49 / 4 / (1 + 3 * $c3 * 0.49 / 4)}]
    near $ratio 2e-3 1e-12
} 1

test cubic-no-amplitude {an amplitude of zero fails} -body {
    params::cubic 1e-4 0
} -returnCodes error -match glob -result {no cubic term*}

set ota_log {
ota1_gain = 419.36
ota1_beta = 0.474494
ota1_xover_p1_mhz = 130.017
ota1_xover_p2_mhz = 111.623
ota2_gain = 285.393
ota2_beta = 0.222277
ota2_xover_p1_mhz = 170.101
ota2_xover_p2_mhz = 34.0187
}

test otas-read {each amplifier's figures read back} {
    set result [params::read_otas $ota_log]
    list [dict get $result ota1_gain] [dict get $result ota2_xover_p2_mhz]
} {419.36 34.0187}

test otas-missing {a missing figure fails} -body {
    params::read_otas [string map {"ota2_beta = 0.222277\n" ""} $ota_log]
} -returnCodes error -result {figure ota2_beta not found in the log}

test otas-garbled {a garbled figure fails} -body {
    params::read_otas [string map {"= 419.36" "= 41x9"} $ota_log]
} -returnCodes error -result {figure ota1_gain is not a number: 41x9}

test otas-negative {a crossover of zero or less fails} -body {
    params::read_otas [string map {"= 130.017" "= -1"} $ota_log]
} -returnCodes error -result {ota1_xover_p1_mhz reads -1}

test noise-ktc {kT/C on each side in p1 alone reads kT/C of cs, 88.3 uV at 27 C} {
    set side [noise::ktc 27 1063.65e-15]
    set figures [params::noise_figures [expr {2 * $side}] 0.0 27 1063.65]
    list [format %.1f [dict get $figures ktc_uv_rms]] [format %.1f [dict get $figures noise_uv_rms]]
} {88.3 88.3}

test noise-phases {equal phases sum to twice the variance} {
    set side [noise::ktc 27 1063.65e-15]
    set figures [params::noise_figures [expr {2 * $side}] [expr {2 * $side}] 27 1063.65]
    near [expr {[dict get $figures noise_uv_rms] / [dict get $figures ktc_uv_rms]}] [expr {sqrt(2)}] 1e-9
} 1

test noise-temperature {105 C reads sqrt(378.15 / 300.15) more than 27 C} {
    set hot [dict get [params::noise_figures 0 0 105 1000] ktc_uv_rms]
    set room [dict get [params::noise_figures 0 0 27 1000] ktc_uv_rms]
    near [expr {$hot / $room}] [expr {sqrt(378.15 / 300.15)}] 1e-9
} 1

test environment-missing {a run without the sign-off header fails} -body {
    unset -nocomplain env(SIGNOFF_HEADER)
    params::dc
} -returnCodes error -result {SIGNOFF_HEADER is not set}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
