# TEWA views and checks

CELLS   := acla_dyn_x1 prop_or_kp_x1 prch_drv_x4 acla_dir_x1 acla_dyn_x2 acla_ncb_x1 acla_pcb_x1
CORNERS := tt ss ff
TEMP_tt := 27
TEMP_ss := 125
TEMP_ff := -40
JOBS    ?= 2

TEWA    := bin/tewa
SIGNOFF := signoff
STAGE   := scripts/stage
PYTHON  := $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Sources that every build and every characterisation reads
TOOL_SOURCES := tewa.tcl bin/tewa $(wildcard tcl/*.tcl) signoff/tewa.toml signoff/tewa.limits.toml
ARRAYS       := acla_array8 acla_array16
BUILT        := $(CELLS:%=build/stamp/%.built)
LIBS         := $(foreach corner,$(CORNERS),$(CELLS:%=build/lib/$(corner)/%.lib))

.PHONY: all views build arrays icarus frame char verilog verilog-from-new check signoff test \
	retain interactive examples gamma pending clean

all: views

# Build and characterise into build/, then copy the views that are committed
views: $(LIBS)
	$(MAKE) verilog-from-new
	mkdir -p lef verilog $(addprefix lib/,$(CORNERS))
	cp $(CELLS:%=build/lef/%.lef) lef/
	for corner in $(CORNERS); do cp $(CELLS:%=build/lib/$$corner/%.lib) lib/$$corner/ || exit 1; done
	cp $(CELLS:%=build/verilog/%.v) $(ARRAYS:%=build/verilog/%.v) verilog/
	cp build/doc/areas.rst doc/areas.rst
	cp build/doc/links.rst doc/links.rst

build: $(BUILT) arrays

# Compact arrays: layouts, schematics and extracted netlists, and the Verilog netlists from the cell model's ports
ARRAY_SOURCES := arrays/layout.tcl arrays/schematic.tcl arrays/verilog.tcl tewa.tcl tcl/common.tcl tcl/build.tcl signoff/tewa.toml
arrays: $(ARRAYS:%=build/stamp/%.built)
	tclsh arrays/verilog.tcl
	tclsh scripts/links.tcl

build/stamp/acla_array%.built: build/stamp/acla_dyn_x1.built $(ARRAY_SOURCES)
	$(TEWA) array $*
	@mkdir -p $(dir $@)
	@touch $@

# Both arrays in Icarus on every image, and the results page
icarus: arrays
	tclsh scripts/icarus.tcl

.SECONDEXPANSION:
build/stamp/%.built: $$(wildcard cells/%/*) $(TOOL_SOURCES)
	$(TEWA) build $*
	@mkdir -p $(dir $@)
	@cmp -s build/extracted/$*.spice build/stamp/$*.spice || cp build/extracted/$*.spice build/stamp/$*.spice
	@touch $@

# A copy of the extracted netlist that changes only with its content, because
# signoff writes build/extracted again on every run
build/stamp/%.spice: build/stamp/%.built
	@test -f $@ || { echo "make: tewa build $* left no extracted netlist"; exit 1; }

# Keep the copies, which make would otherwise delete as intermediate files
.SECONDARY: $(CELLS:%=build/stamp/%.spice)

# Characterise one cell at one corner once its extracted netlist or the
# characteriser is newer than the Liberty
CHAR_SOURCES := tcl/char.tcl tcl/liberty.tcl tcl/waveform.tcl signoff/tewa.limits.toml
define char_rule
build/lib/$(1)/%.lib: build/stamp/%.spice cells/%/char.tcl $(CHAR_SOURCES)
	$$(TEWA) char $$* -corner $(1) -temp $$(TEMP_$(1))
	@touch $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call char_rule,$(corner))))

# Check the frame of every built cell against the specification
frame: $(BUILT)
	$(PYTHON) scripts/frame.py cell $(CELLS:%=build/gds/%.gds)

char: $(LIBS)

# Verilog delays come from the committed typical Liberty
verilog: $(BUILT)
	for cell in $(CELLS); do $(TEWA) verilog $$cell || exit 1; done

verilog-from-new: $(CELLS:%=build/lib/tt/%.lib)
	for cell in $(CELLS); do $(TEWA) verilog $$cell -lib build/lib/tt/$$cell.lib || exit 1; done

signoff:
	$(SIGNOFF) run signoff/tewa.toml

test:
	tclsh tests/all.tcl

# Retention at the typical corner, the shell form of the command in the README
retain: $(BUILT)
	$(TEWA) retain -corners tt -temps '{-40 27 125}'

# The reference and the arrival maps of one image in Icarus and in ngspice, as the README runs them
examples: $(BUILT) arrays
	$(TEWA) reference -image tests/cases/holes16.pbm -marker border -out build/examples/holes16.pbm
	$(TEWA) wave -image tests/cases/holes16.pbm -marker border -sim icarus -out build/examples/holes16_wave.pbm
	$(TEWA) wave -image tests/cases/holes16.pbm -marker border -out build/examples/holes16_spice.pbm
	grep -v '^#' build/examples/holes16.pbm > build/examples/reference.map
	grep -v '^#' build/examples/holes16_wave.pbm > build/examples/icarus.map
	grep -v '^#' build/examples/holes16_spice.pbm > build/examples/spice.map
	cmp build/examples/reference.map build/examples/icarus.map
	cmp build/examples/reference.map build/examples/spice.map
	tclsh scripts/arrivals.tcl build/examples/holes16_spice.arrival.txt build/examples/holes16_wave.arrival.txt

# Gamma of the switched-RC reference and of the extracted cell, as the README runs them
gamma: $(BUILT) arrays
	$(TEWA) gamma -ref rc
	$(TEWA) gamma -ref cell

# Start Magic as the README does and give it one command on its input
interactive: $(BUILT)
	@test -f "$(MAGICRC)" || { echo "interactive: no Magic start-up file under PDK_ROOT"; exit 1; }
	@mkdir -p build/logs
	printf 'tewa verilog acla_dyn_x1\nquit -noprompt\n' | \
		magic -dnull -noconsole -rcfile $(MAGICRC) tewa.tcl > build/logs/interactive.log 2>&1
	grep -Eq '^tewa: (wrote|kept) build/verilog/acla_dyn_x1.v' build/logs/interactive.log || \
		{ echo "interactive: tewa verilog did not run inside Magic (build/logs/interactive.log)"; exit 1; }

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# Everything that CI runs, stage by stage. The block is placed and routed with the
# committed Liberty alongside characterisation, and the pending list is printed
# whatever fails. The last stage runs make itself, which now only copies views.
check:
	@status=0; \
	$(STAGE) build $(MAKE) build || status=1; \
	[ $$status = 0 ] && { $(STAGE) frame $(MAKE) frame || status=1; }; \
	[ $$status = 0 ] && { $(STAGE) characterisation-and-block $(MAKE) -j $(JOBS) char verilog block || status=1; }; \
	[ $$status = 0 ] && { $(STAGE) signoff $(MAKE) signoff || status=1; }; \
	$(STAGE) tests $(MAKE) test icarus || status=1; \
	[ $$status = 0 ] && { $(STAGE) commands $(MAKE) retain interactive examples gamma views || status=1; }; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

include block/block.mk
