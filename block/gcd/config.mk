# Design config of ours for ORFS's gcd ($FLOW_HOME/designs/src/gcd) on either
# library, through the same ORFS:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/gcd/config.mk                    our platform
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/gcd/config.mk PLATFORM=sky130hd  the kit's
# NL_DESIGN=gcd_step: a combinational gcd step of ours (block/gcd/gcd_step.v, no
# flip-flop), the bring-up design of a library without flip-flops.
# The design settings are those of ORFS's own sky130hd gcd config, the same for
# both libraries; SDC_FILE (the clock period) is set per run by block/gcd/flow.tcl.
NL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export PLATFORM ?= nodelint
# NL_PLATFORM_DIR: another copy of the platform (the tests' damaged ones)
NL_PLATFORM_DIR ?= $(NL_ROOT)/platform/nodelint
ifeq ($(PLATFORM),nodelint)
  export PLATFORM_DIR = $(NL_PLATFORM_DIR)
endif

NL_DESIGN ?= gcd
ifeq ($(NL_DESIGN),gcd)
  export DESIGN_NAME = gcd
  export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
else ifeq ($(NL_DESIGN),gcd_step)
  export DESIGN_NAME = gcd_step
  export VERILOG_FILES = $(NL_ROOT)/block/gcd/gcd_step.v
  # 49 pins around 300 cells: at 40 % sky130hd's input buffers could not be
  # legalized beside the pins (DPL-0036 in CTS and global route, ORFS 26Q2)
  NL_UTILIZATION = 25
else
  $(error block/gcd/config.mk: NL_DESIGN=$(NL_DESIGN): want gcd or gcd_step)
endif
export DESIGN_NICKNAME = $(DESIGN_NAME)
export SDC_FILE ?= $(NL_ROOT)/block/gcd/constraint.sdc

# as $FLOW_HOME/designs/sky130hd/gcd/config.mk, but flat: with
# OPENROAD_HIERARCHICAL = 1 (which SWAP_ARITH_OPERATORS needs) read_spef leaves
# 58-73 drivers of the routed block unannotated (seen on both libraries), and
# STA must see the routed parasitics of every net
export ADDER_MAP_FILE :=
export CORE_UTILIZATION = $(or $(NL_UTILIZATION),40)
export TNS_END_PERCENT = 100
