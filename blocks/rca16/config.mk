# ORFS design configuration of a 16-bit ripple-carry adder; make blocks gives TOPOLOGY (cmos28, kit)
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(BLOCK_DIR)/../library.mk

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = rca16_$(TOPOLOGY)
export DESIGN_NICKNAME = $(DESIGN_NAME)

export SYNTH_NETLIST_FILES = $(QUGDI_BUILD)/blocks/netlists/$(DESIGN_NAME).v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# the block's ci and co are the first CI and the last CO, for the toggle bench
export DONT_BUFFER_PORTS = 1

# one core for every topology, the least square that holds the platform's power straps: at
# CORE_UTILIZATION 50 a 16-bit adder's core is 36 to 39 um a side, and pdn.tcl stops with PDN-0185
# under about 54 um
export DIE_AREA = 0 0 96 96
export CORE_AREA = 17.5 17.5 78.5 78.5
export OR_SEED = 1
