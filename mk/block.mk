# rowtest block (issue 7): OpenROAD P&R of a block of every row cell, merged GDS,
# Magic + KLayout DRC, netgen LVS, OpenSTA at tt and ss.
#   make block     leaves build/block/rowtest/rowtest.gds and rowtest.v,
#                  result.txt (read by tests/block.test.tcl); about 25 s
# Part of `make check` (so `make test` runs it).
BLOCK_LEAF := inv_1 inv_2 inv_4 inv_8 buf_4 buf_8 buf_16 tiehi tielo tap fill_1 fill_2 fill_4 decap_4
BLOCK_DEPS := $(wildcard block/rowtest/*.tcl block/rowtest/*.v block/rowtest/*.sdc) \
	lib/nodelint.lef $(foreach c,$(BLOCK_LEAF),build/$(c)/$(c).gds cells/$(c)/$(c).cdl) \
	$(wildcard lib/nodelint_tt_025C_1v80.lib lib/nodelint_ss_100C_1v60.lib nodelint/nodelint)

.PHONY: block
block: build/block/rowtest/block.ok

build/block/rowtest/block.ok: $(BLOCK_DEPS)
	@mkdir -p build/block/rowtest
	@rm -f $@
	@s=$$(date +%s); tclsh block/rowtest/flow.tcl all > build/block/rowtest/flow.log 2>&1; st=$$?; \
	  echo "block rowtest: $$(tail -1 build/block/rowtest/flow.log) ($$(( $$(date +%s) - s )) s, see build/block/rowtest/result.txt)"; \
	  test $$st -eq 0 && touch $@

check: block
