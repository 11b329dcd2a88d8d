# Domino measurements (issue 4): ngspice on Magic-extracted netlists with R and C,
# one session per corner; reports char/reports/domino_<corner>.md + PNG plots.
#   make domino        every corner of char/domino/plan.tcl (tt ss ff hold),
#                      about 10 min on 4 cores
#   make domino-prep   layout variants (keeper W, stack W) built, LVS-checked and
#                      extracted; hd or4_1 / mux4_1 extracted into build/
# Not part of `make check`: the full benches (about 200 s of ngspice a corner).
# make check runs the reduced bench of dor4_1 as built at every corner
# (build/domino/quick_<corner>/results.tcl) and tests/domino.test.tcl holds
# each corner's report to it (its keeper row and section 5).  Needs gnuplot
# for the plots.
DOM_CORNERS := $(shell echo 'source char/domino/plan.tcl; puts [dict keys $$plan::corners]' | tclsh)
DOM_CELLS   := dor4_1 dor8_2 dor16_4 dand4_1 dmux4_2
DOM_SRC     := char/domino/run.tcl char/domino/bench.tcl char/domino/plan.tcl char/corners.tcl \
	char/domino/report.tcl nodelint/noise_margin.tcl
.PHONY: domino domino-prep
domino-prep: build/domino/prep.ok
build/domino/prep.ok: $(foreach c,dor4_1 dand4_1,build/$(c)/$(c).gds cells/$(c)/$(c).cdl) \
	char/domino/hd_mag.tcl char/domino/plan.tcl char/domino/run.tcl
	@mkdir -p build/domino
	@tclsh char/domino/run.tcl prep && touch $@
domino: $(foreach c,$(DOM_CORNERS),char/reports/domino_$(c).md)
char/reports/domino_%.md: build/domino/prep.ok $(foreach c,$(DOM_CELLS),build/$(c)/$(c).spice) $(DOM_SRC)
	@tclsh char/domino/run.tcl bench $* && tclsh char/domino/run.tcl report $*

# the reduced bench at every corner (make check)
DOM_QUICK := $(foreach c,$(DOM_CORNERS),build/domino/quick_$(c)/results.tcl)
check: $(DOM_QUICK)
build/domino/quick_%/results.tcl: build/dor4_1/dor4_1.spice $(DOM_SRC)
	@tclsh char/domino/run.tcl quick $* > /dev/null
