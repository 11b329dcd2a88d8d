# nodelint (issue 3): the QA kit over our library and over sky130_fd_sc_hd.
#   make nodelint      every cell of ours: build/<c>/<c>.nodelint.json and
#                      build/nodelint/summary.md (cells x checks); part of `make check`
#   make nodelint-hd   every sky130_fd_sc_hd cell (GDS + LEF from PDK_ROOT) against
#                      hd's own template (tech/templates/sky130_fd_sc_hd.tcl), each
#                      abutted with itself and the hd tap; build/nodelint/hd/ and
#                      reports/hd_findings.md (findings per rule)
#   make template-sky130_fd_sc_hd   re-read hd's template off its GDS, LEF and tech LEF
#   make bench         (nodelint part) on 2 cores (taskset -c 0,1): one cell, the whole
#                      library with all-pairs abutment, every hd cell; prints the figures
NL_SRC := nodelint/nodelint $(wildcard nodelint/*.tcl nodelint/checks/*.py nodelint/checks/*.tcl tech/*.tcl tech/templates/*.tcl) \
	flow/drc.tcl
NL_HD  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
NL_HD_ARGS := --gds $(NL_HD)/gds/sky130_fd_sc_hd.gds --lef $(NL_HD)/lef/sky130_fd_sc_hd.lef \
	--tap sky130_fd_sc_hd__tapvpwrvgnd_1 --template sky130_fd_sc_hd --cells 'sky130_fd_sc_hd__*'

.PHONY: nodelint nodelint-hd nodelint-bench template-sky130_fd_sc_hd
nodelint: build/nodelint/lib.ok
check: nodelint
bench: nodelint-bench

# findings fail the target (the report and the table are written either way).
# After build/drc/abut.drc: nodelint reuses that all-pairs composite's results
# (it is the same composite) instead of running it a second time.
build/nodelint/lib.ok: $(foreach c,$(ALL_CELLS),build/$(c)/$(c).gds) $(NL_SRC) build/drc/abut.drc
	@mkdir -p build/nodelint
	@rm -f $@
	@tclsh nodelint/nodelint --lib > build/nodelint/lib.log 2>&1; st=$$?; \
	  grep -v ': clean$$' build/nodelint/lib.log; test $$st -eq 0 && touch $@

nodelint-hd: reports/hd_findings.md
reports/hd_findings.md: $(NL_SRC)
	@mkdir -p build/nodelint
	@tclsh nodelint/nodelint -q $(NL_HD_ARGS) --name hd; st=$$?; \
	  test $$st -le 1 && cp build/nodelint/hd/rules.md $@.tmp && tclsh flow/reports.tcl -stamp $@ $@.tmp && mv $@.tmp $@

nodelint-bench: $(foreach c,$(ALL_CELLS),build/$(c)/$(c).gds)
	@tclsh nodelint/report_bench.tcl $(ALL_CELLS)

template-sky130_fd_sc_hd:
	@$${PYTHON_EXE:-python3} tech/derive_template.py sky130_fd_sc_hd $(NL_HD)/gds/sky130_fd_sc_hd.gds \
	  $(NL_HD)/techlef/sky130_fd_sc_hd__nom.tlef $(NL_HD)/lef/sky130_fd_sc_hd.lef > tech/templates/sky130_fd_sc_hd.tcl.tmp \
	  && mv tech/templates/sky130_fd_sc_hd.tcl.tmp tech/templates/sky130_fd_sc_hd.tcl
