# device sizes as in cells/lofas_ota1.spice: total w (um), l (um), fingers
set size(m0) {126 0.4 14}
set size(m1) {144 0.15 24}
set size(m2) {144 0.15 24}
set size(m3) {48 0.6 4}
set size(m4) {48 0.6 4}
set size(m5) {96 0.6 8}
set size(m6) {96 0.6 8}
set size(m7) {96 0.8 16}
set size(m8) {96 0.8 16}
set size(m9) {126 0.4 14}
set size(m10) {126 0.4 14}
set size(m11) {126 0.4 14}
set size(m12) {126 0.4 14}

# device type and nets: source, drain, gate
set device(m0) {pmos vdd tail pbias}
set device(m1) {pmos tail mirp inp}
set device(m2) {pmos tail mirn inn}
set device(m3) {nmos vss mirp mirp}
set device(m4) {nmos vss mirn mirn}
set device(m5) {nmos vss casp mirp}
set device(m6) {nmos vss casn mirn}
set device(m7) {nmos casp outp ncas}
set device(m8) {nmos casn outn ncas}
set device(m9) {pmos vdd loadp cmfb}
set device(m10) {pmos vdd loadn cmfb}
set device(m11) {pmos loadp outp pcas}
set device(m12) {pmos loadn outn pcas}

# rows from the bottom: gate tracks, source and drain tracks, dummy net,
# well net of a pmos row, tap strip above the row; a name with a suffix
# (vss.1) is a second track of that net
set rows {
    {pair {inp tail inn} {mirp tail mirn} tail tail p}
    {mirror {mirp vss mirn} {mirp casn vss casp mirn} vss {} p}
    {cascode {ncas} {casp vss outp outn vss.1 casn} vss {} {}}
    {pcascode {pcas} {loadp vdd outp outn vdd.1 loadn} vdd vdd n}
    {source {pbias cmfb} {tail loadp vdd loadn} vdd vdd n}
}

# metal3 spines beside the rows, in an order that keeps each mirror node
# apart from its own cascode node and each cascode node from its output
set left_spines {mirp tail casp vss outp}
set right_spines {mirn loadp casn loadn outn vdd}

set track_pitch 0.6
set unit_gap 0.3
set spine_pitch 0.7

proc on_grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc put_label {net layer x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $net center $layer
}

proc via1 {x y} {
    centred metal1 $x $y 0.26 0.3
    centred via1 $x $y 0.26 0.3
}

proc via2 {x y} {
    centred via2 $x $y 0.3 0.3
    centred metal3 $x $y 0.4 0.4
}

# two-finger unit from the kit generator, gate contacts below the diffusion,
# placed by the lower left corner of its diffusion
proc unit {type name w l x y} {
    set dx [expr {$type eq "pmos" ? 0.31 : 0.0}]
    box [on_grid [expr {$x - $dx}]]um [on_grid [expr {$y - 0.37}]]um [on_grid [expr {$x - $dx}]]um [on_grid [expr {$y - 0.37}]]um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 2 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
}

proc unit_width {l} {
    return [expr {2 * ($l + 0.38) + 0.3}]
}

# units of two devices in ABBA order
proc abba {a b count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order {*}[expr {$i % 2 ? [list $b $a] : [list $a $b]}]
    }
    return $order
}

# one half of a mirror row: each output device spread around its diode
proc spread {diode output diodes outputs} {
    set order {}
    set before [expr {$outputs / 2}]
    lappend order {*}[lrepeat $before $output]
    lappend order {*}[lrepeat $diodes $diode]
    lappend order {*}[lrepeat [expr {$outputs - $before}] $output]
    return $order
}

# tap strip from 0 to x1, its metal1 carried out to a spine at sx
proc taps {kind x1 y sx} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff 0.0 $y $x1 [expr {$y + 0.6}]
    rect $contact 0.1 [expr {$y + 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.5}]
    rect metal1 [expr {min(0.05, $sx - 0.2)}] [expr {$y + 0.05}] [expr {max($x1 - 0.05, $sx + 0.2)}] [expr {$y + 0.55}]
    centred via1 $sx [expr {$y + 0.3}] 0.3 0.3
    centred metal2 $sx [expr {$y + 0.3}] 0.4 0.4
    via2 $sx [expr {$y + 0.3}]
}

if {[catch {
    foreach name [array names size] {
        lassign $size($name) w l fingers
        if {$fingers % 2} {
            error "$name: odd finger count $fingers, units have two fingers"
        }
        set finger($name) [expr {double($w) / $fingers}]
        if {abs($finger($name) * 200 - round($finger($name) * 200)) > 1e-6} {
            error "$name: finger width $finger($name) um is off the 5 nm grid"
        }
        set length($name) $l
        set units($name) [expr {$fingers / 2}]
    }
    foreach {diode output} {m3 m5 m4 m6} {
        if {$units($diode) % 2 || $units($output) % 2} {
            error "$diode and $output: the mirror row needs even unit counts"
        }
    }

    # unit order of every row, a dummy at each end
    set half [concat \
        [spread m3 m5 [expr {$units(m3) / 2}] [expr {$units(m5) / 2}]] \
        [spread m4 m6 [expr {$units(m4) / 2}] [expr {$units(m6) / 2}]]]
    set order(pair) [concat dummy [abba m1 m2 $units(m1)] dummy]
    set order(mirror) [concat dummy $half [lreverse $half] dummy]
    set order(cascode) [concat dummy [abba m7 m8 $units(m7)] dummy]
    set order(pcascode) [concat dummy [abba m11 m12 $units(m11)] dummy]
    set order(source) [concat dummy [lrepeat $units(m0) m0] [abba m9 m10 $units(m9)] dummy]

    # dummies copy the device beside them
    set core 0.0
    foreach row $rows {
        set name [lindex $row 0]
        set parts $order($name)
        set last [expr {[llength $parts] - 1}]
        lset parts 0 [list dummy [lindex $parts 1]]
        lset parts $last [list dummy [lindex $parts end-1]]
        set width [expr {-$unit_gap}]
        foreach part $parts {
            set width [expr {$width + [unit_width $length([lindex $part end])] + $unit_gap}]
        }
        set order($name) $parts
        set row_width($name) $width
        set core [expr {max($core, $width)}]
    }

    set spine_x [dict create]
    set i 1
    foreach net $left_spines {
        dict set spine_x $net [expr {-$i * $spine_pitch}]
        incr i
    }
    set i 1
    foreach net $right_spines {
        dict set spine_x $net [expr {$core + $i * $spine_pitch}]
        incr i
    }

    load lofas_ota1
    set y 0.0
    set stops [dict create]
    set spine_y [dict create]
    set count 0

    foreach row $rows {
        lassign $row name gate_nets band_nets dummy_net well tap_above
        set row_bottom $y

        # gate tracks
        set track_y [dict create]
        foreach net $gate_nets {
            set y [expr {$y + $track_pitch}]
            dict set track_y gate_$net $y
        }
        set y_diff [expr {$y + 0.75}]
        set tallest 0.0
        foreach part $order($name) {
            set tallest [expr {max($tallest, $finger([lindex $part end]))}]
        }
        set y [expr {$y_diff + $tallest + 0.3}]
        foreach net $band_nets {
            set y [expr {$y + $track_pitch}]
            dict set track_y $net $y
        }

        # units
        set x [expr {($core - $row_width($name)) / 2.0}]
        foreach part $order($name) {
            set like [lindex $part end]
            set dummy [expr {[lindex $part 0] eq "dummy"}]
            lassign $device($like) type source drain gate
            if {$dummy} {
                lassign [list $dummy_net $dummy_net $dummy_net] source drain gate
            }
            set w $finger($like)
            set l $length($like)
            incr count
            unit $type u$count $w $l $x $y_diff
            set pitch [expr {$l + 0.38}]
            set c0 [expr {$x + 0.15}]

            # sources outside, drain in the middle, each up to its track
            foreach column {0 1 2} net [list $source $drain $source] {
                set cx [expr {$c0 + $column * $pitch}]
                set ty [dict get $track_y $net]
                rect metal1 [expr {$cx - 0.13}] [expr {$y_diff + 0.07}] [expr {$cx + 0.13}] [expr {$ty + 0.15}]
                via1 $cx $ty
                dict lappend stops $name/$net $cx
            }

            # gates down to their track, or shorted to the unit for a dummy
            if {$dummy} {
                rect metal1 [expr {$c0 - 0.13}] [expr {$y_diff - 0.3}] [expr {$c0 + 2 * $pitch + 0.13}] [expr {$y_diff + 0.2}]
            } else {
                foreach column {0.5 1.5} {
                    set gx [expr {$c0 + $column * $pitch}]
                    set ty [dict get $track_y gate_$gate]
                    rect metal1 [expr {$gx - 0.13}] [expr {$ty - 0.15}] [expr {$gx + 0.13}] [expr {$y_diff - 0.14}]
                    via1 $gx $ty
                    dict lappend stops $name/gate_$gate $gx
                }
            }
            set x [expr {$x + [unit_width $l] + $unit_gap}]
        }

        # tracks, out to their spines; a track with no via is a shield
        dict for {key ty} $track_y {
            set net [regsub -all {^gate_|\.[0-9]+$} $key {}]
            if {[dict exists $stops $name/$key]} {
                set xs [lsort -real [dict get $stops $name/$key]]
                set x0 [expr {[lindex $xs 0] - 0.2}]
                set x1 [expr {[lindex $xs end] + 0.2}]
            } else {
                set x0 [expr {($core - $row_width($name)) / 2.0}]
                set x1 [expr {$x0 + $row_width($name)}]
            }
            if {[dict exists $spine_x $net]} {
                set sx [dict get $spine_x $net]
                set x0 [expr {min($x0, $sx - 0.2)}]
                set x1 [expr {max($x1, $sx + 0.2)}]
                via2 $sx $ty
                dict lappend spine_y $net $ty
            } else {
                put_label $net metal2 [expr {$x0 + 0.2}] $ty
            }
            rect metal2 $x0 [expr {$ty - 0.1}] $x1 [expr {$ty + 0.1}]
        }

        # wells
        set y [expr {$y + 0.65}]
        if {$well ne ""} {
            set well_top [expr {$y_diff + $tallest + 0.31}]
            if {$tap_above eq "n"} {
                set well_top [expr {$y + 0.9}]
            }
            rect nwell -0.3 [expr {$row_bottom - 0.3}] [expr {$core + 0.3}] $well_top
        }

        # tap strip, tied out to its net's spine
        if {$tap_above ne ""} {
            set tap_net [expr {$tap_above eq "p" ? "vss" : $well}]
            taps $tap_above $core $y [dict get $spine_x $tap_net]
            dict lappend spine_y $tap_net [expr {$y + 0.3}]
            set y [expr {$y + 1.1}]
        }
    }
    set top $y

    # tail well tap under the input pair
    taps n $core -1.0 [dict get $spine_x tail]
    dict lappend spine_y tail -0.7
    rect nwell -0.3 -1.3 [expr {$core + 0.3}] 0.0

    # spines
    dict for {net ys} $spine_y {
        set ys [lsort -real $ys]
        set sx [dict get $spine_x $net]
        rect metal3 [expr {$sx - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$sx + 0.2}] [expr {[lindex $ys end] + 0.2}]
        if {$net in {vdd vss outp outn tail}} {
            put_label $net metal3 $sx [lindex $ys end]
        }
    }

    # bias input with no device in this cell
    rect metal2 [expr {$core + 2.0}] [expr {$top + 0.5}] [expr {$core + 3.0}] [expr {$top + 0.8}]
    put_label nbias metal2 [expr {$core + 2.5}] [expr {$top + 0.65}]

    gds write $::env(GDS_OUT)
} err]} {
    puts stderr "lofas_ota1: $err"
    exit 1
}
quit -noprompt
