# magic script: a drawn leaf's capacitance-only netlist with its parallel
# fingers merged into one device each (m), wrapped in the schematic's ports.
# the merge keeps every finger's diffusion areas and every wiring capacitor
# and only cuts the devices that each simulation evaluates

foreach name {CELL GDS_IN SCHEMATIC NETLIST_OUT} {
    if {![info exists ::env($name)]} {
        puts stderr "extract: $name is not set"
        exit 1
    }
}
set cell $::env(CELL)

proc schematic_ports {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt $cell in $path"
}

if {[catch {
    set ports [schematic_ports $::env(SCHEMATIC) $cell]
    drc off
    gds read $::env(GDS_IN)
    load $cell
    # flattened first: extracted by hierarchy, a merged device carried its
    # whole node's diffusion area once for each finger
    flatten ${cell}_flat
    load ${cell}_flat
    extract all
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice format ngspice
    ext2spice -o $cell.flat.spice

    set channel [open $cell.flat.spice r]
    set body [read $channel]
    close $channel
    if {![regexp -line {^X} $body]} {
        error "no devices in the extracted netlist"
    }
    # every port must be a net that the layout labels
    foreach port $ports {
        if {![regexp -line "\[ \]${port}( |\$)" $body]} {
            error "port $port is not a net of the layout"
        }
    }
    set channel [open $::env(NETLIST_OUT) w]
    puts $channel "* $cell, extracted by scripts/extract.tcl (capacitance only, parallel fingers merged)"
    puts $channel ".subckt $cell $ports"
    # magic writes the wiring capacitors in an order that follows memory
    # addresses, and ngspice's sums follow the netlist's order, so each
    # extraction of one layout gave the chaotic modulator other codes. The
    # elements are sorted and numbered again, each capacitor's nodes in order
    regsub -all {\n\+} $body { } body
    set elements {}
    foreach line [split $body \n] {
        if {![regexp {^[XCR]} $line]} {
            continue
        }
        set kind [string index $line 0]
        set rest [lrange $line 1 end]
        if {$kind eq "C"} {
            lassign $rest first second value
            set rest [list {*}[lsort [list $first $second]] $value]
        }
        # pre_layout=0 takes out the model's own fringe estimate, which the
        # extracted wiring capacitors replace
        if {$kind eq "X" && [regexp { sg13_(lv|hv)_(n|p)mos } $line]} {
            lappend rest pre_layout=0
        }
        lappend elements [list $kind $rest]
    }
    foreach kind {X R C} {
        set number 0
        foreach rest [lsort [lmap element $elements {
            if {[lindex $element 0] ne $kind} continue
            lindex $element 1
        }]] {
            puts $channel "$kind$number $rest"
            incr number
        }
    }
    puts $channel ".ends $cell"
    close $channel
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
