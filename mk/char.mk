# Characterization and views (issue 6, corners issue 14).
#   make views      Liberty per cell and corner (cells/<c>/<c>_<corner>.lib),
#                   merged lib/nodelint_<corner>.lib, lib/nodelint.v,
#                   datasheets/<c>.md + .png, reports/compare_hd.md
#   make char-tt    only the tt corner (CHAR_CORNERS=... for others)
#   make bench-char characterization wall time of every corner on 2 and 8 cores
#                   -> build/bench/char.md (printed)
# The corners are char::corners (char/corners.tcl, the one list), read here by
# running it.  One ngspice session per cell and corner
# (build/char/<corner>/<cell>/), so make -jN runs N of them at once.  Two steps
# per cell and corner, so that each reruns only for what it reads:
#   <cell>/results.tcl  the simulation: extracted netlist, spec, the
#                       characterizer (CHAR_SIM) and the corner's definition
#                       (<corner>/corner.def, rewritten only when it changes:
#                       a new or changed corner simulates that corner only)
#   <cell>.lib          the Liberty written from results.tcl (CHAR_LIB, LEF)
# Extraction is repeatable (flow/util.tcl magic_cmd runs Magic with address
# randomization off; flow/pex.tcl orders the cards) and ngspice on one deck
# gives the same bytes run to run, so a regeneration on this machine is the
# committed file; the gates hold it to char::same_value (char/libcmp.tcl: 1 %
# plus a floor per kind), the spread a netlist differing in its last printed
# digits gives.
# `make` (all) regenerates every view; `make test` does not write the tree:
# make check regenerates EVERY corner into build/ (the sequential searches left
# out, below) and tests/char.test.tcl compares each committed per-cell file
# with it (char/verify.tcl full).
#
# make check's regeneration (CHAR_CHECK_DIR/<corner>/) leaves out the
# sequential searches (char/seq.tcl: setup/hold, recovery/removal tables,
# min_pulse_width; 11 min wall for dfxtp_1 alone at tt): a cell with such
# spec words is run apart with char/run.tcl -check, whose Liberty has none of
# those groups and whose results say so; char/verify.tcl -noseq full compares
# everything else, and char/seqcheck.tcl -points all (mk/chargate.mk)
# re-simulates every point of those tables at every corner.  A cell without
# them gives the same file either way: its check copy is make views' own.
# make views reads only CHAR_DIR/<corner>/, and char/writelib.tcl (and run.tcl
# -results) refuses check-mode results without -check: no path takes them
# into cells/.
CHAR_ALL_CORNERS := $(shell tclsh char/corners.tcl)
ifeq ($(CHAR_ALL_CORNERS),)
$(error char/corners.tcl printed no corner)
endif
CHAR_CORNERS ?= $(CHAR_ALL_CORNERS)
# the first corner of char/corners.tcl (tt): the Verilog model's delays
CHAR_FULL    := $(firstword $(CHAR_ALL_CORNERS))
CHAR_SPECS   := $(notdir $(basename $(wildcard char/specs/*.tcl)))
CHAR_CELLS   := $(filter $(CHAR_SPECS),$(ALL_CELLS))
CHAR_NOSPEC  := $(filter-out $(CHAR_SPECS),$(ALL_CELLS))
# the measurements depend on CHAR_SIM; the Liberty text also on CHAR_LIBW
CHAR_SIM     := char/char.tcl char/window.tcl char/seq.tcl char/run.tcl
CHAR_LIBW    := char/liberty.tcl char/dont_use.tcl char/writelib.tcl
CHAR_SRC     := $(sort $(CHAR_SIM) $(CHAR_LIBW))
CHAR_LIB     := $(CHAR_LIBW)
CHAR_DIR     ?= build/char

.PHONY: views char-tt char-note char-check char-all bench-char
# every corner of every cell into CHAR_DIR, nothing copied into the tree
char-all: $(foreach k,$(CHAR_CORNERS),$(CHAR_DIR)/$(k)/stamp)
all: views
views: char-note $(foreach k,$(CHAR_CORNERS),lib/nodelint_$(k).lib) lib/nodelint.v reports/compare_hd.md datasheets
bench: bench-char
# make check (so make test) regenerates every corner for tests/char.test.tcl,
# the sequential searches left out (above)
CHAR_CHECK_DIR    := $(CHAR_DIR)/check
CHAR_SEQ := $(filter $(CHAR_CELLS),$(notdir $(basename $(shell grep -l '^\(setup_hold\|min_pulse\|recovery_removal\) ' char/specs/*.tcl))))
check: char-check
char-check: char-note $(foreach k,$(CHAR_ALL_CORNERS),$(CHAR_CHECK_DIR)/$(k)/stamp)

char-note:
	@$(if $(CHAR_NOSPEC),echo "char: no spec (char/specs/<cell>.tcl) yet for: $(CHAR_NOSPEC); not in the Liberty" >&2,true)

char-tt: lib/nodelint_$(CHAR_FULL).lib

# one cell at one corner: the measurements build/char/<corner>/<cell>/results.tcl,
# then the Liberty build/char/<corner>/<cell>.lib written from them
define CHAR_CELL_RULE
$(CHAR_DIR)/$(1)/$(2)/results.tcl: build/$(2)/$(2).spice char/specs/$(2).tcl $(CHAR_SIM) $(CHAR_DIR)/$(1)/corner.def
	@tclsh char/run.tcl $(1) $(CHAR_DIR)/$(1)/$(2) $(2) > /dev/null
$(CHAR_DIR)/$(1)/$(2).lib: $(CHAR_DIR)/$(1)/$(2)/results.tcl $(CHAR_LIBW) cells/$(2)/$(2).lef
	@tclsh char/writelib.tcl $(1) $(CHAR_DIR)/$(1)/$(2) $(2)
	@cp $(CHAR_DIR)/$(1)/$(2)/$(2).lib $$@
endef
$(foreach k,$(CHAR_CORNERS),$(foreach c,$(CHAR_CELLS),$(eval $(call CHAR_CELL_RULE,$(k),$(c)))))

# each corner's definition, <dir>/<corner>/corner.def, rewritten here (as the
# makefiles are read) only when its line of char/corners.tcl changed
CHAR_DEF_ERR := $(shell tclsh char/corners.tcl -write build/char $(CHAR_ALL_CORNERS) 2>&1; \
	tclsh char/corners.tcl -write $(CHAR_DIR) $(CHAR_CORNERS) 2>&1)
ifneq ($(CHAR_DEF_ERR),)
$(error $(CHAR_DEF_ERR))
endif

# make check's copy of one cell at one corner: run apart without the
# searches, or views' own file
define CHAR_CHECK_RULE
ifneq ($(filter $(2),$(CHAR_SEQ)),)
$(CHAR_CHECK_DIR)/$(1)/$(2)/results.tcl: build/$(2)/$(2).spice char/specs/$(2).tcl $(CHAR_SIM) $(CHAR_DIR)/$(1)/corner.def
	@tclsh char/run.tcl -check $(1) $(CHAR_CHECK_DIR)/$(1)/$(2) $(2) > /dev/null
$(CHAR_CHECK_DIR)/$(1)/$(2).lib: $(CHAR_CHECK_DIR)/$(1)/$(2)/results.tcl $(CHAR_LIBW) cells/$(2)/$(2).lef
	@tclsh char/writelib.tcl -check $(1) $(CHAR_CHECK_DIR)/$(1)/$(2) $(2)
	@cp $(CHAR_CHECK_DIR)/$(1)/$(2)/$(2).lib $$@
else
$(CHAR_CHECK_DIR)/$(1)/$(2).lib: $(CHAR_DIR)/$(1)/$(2).lib
	@mkdir -p $(CHAR_CHECK_DIR)/$(1)
	@cp $$< $$@
endif
endef
$(foreach k,$(CHAR_ALL_CORNERS),$(foreach c,$(CHAR_CELLS),$(eval $(call CHAR_CHECK_RULE,$(k),$(c)))))
define CHAR_CHECK_STAMP
$(CHAR_CHECK_DIR)/$(1)/stamp: $(foreach c,$(CHAR_CELLS),$(CHAR_CHECK_DIR)/$(1)/$(c).lib)
	@echo "char $(1) (make check, sequential searches left out: $(CHAR_SEQ)): $(words $(CHAR_CELLS)) cells"
	@touch $$@
endef
$(foreach k,$(CHAR_ALL_CORNERS),$(eval $(call CHAR_CHECK_STAMP,$(k))))

define CHAR_CORNER_RULES
$(CHAR_DIR)/$(1)/stamp: $(foreach c,$(CHAR_CELLS),$(CHAR_DIR)/$(1)/$(c).lib)
	@echo "char $(1): $(words $(CHAR_CELLS)) cells"
	@touch $$@
# the per-cell files in cells/ are written only here (make views), never by
# make check: the tests compare the committed files with build/char/ and must
# not find the tree rewritten under them
lib/nodelint_$(1).lib: $(CHAR_DIR)/$(1)/stamp char/merge.tcl
	@for c in $(CHAR_CELLS); do cmp -s $(CHAR_DIR)/$(1)/$$$$c.lib cells/$$$$c/$$$${c}_$(1).lib || cp $(CHAR_DIR)/$(1)/$$$$c.lib cells/$$$$c/$$$${c}_$(1).lib; done
	@tclsh char/merge.tcl $(1) $$@ $(CHAR_CELLS)
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_CORNER_RULES,$(k))))

# Verilog models with specify blocks (delays from the tt Liberty)
lib/nodelint.v: char/verilog.tcl char/char.tcl lib/nodelint_tt_025C_1v80.lib $(foreach c,$(CHAR_CELLS),char/specs/$(c).tcl)
	@tclsh char/verilog.tcl $@ $(CHAR_CELLS)

# comparison beside sky130_fd_sc_hd: both sides extracted, one ngspice
# session, written into build/reports/ (make check's copy, which
# tests/reports.test.tcl compares with the committed report figure by figure)
# and copied into reports/ by `make` where it differs
build/reports/compare_hd.md: char/compare.tcl char/extract_hd.tcl flow/pex.tcl flow/extract_run.tcl $(CHAR_SRC) $(wildcard char/hd_specs/*.tcl) \
		$(foreach c,$(CHAR_CELLS),build/$(c)/$(c).spice char/specs/$(c).tcl)
	@mkdir -p build/reports
	@tclsh char/compare.tcl $@
reports/compare_hd.md: build/reports/compare_hd.md
	@cmp -s $< $@ || cp $< $@
check: build/reports/compare_hd.md

# one page per cell: datasheets/<c>.md + <c>.png (KLayout picture)
.PHONY: datasheets
datasheets: build/char/datasheets.stamp
build/char/datasheets.stamp: char/datasheet.tcl char/dont_use.tcl char/render.py reports/compare_hd.md \
		$(foreach k,$(CHAR_ALL_CORNERS),lib/nodelint_$(k).lib) $(foreach c,$(CHAR_CELLS),build/$(c)/$(c).gds)
	@tclsh char/datasheet.tcl datasheets $(CHAR_CELLS)
	@touch $@

bench-char: $(foreach c,$(CHAR_CELLS),build/$(c)/$(c).spice)
	@mkdir -p build/bench
	@tclsh char/bench.tcl build/bench/char.md 2 8
