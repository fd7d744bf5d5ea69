# terminal-pair voltages of every mos device in a cell, from an ascii raw file

namespace eval stress {}

# ngspice's ascii raw file as a dict of vector name to list of values
proc stress::read_raw {path} {
    if {![file exists $path]} {
        error "no raw file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set points ""
    set names {}
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[string match "Variables:*" $line]} {
            if {$count eq ""} {
                error "$path: no variable count before the variables"
            }
            for {set k 0} {$k < $count} {incr k} {
                set fields [lindex $lines $index]
                incr index
                if {[catch {llength $fields} length] || $length < 3 || [lindex $fields 0] != $k} {
                    error "$path: garbled variable line: $fields"
                }
                lappend names [string tolower [lindex $fields 1]]
            }
            continue
        }
        if {[string match "Values:*" $line]} {
            break
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count} {
        error "$path is not an ascii raw file"
    }

    set values [lrange $lines $index end]
    set numbers {}
    foreach line $values {
        foreach field $line {
            lappend numbers $field
        }
    }
    if {[llength $numbers] != $points * ($count + 1)} {
        error "$path holds [llength $numbers] fields, not [expr {$points * ($count + 1)}]"
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set position 0
    for {set p 0} {$p < $points} {incr p} {
        if {[lindex $numbers $position] != $p} {
            error "$path: point $p is out of order"
        }
        incr position
        foreach name $names {
            set field [lindex $numbers $position]
            incr position
            if {![string is double -strict $field] || [string match -nocase *nan* $field] ||
                [string match -nocase *inf* $field]} {
                error "$path: point $p of $name is not a number: $field"
            }
            dict lappend data $name $field
        }
    }
    return $data
}

# "name drain gate source bulk" of each mos device in a subcircuit
proc stress::devices {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set inside 0
    set ports {}
    set devices {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set fields [string tolower [string trim $line]]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            set ports [lrange $fields 2 end]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            break
        }
        if {[string match x* [lindex $fields 0]] && [string match *mos [lindex $fields 5]]} {
            lappend devices [lrange $fields 0 4]
        }
    }
    if {!$inside || [llength $devices] == 0} {
        error "no mos devices of $cell in $path"
    }
    return [list $ports $devices]
}

# largest |v(a) - v(b)| of each kind of pair over every device of every
# instance; an instance maps the cell's ports to bench nodes, "0" is ground
proc stress::maxima {data ports devices instances} {
    set result [dict create pair 0.0 gate_bulk 0.0 junction 0.0 pair_where "" gate_bulk_where "" junction_where ""]
    set points [llength [lindex [dict values $data] 0]]
    dict for {instance map} $instances {
        if {[llength $map] != [llength $ports]} {
            error "instance $instance maps [llength $map] ports, the cell has [llength $ports]"
        }
        set node_vector [dict create]
        foreach port $ports node $map {
            dict set node_vector $port $node
        }
        foreach device $devices {
            lassign $device name drain gate source bulk
            set waves {}
            foreach node [list $drain $gate $source $bulk] {
                if {[dict exists $node_vector $node]} {
                    set vector [dict get $node_vector $node]
                } else {
                    set vector "$instance.$node"
                }
                if {$vector eq "0"} {
                    lappend waves [lrepeat $points 0.0]
                } elseif {[dict exists $data "v($vector)"]} {
                    lappend waves [dict get $data "v($vector)"]
                } else {
                    error "node $vector of $instance.$name is not in the raw file"
                }
            }
            lassign $waves vd vg vs vb
            foreach {kind a b} {pair vg vs pair vg vd pair vd vs gate_bulk vg vb junction vd vb junction vs vb} {
                foreach x [set $a] y [set $b] {
                    set across [expr {abs($x - $y)}]
                    if {$across > [dict get $result $kind]} {
                        dict set result $kind $across
                        dict set result ${kind}_where "$instance.$name $a$b"
                    }
                }
            }
        }
    }
    return $result
}
