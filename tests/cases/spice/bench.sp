* a small bench
.include ../cells/leaf.spice
.include ../cells/parent.spice
.param dc_in = 0.5
.param edge = 200p
.model logic d_cosim simulation="../build/cosim/logic.so"
.end
