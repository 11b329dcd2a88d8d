# ORFS platform "nodelint": the 16-track library of this repository.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<a design config that sets
#        PLATFORM = nodelint and PLATFORM_DIR = <repo>/platform/nodelint>
# Nothing here is typed that tech/ or the library already says: the site, the
# routing tracks, the tap/fill/tie/buffer cells and the dont_use list are read
# off tech/ and lib/ by derive.tcl into build/platform/nodelint/platform.mk
# (make platform), with the router's tech LEF (the rule table's margins).
# Files of ORFS and the kit are used where they lie ($FLOW_HOME/platforms/sky130hd:
# the sky130A metal stack's RC and extraction rules, the KLayout layer map).
NL_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)
NL_PLATFORM_OUT ?= $(NL_ROOT)/build/platform/nodelint
ifeq ($(wildcard $(NL_PLATFORM_OUT)/platform.mk),)
  $(error platform nodelint: $(NL_PLATFORM_OUT)/platform.mk missing (run make platform in $(NL_ROOT)))
endif
include $(NL_PLATFORM_OUT)/platform.mk

export PROCESS = 130
NL_KIT_PLATFORM := $(FLOW_HOME)/platforms/sky130hd

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
export SC_LEF = $(NL_ROOT)/lib/nodelint.lef
export LIB_FILES = $(NL_ROOT)/lib/nodelint_tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(NL_GDS_FILES) $(ADDITIONAL_GDS)

#-----------------------------------------------------
# Floorplan, taps, power grid, tracks (Tcl of this folder: block/pnr_common.tcl
# and tech/route.tcl, as the blocks placed in OpenROAD directly use them)
#-----------------------------------------------------
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MACRO_PLACE_HALO ?= 40 40
export PLACE_DENSITY ?= 0.60
export MATCH_CELL_FOOTPRINT = 1

#-----------------------------------------------------
# Route
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

#-----------------------------------------------------
# Parasitics: the sky130A metal stack is the kit's (same layers as sky130hd)
#-----------------------------------------------------
export RCX_RULES = $(NL_KIT_PLATFORM)/rcx_patterns.rules

#-----------------------------------------------------
# GDS merge: sky130hd's KLayout technology (the sky130A layer map) with the
# block's pins written as drawn metal (KLAYOUT_TECH_FILE in platform.mk,
# tech/route.tcl route::merge_lyt)
#-----------------------------------------------------

# IR drop: our rails
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
