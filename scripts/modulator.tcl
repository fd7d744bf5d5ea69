# modulator bench: builds the run deck from the sign-off header and netlist,
# runs ngspice, and prints mean_error and power_mw

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts meancode.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts params.tcl]
source [file join $root scripts model.tcl]

set first_cycle 33
set last_cycle 96
set parents {lofas_int1 lofas_int2 lofas_quant lofas}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_DC_IN} {
    if {![info exists env($name)]} {
        puts stderr "modulator: $name is not set"
        exit 2
    }
}
set dc_in $env(SIGNOFF_DC_IN)
set run_dir $env(SIGNOFF_DIR)

set cosim [file join $root build cosim lofas_dwa_cosim.so]
if {![file exists $cosim]} {
    puts stderr "modulator: $cosim is missing (make cosim)"
    exit 2
}

set deck [spice::compose [file join $root benches modulator.sp] $root \
    $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $parents [list dc_in $dc_in]]
# the tolerance record (make tolerance) runs at ngspice's default reltol, with
# trtol left at the 1 that the xspice devices force, in place of the deck's
# loose reltol and xtrtol
set loose ".option method=gear reltol=5e-3"
if {[info exists env(LOFAS_KIT_TOLERANCES)]} {
    if {[string first $loose $deck] < 0} {
        puts stderr "modulator: the deck has no line '$loose' to drop"
        exit 2
    }
    if {[string first "set xtrtol=20" $deck] < 0} {
        puts stderr "modulator: the deck has no line 'set xtrtol=20' to drop"
        exit 2
    }
    set deck [string map [list $loose ".option method=gear reltol=1e-3" "set xtrtol=20" ""] $deck]
}
set log [spice::run $run_dir $deck modulator]

set codes [meancode::parse $log]
set mean [meancode::mean $codes $first_cycle $last_cycle]
puts "mean_out = [format %.5f $mean]"
puts "mean_error = [format %.5f [expr {abs($mean - $dc_in)}]]"
puts "power_mw = [spice::figure $log power_mw]"

# the model at the same corner and draw, from the parameters that move a
# dc mean (capacitor ratios and units, comparator trip points)
if {[catch {
    set measured [params::dc]
    set model_mean [model::dc_mean $run_dir $measured $dc_in]
} message]} {
    puts stderr "modulator: the model's run failed: $message"
    exit 1
}
puts "model_mean_out = [format %.5f $model_mean]"
puts "model_error_lsb = [format %.4f [model::error_lsb $model_mean $mean]]"
