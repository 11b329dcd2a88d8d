# Array-cell family (issue 5): the three 4x4 arrays (Magic + KLayout DRC,
# netgen LVS against a netlist generated from the hand CDLs, extraction with
# R and C) and the post-extraction simulations at tt and ss.
#   make arrays       build/arr_<x>_4x4/arr_<x>_4x4.result   (about 25 s)
#   make char-array   build/char/array/result_<corner>.txt and
#                     char/reports/array_<corner>.md          (about 2 min)
# Both are part of `make check` (so `make test` runs them).
ARRAY_NAMES := arr_lat_4x4 arr_cam_4x4 arr_rom_4x4
ARRAY_CELLS := lat_we_1 rfrd_1 cam_bit_1 cam_ml_2 rom_b0_1 rom_b1_1 tap
ARRAY_DEPS  := $(wildcard block/arrays/*.tcl) flow/lvs.tcl flow/util.tcl \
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
