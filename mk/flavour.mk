# Flavours (template/flavour.tcl): a cell whose generator is one line
#   nl::flavour NAME BASE {KEYS}
# is built by BASE's generator, so BASE's generator is a prerequisite of it.
# FLAVOURS: NAME:BASE for every such cell (read by the abutment array too).
FLAVOURS := $(shell sed -n 's/^nl::flavour \([a-z0-9_]*\) \([a-z0-9_]*\) .*/\1:\2/p' cells/*/*.tcl)
$(foreach p,$(FLAVOURS),$(eval build/$(word 1,$(subst :, ,$(p)))/$(word 1,$(subst :, ,$(p))).gds: cells/$(word 2,$(subst :, ,$(p)))/$(word 2,$(subst :, ,$(p))).tcl))
