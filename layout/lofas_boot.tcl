if {![info exists ::env(GDS_OUT)] || ![info exists ::env(PYTHON_EXE)]} {
    puts stderr "GDS_OUT and PYTHON_EXE must be set"
    exit 1
}

# one row of devices, each in its own guard ring, from left to right: name,
# generator, parameters (w per finger), drain, source, gate. Drains and
# sources leave upwards to the upper tracks, gates downwards to the lower ones.
set row {
    xrelease sg13_lv_pmos {w 0.5 l 0.13 nf 1} pgate vdd p1d
    xhold sg13_lv_pmos {w 0.5 l 0.13 nf 1} mid vdd p1db
    - - - - - -
    xcharge sg13_lv_pmos {w 2 l 0.13 nf 1} vdd top gate
    xpass sg13_lv_pmos {w 4 l 0.13 nf 1} gate top pgate
    - - - - - -
    xcascode sg13_lv_nmos {w 4 l 0.13 nf 2} gate mid vdd
    xmain sg13_lv_nmos {w 5 l 0.13 nf 4} in out gate
    xin sg13_lv_nmos {w 2 l 0.13 nf 1} in bottom gate
    xfollow sg13_lv_nmos {w 1 l 0.13 nf 1} pgate bottom gate
    xstart sg13_lv_nmos {w 0.5 l 0.13 nf 1} pgate bottom p1d
    xbottom sg13_lv_nmos {w 2 l 0.13 nf 1} bottom vss p1db
    xlate sg13_lv_nmos {w 4 l 0.13 nf 8} bottom vss late
    xdischarge sg13_lv_nmos {w 0.5 l 0.5 nf 1} mid vss p1db
}

# guard rings of each group share one net
set groups {{xrelease xhold vdd} {xcharge xpass top} {xcascode xdelay vss}}

# tracks, nearest the devices first
set upper {gate pgate vdd in out bottom top mid vss}
set lower {gate late p1db p1d pgate vdd}
set pitch 0.7

# capacitors above the upper tracks: name, w, x of the lower left corner,
# top plate, bottom plate
set capacitors {
    xcb 18 0 top bottom
    xcpgate 7 20.8 pgate vss
    xcmid 7 30.4 mid vss
}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc where {label} {
    findlabel $label
    return [lrange [box values] 0 1]
}

# boundary of a generated cell: its bounding box less the 0.46 um of
# implant and well around it
proc outline {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 + 0.46}] [expr {$y1 + 0.46}] [expr {$x2 - 0.46}] [expr {$y2 - 0.46}]]
}

# a stub on metal2 from (x, y) to a track; the track remembers its extent
proc stub {x y side net} {
    global track_y span
    set ty [dict get $track_y $side $net]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + ($ty > $y ? 0.15 : -0.15)}]
    rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    dict lappend span $side,$net $x
}

# a metal4 line down to an upper track
proc drop {x y net} {
    global track_y span
    set ty [dict get $track_y upper $net]
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ty - 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    dict lappend span upper,$net $x
}

if {[catch {
    drc off
    load lofas_boot

    # devices
    set x 0.0
    set devices {}
    foreach {name device parameters drain source gate} $row {
        if {$name eq "-"} {
            set x [expr {$x + 2.2}]
            continue
        }
        box values [um $x] 0um [um $x] 0um
        magic::gencell sg13g2::$device $name {*}$parameters \
            guard 1 viasrc 0 viadrn 0 viagate 0
        lassign [outline $name] left bottom right top
        lappend devices $name $drain $source $gate $left $right $top
        dict set outlines $name [list $left $right $top]
        set x [expr {$right + 0.8}]
    }
    box values [um $x] 0um [um $x] 0um
    # 16 separate legs in series, because the generator's snake leaves its
    # last head apart from the body; the extra heads add about 2 kohm
    magic::gencell sg13g2::rppd xdelay w 0.5 l 5 nx 16 snake 0 bar 0
    lassign [outline xdelay] left bottom right top
    dict set outlines xdelay [list $left $right $top]

    set row_top 0
    dict for {name box} $outlines { set row_top [expr {max($row_top, [lindex $box 2])}] }
    set track_y [dict create]
    set span [dict create]
    set k 0
    foreach net $upper {
        dict set track_y upper $net [expr {$row_top + 0.9 + $k * $pitch}]
        incr k
    }
    set k 0
    foreach net $lower {
        dict set track_y lower $net [expr {-0.9 - $k * $pitch}]
        incr k
    }

    # drains and sources: via on the top of each finger, stub up
    foreach {name drain source gate left right top} $devices {
        set parameters [lindex $row [expr {[lsearch -exact $row $name] + 2}]]
        set nf [dict get $parameters nf]
        set w [dict get $parameters w]
        # findlabel leaves the box where it was when a label is missing, so the
        # names are chosen from nf (one finger: D S G, more: D0 S1 G0)
        set suffix [expr {$nf == 1 ? {{} {} {}} : {0 1 0}}]
        lassign [where $name/D[lindex $suffix 0]] x0 yc
        set x1 [lindex [where $name/S[lindex $suffix 1]] 0]
        set finger [expr {$x1 - $x0}]
        set strip_top [expr {$yc + ($w - 0.14) / 2}]
        set yv [expr {$strip_top - 0.145}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x0 + $k * $finger}]
            rect via1 [expr {$xs - 0.1}] [expr {$yv - 0.1}] [expr {$xs + 0.1}] [expr {$yv + 0.1}]
            stub $xs [expr {$yv - 0.15}] upper [expr {$k % 2 ? $source : $drain}]
        }

        # gates: metal1 bars over both rows of heads, stub down from the lower
        set yg [expr {2 * $yc - [lindex [where $name/G[lindex $suffix 2]] 1]}]
        set g0 [expr {$x0 + $finger / 2}]
        set g1 [expr {$g0 + ($nf - 1) * $finger}]
        foreach yh [list $yg [expr {2 * $yc - $yg}]] {
            rect m1 [expr {$g0 - 0.35}] [expr {$yh - 0.105}] [expr {$g1 + 0.35}] [expr {$yh + 0.105}]
        }
        set xg [expr {($g0 + $g1) / 2}]
        rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
        stub $xg [expr {$yg + 0.15}] lower $gate
    }

    # delay resistor legs in series, both ends at the bottom
    for {set k 0} {$k < 15} {incr k} {
        set end [expr {$k % 2 ? "R2" : "R1"}]
        lassign [where xdelay/${end}_$k] xa ya
        set xb [lindex [where xdelay/${end}_[expr {$k + 1}]] 0]
        rect m2 [expr {$xa - 0.18}] [expr {$ya - 0.15}] [expr {$xb + 0.18}] [expr {$ya + 0.15}]
    }
    lassign [where xdelay/R2_0] xr yr
    stub $xr [expr {$yr + 0.15}] lower p1db
    lassign [where xdelay/R2_15] xr yr
    stub $xr [expr {$yr + 0.15}] lower late

    # guard rings: joined along their lower edges, tied at the first one's corner
    foreach group $groups {
        lassign $group first last net
        lassign [dict get $outlines $first] left
        lassign [dict get $outlines $last] - right
        rect m1 $left -0.08 $right 0.08
        set top [lindex [dict get $outlines $first] 2]
        rect m1 [expr {$left - 0.1}] [expr {$top - 0.2}] [expr {$left + 0.2}] [expr {$top + 0.1}]
        rect via1 [expr {$left - 0.05}] [expr {$top - 0.15}] [expr {$left + 0.15}] [expr {$top + 0.05}]
        stub [expr {$left + 0.05}] [expr {$top - 0.2}] upper $net
    }

    # links between the two channels
    foreach net {gate pgate vdd} device {xmain xpass xcascode} {
        lassign [dict get $outlines $device] left right
        set xl [expr {($left + $right) / 2 + 0.25}]
        set yl [dict get $track_y lower $net]
        set yu [dict get $track_y upper $net]
        rect m4 [expr {$xl - 0.15}] [expr {$yl - 0.15}] [expr {$xl + 0.15}] [expr {$yu + 0.15}]
        rect via3 [expr {$xl - 0.1}] [expr {$yl - 0.1}] [expr {$xl + 0.1}] [expr {$yl + 0.1}]
        rect via3 [expr {$xl - 0.1}] [expr {$yu - 0.1}] [expr {$xl + 0.1}] [expr {$yu + 0.1}]
        dict lappend span lower,$net $xl
        dict lappend span upper,$net $xl
    }

    # capacitors: bottom plate through a metal5 tab, top plate through
    # TopVia1 to a metal5 island, both on metal4 down to their tracks
    set cap_bottom [expr {[dict get $track_y upper [lindex $upper end]] + 2.2}]
    foreach {name w x0 top_net bottom_net} $capacitors {
        set half [expr {$w / 2.0 + 0.6}]
        set cx [expr {$x0 + $half}]
        set cy [expr {$cap_bottom + $half}]
        box values [um [expr {$cx - $half}]] [um $cap_bottom] [um [expr {$cx - $half}]] [um $cap_bottom]
        magic::gencell sg13g2::cap_cmim $name w $w l $w
        set edge $cap_bottom

        set xt [expr {$cx - 1.5}]
        rect m5 [expr {$xt - 0.5}] [expr {$edge - 0.3}] [expr {$xt + 0.5}] [expr {$edge - 1.9}]
        rect via5 [expr {$xt - 0.31}] [expr {$edge - 0.45}] [expr {$xt + 0.31}] [expr {$edge - 1.07}]
        rect m6 [expr {$xt - 0.82}] [expr {$edge + 1.2}] [expr {$xt + 0.82}] [expr {$edge - 1.5}]
        rect via4 [expr {$xt - 0.145}] [expr {$edge - 1.35}] [expr {$xt + 0.145}] [expr {$edge - 1.64}]
        drop $xt [expr {$edge - 1.35}] $top_net

        set xb [expr {$cx + 1.5}]
        rect m5 [expr {$xb - 0.3}] [expr {$edge + 0.1}] [expr {$xb + 0.3}] [expr {$edge - 1.0}]
        rect via4 [expr {$xb - 0.145}] [expr {$edge - 0.6}] [expr {$xb + 0.145}] [expr {$edge - 0.89}]
        drop $xb [expr {$edge - 0.6}] $bottom_net
    }

    # tracks, with the ports on their left ends
    set ports {upper,in in upper,out out upper,vdd vdd upper,vss vss lower,p1d p1d lower,p1db p1db}
    dict for {key xs} $span {
        lassign [split $key ,] side net
        set ty [dict get $track_y $side $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m3 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
        if {[dict exists $ports $key]} {
            pin [dict get $ports $key] m3 $x1 [expr {$ty - 0.15}] [expr {$x1 + 0.6}] [expr {$ty + 0.15}]
        }
    }

    select top cell
    gds write $::env(GDS_OUT)

    # Magic leaves EXTBlock off the rppd body; it goes on here, 0.18 um round
    # the resistor poly and its heads, gaps under 0.31 um closed
    exec $::env(PYTHON_EXE) -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
heads = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).interacting(body)
if body.is_empty():
    sys.exit("no rppd body found")
block = (body + heads).merged().sized(180).sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
} $::env(GDS_OUT)
} message]} {
    puts stderr "lofas_boot: $message"
    exit 1
}
quit -noprompt
