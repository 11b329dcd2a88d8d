# Array-cell family (issue 5): the three 4x4 arrays (Magic + KLayout DRC,
# netgen LVS against a netlist generated from the hand CDLs, extraction with
# R and C) and the post-extraction simulations at tt and ss.
#   make arrays       build/arr_<x>_4x4/arr_<x>_4x4.result   (about 25 s)
#   make char-array   build/char/array/result_<corner>.txt and the report
#                     build/char/array/array_<corner>.md      (about 2 min)
# Both are part of `make check` (so `make test` runs them); `make` (all) also
# copies each report to char/reports/array_<corner>.md where it differs
# (tests/reports.test.tcl compares the committed one with make check's).
ARRAY_NAMES := arr_lat_4x4 arr_cam_4x4 arr_rom_4x4
ARRAY_CELLS := lat_we_1 rfrd_1 cam_bit_1 cam_ml_2 rom_b0_1 rom_b1_1 tap
ARRAY_DEPS  := $(wildcard block/arrays/*.tcl) flow/lvs.tcl flow/util.tcl flow/pex.tcl \
	$(foreach c,$(ARRAY_CELLS),build/$(c)/$(c).gds cells/$(c)/$(c).cdl)

.PHONY: arrays char-array
arrays: $(foreach a,$(ARRAY_NAMES),build/$(a)/$(a).result)

define ARRAY_RULE
build/$(1)/$(1).result: $$(ARRAY_DEPS)
	@tclsh block/arrays/arrays.tcl $(1) > /dev/null; st=$$$$?; \
	  if [ -f $$@ ]; then cat $$@; else echo "arrays: $(1): no result" >&2; fi; exit $$$$st
endef
$(foreach a,$(ARRAY_NAMES),$(eval $(call ARRAY_RULE,$(a))))

check: arrays

# post-extraction simulations, one ngspice run set per corner (tt, ss)
CHAR_ARRAY_DEPS := $(wildcard char/array/*.tcl) block/arrays/spec.tcl flow/util.tcl \
	$(foreach a,$(ARRAY_NAMES),build/$(a)/$(a).result) \
	$(foreach c,lat_we_1 cam_bit_1,build/$(c)/$(c).spice) build/char/array/hd/hd.ok
char-array: build/char/array/result_tt.txt build/char/array/result_ss.txt

build/char/array/result_%.txt: $(CHAR_ARRAY_DEPS)
	@mkdir -p build/char/array
	@s=$$(date +%s); tclsh char/array/array_char.tcl $* > build/char/array/char_$*.log 2>&1; st=$$?; \
	  tail -1 build/char/array/char_$*.log; test $$st -eq 0

# the kit cells of the comparison, extracted from the PDK's GDS into build/
build/char/array/hd/hd.ok: char/extract_hd.tcl flow/pex.tcl flow/extract_run.tcl
	@mkdir -p build/char/array/hd
	@rm -f $@
	@{ tclsh flow/extract_run.tcl -hd dlxtp_1 build/char/array/hd && tclsh flow/extract_run.tcl -hd xnor2_1 build/char/array/hd; } > build/char/array/extract_hd.log 2>&1; \
	  test -s build/char/array/hd/hd_dlxtp_1.pex.spice -a -s build/char/array/hd/hd_xnor2_1.pex.spice \
	  || { echo "char-array: kit cells not extracted (see build/char/array/extract_hd.log)" >&2; exit 1; }
	@touch $@

check: char-array

# the committed reports, rewritten by `make` only (never by make check)
all: $(foreach k,tt ss,char/reports/array_$(k).md)
char/reports/array_%.md: build/char/array/result_%.txt
	@cmp -s build/char/array/array_$*.md $@ || cp build/char/array/array_$*.md $@
