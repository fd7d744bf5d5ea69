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

# unit pitch; the 5.4 um gaps between columns carry the top plate lines
set pitch_x 15.0
set pitch_y 11.8
set columns 5
set rows 7

# bottom plates leave on metal4 in the column gaps: unit, gap (left column),
# track offset from that column, up or down
set exits {
    n3 0 6.6 up    n1 0 7.2 up    p0 0 7.8 up
    p4 0 6.6 down  p5 0 7.2 down
    n2 1 7.8 up    p1 1 8.4 up
    n4 2 6.6 down  n6 2 7.2 down
    p2 3 7.2 up    n0 3 7.8 up
    p3 3 6.6 down  n5 3 7.2 down  p6 3 7.8 down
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

# via4 on a metal5 tab from a plate edge into a column gap, at least 0.81 um
# from any MIM
proc tab {x_plate side x_via y} {
    set edge [expr {$x_plate + $side * 5.4}]
    set end [expr {$x_via + $side * 0.2}]
    rect m5 [expr {min($edge, $end)}] [expr {$y - 0.5}] [expr {max($edge, $end)}] [expr {$y + 0.5}]
    rect via4 [expr {$x_via - 0.145}] [expr {$y - 0.35}] [expr {$x_via + 0.145}] [expr {$y + 0.35}]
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

    # centre dummy: top plate on a TopMetal2 strap to the ring, drawn out
    # to both sides so that top_p and top_n see the same strap
    set centre_x [column_x 2]
    set centre_y [row_y 3]
    rect m7 [expr {$left - 1.0}] [expr {$centre_y - 1.0}] [expr {$right + 1.0}] [expr {$centre_y + 1.0}]
    foreach x [list $left $centre_x $right] {
        rect via6 [expr {$x - 0.95}] [expr {$centre_y - 0.95}] [expr {$x + 0.95}] [expr {$centre_y + 0.95}]
    }

    # centre dummy: bottom plate on metal4 to the ring
    set tie_y [expr {$centre_y - 3.0}]
    tab $centre_x -1 [expr {[column_x 1] + 9.0}] $tie_y
    tab $left 1 [expr {$left + 6.0}] $tie_y
    rect m4 [expr {$left + 5.75}] [expr {$tie_y - 0.25}] [expr {[column_x 1] + 9.25}] [expr {$tie_y + 0.25}]

    # top plate lines: p in gaps 0 and 2, n in gaps 1 and 3
    set bus_top [expr {$top + 8.6}]
    set bus_bottom [expr {$bottom - 8.6}]
    array set reach {0 1e9 1 -1e9 2 1e9 3 -1e9}
    for {set j 1} {$j < $rows - 1} {incr j} {
        for {set i 1} {$i < $columns - 1} {incr i} {
            set name $place($i,$j)
            if {$name eq "d"} continue
            set x [column_x $i]
            set y [row_y $j]
            set side [string index $name 0]
            if {($side eq "p") == ($i % 2 == 1)} {
                set gap [expr {$i - 1}]
                rect m6 [expr {$x - 6.5}] [expr {$y - 1.5}] [expr {$x - 4.6}] [expr {$y + 1.5}]
            } else {
                set gap $i
                rect m6 [expr {$x + 4.6}] [expr {$y - 1.5}] [expr {$x + 6.5}] [expr {$y + 1.5}]
            }
            if {$side eq "p"} {
                set reach($gap) [expr {min($reach($gap), $y - 1.5)}]
            } else {
                set reach($gap) [expr {max($reach($gap), $y + 1.5)}]
            }
        }
    }
    foreach gap {0 2} {
        set x [expr {[column_x $gap] + 7.5}]
        rect m6 [expr {$x - 1.0}] $reach($gap) [expr {$x + 1.0}] $bus_top
    }
    foreach gap {1 3} {
        set x [expr {[column_x $gap] + 7.5}]
        rect m6 [expr {$x - 1.0}] $bus_bottom [expr {$x + 1.0}] $reach($gap)
    }
    pin top_p m6 [expr {[column_x 0] + 6.5}] $bus_top [expr {[column_x 2] + 8.5}] [expr {$bus_top + 3.0}]
    pin top_n m6 [expr {[column_x 1] + 6.5}] [expr {$bus_bottom - 3.0}] [expr {[column_x 3] + 8.5}] $bus_bottom

    # bottom plates: tab on the gap side of the unit, track to the edge
    set edge_top [expr {$bus_top + 4.0}]
    set edge_bottom [expr {$bus_bottom - 4.0}]
    foreach {name gap offset way} $exits {
        foreach key [array names place] {
            if {$place($key) eq $name} { lassign [split $key ,] i j }
        }
        set x [column_x $i]
        set track [expr {[column_x $gap] + $offset}]
        set side [expr {$track > $x ? 1 : -1}]
        if {$way eq "up"} {
            set y [expr {[row_y $j] + 2.5}]
            set end $edge_top
        } else {
            set y [expr {[row_y $j] - 2.5}]
            set end $edge_bottom
        }
        tab $x $side $track $y
        rect m4 [expr {$track - 0.145}] [expr {min($y, $end)}] [expr {$track + 0.145}] [expr {max($y, $end)}]
        set port [string map {p bp n bn} $name]
        if {$way eq "up"} {
            pin $port m4 [expr {$track - 0.145}] [expr {$end - 1.0}] [expr {$track + 0.145}] $end
        } else {
            pin $port m4 [expr {$track - 0.145}] $end [expr {$track + 0.145}] [expr {$end + 1.0}]
        }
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
