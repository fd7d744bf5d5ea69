current_design lofas_dwa

# clocks at the block's edge: ck1 high from 2 to 25 ns, ck2 from 27 to 50 ns
create_clock -name ck1 -period 50 -waveform {2 25} [get_ports ck1]

# ck2 never enters the block; this virtual copy marks when th changes and when sel is used
create_clock -name ck2 -period 50 -waveform {27 50}

set th [get_ports {th[*]}]
set sel [get_ports {sel[*]}]
set code [get_ports {code[*]}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# th is latched as p2 falls, and its own edge starts the 5 ns budget. Both
# port delays stay at 0: the timer counts them in the max_delay path below.
set_input_delay 0 -clock ck2 -clock_fall $th
set_output_delay 0 -clock ck2 [concat $sel $code]

# reset is released mid-phase, away from both ck1 edges
set_input_delay 12 -clock ck1 [get_ports rst_n]

# latch to dac
set_max_delay 5 -from $th -to $sel

set_timing_derate -early 0.95
set_timing_derate -late 1.05
