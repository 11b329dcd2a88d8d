# Register-file macro (issue 8): W x B latch array (lat_we_1 + rfrd_1) with
# pch_4 segment headers, dor4_1 read-out, dand4_1 word-line decoders; placed
# (array from the generator's plan) and routed by OpenROAD, merged GDS,
# Magic + KLayout DRC, netgen LVS, nodelint, gate-level simulation.
#   make macro      the full 32x16: build/macro/rf32x16/rf32x16.gds and .v
#   make macro-ci   the reduced 8x4 (part of `make check`, so `make test`)
#   (each: route, regular-array check, DRC, LVS, nodelint, gate-level sim,
#   extraction with C and the ngspice read/write bench at tt and ss, Liberty)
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

# the same 32x16 array from sky130_fd_sc_hd cells (dlxtp_1 + mux4/mux2) through
# the same OpenROAD steps with the sky130hd platform, for the report's comparison
#   make macro-hd   build/macro/hd32x16/result.txt (area, DRC, OpenSTA tt/ss)
.PHONY: macro-hd
macro-hd: build/macro/hd32x16/result.txt
build/macro/hd32x16/result.txt: block/rf32x16/gen_hd.tcl block/rf32x16/pnr_hd.tcl block/rf32x16/sta_hd.tcl \
	block/rf32x16/hd_flow.tcl block/rf32x16/common.tcl block/rowtest/flow.tcl block/rowtest/magic_check.tcl
	@s=$$(date +%s); tclsh block/rf32x16/hd_flow.tcl 32 16 > build/macro/hd_flow.log 2>&1; st=$$?; \
	  echo "macro-hd hd32x16: $$(( $$(date +%s) - s )) s (see build/macro/hd32x16/result.txt)"; exit $$st
