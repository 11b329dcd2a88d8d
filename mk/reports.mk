# Reports (issue 24): flow/reports.tcl is the one table of the committed
# reports, the command that makes each and what CI re-measures of it.  The
# reports it marks `full` are written again by make check into build/ (never
# into the tree) and tests/reports.test.tcl compares every figure of the
# committed one with them (flow/figures.tcl); `make` (all) copies them into
# the tree where they differ.  compare_hd.md: mk/char.mk; the array reports:
# mk/array.mk.
REPORT_DS := build/reports/datasheets.stamp
check: $(REPORT_DS) build/reports/domino_area.md

# the datasheets' pages (no picture) from the committed Liberty and
# reports/compare_hd.md, themselves compared with their regenerations
$(REPORT_DS): char/datasheet.tcl char/dont_use.tcl reports/compare_hd.md \
		$(foreach k,$(CHAR_ALL_CORNERS),$(foreach c,$(CHAR_CELLS),cells/$(c)/$(c)_$(k).lib))
	@mkdir -p build/reports/datasheets
	@tclsh char/datasheet.tcl -nopng build/reports/datasheets $(CHAR_CELLS) > /dev/null
	@touch $@

# the domino cells' area against what their devices need (LEFs only)
build/reports/domino_area.md: char/domino/area.tcl $(TECH) template/template.tcl \
		$(foreach c,dor4_1 dor8_2 dor16_4 dand4_1 dmux4_2,cells/$(c)/$(c).lef)
	@mkdir -p build/reports
	@tclsh char/domino/area.tcl $@ > /dev/null
all: char/reports/domino_area.md
char/reports/domino_area.md: build/reports/domino_area.md
	@cmp -s $< $@ || cp $< $@
