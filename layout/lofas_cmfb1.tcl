# switch sizes, the pmos in two fingers of wp
set wn 4.0
set wp 4.0
set lsw 0.13

# capacitor sizes
set sense_size 10.0
set refresh_size 7.0

# one column a switch pair: first net, second net, nmos gate, pmos gate
set switches {
    {ap_out vcm p1 p1b} {ap_cm bias p1 p1b} {an_out vcm p1 p1b} {an_cm bias p1 p1b}
    {ap_out outp p2 p2b} {ap_cm cmfb p2 p2b} {an_out outn p2 p2b} {an_cm cmfb p2 p2b}
    {bp_out vcm p2 p2b} {bp_cm bias p2 p2b} {bn_out vcm p2 p2b} {bn_cm bias p2 p2b}
    {bp_out outp p1 p1b} {bp_cm cmfb p1 p1b} {bn_out outn p1 p1b} {bn_cm cmfb p1 p1b}
}

# capacitors: name, size, top plate, bottom plate
set caps [list \
    [list csp $sense_size outp cmfb] [list csn $sense_size outn cmfb] \
    [list cap $refresh_size ap_out ap_cm] [list can $refresh_size an_out an_cm] \
    [list cbp $refresh_size bp_out bp_cm] [list cbn $refresh_size bn_out bn_cm]]

# cmfb runs between outp and outn so that both couple to it alike
set band_nets {vcm bias ap_out ap_cm an_out an_cm bp_out bp_cm bn_out bn_cm outp cmfb outn}

# floor plan
set pitch 1.6
set track_pitch 0.6
set cap_gap 1.2
set y_pdiff 3.0
set y_band [expr {$y_pdiff + $wp + 0.9}]
set y_ndiff [expr {$y_band + ([llength $band_nets] - 1) * $track_pitch + 0.7}]
set y_gate_p {p1b 1.5 p2b 2.1}
set y_gate_n [dict create p1 [expr {$y_ndiff + $wn + 0.9}] p2 [expr {$y_ndiff + $wn + 1.5}]]
set y_ptap [expr {$y_ndiff + $wn + 2.2}]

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

# device from the kit generator, placed by the lower left corner of its diffusion
proc mos {type name w l nf gate x y} {
    set dx [expr {$type eq "pmos" ? 0.31 : 0.0}]
    if {$gate eq "bottom"} {
        set dy 0.37
        set contacts {topc 0 botc 1}
    } else {
        set dy [expr {$type eq "pmos" ? 0.31 : 0.18}]
        set contacts {topc 1 botc 0}
    }
    box [on_grid [expr {$x - $dx}]]um [on_grid [expr {$y - $dy}]]um [on_grid [expr {$x - $dx}]]um [on_grid [expr {$y - $dy}]]um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
}

proc via1 {x y} {
    centred metal1 $x $y 0.26 0.3
    centred via1 $x $y 0.26 0.3
}

# vias from metal(bottom) up to metal(top), with landing pads between
proc via_stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        centred via$level $x $y 0.3 0.3
        if {$level > $bottom} {
            centred metal$level $x $y 0.4 0.4
        }
    }
}

# horizontal metal2 track over the listed x positions
proc track {net y xs} {
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    box [on_grid [lindex $xs 0]]um [on_grid [expr {$y - 0.15}]]um [on_grid [lindex $xs 0]]um [on_grid [expr {$y + 0.15}]]um
    label $net center metal2
}

proc taps {kind x0 y0 x1 y1 net} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect metal1 [expr {$x0 - 0.5}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    box [on_grid [expr {$x0 - 0.3}]]um [on_grid [expr {$y0 + 0.3}]]um [on_grid [expr {$x0 - 0.3}]]um [on_grid [expr {$y0 + 0.3}]]um
    label $net center metal1
}

if {[catch {
    load lofas_cmfb1
    set track_y [dict create]
    set i 0
    foreach net $band_nets {
        dict set track_y $net [expr {$y_band + $i * $track_pitch}]
        incr i
    }
    set stops [dict create]

    # switch columns
    set k 0
    foreach sw $switches {
        lassign $sw first second ngate pgate
        set x0 [expr {0.6 + $k * $pitch}]
        incr k
        mos nmos sn$k $wn $lsw 1 top $x0 $y_ndiff
        mos pmos sp$k $wp $lsw 2 bottom $x0 $y_pdiff

        # diffusion wires to the band
        # the generator leaves the two outer pmos contacts apart, so the third
        # one needs its own wire and band via
        foreach net [list $first $second $first] dx {0.15 0.66 1.17} {
            set x [expr {$x0 + $dx}]
            set y [dict get $track_y $net]
            set y_end [expr {$dx > 1.0 ? $y + 0.15 : $y_ndiff + $wn - 0.07}]
            rect metal1 [expr {$x - 0.13}] [expr {$y_pdiff + 0.07}] [expr {$x + 0.13}] $y_end
            via1 $x $y
            dict lappend stops $net $x
        }

        # gates out to the clock tracks
        set x [expr {$x0 + 0.405}]
        set yn [dict get $y_gate_n $ngate]
        rect metal1 [expr {$x - 0.13}] [expr {$y_ndiff + $wn + 0.14}] [expr {$x + 0.13}] [expr {$yn + 0.15}]
        via1 $x $yn
        dict lappend stops $ngate $x
        set x [expr {$x0 + 0.66}]
        set yp [dict get $y_gate_p $pgate]
        rect metal1 [expr {$x0 + 0.275}] [expr {$y_pdiff - 0.3}] [expr {$x0 + 1.045}] [expr {$y_pdiff - 0.14}]
        rect metal1 [expr {$x - 0.13}] [expr {$yp - 0.15}] [expr {$x + 0.13}] [expr {$y_pdiff - 0.14}]
        via1 $x $yp
        dict lappend stops $pgate $x
    }
    set right [expr {$x0 + 1.7}]

    # capacitors to the right, centred on the band
    set y_mid [expr {$y_band + ([llength $band_nets] - 1) * $track_pitch / 2.0}]
    set x [expr {$right + $cap_gap}]
    foreach c $caps {
        lassign $c name size top bottom
        set plate [expr {$size + 1.2}]
        set y_low [expr {$y_mid - $plate / 2.0}]
        box [on_grid $x]um [on_grid $y_low]um [on_grid $x]um [on_grid $y_low]um
        magic::gencell sg13g2::cap_cmim $name w $size l $size

        # bottom plate: straight down from the metal5 margin
        set yb [dict get $track_y $bottom]
        via_stack [expr {$x + 0.3}] $yb 2 5
        dict lappend stops $bottom [expr {$x + 0.3}]

        # top plate: topmetal1 out below the plate, metal3 back up to the band
        set yt [dict get $track_y $top]
        set xs [expr {$x + $plate / 2.0}]
        set yi [expr {$y_low - 1.1}]
        rect metal6 [expr {$xs - 0.82}] [expr {$yi - 0.82}] [expr {$xs + 0.82}] [expr {$y_low + 1.4}]
        centred metal5 $xs $yi 0.8 0.8
        centred via5 $xs $yi 0.7 0.7
        via_stack $xs $yi 3 5
        rect metal3 [expr {$xs - 0.2}] [expr {$yi - 0.2}] [expr {$xs + 0.2}] [expr {$yt + 0.2}]
        via_stack $xs $yt 2 3
        dict lappend stops $top $xs
        set x [expr {$x + $plate + $cap_gap}]
    }

    # tracks
    foreach net $band_nets {
        track $net [dict get $track_y $net] [dict get $stops $net]
    }
    foreach {net y} $y_gate_p {
        track $net $y [dict get $stops $net]
    }
    dict for {net y} $y_gate_n {
        track $net $y [dict get $stops $net]
    }

    # wells and taps
    rect nwell -0.3 -0.3 [expr {$right + 0.3}] [expr {$y_pdiff + $wp + 0.31}]
    taps n 0.0 0.0 $right 0.6 vdd
    taps p 0.0 $y_ptap $right [expr {$y_ptap + 0.6}] vss

    gds write $::env(GDS_OUT)
} err]} {
    puts stderr "lofas_cmfb1: $err"
    exit 1
}
quit -noprompt
