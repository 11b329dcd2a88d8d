# Characterization and views (issue 6).
#   make views      Liberty per cell and corner (cells/<c>/<c>_<corner>.lib),
#                   merged lib/nodelint_<corner>.lib, lib/nodelint.v,
#                   datasheets/<c>.md + .png, reports/compare_hd.md
#   make char-tt    only the tt corner (CHAR_CORNERS=... for others)
#   make bench-char characterization time per corner on 2 cores and its growth
#                   with the number of cells -> reports/bench_char.md
# `make` (all) regenerates every view; `make test` does not (tests/char.test.tcl
# regenerates tt in full and re-simulates selected points at ss and ff).
CHAR_CORNERS ?= tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
CHAR_SPECS   := $(notdir $(basename $(wildcard char/specs/*.tcl)))
CHAR_CELLS   := $(filter $(CHAR_SPECS),$(ALL_CELLS))
CHAR_NOSPEC  := $(filter-out $(CHAR_SPECS),$(ALL_CELLS))
CHAR_SRC     := char/char.tcl char/liberty.tcl char/run.tcl
CHAR_IN      := $(foreach c,$(CHAR_CELLS),build/$(c)/$(c).spice char/specs/$(c).tcl) $(CHAR_SRC)

.PHONY: views char-tt char-note char-check bench-char
all: views
views: char-note $(foreach k,$(CHAR_CORNERS),lib/nodelint_$(k).lib) lib/nodelint.v reports/compare_hd.md datasheets
bench: bench-char
# make check (so make test) regenerates tt in full for tests/char.test.tcl
check: char-check
char-check: char-note build/char/tt_025C_1v80/stamp

char-note:
	@$(if $(CHAR_NOSPEC),echo "char: no spec (char/specs/<cell>.tcl) yet for: $(CHAR_NOSPEC); not in the Liberty" >&2,true)

char-tt: lib/nodelint_tt_025C_1v80.lib

define CHAR_CORNER_RULES
build/char/$(1)/stamp: $(CHAR_IN)
	@mkdir -p build/char/$(1)
	@rm -f $$@
	@tclsh char/run.tcl $(1) build/char/$(1) $(CHAR_CELLS)
	@touch $$@
# the per-cell files in cells/ are written only here (make views), never by
# make check: the tests compare the committed files with build/char/ and must
# not find the tree rewritten under them
lib/nodelint_$(1).lib: build/char/$(1)/stamp char/merge.tcl
	@for c in $(CHAR_CELLS); do cp build/char/$(1)/$$$$c.lib cells/$$$$c/$$$${c}_$(1).lib; done
	@tclsh char/merge.tcl $(1) $$@ $(CHAR_CELLS)
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_CORNER_RULES,$(k))))

# Verilog models with specify blocks (delays from the tt Liberty)
lib/nodelint.v: char/verilog.tcl char/char.tcl lib/nodelint_tt_025C_1v80.lib $(foreach c,$(CHAR_CELLS),char/specs/$(c).tcl)
	@tclsh char/verilog.tcl $@ $(CHAR_CELLS)

# comparison beside sky130_fd_sc_hd: both sides extracted, one ngspice session
reports/compare_hd.md: char/compare.tcl char/extract_hd.tcl flow/pex.tcl $(CHAR_SRC) $(wildcard char/hd_specs/*.tcl) \
		$(foreach c,$(CHAR_CELLS),build/$(c)/$(c).spice char/specs/$(c).tcl)
	@tclsh char/compare.tcl $@

# one page per cell: datasheets/<c>.md + <c>.png (KLayout picture)
.PHONY: datasheets
datasheets: build/char/datasheets.stamp
build/char/datasheets.stamp: char/datasheet.tcl char/render.py reports/compare_hd.md \
		lib/nodelint_tt_025C_1v80.lib lib/nodelint_ss_100C_1v60.lib $(foreach c,$(CHAR_CELLS),build/$(c)/$(c).gds)
	@tclsh char/datasheet.tcl datasheets $(CHAR_CELLS)
	@touch $@

bench-char: $(foreach c,$(CHAR_CELLS),build/$(c)/$(c).spice)
	@tclsh char/bench.tcl reports/bench_char.md $(CHAR_CELLS)
