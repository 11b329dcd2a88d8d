# Characterization gates of make check, one small job per cell and corner so
# that make -jN runs them side by side (the test runner is serial; it only
# reads the verdicts, tests/char.test.tcl).  Every corner is also regenerated
# in full by make check (mk/char.mk) and compared word for word.
#   build/char/gate/<corner>/<cell>.points  the -like arcs (copies of another
#                                           pin's tables, which a regeneration
#                                           copies alike) re-simulated on
#                                           their own at the centre and a
#                                           share of the corners of every
#                                           table (verify.tcl gate_points):
#                                           cells whose spec has -like
#   build/char/gate/<corner>/<cell>.states  every state of the other inputs
#                                           that a timing group without `when`
#                                           covers, simulated at three table
#                                           points: the table is the slowest
#                                           (char/states.tcl): cells with such
#                                           an arc of more than one state
#   build/char/gate/<corner>/<cell>.resim   one arc re-simulated within 10 %
#                                           (every corner)
#   build/char/gate/<corner>/<cell>.func    Verilog model vs extracted netlist
#   build/char/gate/<corner>/<cell>.libfunc the Liberty's own logic (ff or latch
#                                           group, clock arcs; char/libmodel.tcl) vs
#                                           extracted netlist, sequential cells at tt
#   build/char/gate/<corner>/<cell>.seq     setup/hold, recovery/removal and
#                                           min_pulse_width re-simulated at
#                                           every table point (make check's
#                                           regeneration leaves them out)
# Each file holds the script's output, its CPU and wall time ("gate cpu"
# line; make bench sums them) and last "exit N"; the job itself never fails,
# so make -k check runs every gate and the test names what failed.
LIKE_CELLS  := $(filter $(patsubst char/specs/%.tcl,%,$(shell grep -l -e '-like ' char/specs/*.tcl)),$(CHAR_CELLS))
STATES_CELLS := $(shell tclsh char/states.tcl -list $(CHAR_CELLS))
GATE_POINTS ?= $(CHAR_ALL_CORNERS)
GATE_RESIM  ?= $(CHAR_ALL_CORNERS)
GATE_FUNC   ?= tt_025C_1v80 ss_100C_1v60
GATE_IN      = build/$(2)/$(2).spice char/specs/$(2).tcl $(CHAR_SRC) char/libcmp.tcl build/char/$(1)/corner.def

# $(1) corner, $(2) cell, $(3) kind, $(4) command (the out dir is its last word but one)
define GATE_RULE
build/char/gate/$(1)/$(2).$(3): $(call GATE_IN,$(1),$(2)) $(5)
	@mkdir -p build/char/gate/$(1)
	@{ TIMEFORMAT='gate cpu %U user %S sys, wall %R s'; time $(4) build/char/gate/$(1)/$(2)_$(3) $(2) 2>&1; echo "exit $$$$?"; } > $$@.tmp 2>&1; mv $$@.tmp $$@
endef
$(foreach k,$(GATE_POINTS),$(foreach c,$(LIKE_CELLS),$(eval $(call GATE_RULE,$(k),$(c),points,tclsh char/verify.tcl points $(k),char/verify.tcl cells/$(c)/$(c)_$(k).lib))))
$(foreach k,$(CHAR_ALL_CORNERS),$(foreach c,$(STATES_CELLS),$(eval $(call GATE_RULE,$(k),$(c),states,tclsh char/states.tcl $(k),char/states.tcl cells/$(c)/$(c)_$(k).lib))))
$(foreach k,$(GATE_RESIM),$(foreach c,$(CHAR_CELLS),$(eval $(call GATE_RULE,$(k),$(c),resim,tclsh char/resim.tcl $(k),char/resim.tcl cells/$(c)/$(c)_$(k).lib))))
$(foreach k,$(GATE_FUNC),$(foreach c,$(CHAR_CELLS),$(eval $(call GATE_RULE,$(k),$(c),func,tclsh char/functest.tcl $(k),char/functest.tcl build/macro/views.sum))))
# the cells whose spec has a state group (ff or latch)
STATE_CELLS := $(filter $(patsubst char/specs/%.tcl,%,$(shell grep -lE '^(ff|latch) ' char/specs/*.tcl)),$(CHAR_CELLS))
$(foreach c,$(STATE_CELLS),$(eval $(call GATE_RULE,tt_025C_1v80,$(c),libfunc,tclsh char/functest.tcl -lib cells/$(c)/$(c)_tt_025C_1v80.lib tt_025C_1v80,char/functest.tcl char/libmodel.tcl cells/$(c)/$(c)_tt_025C_1v80.lib)))

.PHONY: char-gates
char-gates: $(foreach k,$(GATE_POINTS),$(foreach c,$(LIKE_CELLS),build/char/gate/$(k)/$(c).points)) \
	$(foreach k,$(CHAR_ALL_CORNERS),$(foreach c,$(STATES_CELLS),build/char/gate/$(k)/$(c).states)) \
	$(foreach k,$(GATE_RESIM),$(foreach c,$(CHAR_CELLS),build/char/gate/$(k)/$(c).resim)) \
	$(foreach k,$(GATE_FUNC),$(foreach c,$(CHAR_CELLS),build/char/gate/$(k)/$(c).func)) \
	$(foreach c,$(STATE_CELLS),build/char/gate/tt_025C_1v80/$(c).libfunc)
check: char-gates

# sequential figures (char/seq.tcl) of the cells whose spec has them
# (CHAR_SEQ, mk/char.mk): the Liberty's min_pulse_width and setup/hold,
# recovery/removal re-simulated (char/seqcheck.tcl) at every table point of
# every corner (make check's regeneration leaves these searches out and its
# comparison these groups)
$(foreach k,$(CHAR_CORNERS),$(foreach c,$(CHAR_SEQ),$(eval $(call GATE_RULE,$(k),$(c),seq,tclsh char/seqcheck.tcl -points all $(k),char/seqcheck.tcl char/seq.tcl cells/$(c)/$(c)_$(k).lib))))
char-gates: $(foreach k,$(CHAR_CORNERS),$(foreach c,$(CHAR_SEQ),build/char/gate/$(k)/$(c).seq))
