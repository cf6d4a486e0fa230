# TEWA views and checks

CELLS   := acla_dyn_x1 prop_or_kp_x1 prch_drv_x4 acla_dir_x1
CORNERS := tt ss ff
TEMP_tt := 27
TEMP_ss := 125
TEMP_ff := -40
JOBS    ?= 2

TEWA    := bin/tewa
SIGNOFF := signoff
STAGE   := scripts/stage
PYTHON  := $(or $(PYTHON_EXE),python3)

CHAR_RUNS := $(foreach cell,$(CELLS),$(addprefix char.$(cell).,$(CORNERS)))
word_of = $(word $(2),$(subst ., ,$(1)))

.PHONY: all views build frame char char-runs $(CHAR_RUNS) verilog verilog-from-new \
	check signoff test pending clean

all: views

# Build and characterise into build/, then copy the views that are committed
views: build
	$(MAKE) -j $(JOBS) char-runs
	$(MAKE) verilog-from-new
	mkdir -p lef verilog $(addprefix lib/,$(CORNERS))
	cp $(CELLS:%=build/lef/%.lef) lef/
	for corner in $(CORNERS); do cp $(CELLS:%=build/lib/$$corner/%.lib) lib/$$corner/ || exit 1; done
	cp $(CELLS:%=build/verilog/%.v) verilog/
	cp build/doc/areas.rst doc/areas.rst

build: $(addprefix build.,$(CELLS))

build.%:
	$(TEWA) build $*

# Check the frame of every built cell against the specification
frame:
	$(PYTHON) scripts/frame.py cell $(CELLS:%=build/gds/%.gds)

char: build
	$(MAKE) -j $(JOBS) char-runs

char-runs: $(CHAR_RUNS)

$(CHAR_RUNS):
	$(TEWA) char $(call word_of,$@,2) -corner $(call word_of,$@,3) -temp $(TEMP_$(call word_of,$@,3))

# Verilog delays come from the committed typical Liberty
verilog:
	for cell in $(CELLS); do $(TEWA) verilog $$cell || exit 1; done

verilog-from-new:
	for cell in $(CELLS); do $(TEWA) verilog $$cell -lib build/lib/tt/$$cell.lib || exit 1; done

signoff:
	$(SIGNOFF) run signoff/tewa.toml

test:
	tclsh tests/all.tcl

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# Everything that CI runs, stage by stage; the block is placed and routed with the
# committed Liberty alongside characterisation, and the pending list is printed whatever fails
check:
	@status=0; \
	$(STAGE) build $(MAKE) build || status=1; \
	[ $$status = 0 ] && { $(STAGE) frame $(MAKE) frame || status=1; }; \
	[ $$status = 0 ] && { $(STAGE) characterisation-and-block $(MAKE) -j $(JOBS) char-runs verilog block-flow || status=1; }; \
	[ $$status = 0 ] && { $(STAGE) signoff $(MAKE) signoff || status=1; }; \
	$(STAGE) tests $(MAKE) test || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

include block/block.mk
