# Routed block

BLOCK_WORK    := build/block-flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/tewa_block/base
BLOCK_CORES   := $(if $(filter command% environment%,$(origin JOBS)),$(JOBS),$(shell nproc))

# Run the whole flow from scratch, so that no stale step or result is judged. The
# flow's own Makefile is run serially, because its steps are not safe under -j;
# its tools still use NUM_CORES threads.
define block_flow
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set"; exit 1; }
	rm -rf $(BLOCK_WORK) build/block
	$(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES) finish
	mkdir -p build/block
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/
endef

.PHONY: block block-flow

# Place and route on freshly built cells
block: build
	$(block_flow)

# Place and route on the cells as they are built now
block-flow:
	$(block_flow)
