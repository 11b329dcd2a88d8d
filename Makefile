# nodelint: build every cell from source into build/, check it, merge the views.
#   make            build all cells, DRC/LVS them, merge LEF, run nodelint
#   make test       the gates and the tests (summary line: N passed, N failed)
#   make CELLS="inv_1 buf_4"   a subset (an unknown name is an error)

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK     ?= sky130A
export PDK_ROOT PDK
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# flow/util.tcl magic_cmd: the one Magic command line (address randomization off)
MAGIC   := $(shell echo 'source flow/util.tcl; puts [magic_cmd]' | PDK_ROOT=$(PDK_ROOT) tclsh)
KLDRC   := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc

ALL_CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.tcl)))))
CELLS   ?= $(ALL_CELLS)
UNKNOWN := $(filter-out $(ALL_CELLS),$(CELLS))
ifneq ($(UNKNOWN),)
$(error unknown cell(s) on the make line: $(UNKNOWN) (no cells/<name>/<name>.tcl))
endif

# what every cell's build reads
TECH    := tech/tech.tcl tech/rules.tcl tech/magic_rules.tcl tech/template.tcl tech/templates/nodelint.tcl
BUILDER := $(TECH) $(wildcard template/*.tcl) flow/build_cell.tcl

.PHONY: all deps cells views check test lef clean bench
.DELETE_ON_ERROR:

all: deps check

deps:
	@bash scripts/install-deps.sh

# --- per-cell rules --------------------------------------------------------
define CELL_RULES
build/$(1)/$(1).gds: cells/$(1)/$(1).tcl $(BUILDER)
	@mkdir -p build/$(1)
	@rm -f build/$(1)/$(1).{mag,gds,lef}
	@cd build/$(1) && NL_CELL=$(1) $(MAGIC) $(CURDIR)/flow/build_cell.tcl > build.log 2>&1 \
	  || { grep -h 'build_cell:' build.log >&2 || tail -3 build.log >&2; exit 1; }
	@test -s $$@ || { echo "build: build/$(1)/$(1).gds was not written (see build/$(1)/build.log)" >&2; exit 1; }
	@cp build/$(1)/$(1).lef cells/$(1)/$(1).lef
	@echo "built $(1)"

build/$(1)/$(1).spice: build/$(1)/$(1).gds flow/extract.tcl flow/pex.tcl flow/extract_run.tcl
	@tclsh flow/extract_run.tcl $(1) build/$(1) > build/$(1)/extract.log 2>&1 \
	  || { echo "extract: $(1): magic failed (see build/$(1)/extract.log)" >&2; exit 1; }
	@test -s $$@ || { echo "extract: $(1): no netlist" >&2; exit 1; }

build/$(1)/$(1).lvs: build/$(1)/$(1).spice cells/$(1)/$(1).cdl flow/lvs.tcl
	@tclsh flow/lvs.tcl $(1) > $$@.tmp; st=$$$$?; tail -1 $$@.tmp; mv $$@.tmp $$@; exit $$$$st
endef
$(foreach c,$(ALL_CELLS),$(eval $(call CELL_RULES,$(c))))

# every cell between two taps: one composite for all (flow/drc.tcl cells),
# which writes each build/<c>/<c>.drc
COMPOSITE := nodelint/composite.tcl nodelint/checks/compose.py nodelint/checks/composite_magic.tcl \
	nodelint/checks/abut_locate.tcl nodelint/checks/abutment.tcl tech/rules.tcl
$(foreach c,$(CELLS),build/$(c)/$(c).drc) &: $(foreach c,$(CELLS),build/$(c)/$(c).gds) build/tap/tap.gds flow/drc.tcl $(COMPOSITE)
	@mkdir -p build/drc
	@tclsh flow/drc.tcl cells -write $(CELLS) > build/drc/taps.log; st=$$?; grep -v ' magic 0 klayout 0$$' build/drc/taps.log; exit $$st

cells/%.cdl:
	@echo "lvs: $@: missing hand-written schematic" >&2; exit 1

cells: $(foreach c,$(CELLS),build/$(c)/$(c).gds)
lef: lib/nodelint.lef
lib/nodelint.lef: $(foreach c,$(ALL_CELLS),build/$(c)/$(c).gds) flow/merge_lef.tcl $(TECH)
	@tclsh flow/merge_lef.tcl $@ $(ALL_CELLS)

build/drc/abut.drc: $(foreach c,$(ALL_CELLS),build/$(c)/$(c).gds) flow/drc.tcl $(COMPOSITE)
	@mkdir -p build/drc
	@tclsh flow/drc.tcl abut $(ALL_CELLS) > $@.tmp; st=$$?; tail -2 $@.tmp; mv $@.tmp $@; exit $$st

check: lib/nodelint.lef $(foreach c,$(CELLS),build/$(c)/$(c).drc build/$(c)/$(c).lvs) build/drc/abut.drc

# the jobs make was given (-jN), passed on to the script's own make -k check
JOBS := $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),1)
test:
	@NL_JOBS=$${NL_JOBS:-$(JOBS)} bash scripts/make-test.sh

# parts of the build owned by other areas (characterization, blocks, nodelint, ...)
-include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf build
