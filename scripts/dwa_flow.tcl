# dwa_flow bench: the pseudo-DWA logic through the stock OpenROAD flow, then
# OpenSTA on the routed result at the slow and the fast Liberty corner

namespace eval dwa_flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow fast}
}

# a finite decimal as the timer prints it; tcl's own test also takes Inf and NaN
proc dwa_flow::is_number {text} {
    return [regexp {^-?\d+(\.\d+)?([eE][-+]?\d+)?$} $text]
}

# "NAME: value" lines from the flow's print-NAME targets
proc dwa_flow::make_variables {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set found $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $found $name] || [dict get $found $name] eq ""} {
            error "the flow printed no value for $name"
        }
    }
    return $found
}

# side is max (setup) or min (hold)
proc dwa_flow::worst_slack {text side} {
    set lines [regexp -all -inline -line "^worst slack $side .*\$" $text]
    if {[llength $lines] != 1} {
        error "expected one 'worst slack $side' line, found [llength $lines]"
    }
    if {![regexp "^worst slack $side (\\S+)\$" [lindex $lines 0] -> value]
        || ![is_number $value]} {
        error "garbled slack line: [lindex $lines 0]"
    }
    return $value
}

# length of a reported th to sel path: arrival at sel less th's own start
proc dwa_flow::path_length {text} {
    if {![regexp -line {^Startpoint: (th\[\d\]) } $text -> start]} {
        error "the path report does not start at a th input"
    }
    if {![regexp -line {^Endpoint: (sel\[\d\]) } $text -> end]} {
        error "the path report does not end at a sel output"
    }
    if {![regexp -line {^\s+\S+\s+\S+\s+max_delay$} $text]} {
        error "the path from $start to $end carries no max_delay"
    }
    if {![regexp -line {^\s+\S+\s+(\S+) [\^v] input external delay$} $text -> launch]
        || ![regexp -line {^\s+(\S+)\s+data arrival time$} $text -> arrival]
        || ![is_number $launch] || ![is_number $arrival]} {
        error "garbled path report from $start to $end"
    }
    return [expr {$arrival - $launch}]
}

proc dwa_flow::worst {values} {
    if {![llength $values]} {
        error "no values to compare"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "not a number: $value"
        }
    }
    return [tcl::mathfunc::min {*}$values]
}

# setup and hold at the worse corner, latch to dac at the slow one
proc dwa_flow::timing_figures {reports} {
    set setup {}
    set hold {}
    dict for {corner text} $reports {
        lappend setup [worst_slack $text max]
        lappend hold [worst_slack $text min]
    }
    if {![dict exists $reports slow]} {
        error "no timing report at the slow corner"
    }
    return [dict create \
        setup_slack_ns [worst $setup] \
        hold_slack_ns [worst $hold] \
        latch_to_dac_ns [path_length [dict get $reports slow]]]
}

# the last count of detailed routing, after its final iteration
proc dwa_flow::route_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    if {![llength $counts]} {
        error "detailed routing reported no violation count"
    }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
        error "detailed routing did not complete"
    }
    set count [lindex $counts end]
    if {![regexp {^\d+$} $count]} {
        error "garbled violation count: $count"
    }
    return $count
}

# the last check_antennas, the one after repair: violating pins
proc dwa_flow::antenna_violations {text} {
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $text]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\S+) pin violations\.$} $text]
    if {![llength $nets] || ![llength $pins]} {
        error "check_antennas reported no net and pin counts"
    }
    set nets [lindex $nets end]
    set pins [lindex $pins end]
    if {![regexp {^\d+$} $nets] || ![regexp {^\d+$} $pins]} {
        error "garbled antenna counts: $nets nets, $pins pins"
    }
    return $pins
}

# any warning means the netlist, parasitics or constraints were not read
# whole, or that check_setup found a port or endpoint left unconstrained
proc dwa_flow::check_timer {text} {
    foreach line [split $text \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            error "the timer said: $line"
        }
    }
    if {![regexp -line {^timing done$} $text]} {
        error "the timing session stopped early"
    }
}

# sta reads the netlist, openroad the database beside it
proc dwa_flow::timing_script {timer libraries results sdc} {
    set lines {}
    foreach library $libraries {
        lappend lines [list read_liberty $library]
    }
    if {$timer eq "sta"} {
        lappend lines [list read_verilog [file join $results 6_final.v]] "link_design lofas_dwa"
    } else {
        lappend lines [list read_db [file join $results 6_final.odb]]
    }
    return [join [list \
        {*}$lines \
        [list read_sdc $sdc] \
        {foreach clock [all_clocks] { if {![$clock is_virtual]} { set_propagated_clock $clock } }} \
        [list read_spef [file join $results 6_final.spef]] \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "check_setup -verbose" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        {report_checks -from [get_ports {th[*]}] -to [get_ports {sel[*]}] -path_delay max -digits 4} \
        "puts {timing done}"] \n]
}

proc dwa_flow::run_flow {work} {
    variable root
    global env
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set arguments [list make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
    set log [file join $work flow.log]
    if {[catch {exec {*}$arguments >& $log}]} {
        set handle [open $log]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-40 end] \n]
        error "the flow failed, log in $log"
    }
    set text [exec {*}$arguments print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RESULTS_DIR print-LOG_DIR]
    return [make_variables $text {SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR LOG_DIR}]
}

proc dwa_flow::time_corner {work corner variables} {
    variable root
    set timer [expr {[auto_execok sta] ne "" ? "sta" : "openroad"}]
    set script [file join $work timing_$corner.tcl]
    set handle [open $script w]
    puts $handle [timing_script $timer [dict get $variables [string toupper $corner]_LIB_FILES] \
        [dict get $variables RESULTS_DIR] [file join $root flow constraint.sdc]]
    close $handle
    set log [file join $work timing_$corner.log]
    if {[catch {exec $timer -no_init -no_splash -exit $script >& $log}]} {
        error "$timer failed at the $corner corner, log in $log"
    }
    set text [read_text $log]
    check_timer $text
    return $text
}

proc dwa_flow::read_text {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc dwa_flow::main {} {
    variable corners
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set work [file join [file normalize $env(SIGNOFF_DIR)] dwa_flow]
    file delete -force $work
    file mkdir $work

    set variables [run_flow $work]

    set reports [dict create]
    foreach corner $corners {
        dict set reports $corner [time_corner $work $corner $variables]
    }
    set figures [timing_figures $reports]

    set route_log [read_text [file join [dict get $variables LOG_DIR] 5_2_route.log]]
    dict set figures route_violations [route_violations $route_log]
    dict set figures antenna_violations [antenna_violations $route_log]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dwa_flow::main} figures]} {
        puts stderr "dwa_flow: $figures"
        exit 1
    }
    foreach name {setup_slack_ns hold_slack_ns latch_to_dac_ns} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
    foreach name {route_violations antenna_violations} {
        puts "$name = [dict get $figures $name]"
    }
}
