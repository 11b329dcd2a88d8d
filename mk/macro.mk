# Register-file macro (issue 8): W x B latch array (lat_we_1 + rfrd_1) with
# pch_4 segment headers, dor4_1 read-out, dand4_1 word-line decoders; placed
# (array from the generator's plan) and routed by OpenROAD, merged GDS,
# Magic + KLayout DRC, netgen LVS, nodelint, gate-level simulation.
#   make macro        the full 32x16: build/macro/rf32x16/rf32x16.gds and .v
#                     (route, regular-array check, DRC, LVS, nodelint,
#                     gate-level sim; 20-30 min); copies its abstract LEF to
#                     block/rf32x16/views/ with rf32x16.lef.manifest
#   make macro-spice  the full 32x16 at transistor level: ngspice read/write
#                     bench at tt and ss on the extracted macro and its Liberty
#                     (about 1 h per corner, corners in parallel, ~6 GB each);
#                     copies the Liberty to block/rf32x16/views/ with
#                     rf32x16.lib.manifest
#   make macro-ci     the reduced 8x4 (part of `make check`, so `make test`):
#                     all of the above including the ngspice benches (~2 min)
# CI builds only the 8x4: it cannot regenerate the committed 32x16 views, so
# it recomputes the inputs their manifests record and fails on any
# difference (block/rf32x16/views.tcl, tests/macro.test.tcl).
MACRO_CELLS := lat_we_1 rfrd_1 pch_4 inv_1 inv_2 dor4_1 dand4_1 nor2_1 buf_4 buf_8 tiehi tap fill_1 fill_2 fill_4
# views.tcl is no input of the flow (it records the views' inputs, below)
MACRO_DEPS := $(filter-out block/rf32x16/views.tcl,$(wildcard block/rf32x16/*.tcl)) $(wildcard block/pnr_common.tcl nodelint/nodelint nodelint/*.tcl nodelint/checks/* tech/*.tcl tech/templates/*.tcl) \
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

# The inputs of the committed 32x16 views (block/rf32x16/views.tcl inputs:
# the routing's, the merge's, the extraction's, the bench's, tool versions),
# rewritten only when one changed: the 32x16 reruns for a changed tool, PDK or
# ORFS file as for a changed source, and its views are written only when the
# inputs are still the ones it started from.
.PHONY: macro-inputs
build/macro/rf32x16/inputs.txt: macro-inputs
	@mkdir -p $(dir $@)
	@tclsh block/rf32x16/views.tcl inputs > $@.tmp || { rm -f $@.tmp; exit 1; }; \
	  if cmp -s $@.tmp $@; then rm -f $@.tmp; else mv $@.tmp $@; fi
build/macro/rf32x16/macro.ok: build/macro/rf32x16/inputs.txt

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
	  exit $$st
	@if [ "$*" = 32x16 ]; then tclsh block/rf32x16/views.tcl write lef $(dir $@)inputs.txt; fi
	@touch $@

build/macro/rf32x16/spice.ok: build/macro/rf32x16/macro.ok
	@rm -f $@
	@s=$$(date +%s); tclsh block/rf32x16/spice.tcl 32 16 tt ss > build/macro/rf32x16/spice.log 2>&1; st=$$?; \
	  cat build/macro/rf32x16/spice.log; echo "macro-spice rf32x16: $$(( $$(date +%s) - s )) s"; exit $$st
	@tclsh block/rf32x16/views.tcl write lib build/macro/rf32x16/inputs.txt
	@touch $@

# the same 32x16 array from sky130_fd_sc_hd cells (dlxtp_1 + mux4/mux2) through
# the same OpenROAD steps with the sky130hd platform, for the report's comparison
#   make macro-hd   build/macro/hd32x16/result.txt (area, DRC, OpenSTA tt/ss)
.PHONY: macro-hd
macro-hd: build/macro/hd32x16/result.txt
build/macro/hd32x16/result.txt: block/rf32x16/gen_hd.tcl block/rf32x16/pnr_hd.tcl block/rf32x16/sta_hd.tcl \
	block/rf32x16/hd_flow.tcl block/rf32x16/common.tcl block/rowtest/flow.tcl block/rowtest/magic_check.tcl
	@s=$$(date +%s); tclsh block/rf32x16/hd_flow.tcl 32 16 > build/macro/hd_flow.log 2>&1; st=$$?; \
	  echo "macro-hd hd32x16: $$(( $$(date +%s) - s )) s (see build/macro/hd32x16/result.txt)"; exit $$st
