if {![info exists ::env(GDS_OUT)]} {
    puts stderr "GDS_OUT is not set"
    exit 1
}

# floorplan, top row first: p and n units, d dummies with both plates on vss.
# The 3 x 5 core has a dummy at its centre, so each side's seven units can
# share the array's centroid (on an even grid seven units never can).
set plan {
    {d  d  d  d  d}
    {d  p0 p1 n0 d}
    {d  n1 n2 p2 d}
    {d  n3 d  p3 d}
    {d  p4 n4 n5 d}
    {d  p5 n6 p6 d}
    {d  d  d  d  d}
}

# unit pitch; the 5.4 um gaps between columns carry the top plate lines and
# those between rows the bottom plate tracks. At an 11.8 um row pitch the
# top plate above or below a unit coupled about 0.07 fF to its bottom plate,
# and no centred plan gives every unit of a side the same neighbours.
set pitch_x 15.0
set pitch_y 15.0
set columns 5
set rows 7

# bottom plate routes: unit, row gap above or below it, exit to the left or
# right, lane in the gap (0 nearest the unit). A track that passes over
# another's riser takes the far lane.
set routes {
    p0 up   left  0    p1 up   left  1    n0 up   right 0
    n1 up   left  0    n2 up   left  1    p2 up   right 0
    n3 up   left  0    p3 down right 0
    p4 down left  0    n4 down right 1    n5 down right 0
    p5 down left  0    n6 down right 1    p6 down right 0
}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc column_x {i} { return [expr {$i * $::pitch_x}] }
proc row_y {j} { return [expr {($::rows - 1 - $j) * $::pitch_y}] }

# top plate ties for a dummy: metal5 tab and TopVia1 outside the MIM
proc tie {x y dx dy} {
    if {$dx != 0} {
        set a [expr {$x + $dx * 5.4}]
        set b [expr {$x + $dx * 6.7}]
        rect m5 [expr {min($a, $b)}] [expr {$y - 1.0}] [expr {max($a, $b)}] [expr {$y + 1.0}]
        set a [expr {$x + $dx * 4.6}]
        set b [expr {$x + $dx * 6.95}]
        rect m6 [expr {min($a, $b)}] [expr {$y - 1.0}] [expr {max($a, $b)}] [expr {$y + 1.0}]
        set a [expr {$x + $dx * 5.95}]
        set b [expr {$x + $dx * 6.57}]
        rect via5 [expr {min($a, $b)}] [expr {$y - 0.31}] [expr {max($a, $b)}] [expr {$y + 0.31}]
    } else {
        set a [expr {$y + $dy * 5.4}]
        set b [expr {$y + $dy * 6.7}]
        rect m5 [expr {$x - 1.0}] [expr {min($a, $b)}] [expr {$x + 1.0}] [expr {max($a, $b)}]
        set a [expr {$y + $dy * 4.6}]
        set b [expr {$y + $dy * 6.95}]
        rect m6 [expr {$x - 1.0}] [expr {min($a, $b)}] [expr {$x + 1.0}] [expr {max($a, $b)}]
        set a [expr {$y + $dy * 5.95}]
        set b [expr {$y + $dy * 6.57}]
        rect via5 [expr {$x - 0.31}] [expr {min($a, $b)}] [expr {$x + 0.31}] [expr {max($a, $b)}]
    }
}

if {[catch {
    drc off
    load lofas_dac

    # units
    array set place {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set name [lindex $plan $j $i]
            set x [column_x $i]
            set y [row_y $j]
            box values [um [expr {$x - 5.6}]] [um [expr {$y - 5.6}]] [um [expr {$x - 5.6}]] [um [expr {$y - 5.6}]]
            magic::gencell sg13g2::cap_cmim c${i}_$j w 10 l 10
            set place($i,$j) $name
        }
    }
    set top [row_y 0]
    set bottom [row_y [expr {$rows - 1}]]
    set left [column_x 0]
    set right [column_x [expr {$columns - 1}]]

    # ring: bottom plates joined on metal5, each top plate tied outwards
    for {set j 0} {$j < $rows} {incr j} {
        foreach i [list 0 [expr {$columns - 1}]] side {-1 1} {
            set x [column_x $i]
            set y [row_y $j]
            tie $x $y $side 0
            if {$j > 0} {
                rect m5 [expr {$x - 2.0}] [expr {$y + 5.0}] [expr {$x + 2.0}] [expr {[row_y [expr {$j - 1}]] - 5.0}]
            }
        }
    }
    for {set i 1} {$i < $columns - 1} {incr i} {
        tie [column_x $i] $top 0 1
        tie [column_x $i] $bottom 0 -1
    }
    for {set i 0} {$i < $columns - 1} {incr i} {
        foreach y [list $top $bottom] {
            rect m5 [expr {[column_x $i] + 5.0}] [expr {$y - 2.0}] [expr {[column_x [expr {$i + 1}]] - 5.0}] [expr {$y + 2.0}]
        }
    }

    # centre dummy: both plates tied to the vss strip above it
    set centre_x [column_x 2]
    set centre_y [row_y 3]
    tie $centre_x $centre_y 0 1

    # top plate lines: p in gaps 0 and 2, n in gaps 1 and 3. Every line runs
    # the whole height of the core, so that each plate has a p line on one
    # side and an n line on the other.
    set bus_top [expr {$top + 8.6}]
    set bus_bottom [expr {$bottom - 8.6}]
    for {set j 1} {$j < $rows - 1} {incr j} {
        for {set i 1} {$i < $columns - 1} {incr i} {
            set name $place($i,$j)
            if {$name eq "d"} continue
            set x [column_x $i]
            set y [row_y $j]
            if {([string index $name 0] eq "p") == ($i % 2 == 1)} {
                rect m6 [expr {$x - 6.5}] [expr {$y - 1.5}] [expr {$x - 4.6}] [expr {$y + 1.5}]
            } else {
                rect m6 [expr {$x + 4.6}] [expr {$y - 1.5}] [expr {$x + 6.5}] [expr {$y + 1.5}]
            }
        }
    }
    foreach gap {0 2} {
        set x [expr {[column_x $gap] + 7.5}]
        rect m6 [expr {$x - 1.0}] $bottom [expr {$x + 1.0}] $bus_top
    }
    foreach gap {1 3} {
        set x [expr {[column_x $gap] + 7.5}]
        rect m6 [expr {$x - 1.0}] $bus_bottom [expr {$x + 1.0}] $top
    }
    pin top_p m6 [expr {[column_x 0] + 6.5}] $bus_top [expr {[column_x 2] + 8.5}] [expr {$bus_top + 3.0}]
    pin top_n m6 [expr {[column_x 1] + 6.5}] [expr {$bus_bottom - 3.0}] [expr {[column_x 3] + 8.5}] $bus_bottom

    # vss on metal5 around every unit, 0.6 um from its plate (M5.f): a strip
    # along each row gap and a fill under each top plate line. Magic counts
    # the fringe from a track to a line anywhere within 8 um where no metal5
    # lies between them, so the fill runs the whole length of every line.
    for {set j 1} {$j < $rows} {incr j} {
        set y [expr {[row_y $j] + $pitch_y / 2.0}]
        rect m5 [expr {$left - 5.6}] [expr {$y - 1.2}] [expr {$right + 5.6}] [expr {$y + 1.2}]
    }
    for {set i 0} {$i < $columns - 1} {incr i} {
        set x [expr {[column_x $i] + $pitch_x / 2.0}]
        rect m5 [expr {$x - 1.3}] [expr {$bottom - 5.6}] [expr {$x + 1.3}] [expr {$top + 5.6}]
    }

    # bottom plates: a metal5 tab from the plate into the row gap with via4
    # at least 0.81 um from the MIM, then metal4 under the strip to the edge.
    # The tab and the short riser above it are all of a route that a top
    # plate sees, and they face the unit's own in the same way for each unit.
    foreach {name way exit lane} $routes {
        foreach key [array names place] {
            if {$place($key) eq $name} { lassign [split $key ,] i j }
        }
        set x [column_x $i]
        set sign [expr {$way eq "up" ? 1 : -1}]
        set edge [expr {[row_y $j] + $sign * 5.4}]
        set via_y [expr {[row_y $j] + $sign * 5.905}]
        set tab_end [expr {[row_y $j] + $sign * 6.05}]
        set track_y [expr {[row_y $j] + $sign * ($pitch_y / 2.0 - 0.5 + 0.5 * $lane)}]
        rect m5 [expr {$x - 0.25}] [expr {min($edge, $tab_end)}] [expr {$x + 0.25}] [expr {max($edge, $tab_end)}]
        rect via4 [expr {$x - 0.145}] [expr {$via_y - 0.145}] [expr {$x + 0.145}] [expr {$via_y + 0.145}]
        rect m4 [expr {$x - 0.145}] [expr {min($via_y, $track_y) - 0.145}] [expr {$x + 0.145}] [expr {max($via_y, $track_y) + 0.145}]
        if {$exit eq "left"} {
            set end [expr {$left - 7.6}]
            set pin_x [expr {$end + 1.0}]
        } else {
            set end [expr {$right + 7.6}]
            set pin_x [expr {$end - 1.0}]
        }
        rect m4 [expr {min($x, $end)}] [expr {$track_y - 0.145}] [expr {max($x, $end)}] [expr {$track_y + 0.145}]
        pin [string map {p bp n bn} $name] m4 [expr {min($end, $pin_x)}] [expr {$track_y - 0.145}] \
            [expr {max($end, $pin_x)}] [expr {$track_y + 0.145}]
    }

    pin vss m5 [expr {$left - 6.7}] [expr {$bottom - 1.0}] [expr {$left - 5.4}] [expr {$bottom + 1.0}]

    # substrate tap under the vss pin, so the array's substrate capacitance
    # lands on vss and not on a floating node
    set x [expr {$left - 6.05}]
    set y [expr {$bottom - 2.0}]
    rect ptap [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect ptapc [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    foreach metal {m1 m2 m3 m4} via {via1 via2 via3 via4} {
        rect $metal [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect $via [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect m5 [expr {$x - 0.65}] [expr {$y - 0.5}] [expr {$x + 0.65}] [expr {$bottom}]

    select top cell
    gds write $::env(GDS_OUT)
} message]} {
    puts stderr "lofas_dac: $message"
    exit 1
}
quit -noprompt
