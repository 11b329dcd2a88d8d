# rowtest block (issue 7): OpenROAD P&R of a block of every row cell, merged GDS,
# Magic + KLayout DRC, netgen LVS, OpenSTA at tt and ss, nodelint --block (a gate:
# routed with the rule table's margins, tech/route.tcl, the block is clean).
#   make block     leaves build/block/rowtest/rowtest.gds and rowtest.v,
#                  result.txt (read by tests/block.test.tcl); about 25 s
# Part of `make check` (so `make test` runs it).
BLOCK_LEAF := inv_1 inv_2 inv_4 inv_8 buf_4 buf_8 buf_16 invh_1 invh_4 bufh_4 tiehi tielo tap fill_1 fill_2 fill_4 decap_4 \
	nand2_1 nor2_1 nand2_2 nor2_2 nand3_1 nand4_1 nor3_1 and2_1 or2_1 aoi21_1 oai21_1 aoi22_1 oai22_1 \
	buf_1 buf_2 xor2_1 xnor2_1 mux2_1 clkbuf_4 clkbuf_8 clkinv_4 diode_2 \
	dfxtp_1 dfrtp_1 \
	invh_2 invh_8 bufh_1 bufh_2 bufh_8 bufh_16 nand2h_1 nor2h_1 nand2h_2 nor2h_2 nand3h_1 nand4h_1 nor3h_1 and2h_1 or2h_1 aoi21h_1 oai21h_1 aoi22h_1 oai22h_1 xor2h_1 xnor2h_1 mux2h_1 clkbufh_4 clkbufh_8
BLOCK_DEPS := $(wildcard block/rowtest/*.tcl block/rowtest/*.v block/rowtest/*.sdc block/pnr_common.tcl) \
	lib/nodelint.lef $(foreach c,$(BLOCK_LEAF),build/$(c)/$(c).gds cells/$(c)/$(c).cdl) \
	$(wildcard nodelint/nodelint nodelint/*.tcl nodelint/checks/* tech/*.tcl tech/templates/*.tcl) build/block/rowtest/libs.sum
BLOCK_LIBS := lib/nodelint_tt_025C_1v80.lib lib/nodelint_ss_100C_1v60.lib

.PHONY: block
block: build/block/rowtest/block.ok

build/block/rowtest/block.ok: $(BLOCK_DEPS)
	@mkdir -p build/block/rowtest
	@rm -f $@
	@s=$$(date +%s); tclsh block/rowtest/flow.tcl all > build/block/rowtest/flow.log 2>&1; st=$$?; \
	  echo "block rowtest: $$(tail -1 build/block/rowtest/flow.log) ($$(( $$(date +%s) - s )) s, see build/block/rowtest/result.txt)"; \
	  test $$st -eq 0 && touch $@

check: block

# The committed Liberty is read as it is: listing lib/*.lib as prerequisites
# would make mk/char.mk re-characterize every corner (minutes) first.  A
# checksum file, rewritten only when the Liberty changes, reruns the block then.
.PHONY: block-libs-sum
build/block/rowtest/libs.sum: block-libs-sum
	@mkdir -p build/block/rowtest
	@cat $(BLOCK_LIBS) 2>/dev/null | cksum > $@.tmp; \
	  if cmp -s $@.tmp $@; then rm -f $@.tmp; else mv $@.tmp $@; fi
