# the model's parameters from short decks at the run's corner and draw

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]
source [file join [file dirname [file normalize [info script]]] noise.tcl]
source [file join [file dirname [file normalize [info script]]] quantizer_post.tcl]

namespace eval params {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable core_parents {lofas_int1 lofas_int2 lofas_quant lofas}
    variable integrator_parents {lofas_int1 lofas_int2}

    # sampler deck: a coherent record of 32 samples, one period of the tone,
    # read from 274.5 ns every 50 ns, each 0.8 ns after p1d starts to fall
    variable sampler_samples 32
    variable sampler_vpp 0.85
    variable sampler_tone 625e3
    variable sampler_first_edge 273.7e-9
    variable sampler_period 50e-9
}

proc params::environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VREFP SIGNOFF_VREFN SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
}

# one deck at the run's corner and draw, in dir/params
proc params::simulate {bench parents name {values {}}} {
    global env
    variable root
    environment
    set deck [spice::compose [file join $root benches $bench] $root \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $parents $values]
    return [spice::run [file join $env(SIGNOFF_DIR) params] $deck $name]
}

proc params::number {value what} {
    if {![records::is_number $value]} {
        error "$what is not a number: $value"
    }
    return [expr {double($value)}]
}

# the fields after keyword of every "keyword ..." line of a log, each line
# exactly width words long
proc params::keyed_lines {log keyword width what} {
    set result {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {![string match "$keyword *" $line]} {
            continue
        }
        if {[llength $line] != $width} {
            error "garbled $what line: $line"
        }
        lappend result [lrange $line 1 end]
    }
    return $result
}

# "cap DRIVEN HELD FF" lines as a dict DRIVEN HELD -> fF
proc params::read_caps {log} {
    set caps [dict create]
    foreach fields [keyed_lines $log cap 4 capacitance] {
        lassign $fields driven held value
        if {[dict exists $caps $driven $held]} {
            error "capacitance $driven $held appears twice"
        }
        dict set caps $driven $held [number $value "capacitance $driven $held"]
    }
    return $caps
}

proc params::cap {caps driven held} {
    if {![dict exists $caps $driven $held]} {
        error "no capacitance from $driven to $held"
    }
    return [dict get $caps $driven $held]
}

# differential value of a capacitor pair: each side's own plate less what
# reaches the other side, averaged
proc params::pair {caps driven_p driven_n held_p held_n} {
    set direct [expr {[cap $caps $driven_p $held_p] + [cap $caps $driven_n $held_n]}]
    set crossed [expr {[cap $caps $driven_p $held_n] + [cap $caps $driven_n $held_p]}]
    return [expr {($direct - $crossed) / 2.0}]
}

# the model's capacitors from the deck's currents, in fF
proc params::capacitors {caps} {
    set result [dict create]
    dict set result cs_ff [pair $caps dcsbp dcsbn hs1p hs1n]
    dict set result cf1_ff [pair $caps dcfbp dcfbn hs1p hs1n]
    dict set result cr_ff [pair $caps dcrbp dcrbn hcrtp hcrtn]
    dict set result cp_ff [pair $caps dcpop dcpon hcpsp hcpsn]
    dict set result c2_ff [pair $caps dc2bp dc2bn hc2tp hc2tn]
    dict set result cf2_ff [pair $caps dyp dyn hs2p hs2n]

    # ck is crossed: x1n feeds s2p
    dict set result ck_ff [pair $caps dx1n dx1p hs2p hs2n]

    # x1 holds its charge on cx, ck and its wiring when p2 falls, and shares
    # it with c2, c2's bottom plate and the switch between them in p1. The
    # core is read unpowered, so each node takes the change that the bias
    # copies show between zero and the operating point
    set x1 0.0
    set joined 0.0
    foreach side {p n} {
        set x1 [expr {$x1 + [cap $caps dx1$side self]
            + [cap $caps gx1$side bias] - [cap $caps gx1$side zero]}]
        set joined [expr {$joined + [cap $caps dx1c2b$side self]
            + [cap $caps px1c2b$side bias] - [cap $caps px1c2b$side zero]}]
    }
    dict set result cx1_ff [expr {$x1 / 2.0}]

    # the rest of the node in p1, whose charge goes to vcmo in p2
    dict set result c2_bottom_ff [expr {($joined - $x1) / 2.0 - [dict get $result c2_ff]}]

    # a unit's differential weight: its own top plate less the other side's
    for {set j 0} {$j < 7} {incr j} {
        dict set result unit_p${j}_ff [expr {[cap $caps dbp$j hs1p] - [cap $caps dbp$j hs1n]}]
        dict set result unit_n${j}_ff [expr {[cap $caps dbn$j hs1n] - [cap $caps dbn$j hs1p]}]
    }
    dict for {name value} $result {
        if {$value <= 0.0} {
            error "capacitor $name reads $value fF"
        }
    }
    return $result
}

# "hold x1 GAIN" and "hold cf1 GAIN" lines: what x1's hold capacitor and
# cf1's floating plate keep of x1 when p2's switches open
proc params::read_holds {log} {
    set result [dict create]
    foreach fields [keyed_lines $log hold 3 hold] {
        lassign $fields name value
        set value [number $value "hold gain of $name"]
        if {$value < 0.5 || $value > 1.5} {
            error "hold gain of $name reads $value"
        }
        if {[dict exists $result ${name}_hold_gain]} {
            error "hold gain of $name appears twice"
        }
        dict set result ${name}_hold_gain $value
    }
    foreach name {x1 cf1} {
        if {![dict exists $result ${name}_hold_gain]} {
            error "no hold gain of $name"
        }
    }
    return $result
}

# the deck's three parts: the core, and the powered copies held and driven
proc params::caps {} {
    variable core_parents
    set log ""
    foreach part {1 2 3} {
        append log [simulate param_caps.sp $core_parents param_caps_$part [list part $part]]
    }
    return [dict merge [capacitors [read_caps $log]] [read_holds $log]]
}

# the trip points' offsets from their ideal thresholds, in mV, by
# quantizer_post's reading of the search
proc params::read_trips {path} {
    set cycles $quantizer::cycles
    set quantizer::cycles 9
    set status [catch {quantizer::read_cycles $path} records]
    set quantizer::cycles $cycles
    if {$status} {
        error $records
    }
    lassign [quantizer::offsets $records] offsets found
    set result [dict create trips_found $found]
    set j 0
    foreach value $offsets {
        incr j
        dict set result offset${j}_mv $value
    }
    return $result
}

proc params::trips {} {
    global env
    simulate param_trips.sp {} param_trips
    return [read_trips [file join $env(SIGNOFF_DIR) params param_trips.txt]]
}

# each amplifier's dc gain, p2 feedback factor and loop crossovers
proc params::read_otas {log} {
    set result [dict create]
    foreach ota {ota1 ota2} {
        foreach name {gain beta xover_p1_mhz xover_p2_mhz} {
            set value [spice::figure $log ${ota}_$name]
            if {$value <= 0.0} {
                error "${ota}_$name reads $value"
            }
            dict set result ${ota}_$name $value
        }
    }
    return $result
}

# the deck loads y with the quantizer as built
proc params::otas {} {
    variable integrator_parents
    return [read_otas [simulate param_ota.sp [concat $integrator_parents lofas_quant] param_ota]]
}

# the cubic term c3 of u + c3 u^3 that gives a third harmonic of ratio
# (signed) to the fundamental at amplitude, both in full scale
proc params::cubic {ratio amplitude} {
    if {$amplitude <= 0.0 || abs($ratio) >= 0.3} {
        error "no cubic term gives a third harmonic of $ratio at amplitude $amplitude"
    }
    return [expr {4.0 * $ratio / ($amplitude ** 2 * (1.0 - 3.0 * $ratio))}]
}

# how long before p1d starts to fall the sampled input was taken, from the
# phase of the record's fundamental against the source's sine
proc params::delay {samples} {
    variable sampler_tone
    variable sampler_first_edge
    variable sampler_period
    set count [llength $samples]
    lassign [lindex [math::fourier::dft $samples] 1] real imaginary
    if {hypot($real, $imaginary) == 0} {
        error "the sampler's record holds no tone"
    }

    # the record's sine has the phase the source had a delay before each edge
    set omega [expr {2 * acos(-1) * $sampler_tone}]
    if {abs($omega * $sampler_period * $count - 2 * acos(-1)) > 1e-9} {
        error "a record of $count samples is not one period of the tone"
    }
    set phase [expr {atan2($imaginary, $real) + acos(-1) / 2}]
    set delay [expr {$sampler_first_edge - $phase / $omega}]
    set period [expr {1.0 / $sampler_tone}]
    set delay [expr {$delay - $period * round($delay / $period)}]
    return [expr {$delay * 1e9}]
}

# the sampler's cubic term from the signed third harmonic of a coherent
# record at the sampler row's amplitude, and its delay
proc params::sampler {} {
    global env
    variable sampler_samples
    variable sampler_vpp
    simulate param_sampler.sp {} param_sampler [list vpp $sampler_vpp]
    set samples [spectrum::read_samples [file join $env(SIGNOFF_DIR) params param_sampler.txt]]
    if {[llength $samples] != $sampler_samples} {
        error "the sampler deck wrote [llength $samples] samples, not $sampler_samples"
    }
    set ratio [spectrum::harmonic_ratio $samples 3]
    set amplitude [expr {$sampler_vpp / 2.0 / ($env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN))}]
    return [dict create sampler_c3 [cubic $ratio $amplitude] \
        sampler_hd3_db [expr {20.0 * log10(abs($ratio) + 1e-20)}] \
        sampler_thd_db [spectrum::thd_db $samples] sampler_delay_ns [delay $samples]]
}

# the first integrator's sampled noise in uV rms, referred to the input and
# summed over both phases, with kT/C of cs beside it (both sides, so 2kT/C
# differential). The deck's probes already refer each phase's charge to the
# input, so the variances in V^2 come with a gain of 1
proc params::noise_figures {p1 p2 temp_c cs_ff} {
    set total [noise::input_referred [list $p1 1.0 $p2 1.0]]
    set ktc [expr {2.0 * [noise::ktc $temp_c [expr {$cs_ff * 1e-15}]]}]
    return [dict create noise_uv_rms [expr {1e6 * sqrt($total)}] \
        noise_p1_uv_rms [expr {1e6 * sqrt($p1)}] noise_p2_uv_rms [expr {1e6 * sqrt($p2)}] \
        ktc_uv_rms [expr {1e6 * sqrt($ktc)}]]
}

proc params::noise {{cs_ff 1063.65}} {
    global env
    variable integrator_parents
    simulate param_noise.sp $integrator_parents param_noise
    set folder [file join $env(SIGNOFF_DIR) params]
    set p1 [noise::variance [noise::read_spectrum [file join $folder param_noise_p1.txt]]]
    set p2 [noise::variance [noise::read_spectrum [file join $folder param_noise_p2.txt]]]
    return [noise_figures $p1 $p2 $env(SIGNOFF_TEMP) $cs_ff]
}

proc params::full_scale {} {
    global env
    environment
    return [dict create full_scale_v [expr {$env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)}]]
}

# what moves a 64-cycle mean: about a minute of cpu
proc params::dc {} {
    return [dict merge [full_scale] [caps] [trips]]
}

# everything the model takes
proc params::all {} {
    set result [dict merge [full_scale] [caps] [trips] [otas] [sampler]]
    return [dict merge $result [noise [dict get $result cs_ff]]]
}
