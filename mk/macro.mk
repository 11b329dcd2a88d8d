# Register-file macro (issue 8): W x B latch array (lat_we_1 + rfrd_1) with
# pch_4 segment headers, dor4_1 read-out, dand4_1 word-line decoders; placed
# (array from the generator's plan) and routed by OpenROAD, merged GDS,
# Magic + KLayout DRC, netgen LVS, nodelint, gate-level simulation.
#   make macro        the full 32x16: build/macro/rf32x16/rf32x16.gds and .v
#                     (route, regular-array check, DRC, LVS, nodelint,
#                     gate-level sim; about 11 min); copies its abstract LEF
#                     to block/rf32x16/views/
#   make macro-spice  the full 32x16 at transistor level: ngspice read/write
#                     bench at tt and ss on the extracted macro and its Liberty
#                     (about 1 h per corner, corners in parallel, ~6 GB each);
#                     copies the Liberty to block/rf32x16/views/
#   make macro-ci     the reduced 8x4 (part of `make check`, so `make test`):
#                     all of the above including the ngspice benches (~2 min)
MACRO_CELLS := lat_we_1 rfrd_1 pch_4 inv_1 inv_2 dor4_1 dand4_1 nor2_1 buf_4 buf_8 tiehi tap fill_1 fill_2 fill_4
MACRO_DEPS := $(wildcard block/rf32x16/*.tcl block/pnr_common.tcl nodelint/nodelint nodelint/*.tcl nodelint/checks/* tech/*.tcl tech/templates/*.tcl) \
	block/rowtest/flow.tcl block/rowtest/magic_check.tcl \
	block/rowtest/lvs.tcl lib/nodelint.lef build/macro/views.sum \
	$(foreach c,$(MACRO_CELLS),build/$(c)/$(c).gds cells/$(c)/$(c).cdl)

# The gate-level simulation reads the committed lib/nodelint.v as it is: as a
# prerequisite it would pull in its own rule (mk/char.mk: Verilog from the tt
# Liberty, which re-characterizes tt and rewrites the committed views in the
# middle of make check).  A checksum file reruns the macro when it changes.
.PHONY: macro-views-sum
build/macro/views.sum: macro-views-sum
	@mkdir -p build/macro
	@cat lib/nodelint.v 2>/dev/null | cksum > $@.tmp; \
	  if cmp -s $@.tmp $@; then rm -f $@.tmp; else mv $@.tmp $@; fi

.PHONY: macro macro-ci macro-spice
macro: build/macro/rf32x16/macro.ok
macro-ci: build/macro/rf8x4/macro.ok
macro-spice: build/macro/rf32x16/spice.ok
check: macro-ci
MACRO_SPICE ?= 1
build/macro/rf32x16/macro.ok: MACRO_SPICE = 0

build/macro/rf%/macro.ok: $(MACRO_DEPS)
	@mkdir -p $(dir $@)
	@rm -f $@
	@n=$*; w=$${n%x*}; b=$${n#*x}; s=$$(date +%s); \
	  NL_MACRO_SPICE=$(MACRO_SPICE) tclsh block/rf32x16/flow.tcl $$w $$b > $(dir $@)flow.log 2>&1; st=$$?; \
	  echo "macro rf$*: $$(tail -1 $(dir $@)flow.log) ($$(( $$(date +%s) - s )) s, see $(dir $@)result.txt)"; \
	  test $$st -eq 0 && touch $@
	@if [ "$*" = 32x16 ]; then mkdir -p block/rf32x16/views && cp $(dir $@)rf32x16.lef block/rf32x16/views/rf32x16.lef; fi

build/macro/rf32x16/spice.ok: build/macro/rf32x16/macro.ok
	@rm -f $@
	@s=$$(date +%s); tclsh block/rf32x16/spice.tcl 32 16 tt ss > build/macro/rf32x16/spice.log 2>&1; st=$$?; \
	  cat build/macro/rf32x16/spice.log; echo "macro-spice rf32x16: $$(( $$(date +%s) - s )) s"; \
	  test $$st -eq 0 && cp build/macro/rf32x16/rf32x16_tt_025C_1v80.lib build/macro/rf32x16/rf32x16_ss_100C_1v60.lib block/rf32x16/views/ && touch $@

# the same 32x16 array from sky130_fd_sc_hd cells (dlxtp_1 + mux4/mux2) through
# the same OpenROAD steps with the sky130hd platform, for the report's comparison
#   make macro-hd   build/macro/hd32x16/result.txt (area, DRC, OpenSTA tt/ss)
.PHONY: macro-hd
macro-hd: build/macro/hd32x16/result.txt
build/macro/hd32x16/result.txt: block/rf32x16/gen_hd.tcl block/rf32x16/pnr_hd.tcl block/rf32x16/sta_hd.tcl \
	block/rf32x16/hd_flow.tcl block/rf32x16/common.tcl block/rowtest/flow.tcl block/rowtest/magic_check.tcl
	@s=$$(date +%s); tclsh block/rf32x16/hd_flow.tcl 32 16 > build/macro/hd_flow.log 2>&1; st=$$?; \
	  echo "macro-hd hd32x16: $$(( $$(date +%s) - s )) s (see build/macro/hd32x16/result.txt)"; exit $$st
