BUILD := build
COSIM := $(BUILD)/cosim/lofas_dwa_cosim.so
RTL := rtl/lofas_dwa.sv rtl/lofas_dwa_cosim.v

.PHONY: all cosim layout model unit sim crossed tolerance replay replay-table sweep plots test signoff clean

all: cosim layout model

cosim: $(COSIM)

# the logic in d_cosim: a verilated model behind the project's own shim
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)
NGSPICE_COSIM_INCLUDE := $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
COSIM_OBJ := $(BUILD)/cosim/obj

$(COSIM): $(RTL) rtl/cosim/lofas_dwa_shim.cpp
	test -f $(NGSPICE_COSIM_INCLUDE)/ngspice/cosim.h || (echo "no ngspice cosim.h under $(NGSPICE_COSIM_INCLUDE)"; exit 1)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	verilator --cc --build -j 1 -CFLAGS -fPIC -CFLAGS -O2 --Mdir $(COSIM_OBJ) \
		--top-module lofas_dwa_cosim $(RTL) > $(BUILD)/cosim/verilator.log 2>&1 \
		|| (cat $(BUILD)/cosim/verilator.log; exit 1)
	g++ -shared -fPIC -O2 -o $@ rtl/cosim/lofas_dwa_shim.cpp \
		-I$(COSIM_OBJ) -I$(VERILATOR_ROOT)/include -I$(VERILATOR_ROOT)/include/vltstd \
		-I$(NGSPICE_COSIM_INCLUDE) \
		$(COSIM_OBJ)/Vlofas_dwa_cosim__ALL.a $(COSIM_OBJ)/libverilated.a -pthread

# drawn leaves: one magic script each, run in its own work folder
LEAVES := lofas_ota1 lofas_cmfb1 lofas_boot lofas_dac
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := $(LEAVES:%=$(BUILD)/gds/%.gds)

layout: $(GDS) $(BUILD)/extracted/lofas_ota1.spice

$(BUILD)/gds/%.gds: layout/%.tcl
	rm -rf $(BUILD)/gds/$*.work $@
	mkdir -p $(BUILD)/gds/$*.work
	cd $(BUILD)/gds/$*.work && GDS_OUT=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath layout/$*.tcl) < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	test -s $@ || (cat $(BUILD)/gds/$*.work/magic.log; echo "no gds written for $*"; exit 1)

# the first amplifier's own extraction, its fingers merged (scripts/extract.tcl)
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds scripts/extract.tcl cells/%.spice
	rm -rf $(BUILD)/extracted/$*.work $@
	mkdir -p $(BUILD)/extracted/$*.work
	cd $(BUILD)/extracted/$*.work && CELL=$* GDS_IN=$(abspath $<) SCHEMATIC=$(abspath cells/$*.spice) \
		NETLIST_OUT=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath scripts/extract.tcl) < /dev/null > extract.log 2>&1 \
		|| (cat extract.log; exit 1)
	test -s $@ || (cat $(BUILD)/extracted/$*.work/extract.log; echo "no netlist written for $*"; exit 1)

# the real-number model, verilated once for every bench that runs it; a bench
# whose sources differ from build/model/sources.txt builds its own
MODEL := $(BUILD)/model/obj/lofas_model
MODEL_SOURCES := $(wildcard rtl/model/*.sv) rtl/lofas_dwa.sv

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES) scripts/model.tcl
	tclsh scripts/model.tcl

unit:
	tclsh tests/all.tcl

sim: cosim layout model
	@echo "simulating the whole modulator at typical for dc_in = +0.5, then -0.5:"
	@echo "about 10 minutes of one core a run, with the model's dc runs beside it;"
	@echo "decks and logs under build/signoff/lofas.sim.modulator"
	signoff sim signoff/lofas.toml modulator --corner typical --at dc_in=0.5,-0.5

# runs outside ci: crossed corners into doc/crossed_corners.rst, and the
# modulator at the kit's tolerances against its own
crossed: cosim layout
	tclsh scripts/crossed.tcl

tolerance: cosim layout
	tclsh scripts/tolerance.tcl

# the model replayed on transistor runs with a sine input, one corner a core,
# into doc/replay.rst; about two CPU hours at slow
replay: cosim layout
	tclsh scripts/replay.tcl run typical slow fast; tclsh scripts/replay.tcl table

# doc/replay.rst again from the records on disk, with only the model's
# parameter decks run anew at each corner; about five CPU minutes at slow
replay-table: layout
	tclsh scripts/replay.tcl params typical slow fast; tclsh scripts/replay.tcl table

# the datasheet's curves from the model at typical, into doc/sndr_sweep.rst
# and doc/datasheet; plots needs gnuplot (Debian package gnuplot-nox)
sweep: cosim layout
	tclsh scripts/datasheet.tcl sweep

plots:
	tclsh scripts/datasheet.tcl plots

# every configuration side by side, each verdict printed whole after all end
CONFIGS := $(notdir $(basename $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

# lofas takes every core, and each leaf's configuration one (signoff then
# still runs two of its runs at a time)
CORES := $(shell nproc)

signoff: cosim layout model
	mkdir -p $(BUILD)/verdicts
	for config in $(CONFIGS); do \
		cores=1; test $$config = lofas && cores=$(CORES); \
		(signoff run -j $$cores signoff/$$config.toml > $(BUILD)/verdicts/$$config.log 2>&1; \
		 echo $$? > $(BUILD)/verdicts/$$config.status) & \
	done; wait; times > $(BUILD)/verdicts/cpu.txt
	status=0; for config in $(CONFIGS); do \
		cat $(BUILD)/verdicts/$$config.log; \
		test "$$(cat $(BUILD)/verdicts/$$config.status)" = 0 || status=1; \
	done; \
	echo "cpu time of every sign-off run, user and system: $$(tail -n 1 $(BUILD)/verdicts/cpu.txt)"; \
	exit $$status

test: unit signoff

clean:
	rm -rf $(BUILD)
