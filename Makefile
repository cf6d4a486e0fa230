# TEWA views and checks

CELLS   := acla_dyn_x1
CORNERS := tt ss ff
TEMP_tt := 27
TEMP_ss := 125
TEMP_ff := -40

TEWA    := bin/tewa
SIGNOFF := signoff
STAGE   := scripts/stage

CHAR_RUNS := $(foreach cell,$(CELLS),$(addprefix char.$(cell).,$(CORNERS)))
word_of = $(word $(2),$(subst ., ,$(1)))

.PHONY: all views build char verilog check signoff test pending clean

all: views

# Build and characterise into build/, then copy the views that are committed
views: char
	$(MAKE) verilog-from-new
	mkdir -p lef verilog $(addprefix lib/,$(CORNERS))
	cp $(CELLS:%=build/lef/%.lef) lef/
	for corner in $(CORNERS); do cp $(CELLS:%=build/lib/$$corner/%.lib) lib/$$corner/; done
	cp $(CELLS:%=build/verilog/%.v) verilog/

build: $(addprefix build.,$(CELLS))

build.%:
	$(TEWA) build $*

char: $(CHAR_RUNS)

$(CHAR_RUNS): build
	$(TEWA) char $(call word_of,$@,2) -corner $(call word_of,$@,3) -temp $(TEMP_$(call word_of,$@,3))

# Verilog delays come from the committed typical Liberty
verilog: build
	for cell in $(CELLS); do $(TEWA) verilog $$cell || exit 1; done

verilog-from-new:
	for cell in $(CELLS); do $(TEWA) verilog $$cell -lib build/lib/tt/$$cell.lib || exit 1; done

signoff:
	$(SIGNOFF) run signoff/tewa.toml

test:
	tclsh tests/all.tcl

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Everything that CI runs, stage by stage
check:
	$(STAGE) build $(MAKE) build
	$(STAGE) characterisation $(MAKE) -j $(or $(JOBS),2) char verilog
	$(STAGE) signoff $(MAKE) signoff
	$(STAGE) tests $(MAKE) test
	$(MAKE) pending

clean:
	rm -rf build
