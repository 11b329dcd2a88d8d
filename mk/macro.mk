# Register-file macro (issue 8): W x B latch array (lat_we_1 + rfrd_1) with
# pch_4 segment headers, dor4_1 read-out, dand4_1 word-line decoders; placed
# (array from the generator's plan) and routed by OpenROAD, merged GDS,
# Magic + KLayout DRC, netgen LVS, nodelint, gate-level simulation.
#   make macro      the full 32x16: build/macro/rf32x16/rf32x16.gds and .v
#   make macro-ci   the reduced 8x4 (part of `make check`, so `make test`)
MACRO_CELLS := lat_we_1 rfrd_1 pch_4 inv_1 inv_2 dor4_1 dand4_1 nor2_1 buf_4 buf_8 tiehi tap fill_1 fill_2 fill_4
MACRO_DEPS := $(wildcard block/rf32x16/*.tcl) block/rowtest/flow.tcl block/rowtest/magic_check.tcl \
	block/rowtest/lvs.tcl lib/nodelint.lef $(wildcard lib/nodelint.v) \
	$(foreach c,$(MACRO_CELLS),build/$(c)/$(c).gds cells/$(c)/$(c).cdl)

.PHONY: macro macro-ci
macro: build/macro/rf32x16/macro.ok
macro-ci: build/macro/rf8x4/macro.ok
check: macro-ci

build/macro/rf%/macro.ok: $(MACRO_DEPS)
	@mkdir -p $(dir $@)
	@rm -f $@
	@n=$*; w=$${n%x*}; b=$${n#*x}; s=$$(date +%s); \
	  tclsh block/rf32x16/flow.tcl $$w $$b > $(dir $@)flow.log 2>&1; st=$$?; \
	  echo "macro rf$*: $$(tail -1 $(dir $@)flow.log) ($$(( $$(date +%s) - s )) s, see $(dir $@)result.txt)"; \
	  test $$st -eq 0 && touch $@
