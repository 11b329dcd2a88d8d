# ORFS platform for our library (platform/nodelint) and gcd through it (issue 13).
#   make platform   build/platform/nodelint/: the router's tech LEF and
#                   platform.mk (site, tap/fill/tie/buffer cells, dont_use, read
#                   off tech/ and lib/), then platform/nodelint/check.tcl
#   make gcd        ORFS's gcd ($FLOW_HOME/designs/src/gcd) through the platform
#                   at the period of block/gcd/constraint.sdc: synthesis to
#                   merged GDS, Magic + KLayout DRC, netgen LVS, STA tt/ss ->
#                   build/gcd/nodelint/gcd/result.txt (a gate)
#   make gcd-step   the same for gcd_step (block/gcd/gcd_step.v, no flip-flop)
#   make gcd-hd     gcd through the same ORFS on sky130hd (figures only;
#                   gcd-step-hd for gcd_step)
#   make blocks-report   reports/blocks.md from those runs: both libraries side
#                   by side, shortest closing period at tt and ss, power at a
#                   common clock (block/gcd/report.tcl)
#   make gcd-bench  (part of make bench) the CI design's gate on 2 cores (taskset -c 0,1)
GCD_PERIOD := $(shell sed -n 's/^set clk_period \([0-9.]*\)$$/\1/p' block/gcd/constraint.sdc)
# gcd_step is bound by its input-to-output paths (60 % of the period): at 2.0 ns
# sky130hd's post-route repair upsized cells past what detailed placement
# could legalize (DPL-0036, ORFS 26Q2); both libraries run it at 3.0 ns
GCD_PERIOD_gcd_step := 3.0
PLATFORM_OUT := build/platform/nodelint
PLATFORM_DEPS := $(wildcard platform/nodelint/*) lib/nodelint.lef $(foreach c,$(ALL_CELLS),build/$(c)/$(c).gds) \
	tech/route.tcl $(TECH) build/gcd/libs.sum
GCD_DEPS := $(PLATFORM_OUT)/platform.mk $(wildcard block/gcd/*) block/rowtest/flow.tcl block/rowtest/magic_check.tcl \
	block/rowtest/lvs.tcl block/pnr_common.tcl $(foreach c,$(ALL_CELLS),cells/$(c)/$(c).cdl)

.PHONY: platform gcd gcd-step gcd-hd gcd-step-hd blocks-report
platform: $(PLATFORM_OUT)/platform.mk
$(PLATFORM_OUT)/platform.mk: $(PLATFORM_DEPS)
	@tclsh platform/nodelint/derive.tcl $(PLATFORM_OUT)
	@tclsh platform/nodelint/check.tcl platform/nodelint || { rm -f $@; exit 1; }

gcd: build/gcd/nodelint/gcd/gcd.ok
gcd-step: build/gcd/nodelint/gcd_step/gcd.ok
gcd-hd: build/gcd/sky130hd/gcd/gcd.ok
gcd-step-hd: build/gcd/sky130hd/gcd_step/gcd.ok
build/gcd/nodelint/%/gcd.ok: $(GCD_DEPS)
	@mkdir -p $(dir $@)
	@rm -f $@
	@s=$$(date +%s); tclsh block/gcd/flow.tcl nodelint $* $(or $(GCD_PERIOD_$*),$(GCD_PERIOD)) $(dir $@) > $(dir $@)flow.log 2>&1; st=$$?; \
	  echo "$*: $$(tail -1 $(dir $@)flow.log) ($$(( $$(date +%s) - s )) s, see $(dir $@)result.txt)"; \
	  test $$st -eq 0 && touch $@
build/gcd/sky130hd/%/gcd.ok: $(wildcard block/gcd/*)
	@mkdir -p $(dir $@)
	@rm -f $@
	@tclsh block/gcd/flow.tcl sky130hd $* $(or $(GCD_PERIOD_$*),$(GCD_PERIOD)) $(dir $@) > $(dir $@)flow.log 2>&1; st=$$?; \
	  echo "sky130hd $*: $$(tail -1 $(dir $@)flow.log)"; test $$st -eq 0 && touch $@

# the design make check (so CI) runs through the platform: ORFS's gcd (with
# dfxtp_1; gcd_step, the bring-up design of the library before it had a
# flip-flop, stays a target and a row of reports/blocks.md)
GCD_CI := gcd
check: gcd

BLOCKS_DESIGNS ?= gcd gcd_step
blocks-report: $(foreach d,$(BLOCKS_DESIGNS),build/gcd/nodelint/$(d)/gcd.ok build/gcd/sky130hd/$(d)/gcd.ok)
	@tclsh block/gcd/report.tcl reports/blocks.md $(BLOCKS_DESIGNS)

# wall time of the CI design's whole gate (ORFS, DRC, LVS, STA) on 2 cores
.PHONY: gcd-bench
bench: gcd-bench
gcd-bench: $(PLATFORM_OUT)/platform.mk
	@mkdir -p build/bench
	@rm -rf build/bench/gcd_$(GCD_CI)
	@s=$$(date +%s); NL_JOBS=2 taskset -c 0,1 tclsh block/gcd/flow.tcl nodelint $(GCD_CI) $(or $(GCD_PERIOD_$(GCD_CI)),$(GCD_PERIOD)) build/bench/gcd_$(GCD_CI) > build/bench/gcd_$(GCD_CI).log 2>&1; \
	  t=$$(( $$(date +%s) - s )); { echo "# $(GCD_CI) through ORFS on platform/nodelint, make gcd's gate, taskset -c 0,1 (NUM_CORES=2)"; \
	  echo "- $$(tail -1 build/bench/gcd_$(GCD_CI).log): $$t s wall"; sed 's/^time /- /' build/bench/gcd_$(GCD_CI)/times.txt; } > build/bench/gcd.md; cat build/bench/gcd.md

# The committed Liberty is read as it is (see mk/block.mk): a checksum file
# reruns the platform and gcd when it changes.
.PHONY: gcd-libs-sum
build/gcd/libs.sum: gcd-libs-sum
	@mkdir -p build/gcd
	@cat lib/nodelint_tt_025C_1v80.lib lib/nodelint_ss_100C_1v60.lib 2>/dev/null | cksum > $@.tmp; \
	  if cmp -s $@.tmp $@; then rm -f $@.tmp; else mv $@.tmp $@; fi
